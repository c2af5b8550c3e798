#!/usr/bin/env python3
"""Mismatch bench: one fixed-seed sample's offsets and resistances, and the model's error at 2 pF."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402
from model import conversion, dwell  # noqa: E402

BENCHES = Path(__file__).resolve().parent
LOOP_PHASE_FREQUENCY = 200e3
PREAMP_PHASE_FREQUENCY = 1e6
CMP_RANGE_MV = 7.9
DC_FIGURES = ["vos_mv", "loop_gain", "loop_phase", "cf_f", "rcp_ohm", "rcn_ohm", "rfp_ohm", "rfn_ohm", "exchange_f"]
CMP_FIGURES = ["preamp_phase_rad", "preamp_real", "vcmp_mv", "vcmp_bracket_mv"]


def phase_lag(phase, low_frequency_real):
    """Lag of a response behind its own sign at low frequency, in radians."""
    if low_frequency_real == 0:
        raise ValueError("the response has no sign at low frequency")
    reference = 0.0 if low_frequency_real > 0 else math.pi
    return (reference - phase + math.pi) % (2 * math.pi) - math.pi


def block_figures(dc, cmp):
    """The sample's parameters in SI units, checked for plausibility."""
    for name in ["rcp_ohm", "rcn_ohm", "rfp_ohm", "rfn_ohm"]:
        if not 1e5 < dc[name] < 1e9:
            raise ValueError(f"{name} {dc[name]:.4g} is not plausible")
    if not 1e-12 < dc["cf_f"] < 100e-12:
        raise ValueError(f"Cf {dc['cf_f']:.4g} F is not plausible")
    if not 1 < dc["loop_gain"] < 20:
        raise ValueError(f"noise gain {dc['loop_gain']:.4g} is not plausible")
    if not 1e-15 < dc["exchange_f"] < 1e-12:
        raise ValueError(f"exchange {dc['exchange_f']:.4g} F is not plausible")
    if abs(dc["vos_mv"]) > 50:
        raise ValueError(f"amplifier offset {dc['vos_mv']:.4g} mV: the integrator did not settle in reset")
    if abs(cmp["vcmp_mv"]) > CMP_RANGE_MV:
        raise ValueError(f"comparator offset {cmp['vcmp_mv']:.4g} mV is at the end of the bisection's range")
    if not 0 < cmp["vcmp_bracket_mv"] < 0.01:
        raise ValueError(f"bisection bracket {cmp['vcmp_bracket_mv']:.4g} mV")

    loop_lag = math.tan(phase_lag(dc["loop_phase"], dc["loop_gain"])) / (2 * math.pi * LOOP_PHASE_FREQUENCY)
    preamp_lag = math.tan(phase_lag(cmp["preamp_phase_rad"], cmp["preamp_real"])) \
        / (2 * math.pi * PREAMP_PHASE_FREQUENCY)
    if not 0 < loop_lag < 1e-6 or not 0 < preamp_lag < 1e-6:
        raise ValueError(f"lags of {loop_lag:.3g} s and {preamp_lag:.3g} s are not first-order lags")
    return {
        "vos": dc["vos_mv"] * 1e-3,
        "vcmp": cmp["vcmp_mv"] * 1e-3,
        "cf": dc["cf_f"],
        "rcp": dc["rcp_ohm"], "rcn": dc["rcn_ohm"], "rfp": dc["rfp_ohm"], "rfn": dc["rfn_ohm"],
        "rc": (dc["rcp_ohm"] + dc["rcn_ohm"]) / 2,
        "rf": (dc["rfp_ohm"] + dc["rfn_ohm"]) / 2,
        "exchange": dc["exchange_f"],
        "loop_lag": loop_lag,
        "preamp_lag": preamp_lag,
        "gbw": dc["loop_gain"] / (2 * math.pi * loop_lag),
    }


def halves(block, points=64, tclk=conversion.TCLK):
    """Both halves across one coarse unit at 2 pF, with the sample's threshold.

    The threshold charge Cf (Vos - Vcmp) is left on the island in the first
    half's frame and taken off in the second's, so the two halves see the
    opposite thresholds in fine units.
    """
    unit = conversion.code_charge(block["rc"])
    center = conversion.ideal_code(conversion.CX, block["rc"])
    lag = (block["loop_lag"] + block["preamp_lag"]) / tclk
    threshold = block["cf"] * (block["vos"] - block["vcmp"]) / unit
    charge = center + np.arange(points) * conversion.COARSE_UNITS / points
    first = dwell.simulate(charge, lag, threshold=threshold)
    second = dwell.simulate(charge, lag, threshold=-threshold)
    code = np.round(first["result"] + second["result"]) / 2
    return {
        "connections_difference": first["connections"] - second["connections"],
        "residue": (first["overshoot"] + second["overshoot"]) / 2,
        "dwell_error": code - charge,
    }


def error_terms(block, sweep):
    """Error terms at 2 pF in codes, each at its worst over the sweep."""
    rc, cf, vos = block["rc"], block["cf"], block["vos"]
    difference = sweep["connections_difference"]
    exchange = [conversion.path_exchange_error(vos, 0.0, block["exchange"], d, rc) for d in difference]
    ratio = [conversion.ratio_error(rc, block["rf"], r) for r in sweep["residue"]]
    return {
        "tap": conversion.tap_offset_error(conversion.CX, rc, vos),
        "comparator": conversion.comparator_offset_error(vos, block["vcmp"], cf, rc),
        "exchange": max(exchange, key=abs),
        "ratio": max(ratio, key=abs),
        "bandwidth": conversion.bandwidth_error(conversion.CX, rc, cf, block["gbw"]),
        "dwell": float(max(sweep["dwell_error"], key=abs)),
    }


def main():
    place = spice.environment()
    folder = place["folder"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    deck = spice.write_deck(BENCHES / "mismatch_dc.sp", place["header"], place["netlist"],
                            folder / "mismatch_dc.sp", {"SUPPLY": f"{vdd:g}"})
    dc = spice.figures(spice.run(deck, folder), DC_FIGURES)
    deck = spice.write_deck(BENCHES / "mismatch_cmp.sp", place["header"], place["netlist"],
                            folder / "mismatch_cmp.sp")
    cmp = spice.figures(spice.run(deck, folder), CMP_FIGURES)

    block = block_figures(dc, cmp)
    sweep = halves(block)
    terms = error_terms(block, sweep)
    error = conversion.worst_sum(terms)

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
        "connections_difference": float(max(sweep["connections_difference"], key=abs)),
        "residue_units": float(max(sweep["residue"])),
    }
    lines.update({f"error_{name}_codes": value for name, value in terms.items()})
    spice.print_figures(lines)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
