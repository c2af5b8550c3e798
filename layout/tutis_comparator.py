#!/usr/bin/env python3
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import (BUILD, TRACK, TRACK_PITCH, Canvas, Row, Trunks, capacitor, finish, fold,  # noqa: E402
                  generate_capacitors, resistor, snap, stack, write)

GDS = os.path.join(BUILD, "gds", "tutis_comparator.gds")
PORTS = ["vdda", "vssa", "inp", "inn", "clk", "en", "out", "icmp"]

# inputs and the preamplifier's outputs take the trunks next to the rows, the clocked nets the far ones,
# and the latch inputs sit between the supplies beside their capacitors
FIRST = ["o2a", "o1a", "inp", "s1", "inn", "o1b", "o2b"]
LAST = ["clk", "clkg", "ctl", "eqb", "eq", "cdb", "vdda", "o3a", "o3b", "vssa", "cd"]

# each side of the latch has its own short trunks beside its half of the latch rows, and the right
# half is the mirror image of the left, because a femtofarad more on one side's latch nodes or
# between them and ctl moves the threshold by 0.3 to 1.2 mV
LATCH_SIDES = {"l1": "left", "d1": "left", "l2": "right", "d2": "right"}
MIRRORED = {"ml2", "ml4", "ml6", "mr2", "mr4"}

# first-stage pair: type, lvt, w, l, fingers, drain, gate
PAIR = {"a": ("p", True, 40.0, 0.5, 4, "o1a", "inp"), "b": ("p", True, 40.0, 0.5, 4, "o1b", "inn")}

# plain devices: type, lvt, w, l, drain, gate, source
DEVICES = {
    "msw": ("p", False, 16.0, 0.25, "vsw", "enb", "vdda"),
    "mpd": ("p", False, 0.42, 0.25, "icmp", "en", "vsw"),
    "mb": ("p", True, 10.0, 1.0, "icmp", "icmp", "vsw"),
    "mt1a": ("p", True, 10.0, 1.0, "s1", "icmp", "vsw"),
    "mt1b": ("p", True, 10.0, 1.0, "s1", "icmp", "vsw"),
    "mt2": ("p", True, 10.0, 1.0, "s2", "icmp", "vsw"),
    "mt3": ("p", True, 10.0, 1.0, "s3", "icmp", "vsw"),
    "mi2a": ("p", True, 10.0, 0.35, "o2a", "o1a", "s2"),
    "mi2b": ("p", True, 10.0, 0.35, "o2b", "o1b", "s2"),
    "mi3a": ("p", True, 10.0, 0.35, "o3a", "o2a", "s3"),
    "mi3b": ("p", True, 10.0, 0.35, "o3b", "o2b", "s3"),
    "mle": ("p", False, 8.0, 0.25, "te", "enb", "vdda"),
    "ml0": ("p", False, 4.0, 0.15, "t", "ctl", "te"),
    "ml1": ("p", True, 4.0, 0.35, "d1", "o3b", "t"),
    "ml2": ("p", True, 4.0, 0.35, "d2", "o3a", "t"),
    "ml3": ("p", False, 1.0, 0.15, "l1", "l2", "d1"),
    "ml4": ("p", False, 1.0, 0.15, "l2", "l1", "d2"),
    "ml5": ("n", True, 1.0, 0.35, "l1", "l2", "vssa"),
    "ml6": ("n", True, 1.0, 0.35, "l2", "l1", "vssa"),
    "mr1": ("n", False, 0.42, 0.15, "l1", "ctl", "vssa"),
    "mr2": ("n", False, 0.42, 0.15, "l2", "ctl", "vssa"),
    "mr3": ("n", False, 0.42, 0.15, "d1", "ctl", "vssa"),
    "mr4": ("n", False, 0.42, 0.15, "d2", "ctl", "vssa"),
    "mcp": ("p", False, 2.52, 0.15, "ctl", "clkg", "vdda"),
    "mcn": ("n", False, 1.26, 0.15, "ctl", "clkg", "vssa"),
}

# gates of the schematic's small subcircuits: kind, inputs, output
GATES = [
    ("inv", ["en"], "enb"), ("nor", ["enb", "clk"], "clkg"), ("inv", ["cd"], "cdb"),
    ("nand", ["ctl", "cdb"], "eqb"), ("inv", ["eqb"], "eq"),
    ("sense", ["l1"], "l1b"), ("sense", ["l2"], "l2b"),
    ("nand", ["l2b", "qb"], "q"), ("nand", ["l1b", "q"], "qb"), ("inv", ["qb"], "out"), ("inv", ["q"], "qd"),
]
GATE_SIZES = {
    "inv": {"p": (0.84, 0.25), "n": (0.42, 0.15)},
    "sense": {"p": (1.68, 0.25), "n": (0.42, 0.5)},
    "nor": {"p": (2.52, 0.25), "n": (0.42, 0.15)},
    "nand": {"p": (0.84, 0.25), "n": (0.84, 0.15)},
}

