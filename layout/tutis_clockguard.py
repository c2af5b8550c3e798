#!/usr/bin/env python3
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import (BUILD, LAYER, TRACK, Canvas, Row, Tracks, Trunks, capacitor, finish,  # noqa: E402
                  generate_capacitors, snap, stack, write)

GDS = os.path.join(BUILD, "gds", "tutis_clockguard.gds")

PORTS = ["vdda", "vssa", "en", "clk", "rst", "cp", "cn", "fp", "fn", "cp_g", "cn_g", "fp_g", "fn_g", "clk_lost"]

# gates: w, l; the logic pfets are 0.25 um long against leakage at ff and 125 C
LOGIC_N = (0.42, 0.15)
LOGIC_P = (0.84, 0.25)
PASS = (0.42, 0.15)

# timer
FEED = (0.84, 0.25)
CLEAR = (2.0, 0.15)
SENSE_N = (1.0, 1.0)
SENSE_P = (0.42, 2.0)
LATCH = (0.42, 2.0)
UNIT_L = 200.0
RAMP_SIDE = 11.0

# nets that the bus joins between the logic's trunks and the timers', with each sense output between supplies
BUS = ["clock_high_b", "clock_low_b", "en_b", "vssa", "sensed_high", "vdda", "sensed_low"]
BUS_PITCH = 1.2


def inverter(n_row, p_row, a, y):
    n_row.device("n", False, *LOGIC_N, 1, y, a, "vssa")
    p_row.device("p", False, *LOGIC_P, 1, y, a, "vdda")


def nand(n_row, p_row, inputs, y):
    """Series n stack and parallel p; a third input gets a diffusion of its own, since a
    diffusion has gate bars on two sides only."""
    w, length = LOGIC_N
    a, b = inputs[:2]
    columns = [y, y + "_n1", y + "_n2"] if len(inputs) == 3 else [y, y + "_n1", "vssa"]
    n_row.mos("n", False, length, w, columns, [a, b],
              {y: "top", columns[2]: "bottom", a: "top", b: "bottom"}, local=[y + "_n1"])
    w, length = LOGIC_P
    p_row.mos("p", False, length, w, ["vdda", y, "vdda"], [a, b], {y: "top", "vdda": "bottom", a: "top", b: "bottom"})
    if len(inputs) == 3:
        n_row.device("n", False, *LOGIC_N, 1, y + "_n2", inputs[2], "vssa")
        p_row.device("p", False, *LOGIC_P, 1, y, inputs[2], "vdda")


def gate(n_row, p_row, line):
    """Pass gate of one charge-path line and its pull-down on one diffusion."""
    w, length = PASS
    out = line + "_g"
    n_row.mos("n", False, length, w, [line, out, "vssa"], ["ok", "lost"],
              {line: "top", out: "top", "vssa": "bottom", "ok": "top", "lost": "bottom"})
    p_row.device("p", False, w, length, 1, line, "lost", out)


def timer(level):
    """One timer's rows and trunks; both timers come from here, so they are drawn alike."""
    ramp, sensed, phase = "ramp_" + level, "sensed_" + level, "clock_" + level + "_b"
    feed, links = level + "_feed", [f"{level}_r{k}" for k in (1, 2, 3)]
    # the clock phase is farthest from the ramp, with vssa between them
    trunks = Trunks(level, 0, 1, first=[phase, "en_b", "vdda", sensed, "vssa"], last=[ramp])
    p_row = Row("p", "vdda", lambda net: trunks)
    n_row = Row("n", "vssa", lambda net: trunks)
    res_row = Row("n", "vssa", lambda net: trunks)
    # the ramp takes the top channels alone, and the sense output and the clock phase the bottom ones
    up, down = dict(gate_side="top", sd_sides=("bottom", "bottom")), dict(gate_side="bottom", sd_sides=("top", "bottom"))
    p_row.device("p", False, *FEED, 1, feed, "en_b", "vdda")
    p_row.device("p", True, *SENSE_P, 1, sensed, ramp, "vdda", **up)
    p_row.device("p", False, *LATCH, 1, ramp, sensed, "vdda", **down)
    n_row.device("n", False, *CLEAR, 1, ramp, phase, "vssa", **down)
    n_row.device("n", True, *SENSE_N, 1, sensed, ramp, "vssa", **up)

    # series chain, ending at the ramp in the bottom channel next to the other rows
    res_row.res(UNIT_L, links[0], feed)
    res_row.res(UNIT_L, links[0], links[1])
    res_row.res(UNIT_L, links[2], links[1])
    res_row.res(UNIT_L, links[2], ramp)
    return trunks, [p_row, n_row, res_row]


