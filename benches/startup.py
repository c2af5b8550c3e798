#!/usr/bin/env python3
"""Start-up and settling times of tutis_bias from the records of benches/startup.sp."""

import os
import sys
from pathlib import Path

import numpy as np

CASES = {
    # record, share of the reference signal's final value that starts the clock
    "supply_first": ("startup_supply_first.txt", 0.5),
    "enable_first": ("startup_enable_first.txt", 0.95),
}
STARTED = 1e-6
FINAL_SHARE = 0.01


class RecordError(Exception):
    pass


def read_record(path):
    """Time, output current and reference signal from a wrdata file with one time column."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RecordError(f"{path}: too short")
    header = lines[0].split()
    if len(header) != 3 or header[0] != "time":
        raise RecordError(f"{path}: unexpected header {lines[0]!r}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10:
        raise RecordError(f"{path}: expected three columns and at least ten rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: values not finite or time not increasing")
    return data[:, 0], data[:, 1], data[:, 2]


def rising_crossing(time, signal, level):
    """Last time the signal rises through level and stays above it, interpolated."""
    below = np.nonzero(signal < level)[0]
    if len(below) == 0:
        return time[0]
    index = below[-1]
    if index == len(time) - 1:
        raise RecordError("reference signal never reaches its level")
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) / (s1 - s0) * (t1 - t0)


def last_exit(time, inside, values, level, start):
    """Time after which `inside` holds for good, interpolated on values against level."""
    after = time >= start
    outside = np.nonzero(after & ~inside)[0]
    if len(outside) == 0:
        return start
    index = outside[-1]
    if index == len(time) - 1:
        return time[-1]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    if v1 == v0:
        return t1
    return min(max(t0 + (level - v0) / (v1 - v0) * (t1 - t0), t0), t1)


def measure(time, current, reference, share):
    """Start-up and settling times in seconds after the reference edge, and the final current.

    A record whose final current is below STARTED never started, and both times are then the
    length of the record after the reference edge, which is a lower bound.
    """
    start = rising_crossing(time, reference, share * reference[-1])
    tail = time >= time[-1] - FINAL_SHARE * (time[-1] - time[0])
    final = float(np.mean(current[tail]))
    if final < STARTED:
        length = time[-1] - start
        return length, length, final

    level = 0.95 * final
    startup = last_exit(time, current >= level, current, level, start) - start

    error = np.abs(current - final)
    band = 0.001 * final
    settle = last_exit(time, error <= band, error, band, start) - start
    return startup, settle, final


def worst(results):
    """Largest start-up and settling times over the cases."""
    return max(r[0] for r in results.values()), max(r[1] for r in results.values())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    results = {}
    try:
        for name, (record, share) in CASES.items():
            results[name] = measure(*read_record(folder / record), share)
    except RecordError as error:
        print(f"startup.py: {error}", file=sys.stderr)
        return 1

    for name, (startup, settle, final) in results.items():
        print(f"startup_{name}_us = {startup * 1e6:.4g}")
        print(f"settle_{name}_us = {settle * 1e6:.4g}")
        print(f"final_{name}_ua = {final * 1e6:.4g}")
    startup, settle = worst(results)
    print(f"startup_us = {startup * 1e6:.4g}")
    print(f"settle_us = {settle * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
