#!/usr/bin/env python3
import math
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
UNIT_L = 100.0
UNITS = 8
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


def timer_cell(unit):
    """One timer in a cell of its own, which the guard places twice, the second mirrored, so
    that both are drawn alike; returns the cell, its trunks, the bus levels and its width."""
    cell = gdstk.Cell("guard_timer")
    cv = Canvas(cell)
    # the clock phase's trunk lies at the far side from the ramp's
    trunks = Trunks("timer", 0, 1, first=["vssa", "phase", "en_b", "vdda", "sensed"], last=["ramp"])
    p_row = Row("p", "vdda", lambda net: trunks)
    n_row = Row("n", "vssa", lambda net: trunks)
    res_row = Row("n", "vssa", lambda net: trunks)
    # the ramp takes the top channels alone, and the sense output and the clock phase the bottom ones
    up, down = dict(gate_side="top", sd_sides=("bottom", "bottom")), dict(gate_side="bottom", sd_sides=("top", "bottom"))
    p_row.device("p", False, *FEED, 1, "feed", "en_b", "vdda")
    p_row.device("p", True, *SENSE_P, 1, "sensed", "ramp", "vdda", **up)
    p_row.device("p", False, *LATCH, 1, "ramp", "sensed", "vdda", **down)
    n_row.device("n", False, *CLEAR, 1, "ramp", "phase", "vssa", **down)
    n_row.device("n", True, *SENSE_N, 1, "sensed", "ramp", "vssa", **up)

    # series chain, ending at the ramp in the bottom channel next to the other rows; eight short
    # units rather than four of 200 um keep the guard low enough for the macro's corner beside the core
    links = ["feed"] + [f"r{k}" for k in range(1, UNITS)] + ["ramp"]
    for k in range(UNITS):
        first, second = links[k], links[k + 1]
        res_row.res(UNIT_L, *((second, first) if k % 2 == 0 else (first, second)))
    tracks, _ = stack(cv, [p_row, n_row, res_row], trunks)

    # the bus runs above the capacitor and the ramp's trunk, and the bus nets' trunks cross all of it
    (ux0, uy0), (ux1, uy1) = unit.bounding_box()
    below = max([ux1 - ux0] + [max(trunks.hits[net]) + 0.4 for net in ("ramp", "feed", "r2")])
    bus_y = {net: snap(below + 1.5 + TRACK / 2 + k * BUS_PITCH) for k, net in enumerate(BUS)}
    for net in ("vssa", "phase", "en_b", "vdda", "sensed"):
        trunks.reach(net, max(bus_y.values()))
    trunks.assign()
    x_cap = snap(trunks.x0 + trunks.width + 4.0)
    capacitor(cv, unit, x_cap, 0.0, "ramp", "vssa", trunks)
    finish(cv, tracks, trunks, [])
    return cell, trunks, bus_y, snap(x_cap + (uy1 - uy0))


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
    unit = generate_capacitors([RAMP_SIDE])[RAMP_SIDE]
    lib = gdstk.Library("tutis_clockguard_lib", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("tutis_clockguard")
    cv = Canvas(top)
    timer, timer_trunks, bus_y, timer_width = timer_cell(unit)

    # logic between the timers, above the bus, with the weak sense outputs' nand next to the bus
    logic = Trunks("logic", 0, 1, first=["sensed_high", "vssa", "sensed_low", "vdda"])
    rows = [Row(well, "vssa" if well == "n" else "vdda", lambda net: logic) for well in "npnpnp"]
    inverter(rows[0], rows[1], "lost", "ok")
    nand(rows[0], rows[1], ["sensed_high", "sensed_low"], "lost")
    inverter(rows[2], rows[3], "en", "en_b")
    nand(rows[2], rows[3], ["clk", "en"], "clock_high_b")
    nand(rows[2], rows[3], ["clock_high_b", "en"], "clock_low_b")
    nand(rows[2], rows[3], ["rst", "ok"], "clear_b")
    nand(rows[4], rows[5], ["ok", "held_b"], "clk_lost")
    nand(rows[4], rows[5], ["clk_lost", "clear_b", "en"], "held_b")
    for line in ("cp", "cn", "fp", "fn"):
        gate(rows[4], rows[5], line)
    left = snap(timer_trunks.x("vssa") + 2.0)
    bottom = snap(max(bus_y.values()) + 2.0)
    sense, rows = rows[:2], rows[2:]
    heights = [row.build(Canvas(gdstk.Cell("scratch")), Tracks(dry=True), 0.0, 0.0) for row in sense]
    tracks, _ = stack(cv, rows, logic, x0=left, y0=snap(bottom + sum(heights) + 2 * 2.2))
    # the nand's rows flush with the trunks, so that the sense outputs' tracks are short
    for row, height in zip(sense, heights):
        row.build(cv, tracks, snap(logic.x0 - 2.0 - row.x1), bottom)
        bottom = snap(bottom + height + 2.2)
    for net in BUS:
        logic.reach(net, bus_y[net])
    logic.assign()

    # the second timer mirrored, its vssa trunk as far from the logic as the first one's
    right = logic.x0 + logic.width
    width = snap(max(2 * timer_width + 3.0, right + left))
    top.add(gdstk.Reference(timer, (0, 0)))
    top.add(gdstk.Reference(timer, (width, 0), rotation=math.pi, x_reflection=True))

    for net in BUS:
        xs = [logic.x(net)]
        for level, mirror in (("high", False), ("low", True)):
            local = {"clock_" + level + "_b": "phase", "sensed_" + level: "sensed"}.get(net, net)
            if local in timer_trunks.slot:
                x = timer_trunks.x(local)
                xs.append(snap(width - x) if mirror else x)
        y = bus_y[net]
        cv.rect("met2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)
        for x in xs:
            cv.via2(x, y)
    finish(cv, tracks, logic, PORTS)
    lengthen_small_met1(cv)
    write(lib, top, GDS)


if __name__ == "__main__":
    main()
