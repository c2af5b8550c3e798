#!/usr/bin/env python3
"""Agreement bench: one transistor conversion of 2 pF against the model's code at the same corner."""

import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))
import blocks  # noqa: E402
import convert  # noqa: E402
import spice  # noqa: E402
from model import conversion, converter  # noqa: E402


def macro_without_cells(source, path):
    """tutis_analog without its includes, so that the corner's netlist supplies the leaf cells."""
    lines = Path(source).read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith(".include")]
    if len(kept) == len(lines) or not any(line.lower().startswith(".subckt tutis_analog") for line in kept):
        raise ValueError(f"{source} is not the macro with its cell includes")
    Path(path).write_text("\n".join(kept) + "\n")
    return Path(path)


def conversion_deck(place):
    """The convert bench's deck, with the corner's cells in place of the macro's includes."""
    folder = place["folder"]
    macro = macro_without_cells(ROOT / "circuits" / "tutis_analog.spice", folder / "tutis_analog.spice")
    testbench = folder / "converter.spice"
    testbench.write_text((BENCHES / "converter.spice").read_text().replace("$ROOT", str(ROOT)))
    deck = spice.write_deck(BENCHES / "convert.sp", place["header"], place["netlist"], folder / "convert.sp",
                            {"$ROOT/circuits/tutis_analog.spice": str(macro),
                             "$ROOT/benches/converter.spice": str(testbench)})
    if "$ROOT" in deck.read_text():
        raise ValueError(f"{deck} still names $ROOT")
    return deck


def agreement(transistor_code, model_code, rc):
    """Difference of the two codes in % of the transistors' full scale."""
    return conversion.pct_fs(transistor_code - model_code, rc)


def main():
    place = spice.environment()
    folder = place["folder"]
    vdd = blocks.supply()

    spice.run(conversion_deck(place), folder, limit_s=1800)
    run = convert.conversion(folder / "convert.txt", conversion.CX, vdd)

    block = blocks.run(place, vdd)
    model_code, terms = converter.convert(conversion.CX, block)

    figures = {
        "agreement_pct_fs": agreement(run["code"], model_code, run["rc_mohm"] * 1e6),
        "code_transistors": run["code"],
        "code_model": model_code,
        "ideal_transistors": run["ideal_code"],
        "ideal_model": conversion.ideal_code(conversion.CX, block["rc"]),
        "rc_transistors_mohm": run["rc_mohm"],
        "rc_model_mohm": block["rc"] / 1e6,
        "error_transistors_pct_fs": run["error_pct_fs"],
    }
    figures.update({f"model_{name}_codes": value for name, value in terms.items()})
    spice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
