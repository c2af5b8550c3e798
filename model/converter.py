"""The code of one conversion from the blocks' figures, and what moves it from the ideal."""

import numpy as np

from model import conversion, dwell

VCM = 0.6
SETTLE_CYCLES = dwell.COARSE_START - dwell.STEP_CYCLE


def loop(block, tclk=conversion.TCLK):
    """The loop's lag in clock cycles and its threshold charge Cf (Vos - Vcmp) in fine units."""
    lag = (block["loop_lag"] + block["preamp_lag"]) / tclk
    threshold = block["cf"] * (block["vos"] - block["vcmp"]) / conversion.code_charge(block["rc"])
    return lag, threshold


def halves(charge, block, injected=False, tclk=conversion.TCLK):
    """Both halves at the charges given, in fine units, with the block's threshold.

    The threshold charge Cf (Vos - Vcmp) is left on the island in the first
    half's frame and taken off in the second's, so the two halves see opposite
    thresholds in fine units. With injected, each connection of a path also
    puts its switches' charge on the summing node.
    """
    lag, threshold = loop(block, tclk)
    first_kicks, second_kicks = kicks(block) if injected else (None, None)
    first = dwell.simulate(charge, lag, threshold=threshold, kicks=first_kicks)
    second = dwell.simulate(charge, lag, threshold=-threshold, kicks=second_kicks)
    return first, second


def kicks(block):
    """The switches' charge of each connection in each half's frame, in fine units.

    The first half removes a positive charge, so its coarse current comes from
    vtn through cn and its positive fine cycles through fn. The second half
    mirrors it through cp and fp, and a charge put on the summing node counts
    against its own sign there.
    """
    unit = conversion.code_charge(block["rc"])
    charge = {path: value / unit for path, value in block["injection"].items()}
    first = {"coarse_positive": charge["cn"], "coarse_negative": charge["cp"],
             "fine_positive": charge["fn"], "fine_negative": charge["fp"]}
    second = {"coarse_positive": -charge["cp"], "coarse_negative": -charge["cn"],
              "fine_positive": -charge["fp"], "fine_negative": -charge["fn"]}
    return first, second


def injection_error(charge, block):
    """What the switches' charge moves the mean of the halves by, in codes.

    The dwell answers each connection's charge, so the charge is put into the
    halves' own loop rather than counted from the connections of a clean run.
    """
    plain = halves(charge, block)
    injected = halves(charge, block, injected=True)
    return (injected[0]["result"] + injected[1]["result"] - plain[0]["result"] - plain[1]["result"]) / 2


def leaked_charge(block, swing, coarse_cycles, tclk=conversion.TCLK):
    """Leakage into the summing node while the output is away from the threshold in each half.

    The output waits at the full step until coarse starts and then ramps back.
    What flows at the threshold is the same in both halves and cancels.
    """
    voltage, current = block["leakage"]
    rest = float(np.interp(VCM, voltage, current))
    charges = []
    for end, cycles in [(VCM - swing, coarse_cycles[0]), (VCM + swing, coarse_cycles[1])]:
        waiting = float(np.interp(end, voltage, current)) - rest
        ramp = conversion.excursion_mean(voltage, current, end, VCM) - rest
        charges.append(tclk * (SETTLE_CYCLES * waiting + cycles * ramp))
    return charges[0], charges[1]


def summing_rise(block, swing):
    """Mean rise of the summing node over each half's ramp, from its level at the threshold."""
    voltage, level = block["transfer"]
    rise = np.asarray(level) - float(np.interp(VCM, voltage, level))
    return (conversion.excursion_mean(voltage, rise, VCM - swing, VCM),
            conversion.excursion_mean(voltage, rise, VCM, VCM + swing))


def error_terms(cx, block, first, second):
    """The code error's terms that act outside the dwell, in codes, positive when the code reads high.

    cx may be negative, as a differential pair's Ca - Cb is. A half whose coarse
    phase runs negative counts its fine residue, its path's share of the offset
    and the summing node's rise with the other sign, so those terms take each
    half's direction.
    """
    rc, cf, vos = block["rc"], block["cf"], block["vos"]
    ideal = conversion.ideal_code(cx, rc)
    swing = conversion.step_swing(cx, cf)
    first_direction, second_direction = first["direction"], second["direction"]
    difference = first["connections"] - second["connections"]
    residue = (first_direction * first["overshoot"] + second_direction * second["overshoot"]) / 2
    first_rise, second_rise = summing_rise(block, swing)
    first_leak, second_leak = leaked_charge(block, swing, (first["coarse_cycles"], second["coarse_cycles"]))
    comparator = conversion.comparator_offset_error(vos, block["vcmp"], cf, rc)
    return {
        "bandwidth": conversion.bandwidth_error(cx, rc, cf, block["gbw"]),
        "ratio": conversion.ratio_error(rc, block["rf"], residue),
        "tap": conversion.tap_offset_error(cx, rc, vos),
        "comparator": comparator * (first_direction + second_direction) / 2,
        "exchange": conversion.path_exchange_error(vos, 0.0, block["exchange"], difference, rc),
        "leakage": conversion.unbalanced_charge_error(first_leak, second_leak, rc),
        "finite_gain": conversion.finite_gain_error(ideal, first_direction * first_rise,
                                                    second_direction * second_rise),
    }


def convert(cx, block):
    """The model's code at one sensor capacitance, and its terms in codes.

    The terms outside the dwell shift the charge that both halves balance. The
    injection term is what the switches' charge moves the halves by, and the
    dwell term what the estimator and rounding leave of the shifted charge.
    """
    ideal = conversion.ideal_code(cx, block["rc"])
    first, second = halves([ideal], block)
    terms = {name: float(np.squeeze(value)) for name, value in error_terms(cx, block, first, second).items()}
    balanced = ideal + sum(terms.values())
    first, second = halves([balanced], block, injected=True)
    code = conversion.output_code(float(first["result"][0]), float(second["result"][0]))
    terms["injection"] = float(injection_error([balanced], block)[0])
    terms["dwell"] = code - balanced - terms["injection"]
    return code, terms


def overrange(cx, block, tclk=conversion.TCLK):
    """Overrange flag and the last coarse cycle of the slower half at one sensor capacitance."""
    ideal = conversion.ideal_code(cx, block["rc"])
    lag, threshold = loop(block, tclk)
    flags, last = [], []
    for sign in (1, -1):
        half = dwell.simulate([ideal], lag, threshold=sign * threshold, strict=False)
        flags.append(bool(half["overrange"][0]))
        last.append(int(half["dwell_start"][0]) - 1 if half["dwell_start"][0] >= 0 else dwell.COARSE_LIMIT - 1)
    return int(any(flags)), max(last)
