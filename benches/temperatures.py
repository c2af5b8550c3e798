"""The model's block decks at temperatures away from the corner's own, and the checks that the decks saw them."""

import re
from pathlib import Path

import blocks
import spice

BENCHES = Path(__file__).resolve().parent
TEMPERATURES = (-40.0, 27.0, 125.0)
REFERENCE = 27.0
ANALYSIS = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")


def label(temperature):
    """m40, 27 or 125, for figure and folder names."""
    text = f"{temperature:g}"
    return "m" + text[1:] if text.startswith("-") else text


def place_at(place, temperature):
    """A run folder of its own with a header that loads the corner's and then sets the temperature."""
    folder = place["folder"] / f"temperature_{label(temperature)}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".include {place['header']}\n.temp {temperature:g}\n")
    return dict(place, folder=folder, header=header)


def analysis_temperatures(output):
    """The temperature of every analysis that ngspice reports in its output."""
    found = []
    for match in ANALYSIS.finditer(output):
        try:
            found.append(float(match.group(1)))
        except ValueError:
            raise ValueError(f"unreadable analysis temperature {match.group(1)}")
    return found


def check_logs(folder, temperature):
    """Every model deck's log in folder reports its analyses at the temperature asked for, and at no other."""
    logs = sorted(Path(folder).glob("model_*.log"))
    if not logs:
        raise ValueError(f"no deck log in {folder}")
    for log in logs:
        found = analysis_temperatures(log.read_text())
        if not found:
            raise ValueError(f"{log.name} reports no analysis temperature")
        wrong = [value for value in found if abs(value - temperature) > 1e-6]
        if wrong:
            raise ValueError(f"{log.name} ran at {wrong[0]:g} C, not {temperature:g} C")


def check_rising(resistances):
    """The coarse path's resistance by temperature must rise with it, or the temperature did not reach the decks."""
    if len(resistances) < 2:
        raise ValueError("Rc at fewer than two temperatures")
    ordered = sorted(resistances.items())
    for (low, low_value), (high, high_value) in zip(ordered, ordered[1:]):
        if not high_value > low_value:
            raise ValueError(f"Rc does not rise from {low:g} C ({low_value:.6g} ohm) to {high:g} C "
                             f"({high_value:.6g} ohm): the temperature did not reach the decks")


def resistor_unit(place):
    """One 200 um res_high_po_0p35 unit under the place's header, in ohms."""
    deck = spice.write_deck(BENCHES / "model_temperature.sp", place["header"], place["netlist"],
                            place["folder"] / "model_temperature.sp")
    value = spice.figures(spice.run(deck, place["folder"]), ["res_unit_ohm"])["res_unit_ohm"]
    if not 1e4 < value < 1e7:
        raise ValueError(f"a res_high_po_0p35 unit of {value:.4g} ohm is not plausible")
    return value


def run(place, vdd, temperature):
    """Block figures, the pair's loop and a resistor unit at one temperature, checked against it."""
    moved = place_at(place, temperature)
    block = blocks.run(moved, vdd)
    loop = blocks.pair_loop(blocks.pair_figures(moved))
    unit = resistor_unit(moved)
    check_logs(moved["folder"], temperature)
    return block, loop, unit
