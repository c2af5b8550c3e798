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
ITAIL = 120e-6
SINK_RATIO = 10
ISINK = SINK_RATIO * IBIAS
IBRANCH = ISINK - ITAIL / 2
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

# res_high_po_0p35 at tt: two heads and 0.99 kohm a micron, fitted to ngspice at two lengths
RHEAD = 970.0
RPER_UM = 990.0

# mim capacitance a square micron, edges neglected
CMIM = 2.02e-15

# the bias current follows the poly resistor and the mim capacitor its own corner,
# so gbw spreads by 1.6 from ss_cold to ff_hot, and this centre puts it at 11 to 18 mhz
TARGET_GBW = 14.7e6
SINK_DROP = 0.187
VDS_MARGIN = 0.33

# nulling zero for phase lead in reset, from a sweep of the stability bench
ZERO_HZ = 11.5e6


def vgs_at(device, length, gm_id):
    return gmid.size(device, length, gm_id, 1e-6, CORNER, TEMP)["vgs"]


def gm_id_for_vgs(device, length, vgs):
    """gm/ID at which a diode of this device sits at the given gate voltage."""
    grid = np.linspace(3.0, 16.0, 261)
    values = np.array([vgs_at(device, length, g) for g in grid])
    order = np.argsort(values)
    return float(np.interp(vgs, values[order], grid[order]))


def device(name, kind, length, gm_id, current, reason, drawn=None):
    """Size at a table length; a drawn length keeps W/L, which holds in long channels."""
    s = gmid.size(kind, length, gm_id, current, CORNER, TEMP)
    if drawn:
        s["w"] *= drawn / length
        s["cgg"] *= (drawn / length) ** 2
        length = drawn
    s.update(name=name, kind=kind, l=length, gm_id=gm_id, id=current, reason=reason)
    return s


def resistor_length(ohms):
    return (ohms - RHEAD) / RPER_UM


