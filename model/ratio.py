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
    """The model's code of one electrode beside the other's sensor less the estimator's residue, and its terms.

    The residue is quantisation that the noise dithers and a loop averages, so
    the ratios and their drift are judged on this mean code.
    """
    code, terms = converter.convert(stepped, differential.loaded(block, pair_loop, stepped, other))
    return code - terms["dwell"], terms


def mean_code(stepped, other, block, pair_loop):
    return single(stepped, other, block, pair_loop)[0]


def dithered_injection(stepped, other, block, pair_loop, plain):
    """The injection term averaged over charges spread across one code about plain, the code without it.

    At one charge the noiseless dwell turns a connection's small charge into a
    whole decision or none, where a conversion's noise spreads it over the
    neighbouring charges. This is a check of the injection term, and the ratios
    stay on the mean code.
    """
    offsets = (np.arange(DITHER_POINTS) + 0.5) / DITHER_POINTS - 0.5
    loaded = differential.loaded(block, pair_loop, stepped, other)
    return float(np.mean(converter.injection_error(plain + offsets, loaded)))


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
    both injection terms, and as checks of the injection term the ratio without
    it (plain) and with it dithered.
    """
    ideal, combine = MODES[mode]
    target = ideal(*pair)
    codes, injection, plain, dithered = [], [], [], []
    for stepped, other in (pair, pair[::-1]):
        mean, terms = single(stepped, other, block, pair_loop)
        codes.append(mean)
        injection.append(terms["injection"])
        plain.append(mean - terms["injection"])
        dithered.append(plain[-1] + dithered_injection(stepped, other, block, pair_loop, plain[-1]))
    value = combine(*codes)
    return {"ratio": value, "ideal": target, "error": value - target, "codes": tuple(codes),
            "injection": tuple(injection), "plain": combine(*plain), "dithered": combine(*dithered)}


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

    key "plain" takes the ratios without the injection terms and "dithered" with them dithered.
    """
    ratios = {name: drift_ppm_k({temperature: by_mode[name][key] for temperature, by_mode in found.items()},
                                reference_temperature)
              for name in MODES}
    code = drift_ppm_k({temperature: by_mode["reference"]["codes"][0] for temperature, by_mode in found.items()},
                       reference_temperature)
    return ratios, code
