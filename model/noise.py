"""Noise of a conversion from .noise spectra, with the conversion's own sampling.

Spectra are one-sided densities in V/rtHz, charges are rms coulombs, and each
function says whether it gives a half or a whole conversion.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
WHITE_BAND = (0.5e6, 2e6)


def _check(freq, *densities):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequency must be positive and increasing")
    for density in densities:
        density = np.asarray(density)
        if density.shape != freq.shape or not np.all(np.isfinite(density)):
            raise ValueError("a spectrum does not match its frequencies or is not finite")
    return freq


def integrate(freq, power):
    """Integral of a power density over frequency, by trapezoids in linear frequency."""
    freq = _check(freq, power)
    power = np.asarray(power, dtype=float)
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq)))


def white_floor(freq, density, band=WHITE_BAND):
    """The white level of a density, its median over a band above the flicker corner."""
    freq = _check(freq, density)
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 3:
        raise ValueError("too few points in the white band")
    return float(np.median(np.asarray(density)[inside]))


def white_share(freq, density, floor, band=WHITE_BAND):
    """Share of the power at each frequency that is white.

    Below the white band the excess over the floor is flicker, which the
    flicker term weighs with the sample times. From the band upward every
    rise is the loop's own shaping and counts as white.
    """
    freq = _check(freq, density)
    density = np.asarray(density, dtype=float)
    share = np.ones_like(freq)
    below = freq < band[0]
    share[below] = np.minimum(1.0, floor ** 2 / np.maximum(density[below], 1e-300) ** 2)
    return share


def flicker_power(freq, density, floor, band=WHITE_BAND):
    """Power density of the excess over the white floor, below the white band."""
    density = np.asarray(density, dtype=float)
    share = white_share(freq, density, floor, band)
    return density ** 2 * (1 - share)


def reset_term(freq, island, cf, share):
    """Charge frozen at reset release, rms per half.

    island is the density of (1 + Csum/Cf) v_sum - v_out in reset, so Cf times
    it is the island's charge. The reset resistor's own kT Cf is inside it,
    because the resistor and the switch make their thermal noise in .noise.
    """
    share = np.asarray(share, dtype=float)
    return cf * math.sqrt(integrate(freq, np.asarray(island) ** 2 * share))


def sample_weight(freq, times, release, half, csum, cf, tclk):
    """Power weight of input-referred noise in the code's charge, whole conversion.

    Within a half the island keeps Csum e(release) and the dwell balances at
    (Csum + Cf) e(t) over the window, so the half reads Csum (e(release) - mean
    e(t)) - Cf mean e(t). The second half, half a conversion later, enters with
    the other sign, and the code is their mean.
    """
    freq = np.asarray(freq, dtype=float)
    omega = 2 * math.pi * freq[:, None] * tclk
    window = np.mean(np.exp(-1j * omega * (np.asarray(times)[None, :] - release)), axis=1)
    within = csum * (1 - window) - cf * window
    between = np.sin(math.pi * freq * half * tclk)
    return np.abs(within) ** 2 * between ** 2


def half_weight(freq, times, release, csum, cf, tclk):
    """Power weight of input-referred noise in the result of one half, in charge."""
    freq = np.asarray(freq, dtype=float)
    omega = 2 * math.pi * freq[:, None] * tclk
    window = np.mean(np.exp(-1j * omega * (np.asarray(times)[None, :] - release)), axis=1)
    return np.abs(csum * (1 - window) - cf * window) ** 2


def threshold_weight(freq, times, half, cf, tclk):
    """The same weight for noise at the comparator's input, which the release does not see."""
    freq = np.asarray(freq, dtype=float)
    omega = 2 * math.pi * freq[:, None] * tclk
    window = np.mean(np.exp(-1j * omega * np.asarray(times)[None, :]), axis=1)
    between = np.sin(math.pi * freq * half * tclk)
    return np.abs(cf * window) ** 2 * between ** 2


def flicker_term(freq, power, weight):
    """Charge of the flicker excess over the conversion, rms."""
    return math.sqrt(integrate(freq, np.asarray(power) * np.asarray(weight)))


def decision_sigma(freq, output, preamp, share):
    """Output noise that a decision sees, rms volts, through the preamplifier's shape.

    preamp is the preamplifier's gain at each frequency, normalised here to its
    value at the lowest frequency.
    """
    preamp = np.abs(np.asarray(preamp))
    if preamp[0] == 0:
        raise ValueError("preamplifier gain is zero")
    shape = (preamp / preamp[0]) ** 2
    return math.sqrt(integrate(freq, np.asarray(output) ** 2 * shape * np.asarray(share)))


def comparator_sigma(freq, latch_input, preamp_gain, share):
    """Comparator noise referred to its input, rms volts."""
    if not preamp_gain > 0:
        raise ValueError("preamplifier gain must be positive")
    return math.sqrt(integrate(freq, np.asarray(latch_input) ** 2 * np.asarray(share))) / preamp_gain


def resistor_term(temperature, seconds, resistance):
    """Thermal current of a path integrated while it feeds the summing node, rms per half."""
    kelvin = temperature + 273.15
    if not seconds >= 0 or not resistance > 0:
        raise ValueError("time must not be negative and resistance must be positive")
    return math.sqrt(2 * BOLTZMANN * kelvin * seconds / resistance)


def per_conversion(half_charge):
    """A white term of the conversion from its figure for one half."""
    return half_charge / math.sqrt(2)


def total(terms):
    return math.sqrt(sum(value ** 2 for value in terms.values()))
