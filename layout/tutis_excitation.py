#!/usr/bin/env python3
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import (BUILD, TRACK, TRUNK, Canvas, Row, Trunks, Tracks, finish, snap, stack,  # noqa: E402
                  write)

GDS = os.path.join(BUILD, "gds", "tutis_excitation.gds")

# w and l as in the schematic; the vexc switch is its four 5 um devices drawn as eight 2.5 um fingers
SIZE = {
    "inverter_n": (0.42, 0.15), "inverter_p": (1.0, 0.18),
    "nor_n": (0.42, 0.15), "nor_p": (1.5, 0.18),
    "buffer_n": (1.68, 0.15), "buffer_p": (4.0, 0.18),
    "switch_n": (2.0, 0.15), "switch_p": (20.0, 0.35),
}

# gates of one electrode in signal order: kind, output, inputs
GATES = [
    ("inverter", "exc_lo", ["exc_hi"]),
    ("nor", "hi_on", ["exc_lo", "lo_fb"]),
    ("nor", "lo_on", ["exc_hi", "hi_fb"]),
    ("inverter", "hi_d1", ["hi_on"]),
    ("inverter", "hi_fb", ["hi_d1"]),
    ("inverter", "lo_d1", ["lo_on"]),
    ("inverter", "lo_fb", ["lo_d1"]),
    ("buffer", "pgate", ["hi_on"]),
    ("inverter", "lo_d2", ["lo_on"]),
    ("buffer", "ngate", ["lo_d2"]),
]

RING = 0.41
RING_SPACE = 0.4
EXC_TRACK = 1.0
EXC_TRUNK = 1.5
SOURCE_EXTRA = 0.48
STRAP = 1.2


def guard_ring(cv, x0, y0, x1, y1):
    """A p+ substrate ring with its outer edge on the box, contacted to first metal all round."""
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    for k, (a0, b0, a1, b1) in enumerate(sides):
        cv.rect("tap", a0, b0, a1, b1)
        cv.rect("psdm", a0 - 0.125, b0 - 0.125, a1 + 0.125, b1 + 0.125)
        cv.rect("li", a0, b0, a1, b1)
        cv.rect("met1", a0, b0, a1, b1)

        # the side rings' cuts stop short of the corners, which the bottom and top rings hold
        horizontal = k < 2
        start, end = (a0, a1) if horizontal else (b0 + RING, b1 - RING)
        centre = (b0 + b1) / 2 if horizontal else (a0 + a1) / 2
        for layer, pitch, margin in (("licon", 0.34, 0.2), ("mcon", 0.36, 0.2)):
            count = int((end - start - 2 * margin - 0.17) / pitch) + 1
            first = (start + end) / 2 - (count - 1) * pitch / 2
            for i in range(count):
                along = first + i * pitch
                if horizontal:
                    cv.square(layer, along, centre, 0.17)
                else:
                    cv.square(layer, centre, along, 0.17)


def electrode_rows(trunk_of):
    switch_p = Row("p", "vexc", trunk_of)
    switch_n = Row("n", "vssa", trunk_of)
    logic_n = Row("n", "vssa", trunk_of)
    logic_p = Row("p", "vdda", trunk_of)

    # exc alone in the channel above each switch, gates below
    w, length = SIZE["switch_p"]
    switch_p.device("p", True, w, length, 8, "exc", "pgate", "vexc", gate_side="bottom")
    w, length = SIZE["switch_n"]
    switch_n.device("n", False, w, length, 1, "exc", "ngate", "vssa", gate_side="bottom")

    for kind, out, inputs in GATES:
        if kind == "nor":
            first, second = inputs
            w, length = SIZE["nor_n"]
            logic_n.mos("n", False, length, w, [out, "vssa", out], [first, second],
                        {out: "top", "vssa": "bottom", first: "top", second: "bottom"})
            w, length = SIZE["nor_p"]
            middle = out + "_mid"
            logic_p.mos("p", False, length, w, ["vdda", middle, out], [first, second],
                        {out: "top", "vdda": "bottom", first: "top", second: "bottom"}, local=[middle])
            continue
        w, length = SIZE[kind + "_n"]
        logic_n.device("n", False, w, length, 1, out, inputs[0], "vssa")
        w, length = SIZE[kind + "_p"]
        logic_p.device("p", False, w, length, 1, out, inputs[0], "vdda")
    return [switch_p, switch_n, logic_n, logic_p]


