"""Ratios of single-electrode conversions, a / Cref and (a - b) / (a + b).

Each conversion steps one electrode (Ca on exc, or Cb or Cref on exc_b) while
the other stays at vssa, so the halves integrate that electrode's charge and
the summing node carries both sensors. Rc, Vexc, Vtap and Tclk enter both
codes alike and divide out, and what stays in a ratio is the part of each
code that does not scale with its charge. The logic truncates its quotients
to an LSB of 2^-13, and the model gives them exactly.
"""

import math

import numpy as np

from model import converter, differential

DITHER_POINTS = 32


def single(stepped, other, block, pair_loop):
    """The model's code of one electrode beside the other's sensor less the estimator's residue, and its terms."""
    code, terms = converter.convert(stepped, differential.loaded(block, pair_loop, stepped, other))
    return code - terms["dwell"], terms


def dithered_injection(stepped, other, block, pair_loop, plain):
    """The injection term averaged over charges spread across one code about plain, the code without it.

    At one charge the noiseless dwell turns a connection's small charge into a
    whole decision or none, where a conversion's noise spreads it over the
    neighbouring charges.
    """
    offsets = (np.arange(DITHER_POINTS) + 0.5) / DITHER_POINTS - 0.5
    loaded = differential.loaded(block, pair_loop, stepped, other)
    return float(np.mean(converter.injection_error(plain + offsets, loaded)))


def mean_code(stepped, other, block, pair_loop):
    """The code that a conversion gives on average, with its parts.

    The estimator's residue and the dwell's single decisions on the switches'
    charge are quantisation that the noise dithers and a loop averages, so the
    mean code leaves out the residue and takes the injection term averaged over
    one code of dither. The ratios and their drift are judged on this code.
    """
    undithered, terms = single(stepped, other, block, pair_loop)
    plain = undithered - terms["injection"]
    injection = dithered_injection(stepped, other, block, pair_loop, plain)
    return plain + injection, {"undithered": undithered, "plain": plain, "injection": injection}


def quotient(numerator, denominator):
    if not math.isfinite(numerator) or not math.isfinite(denominator) or denominator <= 0:
        raise ValueError(f"{numerator:.6g} over {denominator:.6g} is no ratio")
    return numerator / denominator


def reference_quotient(numerator, denominator):
    return quotient(numerator, denominator)


def differential_quotient(first, second):
    return quotient(first - second, first + second)


def ideal_reference_ratio(ca, cref):
    differential.check_pair(ca, cref)
    return reference_quotient(ca, cref)


def ideal_differential_ratio(ca, cb):
    differential.check_pair(ca, cb)
    return differential_quotient(ca, cb)


MODES = {"reference": (ideal_reference_ratio, reference_quotient),
         "differential": (ideal_differential_ratio, differential_quotient)}


def case(mode, pair, block, pair_loop):
    """One ratio from a conversion of the pair's first sensor alone and one of its second alone.

    a / Cref takes Ca on exc and Cref on exc_b, and (a - b) / (a + b) takes Ca
    and Cb. The case carries the ideal ratio, the error, both mean codes and
    their dithered injection terms, and as checks the ratio without the
    injection terms (plain) and with them at one charge (undithered).
    """
    ideal, combine = MODES[mode]
    target = ideal(*pair)
    codes, injection, plain, undithered = [], [], [], []
    for stepped, other in (pair, pair[::-1]):
        mean, parts = mean_code(stepped, other, block, pair_loop)
        codes.append(mean)
        injection.append(parts["injection"])
        plain.append(parts["plain"])
        undithered.append(parts["undithered"])
    value = combine(*codes)
    return {"ratio": value, "ideal": target, "error": value - target, "codes": tuple(codes),
            "injection": tuple(injection), "plain": combine(*plain), "undithered": combine(*undithered)}


def cases(reference_pair, differential_pair, block, pair_loop):
    """a / Cref of one pair and (a - b) / (a + b) of another."""
    return {"reference": case("reference", reference_pair, block, pair_loop),
            "differential": case("differential", differential_pair, block, pair_loop)}


def worst(values):
    """The value of largest size, with its sign, from a mapping of named values."""
    if not values:
        raise ValueError("no value to pick from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number")
    return max(values.values(), key=abs)


def drift_ppm_k(values, reference_temperature):
    """Drift of a figure against its value at the reference temperature, in ppm of that value a kelvin.

    values maps each temperature in C to the figure there, and the result maps
    every other temperature to its drift.
    """
    if reference_temperature not in values:
        raise ValueError(f"no value at the reference temperature {reference_temperature:g} C")
    if len(values) < 2:
        raise ValueError("a drift needs a second temperature")
    reference = values[reference_temperature]
    if not isinstance(reference, (int, float)) or not math.isfinite(reference) or reference == 0:
        raise ValueError(f"the value {reference!r} at {reference_temperature:g} C cannot be a reference")
    drifts = {}
    for temperature, value in values.items():
        if temperature == reference_temperature:
            continue
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"the value at {temperature:g} C is not a finite number")
        drifts[temperature] = 1e6 * (value / reference - 1) / (temperature - reference_temperature)
    return drifts


def drifts(found, reference_temperature, key="ratio"):
    """Each ratio's drift and that of the reference case's numerator code, from cases() by temperature.

    key "plain" takes the ratios without the injection terms and "undithered" with them at one charge.
    """
    ratios = {name: drift_ppm_k({temperature: by_mode[name][key] for temperature, by_mode in found.items()},
                                reference_temperature)
              for name in MODES}
    code = drift_ppm_k({temperature: by_mode["reference"]["codes"][0] for temperature, by_mode in found.items()},
                       reference_temperature)
    return ratios, code