def main():
    rows = []

    pair = device("mp1/mp2", "pfet_01v8_lvt", 1.0, 14, ITAIL / 2, "gm/id 14, sets the noise", drawn=1.1)
    tail = device("mpt", "pfet_01v8_lvt", 2.0, 10, ITAIL, "mirror of ibias diode, x12")
    diode = device("mpb", "pfet_01v8_lvt", 2.0, 10, IBIAS, "ibias diode")
    sink = device("mn1/mn2", "nfet_01v8", 4.0, 14.3, ISINK, "the resistor sets its noise")
    sink_bias = device("mnb", "nfet_01v8", 4.0, 14.3, IBIAS, "sink bias diode, 1/10")
    ncasc = device("mn3/mn4", "nfet_01v8", 1.0, 20, IBRANCH, "folding cascode, saturated sinks while slewing")
    top = device("mp5/mp6", "pfet_01v8_lvt", 2.0, 11.3, IBRANCH, "top mirror, under mop at 1.62 V")
    pcasc = device("mp7/mp8", "pfet_01v8_lvt", 1.0, 14.1, IBRANCH, "top cascode")
    float_n = device("mnf", "nfet_01v8_lvt", 0.5, 13.5, IBRANCH / 2, "floating class-ab control")
    float_p = device("mpf", "pfet_01v8_lvt", 0.5, 12.7, IBRANCH / 2, "floating class-ab control")
    out_p = device("mop", "pfet_01v8_lvt", 1.0, 10.75, IQ_OUT, "output pmos")
    out_n = device("mon", "nfet_01v8_lvt", 0.5, 13, IQ_OUT, "output nmos")
    stack_np = device("mnd1", "nfet_01v8_lvt", 0.5, 13, ISTACK, "replica of mon")
    stack_nf = device("mnd2", "nfet_01v8_lvt", 0.5, 14, ISTACK, "replica of mnf")
    stack_pp = device("mpd1", "pfet_01v8_lvt", 1.0, 10.75, ISTACK, "replica of mop")
    stack_pf = device("mpd2", "pfet_01v8_lvt", 0.5, 13, ISTACK, "replica of mpf")
    rows += [pair, tail, diode, sink, sink_bias, ncasc, top, pcasc, float_n, float_p,
             out_p, out_n, stack_np, stack_nf, stack_pp, stack_pf]

    # cascode gate bias: the folding node sits on the sink resistor drop and the sink's margin
    vbnc = ncasc["vgs"] + SINK_DROP + sink["vgs"] - sink["vth"] + 0.1
    vbpc = pcasc["vgs"] + VDS_MARGIN
    gm_id_nc = gm_id_for_vgs("nfet_01v8", 4.0, vbnc)
    gm_id_pc = gm_id_for_vgs("pfet_01v8_lvt", 4.0, vbpc)
    rows.append(device("mnc", "nfet_01v8", 4.0, gm_id_nc, ISTACK, f"diode at {vbnc:.2f} V", drawn=4.67))
    rows.append(device("mpc", "pfet_01v8_lvt", 4.0, gm_id_pc, ISTACK, f"diode at vdda-{vbpc:.2f} V"))

    print(f"{'device':9} {'kind':14} {'l':>5} {'w':>8} {'gm/id':>6} {'id uA':>7} {'gm uS':>7} {'vgs':>6}  reason")
    for r in rows:
        print(f"{r['name']:9} {r['kind']:14} {r['l']:5.2f} {r['w']:8.2f} {r['gm_id']:6.1f} "
              f"{r['id'] * 1e6:7.1f} {r['gm'] * 1e6:7.1f} {r['vgs']:6.3f}  {r['reason']}")

    # degeneration
    r_sink = SINK_DROP / ISINK
    print()
    print(f"{'resistor':9} {'ohm':>8} {'l':>6}")
    for name, ohms in [("rn1/rn2", r_sink), ("rnb", SINK_RATIO * r_sink), ("rnb1/rnb2", 2 * SINK_RATIO * r_sink)]:
        print(f"{name:9} {ohms:8.0f} {resistor_length(ohms):6.2f}")
    loop_gain = sink["gm"] * r_sink
    print(f"sink gm r          {loop_gain:6.1f}, gm {sink['gm'] * 1e6:.0f} uS down to {sink['gm'] / (1 + loop_gain) * 1e6:.0f} uS")

    # gain
    gm1 = pair["gm"]
    r_sink_out = sink["gm"] / sink["gds"] * r_sink
    r_down = ncasc["gm"] / ncasc["gds"] / (1 / r_sink_out + pair["gds"])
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

    # compensation, split between the two output gates
    cc = gm1 / (2 * math.pi * TARGET_GBW)
    csum = CCABLE + CX_MAX + CSWITCH + pair["cgg"]
    cload = CCOMP_LOAD + CF * csum / (CF + csum)
    beta = CF / (CF + csum)
    p2 = gm2 / (2 * math.pi * cload)
    rz = 1 / gm2 + 1 / (2 * math.pi * ZERO_HZ * cc / 2)
    p1 = 1 / (2 * math.pi * r1 * gain2 * cc)
    print(f"miller capacitor   {cc * 1e12:6.2f} pF for {TARGET_GBW / 1e6:.1f} MHz, "
          f"two squares of {math.sqrt(cc / 2 / CMIM):.1f} um")
    print(f"nulling resistor   {rz / 1e3:6.2f} kohm each (l {resistor_length(rz):.2f}), zero at {ZERO_HZ / 1e6:.1f} MHz")
    print(f"output load        {cload * 1e12:6.2f} pF, feedback factor {beta:.3f} at 4.4 pF")
    print(f"dominant pole      {p1:8.1f} Hz")
    print(f"output pole        {p2 / 1e6:6.1f} MHz, loop crossover {beta * TARGET_GBW / 1e6:.1f} MHz")
    cfold = sink["cgg"] * 0.3 + pair["cgg"] * 0.25 + ncasc["cgg"]
    print(f"folding pole       {ncasc['gm'] / (2 * math.pi * cfold) / 1e6:6.1f} MHz (estimate)")

    # the steered half of the pair saturates against its sink, so two branch currents slew
    print(f"slew rate          {2 * IBRANCH / cc / 1e6:6.1f} V/us")

    # noise and offset referred to the input
    gamma = 2 / 3
    conductance = gamma * gm1 + 1 / r_sink + gamma * top["gm"]
    density = 8 * KT * conductance / gm1 ** 2
    print(f"white noise        {math.sqrt(density) * 1e9:6.1f} nV/rtHz (pair {gamma * gm1 / conductance:.0%})")
    sigma = [AVT["pfet_01v8_lvt"] / math.sqrt(pair["w"] * pair["l"]),
             AVT["nfet_01v8"] / math.sqrt(sink["w"] * sink["l"]) * sink["gm"] / (1 + loop_gain) / gm1,
             AVT["pfet_01v8_lvt"] / math.sqrt(top["w"] * top["l"]) * top["gm"] / gm1]
    offset = math.sqrt(2 * sum(s * s for s in sigma))
    print(f"offset             {3 * offset * 1e3:6.2f} mV (3 sigma of the transistors; pair "
          f"{3 * math.sqrt(2) * sigma[0] * 1e3:.2f}, sinks {3 * math.sqrt(2) * sigma[1] * 1e3:.2f}, "
          f"mirror {3 * math.sqrt(2) * sigma[2] * 1e3:.2f})")
    total = IBIAS + ITAIL + 2 * IBRANCH + IQ_OUT + IBIAS + 4 * ISTACK
    print(f"supply current     {total * 1e6:6.0f} uA")


if __name__ == "__main__":
    main()
