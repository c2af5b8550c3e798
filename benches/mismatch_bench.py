#!/usr/bin/env python3
"""Mismatch bench: one fixed-seed sample's offsets and resistances, and the model's error at 2 pF."""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import blocks  # noqa: E402
import spice  # noqa: E402
from model import conversion, converter  # noqa: E402

POINTS = 64


def sweep(block, points=POINTS):
    """Error terms at 2 pF in codes over charges spread across one coarse unit."""
    center = conversion.ideal_code(conversion.CX, block["rc"])
    charge = center + np.arange(points) * conversion.COARSE_UNITS / points
    first, second = converter.halves(charge, block)
    terms = converter.error_terms(conversion.CX, block, first, second)
    terms["injection"] = converter.injection_error(charge, block)
    code = np.round(first["result"] + second["result"]) / 2
    terms["dwell"] = code - charge
    return terms, first, second


def worst_terms(terms):
    """Each term at its largest size over the sweep, with its sign."""
    return {name: float(max(np.atleast_1d(value), key=abs)) for name, value in terms.items()}


def main():
    block = blocks.run(spice.environment(), blocks.supply())
    terms, first, second = sweep(block)
    worst = worst_terms(terms)
    error = conversion.worst_sum(worst)
    ovr, last_coarse = converter.overrange(conversion.FULL_SCALE, block)

    lines = {
        "error_pct_fs": conversion.pct_fs(error, block["rc"]),
        "error_codes": error,
        "vos_mv": block["vos"] * 1e3,
        "vcmp_mv": block["vcmp"] * 1e3,
        "rcp_mohm": block["rcp"] / 1e6,
        "rcn_mohm": block["rcn"] / 1e6,
        "rfp_mohm": block["rfp"] / 1e6,
        "rfn_mohm": block["rfn"] / 1e6,
        "ratio_error_pct": 100 * (conversion.COARSE_UNITS * block["rc"] / block["rf"] - 1),
        "exchange_ff": block["exchange"] * 1e15,
        "gbw_mhz": block["gbw"] / 1e6,
        "connections_difference": float(max(first["connections"] - second["connections"], key=abs)),
        "residue_units": float(max((first["overshoot"] + second["overshoot"]) / 2)),
        "ovr_4pf": ovr,
        "last_coarse_4pf": last_coarse,
    }
    lines.update({f"error_{name}_codes": value for name, value in worst.items()})
    spice.print_figures(lines)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