# loads: length, ends
RESISTORS = [(79.4, "o3a", "vssa"), (79.4, "o2a", "vssa"), (39.2, "o1a", "vssa"), (39.2, "o1b", "vssa"),
             (79.4, "o2b", "vssa"), (79.4, "o3b", "vssa"), (80.0, "cd", "ctl")]
# the loads' tracks from the row down, each side the mirror of the other and a vssa shield between
# them and the delay line's, which run on past them to the trunks
LOAD_TRACKS = ["vssa", "o3a", "o2a", "o1a", "o1b", "o2b", "o3b", "shield", "cd", "ctl"]
CAPACITORS = [(12.0, "o3a"), (12.0, "o3b"), (10.0, "cd")]


class Loads:
    """The load resistors side by side, each folded into two units joined on first metal at the top,
    so that both of its ends come down to the tracks below the row. LVS wants the halves to add up
    to the schematic's length, so the second pair of heads adds about 0.7 kohm to each resistor."""

    def __init__(self, trunks, items):
        self.trunks = trunks
        self.items = items

    def build(self, cv, tracks, x0, y0):
        pitch = 0.83
        levels = LOAD_TRACKS
        track_y = {net: snap(y0 + 0.8 + TRACK / 2 + TRACK_PITCH * (len(levels) - 1 - k)) for k, net in enumerate(levels)}
        y_res = snap(y0 + 0.8 + TRACK_PITCH * len(levels) + 0.6)
        halves = [snap(length / 2) for length, _, _ in self.items]
        xs = [snap(x0 + 1.6 + k * pitch) for k in range(2 * len(self.items))]

        # implants over the whole row, then each unit and its jumper
        top = y_res + max(halves) + 4.16
        cv.rect("rpm", xs[0] - 0.635, y_res - 0.2, xs[-1] + 0.635, top + 0.2)
        cv.rect("psdm", xs[0] - 0.285, y_res - 0.11, xs[-1] + 0.285, top + 0.11)
        pins = {}
        for k, ((_, first, second), half) in enumerate(zip(self.items, halves)):
            xa, xb = xs[2 * k], xs[2 * k + 1]
            (_, _, _, top_a, _), (_, _, _, bottom_a, _) = resistor(cv, xa, y_res, half, first, first)
            (_, _, _, top_b, _), (_, _, _, bottom_b, _) = resistor(cv, xb, y_res, half, second, second)
            cv.rect("met1", xa - 0.125, top_a - 0.33, xb + 0.125, top_a)
            for x, edge, net in ((xa, bottom_a, first), (xb, bottom_b, second)):
                cv.rect("met1", x - 0.125, track_y[net], x + 0.125, edge)
                cv.via1(x, track_y[net])
                pins.setdefault(net, []).append(x)
        for net, points in pins.items():
            tracks.add(self.trunks, net, track_y[net], points)

        tracks.add(self.trunks, "vssa", track_y["shield"], [xs[0], xs[-1]])
        self.x1 = xs[-1] + 1.6
        return top + 0.2 - y0