def lengthen_small_met1(cv, least=0.083):
    """The inner column of a 0.42 um stack holds one contact, and its first metal alone is
    under the minimum area, so every such island is lengthened about its centre."""
    number, datatype = LAYER["met1"]
    shapes = [p for p in cv.cell.polygons if (p.layer, p.datatype) == (number, datatype)]
    for island in gdstk.boolean(shapes, [], "or", layer=number, datatype=datatype):
        if island.area() >= least:
            continue
        (x0, y0), (x1, y1) = island.bounding_box()
        half = snap(least / (x1 - x0) / 2 + 0.01)
        middle = (y0 + y1) / 2
        cv.rect("met1", x0, middle - half, x1, middle + half)


def main():
    caps = generate_capacitors([RAMP_SIDE])
    lib = gdstk.Library("tutis_clockguard_lib", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("tutis_clockguard")
    cv = Canvas(top)

    # logic rows at the bottom
    # the sense outputs' trunks come first
    logic = Trunks("logic", 0, 1, first=["sensed_high", "vssa", "sensed_low", "vdda"])
    n_row = Row("n", "vssa", lambda net: logic)
    p_row = Row("p", "vdda", lambda net: logic)
    inverter(n_row, p_row, "en", "en_b")
    nand(n_row, p_row, ["clk", "en"], "clock_high_b")
    nand(n_row, p_row, ["clock_high_b", "en"], "clock_low_b")
    nand(n_row, p_row, ["rst", "ok"], "clear_b")
    nand(n_row, p_row, ["ok", "held_b"], "clk_lost")
    nand(n_row, p_row, ["clk_lost", "clear_b", "en"], "held_b")
    for line in ("cp", "cn", "fp", "fn"):
        gate(n_row, p_row, line)
    logic_tracks, logic_top = stack(cv, [n_row, p_row], logic)

    # the sense outputs are weak, so their nand and its inverter have short rows of their own
    # above the logic, flush with its trunks
    sense_n = Row("n", "vssa", lambda net: logic)
    sense_p = Row("p", "vdda", lambda net: logic)
    inverter(sense_n, sense_p, "lost", "ok")
    nand(sense_n, sense_p, ["sensed_high", "sensed_low"], "lost")
    for row in (sense_n, sense_p):
        row.build(Canvas(gdstk.Cell("scratch")), Tracks(dry=True), 0.0, 0.0)
        x0 = snap(logic.x0 - 2.0 - row.x1)
        logic_top = snap(logic_top + 2.2 + row.build(cv, logic_tracks, x0, snap(logic_top + 2.2)))

    # bus above the logic, then the two timers side by side
    bus_y = {net: snap(logic_top + 1.5 + TRACK / 2 + k * BUS_PITCH) for k, net in enumerate(BUS)}
    timers_y = snap(max(bus_y.values()) + TRACK / 2 + 1.5)
    unit = caps[RAMP_SIDE]
    (ux0, uy0), (ux1, uy1) = unit.bounding_box()
    joined = {}

    def join(trunks):
        for net in BUS:
            if net in trunks.hits:
                trunks.reach(net, bus_y[net])
                joined.setdefault(net, []).append(trunks)
        trunks.assign()

    # each ramp capacitor right of its trunks, level with the transistor rows
    x = 0.0
    for level in ("high", "low"):
        trunks, rows = timer(level)
        tracks, _ = stack(cv, rows, trunks, x0=x, y0=timers_y)
        join(trunks)
        x_cap = snap(trunks.x0 + trunks.width + 4.0)
        capacitor(cv, unit, x_cap, timers_y, "ramp_" + level, "vssa", trunks)
        finish(cv, tracks, trunks, [])
        x = snap(x_cap + (uy1 - uy0) + 4.0)
    join(logic)

    for net, sets in joined.items():
        xs = [t.x(net) for t in sets]
        y = bus_y[net]
        cv.rect("met2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)
        for xt in xs:
            cv.via2(xt, y)
    finish(cv, logic_tracks, logic, PORTS)
    lengthen_small_met1(cv)
    write(lib, top, GDS)


if __name__ == "__main__":
    main()