def electrode():
    """One electrode's drivers and switches with its trunks on the right, unlabelled."""
    cell = gdstk.Cell("tutis_excitation_electrode")
    cv = Canvas(cell)
    # exc's trunk is widened over the empty slot beside it; the supplies face the other electrode
    trunks = Trunks("electrode", 0, 1, last=["exc_hi", "exc", "exc_wide", "vexc", "vssa", "vdda"])
    rows = electrode_rows(lambda net: trunks)

    # the vexc well and its ring at the bottom, next to the electrode pins
    switch_p = rows[0]
    well_height = switch_p.build(Canvas(gdstk.Cell("scratch")), Tracks(dry=True), 0.0, 0.0)
    margin = 0.4 + RING_SPACE + RING
    y0 = snap(margin + 0.2)
    tracks, top = stack(cv, rows, trunks, 0.0, y0)
    ring = (-margin, y0 - margin, snap(switch_p.x1 + margin), snap(y0 + well_height + margin))
    guard_ring(cv, *ring)
    tie_x, tie_y = ring[2] - RING / 2, ring[1] + RING / 2
    cv.via1(tie_x, tie_y)
    tracks.add(trunks, "vssa", snap(tie_y), [tie_x])

    # exc leaves at the bottom edge and exc_hi at the top, where the macro's pins lie
    trunks.reach("exc", ring[1] + 0.4)
    trunks.reach("exc_hi", top - 0.4)

    trunks.assign()
    finish(cv, tracks, trunks, [])

    # the switches' current paths: exc's tracks and trunk widened and joined by five vias each,
    # and each switch's source track grown towards its taps
    xt = trunks.x("exc")
    low, high = trunks.span("exc")
    cv.rect("met3", xt - TRUNK / 2, low - 0.5, xt - TRUNK / 2 + EXC_TRUNK, high)
    for _, net, y, x0, x1 in tracks.items:
        if net == "exc":
            cv.rect("met2", x0 - 0.2, y + TRACK / 2 - EXC_TRACK, xt - TRUNK / 2 + EXC_TRUNK, y + TRACK / 2)
            for dx, dy in ((0, -0.45), (0.4, -0.45), (0.8, -0.45), (0.4, 0), (0.8, 0)):
                cv.square("via2", xt + dx, y + dy, 0.2)
    for net, floor in (("vexc", ring[1] + RING), ("vssa", ring[3])):
        _, _, y, x0, x1 = min((item for item in tracks.items if item[1] == net and item[2] > floor),
                              key=lambda item: item[2])
        xs = trunks.x(net)
        cv.rect("met2", min(x0, xs) - 0.2, y - TRACK / 2 - SOURCE_EXTRA, max(x1, xs) + 0.2, y + TRACK / 2)
    return cell, trunks, top


def main():
    lib = gdstk.Library("tutis_excitation_lib", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("tutis_excitation")
    cv = Canvas(top)
    half, trunks, height = electrode()

    # exc_b's electrode is the mirror image of exc's about an axis beside the vdda trunks
    axis = snap(trunks.x("vdda") + 1.0)
    top.add(gdstk.Reference(half, (0, 0)))
    top.add(gdstk.Reference(half, (2 * axis, 0), rotation=math.pi, x_reflection=True))

    def mirrored(x):
        return snap(2 * axis - x)

    # supplies strapped across on fourth metal
    for net in ("vdda", "vssa", "vexc"):
        low, high = trunks.span(net)
        y = snap((low + high) / 2)
        xa, xb = trunks.x(net), mirrored(trunks.x(net))
        cv.rect("met4", xa - 0.3, y - STRAP / 2, xb + 0.3, y + STRAP / 2)
        for x in (xa, xb):
            for dy in (-0.2, 0.2):
                cv.square("via3", x, y + dy, 0.2)
            cv.rect("met3", x - TRUNK / 2, y - STRAP / 2, x + TRUNK / 2, y + STRAP / 2)
        cv.label("met4", net, axis, y)

    # electrode ports on their trunks
    for net, name, side in (("exc", "exc", 1), ("exc_hi", "exc_hi", 1),
                            ("exc", "exc_b", -1), ("exc_hi", "exc_b_hi", -1)):
        low, high = trunks.span(net)
        x = trunks.x(net) if side == 1 else mirrored(trunks.x(net))
        y = snap((low + high) / 2)
        cv.rect("met3", x - TRUNK / 2, y - 0.5, x + TRUNK / 2, y + 0.5)
        cv.label("met3", name, x, y)

    write(lib, top, GDS)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"tutis_excitation {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
