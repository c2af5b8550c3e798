"""Whole conversions run from a command bench, each in its own folder on one thread."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import spice

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
# signoff ends the command benches that run whole conversions at their 60 minutes in
# signoff/tutis.toml; this ends a hung ngspice no later, also in a run of a bench by hand
RUN_LIMIT_S = 3600


def macro_without_cells(source, path):
    """tutis_analog without its includes, so that the corner's netlist supplies the leaf cells."""
    lines = Path(source).read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith(".include")]
    if len(kept) == len(lines) or not any(line.lower().startswith(".subckt tutis_analog") for line in kept):
        raise ValueError(f"{source} is not the macro with its cell includes")
    Path(path).write_text("\n".join(kept) + "\n")
    return Path(path)


def conversion_deck(place, folder=None, template=BENCHES / "convert.sp", parameters=None):
    """A conversion deck with the corner's cells in place of the macro's includes.

    parameters maps a .param line of the template to the line that replaces it.
    """
    folder = Path(folder or place["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    macro = macro_without_cells(ROOT / "circuits" / "tutis_analog.spice", folder / "tutis_analog.spice")
    testbench = folder / "converter.spice"
    testbench.write_text((BENCHES / "converter.spice").read_text().replace("$ROOT", str(ROOT)))
    replace = {"$ROOT/circuits/tutis_analog.spice": str(macro), "$ROOT/benches/converter.spice": str(testbench)}
    replace.update(parameters or {})
    deck = spice.write_deck(template, place["header"], place["netlist"], folder / Path(template).name, replace)
    if "$ROOT" in deck.read_text():
        raise ValueError(f"{deck} still names $ROOT")
    return deck


def run_side_by_side(decks):
    """Runs each deck in its own folder at once and returns their outputs in order."""
    decks = [Path(deck) for deck in decks]
    if len({deck.parent for deck in decks}) != len(decks):
        raise ValueError("two conversions would share a folder")
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = [pool.submit(spice.run, deck, deck.parent, RUN_LIMIT_S) for deck in decks]
        return [run.result() for run in runs]
