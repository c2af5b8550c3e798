#!/usr/bin/env python3
"""Phase margin of the core's loop from its closed-loop response, integrating and in reset.

The core is a closed box with two reachable nets, the summing node and the output, so the
loop is not broken. Each configuration runs two copies of the core with the signal on the
excitation electrode, with unequal sensors and output loads. From their node voltages the
admittances of the box are solved at each frequency, and the loop gain is the return ratio
of the amplifier's transconductance with each sensor and the output's own load.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

import loopgain

# bench values of the two copies, the first load is the comparator's
SENSORS = (0.5e-12, 4.4e-12)
LOADS = (30e-15, 2e-12)
EXCITATION_R = 2e3
EXCITATION_C = 20e-12
CONFIGURATIONS = ("int", "rst")


def solve_box(freq, sensors, loads, responses):
    """Admittances of the core from two closed-loop responses (v_exc, v_sum, v_out).

    Summing node: s Cx (v_sum - v_exc) + Yg v_sum + Yf (v_sum - v_out) = 0.
    Output:       Yf (v_out - v_sum) + gm v_sum + Yo v_out + s Cl v_out = 0.
    Yf joins the output to the summing node, Yg is everything else on the summing node
    (cable, amplifier input), gm the amplifier's transconductance and Yo its output
    admittance with the output's own wiring. A sensor alone leaves v_out / v_sum unchanged,
    so the copies differ in their load, which separates the unknowns.
    """
    s = 2j * math.pi * np.asarray(freq)
    if len(responses) != 2 or len(sensors) != 2 or len(loads) != 2:
        raise ValueError("two responses are needed")
    if loads[0] == loads[1]:
        raise ValueError("the copies must differ in their load")
    (e1, s1, o1), (e2, s2, o2) = responses

    ground, feedback = solve2(s1, s1 - o1, -s * sensors[0] * (s1 - e1),
                              s2, s2 - o2, -s * sensors[1] * (s2 - e2))
    gm, output = solve2(s1, o1, -feedback * (o1 - s1) - s * loads[0] * o1,
                        s2, o2, -feedback * (o2 - s2) - s * loads[1] * o2)
    return {"s": s, "ground": ground, "feedback": feedback, "gm": gm, "output": output}


def solve2(a1, b1, r1, a2, b2, r2):
    """x, y from a1 x + b1 y = r1 and a2 x + b2 y = r2, element by element."""
    determinant = a1 * b2 - a2 * b1
    scale = np.abs(a1 * b2) + np.abs(a2 * b1)
    if np.any(np.abs(determinant) <= 1e-12 * scale):
        raise ValueError("the responses do not separate the unknowns")
    return (r1 * b2 - r2 * b1) / determinant, (a1 * r2 - a2 * r1) / determinant


def loop_gain(box, sensor, load):
    """Return ratio of the amplifier's transconductance with a sensor and load on the box."""
    s = box["s"]
    electrode = 1 / EXCITATION_R + s * EXCITATION_C
    branch = s * sensor * electrode / (s * sensor + electrode)
    summing = box["feedback"] + box["ground"] + branch
    out = box["feedback"] + box["output"] + s * load
    return box["gm"] * box["feedback"] / (summing * out - box["feedback"] ** 2)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    results = {}
    for configuration in CONFIGURATIONS:
        freq, *nodes = loopgain.read_nodes(folder / f"core_{configuration}.txt", nodes=6)
        box = solve_box(freq, SENSORS, LOADS, (nodes[0:3], nodes[3:6]))
        for sensor in SENSORS:
            label = f"{configuration}_{sensor * 1e12:g}".replace(".", "p")
            results[label] = loopgain.margin(freq, loop_gain(box, sensor, LOADS[0]), lowest_phase=120)
    print(loopgain.report(results))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"core_loop: {error}", file=sys.stderr)
        sys.exit(1)
