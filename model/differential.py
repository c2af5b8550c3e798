"""Conversion of a differential sensor pair, Ca from exc to sense and Cb from exc_b to sense.

exc_b steps opposite to exc at the same edge, so each half integrates
(Ca - Cb) Vexc, while both sensors load the summing node. Terms that follow
the charge take Ca - Cb, and the loop, which sees the summing node's
capacitance, takes Ca + Cb.
"""

import math

import numpy as np

from model import conversion, converter

# sensors of the block decks, single-ended and in the pair deck
SINGLE_LOAD = conversion.CX
PAIR = (4e-12, 4e-12)
LOOP_FIGURES = ("loop_lag", "gbw")


def check_pair(ca, cb):
    for name, value in (("Ca", ca), ("Cb", cb)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number of farads")
        if not 0 <= value <= conversion.FULL_SCALE:
            raise ValueError(f"{name} {value:.3g} F is outside 0 to {conversion.FULL_SCALE:.0e} F")


def charge_capacitance(ca, cb):
    """What the halves integrate, in farads of a single-ended sensor."""
    check_pair(ca, cb)
    return ca - cb


def sensor_load(ca, cb):
    """Sensor capacitance on the summing node, beside its own cable."""
    check_pair(ca, cb)
    return ca + cb


def ideal_code(ca, cb, rc):
    """16 (Ca - Cb) Vexc Rc / (Vtap Tclk)."""
    return conversion.ideal_code(charge_capacitance(ca, cb), rc)


def loaded(block, pair_loop, ca, cb):
    """The block with its loop at the summing-node load of a pair.

    The lag and gain-bandwidth are measured at two loads, 2 pF single-ended in
    block and 4 + 4 pF in pair_loop. Between and near them they lie on a line in
    Ca + Cb, as a first-order loop's lag (Cf + Csum) / (Cf wu) does. Every other
    figure of the block is taken with the summing node held or in reset, where
    the sensors do not act.
    """
    for name in LOOP_FIGURES:
        value = pair_loop.get(name)
        if value is None or not math.isfinite(value) or value <= 0:
            raise ValueError(f"the pair's {name} is missing or not positive")
    share = (sensor_load(ca, cb) - SINGLE_LOAD) / (sum(PAIR) - SINGLE_LOAD)
    moved = dict(block)
    for name in LOOP_FIGURES:
        moved[name] = block[name] + share * (pair_loop[name] - block[name])
    return moved


def convert(ca, cb, block, pair_loop):
    """The model's code of a pair in differential mode, and its terms in codes."""
    return converter.convert(charge_capacitance(ca, cb), loaded(block, pair_loop, ca, cb))


def overrange(ca, cb, block, pair_loop):
    """Overrange flag and the last coarse cycle of the slower half for a pair."""
    return converter.overrange(charge_capacitance(ca, cb), loaded(block, pair_loop, ca, cb))


def worst_error(pairs, block, pair_loop):
    """The largest error in % FS over the pairs, with each pair's code and error."""
    if not pairs:
        raise ValueError("no pair to convert")
    rows = {}
    for ca, cb in pairs:
        code, _ = convert(ca, cb, block, pair_loop)
        rows[(ca, cb)] = (code, conversion.pct_fs(code - ideal_code(ca, cb, block["rc"]), block["rc"]))
    return max(error for _, error in rows.values()), rows


def zero_codes(capacitances, block, pair_loop):
    """The largest size of the code with Ca = Cb, and the code at each capacitance."""
    if not capacitances:
        raise ValueError("no capacitance to convert")
    codes = {value: convert(value, value, block, pair_loop)[0] for value in capacitances}
    return float(np.max(np.abs(list(codes.values())))), codes