def pair_rows(trunks_of):
    """The first-stage pair as a quad, ABBA over BAAB, each letter a quarter of a device; the gate
    bars swap sides between the rows so that each input sees both channels."""
    _, lvt, w, length, nf, _, _ = PAIR["a"]
    fingers, _ = fold(w, nf)
    fingers = -(-fingers // 8) * 8
    wf = w / fingers
    quarter = fingers // 4
    rows = []
    for pattern, upper in (("ABBA", "a"), ("BAAB", "b")):
        row = Row("p", "s1", trunks_of, first_of(["o1a", "inp", "inn", "o1b"]))
        row.dummy("p", lvt, length, wf)
        columns, gates = ["s1"], []
        for letter in pattern:
            _, _, _, _, _, drain, gate = PAIR[letter.lower()]
            columns += [drain, "s1"] * (quarter // 2)
            gates += [gate] * quarter
        lower = "b" if upper == "a" else "a"
        sides = {PAIR[upper][6]: "top", PAIR[lower][6]: "bottom", "o1a": "top", "o1b": "top", "s1": "bottom"}
        row.mos("p", lvt, length, wf, columns, gates, sides)
        row.dummy("p", lvt, length, wf)
        rows.append(row)
    return rows


class LatchRow(Row):
    """A row whose tracks to the main trunks start left of the left side's trunks, so that both
    sides' trunks are crossed by the same tracks."""

    def build(self, cv, tracks, x0, y0):
        start = len(tracks.items)
        height = super().build(cv, tracks, x0, y0)
        tracks.items[start:] = [(group, net, y, a if net in LATCH_SIDES else min(a, x0 - 3.5), b)
                                for group, net, y, a, b in tracks.items[start:]]
        return height


def add(row, name, **sides):
    dtype, lvt, w, length, d, g, s = DEVICES[name]
    if name in MIRRORED:
        # one finger, drain on the left
        side = sides.get("gate_side", "top")
        row.mos(dtype, lvt, length, snap(w), [d, s], [g], {g: side, d: "top", s: "bottom"})
        return
    row.device(dtype, lvt, w, length, 1, d, g, s, **sides)


def add_gate(row_p, row_n, kind, inputs, output):
    sizes = GATE_SIZES[kind]
    if len(inputs) == 1:
        for dtype, row, rail in (("p", row_p, "vdda"), ("n", row_n, "vssa")):
            w, length = sizes[dtype]
            row.device(dtype, False, w, length, 1, output, inputs[0], rail)
        return

    # the series pair shares its inner column, the parallel pair its output; the series pair's first
    # input is next to vdda in the nor and next to the output in the nand, as in the schematic
    first, second = inputs
    series, parallel = (row_p, row_n) if kind == "nor" else (row_n, row_p)
    series_type, parallel_type = ("p", "n") if kind == "nor" else ("n", "p")
    series_rail, parallel_rail = ("vdda", "vssa") if kind == "nor" else ("vssa", "vdda")
    order = [first, second] if kind == "nor" else [second, first]
    w, length = sizes[series_type]
    series.mos(series_type, False, length, w, [series_rail, output + "_mid", output], order,
               {output: "top", series_rail: "bottom", first: "bottom", second: "top"}, local=[output + "_mid"])
    w, length = sizes[parallel_type]
    parallel.mos(parallel_type, False, length, w, [parallel_rail, output, parallel_rail], [first, second],
                 {output: "top", parallel_rail: "bottom", first: "top", second: "bottom"})


def first_of(nets):
    """Track order with the given nets next to the body's track, the rest by name."""
    return lambda net: (nets.index(net), "") if net in nets else (len(nets), net)


def main():
    caps = generate_capacitors(sorted({side for side, _ in CAPACITORS}))
    lib = gdstk.Library("tutis_comparator_lib", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("tutis_comparator")
    cv = Canvas(top)
    trunks = Trunks("right", 0, 1, first=FIRST, last=LAST)
    sides = {"left": Trunks("left", -2.1, -1, first=["l1", "d1"]), "right": Trunks("right", 0, 1, first=["l2", "d2"])}

    def trunks_of(net):
        return sides[LATCH_SIDES[net]] if net in LATCH_SIDES else trunks

    # bias, stages and loads over the pair; the latch and the clocked rows on top, far from the inputs
    rows = pair_rows(trunks_of)
    bias = Row("p", "vdda", trunks_of)
    for name in ("msw", "mpd", "mb", "mt1a", "mt1b", "mt2", "mt3", "mi3a", "mi2a", "mi2b", "mi3b"):
        add(bias, name)
    loads = Loads(trunks, RESISTORS)

    # the latch's tracks keep the mirror image too, and its inputs lie between static nets
    latch_p = LatchRow("p", "vdda", trunks_of, first_of(["d1", "l1", "t", "l2", "d2", "enb", "o3a", "o3b", "te", "ctl"]))
    latch_n = LatchRow("n", "vssa", trunks_of, first_of(["d1", "l1", "l2", "d2"]))
    logic_p = Row("p", "vdda", trunks_of)
    logic_n = Row("n", "vssa", trunks_of, first_of(["o3a", "o3b", "en", "enb"]))
    latch = {"p": ("ml3", "ml1", "ml0", "mle", "ml2", "ml4"), "n": ("mr1", "ml5", "mr3", "mr4", "ml6", "mr2")}
    for dtype, row in (("p", latch_p), ("n", latch_n)):
        w, length = GATE_SIZES["sense"][dtype]
        rail = "vdda" if dtype == "p" else "vssa"
        # the sense inverters' outputs and the reset gates face away from the latch's tracks
        row.device(dtype, False, w, length, 1, "l1b", "l1", rail, sd_sides=("bottom", "bottom"))
        for name in latch[dtype]:
            add(row, name, **({"gate_side": "bottom"} if name.startswith("mr") else {}))
        row.mos(dtype, False, length, w, ["l2b", rail], ["l2"], {"l2": "top", "l2b": "bottom", rail: "bottom"})
    for kind, inputs, output in GATES:
        if kind != "sense":
            add_gate(logic_p, logic_n, kind, inputs, output)
    add(logic_p, "mcp")
    add(logic_n, "mcn")
    logic_n.device("n", False, 1.0, 0.15, 1, "o3a", "eq", "o3b", gate_side="bottom", sd_sides=("top", "top"))
    rows += [bias, loads, latch_p, latch_n, logic_n, logic_p]

    tracks, rows_top = stack(cv, rows, trunks)
    sides["right"].x0 = snap(max(latch_p.x1, latch_n.x1) + 2.0)
    for group in [trunks, *sides.values()]:
        group.assign()

    # latch-input capacitors level with the loads, the delay capacitor above them
    x_caps = trunks.x0 + trunks.width + 2.0
    y = min(trunks.hits["o3a"])
    for side, net in CAPACITORS[:2]:
        y = capacitor(cv, caps[side], x_caps, y, net, "vssa", trunks) + 2.0
    side, net = CAPACITORS[2]
    capacitor(cv, caps[side], x_caps, max(y, min(trunks.hits["cd"])), net, "vssa", trunks)

    finish(cv, tracks, trunks, PORTS)
    for group in sides.values():
        group.draw(cv)
    write(lib, top, GDS)


if __name__ == "__main__":
    main()
