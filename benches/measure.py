"""Figures of a whole-converter run, from the waveforms that the decks write."""

import numpy as np

VEXC = 0.9
VTAP = 0.45
TCLK = 100e-9
FULL_SCALE = 4e-12
CONVERSION_CYCLES = 500
LATENCY_CYCLES = 16
RATIO_BITS = 16
RATIO_LSB = 2.0 ** -13
RESET_CYCLES = 10
FINE_SHARE = 17 / 16


def ideal_code(cx, rc):
    return 16 * cx * VEXC * rc / (VTAP * TCLK)


def error_pct_fs(code, cx, rc):
    full_scale = ideal_code(FULL_SCALE, rc)
    return 100 * abs(code - ideal_code(cx, rc)) / full_scale


def inl_pct_fs(cxs, codes, rc):
    """Largest distance from the line through the end points."""
    cxs = np.asarray(cxs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(cxs) < 3 or len(cxs) != len(codes) or not np.all(np.isfinite(codes)):
        raise ValueError("inl needs three or more finite codes, one per capacitance")
    order = np.argsort(cxs)
    cxs, codes = cxs[order], codes[order]
    slope = (codes[-1] - codes[0]) / (cxs[-1] - cxs[0])
    line = codes[0] + slope * (cxs - cxs[0])
    return 100 * np.max(np.abs(codes - line)) / ideal_code(FULL_SCALE, rc)


def crossings(time, signal, level, rising=True):
    above = signal > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def first_crossing(time, signal, level, rising=True):
    found = crossings(time, signal, level, rising)
    if len(found) == 0:
        raise ValueError(f"signal never crosses {level} {'rising' if rising else 'falling'}")
    return found[0]


def word_at(time, bits, when, threshold):
    """Two's-complement word sampled from analog bit levels, one column per bit, least significant first."""
    index = np.searchsorted(time, when)
    if index >= len(time):
        raise ValueError("sample time beyond the waveform")
    word = 0
    for position, column in enumerate(np.asarray(bits).T):
        if column[index] > threshold:
            word |= 1 << position
    width = np.asarray(bits).shape[1]
    if word >= 1 << (width - 1):
        word -= 1 << width
    return word


def code_at(time, bits, when, threshold):
    """The code, with its one fractional bit."""
    return word_at(time, bits, when, threshold) / 2


def ratio_at(time, bits, when, threshold):
    """The quotient on ratio[15:0]."""
    if np.asarray(bits).shape[1] != RATIO_BITS:
        raise ValueError(f"the ratio has {RATIO_BITS} bits")
    return word_at(time, bits, when, threshold) * RATIO_LSB


def conversion_window(valid_time):
    """Start and end of the conversion whose word rises on valid at valid_time.

    The logic presents a word LATENCY_CYCLES after the conversion's end, once its
    quotient is divided.
    """
    end = valid_time - LATENCY_CYCLES * TCLK
    return end - CONVERSION_CYCLES * TCLK, end


def window_mean(time, signal, start, stop):
    """Time average of a waveform between start and stop, by the trapezoidal rule."""
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ValueError("averaging window outside the waveform")
    inside = (time >= start) & (time <= stop)
    t = np.concatenate([[start], time[inside], [stop]])
    value = np.interp(t, time, signal)
    return np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(t)) / (stop - start)


def average_power_mw(time, current, vdd, start, stop):
    return 1e3 * vdd * abs(window_mean(time, current, start, stop))


def coarse_resistance(tap_voltage, summing_voltage, tap_current):
    """Coarse path resistance with its switch, from the mean current of one tap.

    Each tap feeds a coarse and a fine path of the same units in a 1:16 ratio, steered to
    the summing node or the dump node, both at vcm, so the tap carries 17/16 of the
    coarse path's current.
    """
    if tap_current == 0 or (tap_voltage - summing_voltage) / tap_current <= 0:
        raise ValueError("tap current does not flow from the tap toward vcm")
    return FINE_SHARE * (tap_voltage - summing_voltage) / tap_current


def wakeup_us(enable_time, release_time, meets_error, run_end):
    """Enable to the start of the first conversion that meets the error row.

    A conversion starts ten cycles before its first reset release. With one
    conversion simulated, a miss gives the run's end as a lower bound.
    """
    if not meets_error:
        return 1e6 * (run_end - enable_time)
    start = release_time - RESET_CYCLES * TCLK
    if start < enable_time:
        raise ValueError("conversion starts before enable")
    return 1e6 * (start - enable_time)


def read_table(path, columns):
    """A wrdata file with the sweep repeated before every vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise ValueError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not numbers")
    return data[:, 0], data[:, 1::2]
