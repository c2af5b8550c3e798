#!/usr/bin/env python3
"""Sizes of tutis_bias from the gm/ID tables of design/gmid.py."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

CORNERS = [("tt", 27), ("ss", -40), ("ss", 125), ("ff", 125)]

BRANCH_CURRENT = 2.5e-6
OUTPUT_CURRENT = 10e-6
RATIO = 4
PMOS_LENGTH = 2.0
NMOS_LENGTH = 4.0
PMOS_GM_ID = 14
NMOS_GM_ID = 10

# res_high_po_0p35 at tt, from an operating point of 10 um and 40 um bars
OHM_PER_UM = 995.0
OHM_ENDS = 963.0


def gate_voltage_at_density(device, length, density, corner, temp):
    """Gate voltage at which a device carries `density` amperes per micrometre."""
    table = gmid.load(device, corner, temp)
    rows = table[np.isclose(table[:, 0], length)]
    vgs, drain = rows[:, 1], rows[:, 2] / gmid.WIDTH
    # the leakage floor below threshold makes the curve flat, so keep the rising part only
    rising = vgs > vgs[np.argmin(np.abs(drain - 1e-9))]
    return float(np.interp(density, drain[rising], vgs[rising]))


def snap(width):
    return max(0.42, round(width * 4) / 4)


def main():
    print("tutis_bias sizing")

    # pmos pair, unit and RATIO times wider with the resistor
    unit = gmid.size("pfet_01v8", PMOS_LENGTH, PMOS_GM_ID, BRANCH_CURRENT, "tt", 27)
    pmos_width = snap(unit["w"])
    print(f"  mp1 pfet_01v8 w={pmos_width} l={PMOS_LENGTH}  gm/id {PMOS_GM_ID}, vsg {unit['vgs']:.3f} V")
    print(f"  mp2 pfet_01v8 w={pmos_width} l={PMOS_LENGTH} x{RATIO}  own well at its source")

    # degeneration from the two gate voltages at tt
    density = BRANCH_CURRENT / pmos_width
    vsg_unit = gate_voltage_at_density("pfet_01v8", PMOS_LENGTH, density, "tt", 27)
    vsg_wide = gate_voltage_at_density("pfet_01v8", PMOS_LENGTH, density / RATIO, "tt", 27)
    resistance = (vsg_unit - vsg_wide) / BRANCH_CURRENT
    length = round((resistance - OHM_ENDS) / OHM_PER_UM, 1)
    print(f"  rs res_high_po_0p35 l={length}  {resistance / 1e3:.1f} kohm for "
          f"{(vsg_unit - vsg_wide) * 1e3:.0f} mV at {BRANCH_CURRENT * 1e6:.1f} uA")

    # nmos mirror and outputs
    mirror = gmid.size("nfet_01v8", NMOS_LENGTH, NMOS_GM_ID, BRANCH_CURRENT, "tt", 27)
    nmos_width = snap(mirror["w"])
    copies = round(OUTPUT_CURRENT / BRANCH_CURRENT)
    print(f"  mn1 mn2 nfet_01v8 w={nmos_width} l={NMOS_LENGTH}  gm/id {NMOS_GM_ID}, vgs {mirror['vgs']:.3f} V, "
          f"vdsat about {2 / NMOS_GM_ID:.2f} V")
    print(f"  iamp icmp nfet_01v8 w={nmos_width} l={NMOS_LENGTH} mult={copies}  "
          f"{copies * BRANCH_CURRENT * 1e6:.0f} uA each, output resistance "
          f"{1 / (copies * mirror['gds']) / 1e6:.1f} Mohm")

    # expected current against corner, resistor held at its tt value
    print("  expected branch current with the tt resistor (the kit's resistor corners move it further):")
    for corner, temp in CORNERS:
        current = BRANCH_CURRENT
        for _ in range(40):
            density = current / pmos_width
            drop = (gate_voltage_at_density("pfet_01v8", PMOS_LENGTH, density, corner, temp)
                    - gate_voltage_at_density("pfet_01v8", PMOS_LENGTH, density / RATIO, corner, temp))
            current = 0.5 * current + 0.5 * drop / resistance
        print(f"    {corner} {temp:4d} C  {current * 1e6:.2f} uA a branch, "
              f"{copies * current * 1e6:.1f} uA an output")

    total = 2 * BRANCH_CURRENT + 2 * copies * BRANCH_CURRENT
    print(f"  supply current at tt: {2 * BRANCH_CURRENT * 1e6:.1f} uA core, {total * 1e6:.1f} uA with both outputs")

    # start-up, the sense pull-down mirrors nb and overrides a weak pull-up once the core runs
    pull_down = 0.52 / 4 / (nmos_width / NMOS_LENGTH)
    print(f"  start-up: mst nfet_01v8 w=0.42 l=1 pulls pb to vssa; sense pull-up three pfet_01v8 w=0.42 l=20 "
          f"in series; pull-down nfet_01v8 w=0.52 l=4, {pull_down:.2f} of a branch")

if __name__ == "__main__":
    main()
