#!/usr/bin/env python3
"""Linearity bench: three conversions side by side, and the INL from their codes."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import convert  # noqa: E402
import converter_runs  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

CAPACITANCES_PF = (0.5, 2.0, 3.5)
TEMPLATE_LINE = ".param cx=2p"
# the runs measure the same drawn paths; their tap currents follow the sensor's charge by about 1e-4
RC_SPREAD = 1e-3


def label(cx_pf):
    return f"{cx_pf:g}".replace(".", "p")


def decks(place):
    template = converter_runs.BENCHES / "convert.sp"
    if TEMPLATE_LINE not in template.read_text().splitlines():
        raise ValueError(f"{template} has no line '{TEMPLATE_LINE}'")
    return [converter_runs.conversion_deck(place, place["folder"] / f"cx_{label(cx)}", template,
                                           {TEMPLATE_LINE: f".param cx={cx:g}p"})
            for cx in CAPACITANCES_PF]


def figures(runs):
    """INL of the codes over the capacitances, with each code and error.

    runs maps each capacitance in pF to the figures of its conversion.
    """
    if len(runs) < 3:
        raise ValueError(f"{len(runs)} conversions, three or more are needed")
    rcs = [run["rc_mohm"] for run in runs.values()]
    rc = sum(rcs) / len(rcs)
    if (max(rcs) - min(rcs)) / rc > RC_SPREAD:
        raise ValueError(f"the runs' coarse paths differ: {', '.join(f'{value:.6g}' for value in rcs)} Mohm")
    for cx, run in runs.items():
        if run["ovr"]:
            raise ValueError(f"the conversion of {cx:g} pF overranged")
    cxs = sorted(runs)
    codes = [runs[cx]["code"] for cx in cxs]
    lines = {"inl_pct_fs": measure.inl_pct_fs([cx * 1e-12 for cx in cxs], codes, rc * 1e6), "rc_mohm": rc}
    for cx in cxs:
        lines[f"code_{label(cx)}"] = runs[cx]["code"]
        lines[f"error_{label(cx)}_pct_fs"] = runs[cx]["error_pct_fs"]
    return lines


def main():
    place = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    written = decks(place)
    converter_runs.run_side_by_side(written)
    runs = {cx: convert.conversion(deck.parent / "convert.txt", cx * 1e-12, vdd)
            for cx, deck in zip(CAPACITANCES_PF, written)}
    spice.print_figures(figures(runs))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
