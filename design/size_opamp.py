#!/usr/bin/env python3
"""Sizing of tutis_opamp from the gm/ID tables (typical corner, 27 C)."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

CORNER, TEMP = "tt", 27
KT = 1.380649e-23 * (273.15 + TEMP)

# bias and branch currents
IBIAS = 10e-6
ITAIL = 60e-6
IBRANCH = 20e-6
IQ_OUT = 50e-6
ISTACK = 5e-6

# loads of the integrator
CF = 9.9e-12
CCABLE = 20e-12
CX_MAX = 4.4e-12
CSWITCH = 0.1e-12
CCOMP_LOAD = 30e-15

# mismatch coefficients of the kit (avt in V um)
AVT = {"pfet_01v8_lvt": 10.89e-3, "nfet_01v8": 3.356e-3, "nfet_01v8_lvt": 5.456e-3, "pfet_01v8": 5.856e-3}

# the bias current and the mim corner spread gbw by 1.35 from ss_hot to ff_hot
TARGET_GBW = 14.5e6
VDS_MARGIN = 0.3


def vgs_at(device, length, gm_id):
    return gmid.size(device, length, gm_id, 1e-6, CORNER, TEMP)["vgs"]


def gm_id_for_vgs(device, length, vgs):
    """gm/ID at which a diode of this device sits at the given gate voltage."""
    grid = np.linspace(3.0, 16.0, 261)
    values = np.array([vgs_at(device, length, g) for g in grid])
    order = np.argsort(values)
    return float(np.interp(vgs, values[order], grid[order]))


def device(name, kind, length, gm_id, current, reason):
    s = gmid.size(kind, length, gm_id, current, CORNER, TEMP)
    s.update(name=name, kind=kind, l=length, gm_id=gm_id, id=current, reason=reason)
    return s


def main():
    rows = []

    pair = device("mp1/mp2", "pfet_01v8_lvt", 4.0, 10, ITAIL / 2, "gm/id 10, narrows the gbw spread")
    tail = device("mpt", "pfet_01v8_lvt", 2.0, 10, ITAIL, "mirror of ibias diode, x6")
    diode = device("mpb", "pfet_01v8_lvt", 2.0, 10, IBIAS, "ibias diode")
    sink = device("mn1/mn2", "nfet_01v8", 4.0, 7, ITAIL / 2 + IBRANCH, "gm/id 7, saturated at ss_hot")
    sink_bias = device("mnb", "nfet_01v8", 4.0, 7, IBIAS, "sink bias diode")
    ncasc = device("mn3/mn4", "nfet_01v8", 1.0, 14, IBRANCH, "folding cascode")
    top = device("mp5/mp6", "pfet_01v8_lvt", 4.0, 9, IBRANCH, "top mirror, saturated at ss_hot")
    pcasc = device("mp7/mp8", "pfet_01v8_lvt", 1.0, 13, IBRANCH, "top cascode")
    float_n = device("mnf", "nfet_01v8_lvt", 0.5, 14, IBRANCH / 2, "floating class-ab control")
    float_p = device("mpf", "pfet_01v8_lvt", 0.5, 13, IBRANCH / 2, "floating class-ab control")
    out_p = device("mop", "pfet_01v8_lvt", 1.0, 13, IQ_OUT, "output pmos")
    out_n = device("mon", "nfet_01v8_lvt", 0.5, 13, IQ_OUT, "output nmos")
    stack_np = device("mnd1", "nfet_01v8_lvt", 0.5, 13, ISTACK, "replica of mon")
    stack_nf = device("mnd2", "nfet_01v8_lvt", 0.5, 14, ISTACK, "replica of mnf")
    stack_pp = device("mpd1", "pfet_01v8_lvt", 1.0, 13, ISTACK, "replica of mop")
    stack_pf = device("mpd2", "pfet_01v8_lvt", 0.5, 13, ISTACK, "replica of mpf")
    rows += [pair, tail, diode, sink, sink_bias, ncasc, top, pcasc, float_n, float_p,
             out_p, out_n, stack_np, stack_nf, stack_pp, stack_pf]

    # cascode gate bias from diodes a margin above the cascode gate voltage
    vbnc = ncasc["vgs"] + VDS_MARGIN
    vbpc = pcasc["vgs"] + VDS_MARGIN
    gm_id_nc = gm_id_for_vgs("nfet_01v8", 4.0, vbnc)
    gm_id_pc = gm_id_for_vgs("pfet_01v8_lvt", 4.0, vbpc)
    rows.append(device("mnc", "nfet_01v8", 4.0, gm_id_nc, ISTACK, f"diode at {vbnc:.2f} V"))
    rows.append(device("mpc", "pfet_01v8_lvt", 4.0, gm_id_pc, ISTACK, f"diode at vdda-{vbpc:.2f} V"))

    print(f"{'device':9} {'kind':14} {'l':>5} {'w':>8} {'gm/id':>6} {'id uA':>7} {'gm uS':>7} {'vgs':>6}  reason")
    for r in rows:
        print(f"{r['name']:9} {r['kind']:14} {r['l']:5.2f} {r['w']:8.2f} {r['gm_id']:6.1f} "
              f"{r['id'] * 1e6:7.1f} {r['gm'] * 1e6:7.1f} {r['vgs']:6.3f}  {r['reason']}")

    # gain
    gm1 = pair["gm"]
    r_down = ncasc["gm"] / ncasc["gds"] / (sink["gds"] + pair["gds"])
    r_up = pcasc["gm"] / pcasc["gds"] / top["gds"]
    r1 = 1 / (1 / r_down + 1 / r_up)
    gain1 = gm1 * r1
    gm2 = out_p["gm"] + out_n["gm"]
    r2 = 1 / (out_p["gds"] + out_n["gds"])
    gain2 = gm2 * r2
    print()
    print(f"first stage gain   {20 * math.log10(gain1):6.1f} dB (rout {r1 / 1e6:.1f} Mohm)")
    print(f"second stage gain  {20 * math.log10(gain2):6.1f} dB (gm2 {gm2 * 1e3:.2f} mS)")
    print(f"dc gain            {20 * math.log10(gain1 * gain2):6.1f} dB")

    # compensation
    cc = gm1 / (2 * math.pi * TARGET_GBW)
    csum = CCABLE + CX_MAX + CSWITCH + pair["cgg"]
    cload = CCOMP_LOAD + CF * csum / (CF + csum)
    beta = CF / (CF + csum)
    p2 = gm2 / (2 * math.pi * cload)
    rz = (1 + cload / cc) / gm2
    p1 = 1 / (2 * math.pi * r1 * gain2 * cc)
    print(f"miller capacitor   {cc * 1e12:6.2f} pF for {TARGET_GBW / 1e6:.0f} MHz")
    print(f"nulling resistor   {rz / 1e3:6.2f} kohm (zero on the output pole)")
    print(f"output load        {cload * 1e12:6.2f} pF, feedback factor {beta:.3f} at 4.4 pF")
    print(f"dominant pole      {p1:8.1f} Hz")
    print(f"output pole        {p2 / 1e6:6.1f} MHz, loop crossover {beta * TARGET_GBW / 1e6:.1f} MHz")
    fold = gmid.size("nfet_01v8", 1.0, 14, IBRANCH, CORNER, TEMP)
    cfold = sink["cgg"] * 0.3 + pair["cgg"] * 0.25 + fold["cgg"]
    print(f"folding pole       {ncasc['gm'] / (2 * math.pi * cfold) / 1e6:6.1f} MHz (estimate)")
    print(f"slew rate          {ITAIL / cc / 1e6:6.1f} V/us")

    # noise and offset referred to the input
    gamma = 2 / 3
    density = 8 * KT * gamma * (1 + sink["gm"] / gm1 + top["gm"] / gm1) / gm1
    print(f"white noise        {math.sqrt(density) * 1e9:6.1f} nV/rtHz")
    sigma = [AVT["pfet_01v8_lvt"] / math.sqrt(pair["w"] * pair["l"]),
             AVT["nfet_01v8"] / math.sqrt(sink["w"] * sink["l"]) * sink["gm"] / gm1,
             AVT["pfet_01v8_lvt"] / math.sqrt(top["w"] * top["l"]) * top["gm"] / gm1]
    offset = math.sqrt(2 * sum(s * s for s in sigma))
    print(f"offset             {3 * offset * 1e3:6.2f} mV (3 sigma; pair {3 * math.sqrt(2) * sigma[0] * 1e3:.2f}, "
          f"sinks {3 * math.sqrt(2) * sigma[1] * 1e3:.2f}, mirror {3 * math.sqrt(2) * sigma[2] * 1e3:.2f})")
    total = IBIAS + ITAIL + 2 * IBRANCH + IQ_OUT + IBIAS + 4 * ISTACK
    print(f"supply current     {total * 1e6:6.0f} uA")


if __name__ == "__main__":
    main()
