#!/usr/bin/env python3
"""Phase margin and unity-gain frequency of the integrator loop from the stability bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

import spice

CASES = ["int_0p5", "int_4p4", "rst_0p5", "rst_4p4"]


def read_nodes(path, nodes=2):
    """Frequency and complex node voltages from a wrdata file of an ac run.

    The file holds frequency, then re and im of each node.
    """
    data = spice.read_columns(path, 2 * nodes)
    return (data[:, 0],) + tuple(data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(nodes))


def read_loop(path):
    """Loop gain -v(sum)/v(inn) from the injected and returned voltages, positive and large
    at low frequency in a negative loop."""
    freq, injected, returned = read_nodes(path)
    if np.any(injected == 0):
        raise ValueError(f"{path}: zero injection")
    return freq, -returned / injected


def margin(freq, loop, lowest_phase=45):
    """Phase margin in degrees and unity-gain frequency in Hz at the first crossing.

    The loop phase at the lowest frequency must lie within lowest_phase degrees of zero,
    which a positive loop never does.
    """
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below one at the lowest frequency")
    if abs(phase[0]) > lowest_phase:
        raise ValueError(f"loop phase at the lowest frequency is {phase[0]:.0f} degrees, not a negative loop")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ValueError("loop gain never falls below one")
    k = below[0]
    # interpolate in log frequency and dB between the points around the crossing
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    y0, y1 = 20 * math.log10(magnitude[k - 1]), 20 * math.log10(magnitude[k])
    share = y0 / (y0 - y1)
    unity = 10 ** (x0 + share * (x1 - x0))
    phase_unity = phase[k - 1] + share * (phase[k] - phase[k - 1])
    # an ill-conditioned ac solution winds the phase through several turns
    if not -180 < 180 + phase_unity <= 180:
        raise ValueError(f"phase margin of {180 + phase_unity:.0f} degrees is not a physical loop")
    return 180 + phase_unity, unity


def worst(results):
    """The case with the least phase margin."""
    return min(results, key=lambda name: results[name][0])


def report(results):
    """Figure lines: the worst margin first, then every case's."""
    name = worst(results)
    lines = [f"pm_deg = {results[name][0]:.3f}", f"ugf_mhz = {results[name][1] / 1e6:.4f}"]
    for case, (phase_margin, unity) in results.items():
        lines.append(f"pm_{case}_deg = {phase_margin:.3f}")
        lines.append(f"ugf_{case}_mhz = {unity / 1e6:.4f}")
    return "\n".join(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    results = {}
    for name in CASES:
        freq, loop = read_loop(folder / f"loop_{name}.txt")
        results[name] = margin(freq, loop)
    print(report(results))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        sys.exit(1)
