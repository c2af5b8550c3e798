#!/usr/bin/env python3
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import BUILD, LABEL, LAYER, Canvas, snap  # noqa: E402

GDS = os.path.join(BUILD, "gds", "tutis_analog.gds")
LEAVES = ["tutis_core", "tutis_bias", "tutis_clockguard", "tutis_comparator", "tutis_excitation"]

# leaf origins and quarter turns; the core sits at the origin and the leaves fill the corners it leaves free
PLACE = {
    "tutis_core": ((0.0, 0.0), 0),
    "tutis_bias": ((113.0, 292.0), 0),
    "tutis_clockguard": ((2.5, 222.0), 0),
    "tutis_comparator": ((520.0, 215.0), 0),
    "tutis_excitation": ((522.0, 145.0), 0),
}

# inner edge of the vdda ring on each side; the vssa ring lies outside it, and its outer edge is the outline
LEFT, BOTTOM, RIGHT, TOP = -9.5, -6.5, 631.0, 420.0
RING_WIDTH = 3.0
RING_GAP = 2.0
OUTER = RING_WIDTH + RING_GAP + RING_WIDTH
OUTLINE = (LEFT - OUTER, BOTTOM - OUTER, RIGHT + OUTER, TOP + OUTER)

# third-metal lines along the top, between the blocks and the rings, references apart from the clocked lines
CHANNEL = 410.8
PITCH = 0.8
WIRE = 0.4
LINES = ["vexc", "vcm", "icmp", None, None, "rst", "en", "clk"]

# the sense route's jog and its run down to the pin
SENSE_JOG, SENSE_X = 60.0, 446.5

# fourth-metal lines down the right side, innermost first
SIDE = {"exc": 619.5, "exc_b": 621.0, "vcm": 622.5, "exc_hi": 623.5, "exc_b_hi": 624.5, "vexc": 625.5}

SPACING = {"met3": 0.3, "met4": 0.3, "met5": 1.6}


class Macro:
    def __init__(self):
        self.lib = gdstk.Library("tutis_analog_lib", unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell("tutis_analog")
        self.cv = Canvas(self.top)
        self.shapes = []
        self.ports = {}
        self.obstacles = {layer: [] for layer in SPACING}
        self.cells = {}
        self.owned = set()
        self.taps = {}

    # leaves

    def place(self, name):
        origin, turns = PLACE[name]
        source = gdstk.read_gds(os.path.join(BUILD, "gds", name + ".gds"))
        leaf = next(c for c in source.top_level() if c.name == name)
        for cell in leaf.dependencies(True):
            known = self.cells.setdefault(cell.name, cell)
            # two leaves share only the generator's MIM units, which are alike wherever their names are
            if len(known.polygons) != len(cell.polygons) or known.bounding_box() != cell.bounding_box():
                sys.exit(f"{name}: its cell {cell.name} differs from another leaf's cell of that name")
        # the leaf's own labels would name its nets in the macro, so the copy keeps none
        bare = leaf.copy(name)
        bare.remove(*bare.labels)
        self.cells[name] = bare
        self.top.add(gdstk.Reference(bare, origin, rotation=turns * math.pi / 2))

        flat = leaf.copy(name + "_flat").flatten()
        for (layer, datatype), key in ((LAYER[k], k) for k in SPACING):
            for polygon in flat.get_polygons(layer=layer, datatype=datatype):
                self.obstacles[key].append((name, self.box(polygon.bounding_box(), origin, turns)))
        for label in flat.labels:
            metal = next(k for k, v in LABEL.items() if v == (label.layer, label.texttype))
            hits = [p.bounding_box() for p in flat.get_polygons(layer=LAYER[metal][0], datatype=LAYER[metal][1])
                    if p.contain(label.origin)]
            if not hits:
                sys.exit(f"{name}: port {label.text} has no {metal} under its label")
            tall = max(hits, key=lambda b: (b[1][1] - b[0][1]) * (b[1][0] - b[0][0]))
            self.ports[(name, label.text)] = (metal, self.box(tall, origin, turns))

    @staticmethod
    def box(bounds, origin, turns):
        (x0, y0), (x1, y1) = bounds
        corners = []
        for x, y in ((x0, y0), (x1, y1)):
            for _ in range(turns % 4):
                x, y = -y, x
            corners.append((x + origin[0], y + origin[1]))
        (ax, ay), (bx, by) = corners
        return (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))

    def port(self, leaf, name):
        return self.ports[(leaf, name)]

    # wiring

    def rect(self, layer, net, x0, y0, x1, y1):
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cv.rect(layer, *box)
        self.shapes.append((layer, net, box))

    def path(self, layer, net, points, width=WIRE):
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                sys.exit(f"{net}: a {layer} run from {xa, ya} to {xb, yb} is not straight")
            self.rect(layer, net, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def via3(self, net, x, y):
        self.cv.via3(x, y)
        self.shapes.append(("met3", net, (x - 0.2, y - 0.17, x + 0.2, y + 0.17)))
        self.shapes.append(("met4", net, (x - 0.17, y - 0.17, x + 0.17, y + 0.17)))

    def via4(self, net, x, y):
        self.cv.via4(x, y)
        self.shapes.append(("met4", net, (x - 0.6, y - 0.6, x + 0.6, y + 0.6)))
        self.shapes.append(("met5", net, (x - 0.8, y - 0.8, x + 0.8, y + 0.8)))

    def land(self, net, leaf, name, x=None, y=None, up=False):
        """A point on a leaf's port, on its own axis, with the via to fourth metal where the port is third."""
        metal, (x0, y0, x1, y1) = self.port(leaf, name)
        px = (x0 + x1) / 2 if x is None else min(max(x, x0 + 0.25), x1 - 0.25)
        py = (y0 + y1) / 2 if y is None else min(max(y, y0 + 0.25), y1 - 0.25)
        px, py = snap(px), snap(py)
        self.claim(leaf, net, metal, (x0, y0, x1, y1))
        if metal == "met3":
            self.via3(net, px, py)
        if up:
            self.via4(net, px, py)
        return px, py

    def own_at(self, leaf, net, metal, x, y):
        """Claims a leaf's shapes of one metal under a point, where a route joins the leaf's own wiring."""
        for owner, box in self.obstacles[metal]:
            if owner == leaf and box[0] <= x <= box[2] and box[1] <= y <= box[3]:
                self.claim(leaf, net, metal, box)

    def claim(self, leaf, net, metal, box):
        self.owned.add((leaf, metal, box))

    def pin(self, net, layer, side, position, reach, width=2.0):
        """A pin from the outline to reach, labelled at the outline."""
        x0, y0, x1, y1 = OUTLINE
        half = width / 2
        if side in ("left", "right"):
            edge = x0 if side == "left" else x1
            self.rect(layer, net, edge, position - half, reach, position + half)
            self.cv.label(layer, net, edge + (0.5 if side == "left" else -0.5), position)
        else:
            edge = y0 if side == "bottom" else y1
            self.rect(layer, net, position - half, edge, position + half, reach)
            self.cv.label(layer, net, position, edge + (0.5 if side == "bottom" else -0.5))

    def tap(self, net, x):
        """A via from a fourth-metal run to the net's channel line at x."""
        y = line(net)
        self.via3(net, x, y)
        self.taps.setdefault(net, []).append(x)

    def channel(self):
        for net, xs in self.taps.items():
            if len(xs) > 1:
                self.path("met3", net, [(min(xs), line(net)), (max(xs), line(net))])

    def check(self):
        """Shapes of two nets closer than their spacing, and macro wiring that touches a leaf's metal off its ports."""
        faults = []
        for layer, gap in SPACING.items():
            mine = [(net, box) for lay, net, box in self.shapes if lay == layer]
            for i, (net_a, a) in enumerate(mine):
                for net_b, b in mine[i + 1:]:
                    if net_a != net_b and near(a, b, gap):
                        faults.append(f"{layer}: {net_a} {fmt(a)} and {net_b} {fmt(b)}")
                for leaf, b in self.obstacles[layer]:
                    if near(a, b, gap) and not self.inside_own(leaf, layer, net_a, b):
                        faults.append(f"{layer}: {net_a} {fmt(a)} and {leaf} {fmt(b)}")
        return faults

    def inside_own(self, leaf, layer, net, box):
        for owner, metal, own in self.owned:
            if owner == leaf and metal == layer and contains(own, box):
                return True
        return False

    def write(self):
        self.lib.add(self.top, *self.cells.values())
        os.makedirs(os.path.dirname(GDS), exist_ok=True)
        self.lib.write_gds(GDS)


def near(a, b, gap):
    return a[0] < b[2] + gap - 1e-6 and b[0] < a[2] + gap - 1e-6 and a[1] < b[3] + gap - 1e-6 and b[1] < a[3] + gap - 1e-6


def contains(outer, inner):
    return outer[0] - 1e-6 <= inner[0] and outer[1] - 1e-6 <= inner[1] and inner[2] <= outer[2] + 1e-6 and inner[3] <= outer[3] + 1e-6


def fmt(box):
    return "(" + ", ".join(f"{v:.2f}" for v in box) + ")"



def rings(m):
    for net, inset in (("vdda", 0.0), ("vssa", RING_WIDTH + RING_GAP)):
        x0, y0, x1, y1 = LEFT - inset, BOTTOM - inset, RIGHT + inset, TOP + inset
        w = RING_WIDTH
        m.rect("met5", net, x0 - w, y0 - w, x1 + w, y0)
        m.rect("met5", net, x0 - w, y1, x1 + w, y1 + w)
        m.rect("met5", net, x0 - w, y0, x0, y1)
        m.rect("met5", net, x1, y0, x1 + w, y1)


def strap(m, net, points, width=2.0):
    """A fifth-metal strap from a ring; vssa passes under the vdda ring on fourth metal."""
    m.path("met5", net, points, width)


def ring_y(net, side):
    inset = 0.0 if net == "vdda" else RING_WIDTH + RING_GAP
    if side == "top":
        return TOP + inset + RING_WIDTH / 2
    return BOTTOM - inset - RING_WIDTH / 2


def ring_x(net, side):
    inset = 0.0 if net == "vdda" else RING_WIDTH + RING_GAP
    if side == "left":
        return LEFT - inset - RING_WIDTH / 2
    return RIGHT + inset + RING_WIDTH / 2


def supply(m, net, leaf, side, along, at=None):
    """Joins a leaf's supply port to its ring on the given side, by a strap at right angles to that side."""
    if side in ("top", "bottom"):
        x, y = m.land(net, leaf, net, x=along, y=at, up=True)
        edge = ring_y(net, side)
        points = [(x, y), (x, edge)]
        inner = ring_y("vdda", side) + (-1 if side == "top" else 1) * (RING_WIDTH / 2 + 2.7)
        cross = (x, inner)
    else:
        x, y = m.land(net, leaf, net, x=at, y=along, up=True)
        edge = ring_x(net, side)
        points = [(x, y), (edge, y)]
        inner = ring_x("vdda", side) + (1 if side == "left" else -1) * (RING_WIDTH / 2 + 2.7)
        cross = (inner, y)
    if net == "vdda":
        strap(m, net, points)
        return
    # under the vdda ring on fourth metal
    strap(m, net, [points[0], cross])
    m.via4(net, *cross)
    m.via4(net, *points[1])
    m.path("met4", net, [cross, points[1]], 1.2)


def core(m):
    # references from the left edge across the resistor array, each to its own trunk
    for net, y in (("vtp", 60.0), ("vtn", 66.0), ("vdump", 98.0), ("vcm", 130.0)):
        x, y = m.land(net, "tutis_core", net, y=y)
        m.pin(net, "met4", "left", y, x)

    # vcm and vexc on to the channel up the left side, vexc outside
    m.path("met4", "vcm", [(-3.0, 130.0), (-3.0, line("vcm"))])
    m.tap("vcm", -3.0)
    m.pin("vexc", "met4", "left", 200.0, -4.0)
    m.path("met4", "vexc", [(-4.0, 200.0), (-4.0, line("vexc"))])
    m.tap("vexc", -4.0)

    # logic lines from the channel, and the pins of those that the channel carries
    drop(m, "en", "tutis_core", "en")
    drop(m, "rst", "tutis_core", "rst", y=0.0)
    for net, x in (("rst", 300.0), ("en", 302.0), ("clk", 304.0)):
        top_pin(m, net, x)

    # a vdda pin on the left, under the vssa ring, and vssa pins between and beside the sensor's
    y = 400.0
    m.via4("vdda", ring_x("vdda", "left"), y)
    m.pin("vdda", "met4", "left", y, ring_x("vdda", "left"))
    for x in (425.0, 461.0, 500.0, 540.0):
        m.cv.label("met5", "vssa", x, OUTLINE[1] + 0.5)

    # supplies
    supply(m, "vdda", "tutis_core", "left", 52.0)
    supply(m, "vssa", "tutis_core", "top", None, at=405.0)

    # the summing node down to its pin beside the capacitor array's dummies, away from the
    # reset switch's gate lines at the switch rows' right end
    # it leaves the core's fourth-metal run to the top plates clear of that run's own via
    _, (x0, y0, x1, y1) = m.port("tutis_core", "sum")
    x, y = snap(x1 + 1.0), snap(y0 + 0.4)
    m.own_at("tutis_core", "sense", "met4", x, y)
    m.path("met4", "sense", [(x, y), (x, SENSE_JOG), (SENSE_X, SENSE_JOG)])
    m.via3("sense", SENSE_X, SENSE_JOG)
    m.pin("sense", "met3", "bottom", SENSE_X, SENSE_JOG, WIRE)


def line(net):
    return snap(CHANNEL + LINES.index(net) * PITCH)


def drop(m, net, leaf, port, x=None, y=None):
    """From the net's channel line straight down to a leaf's port."""
    px, py = m.land(net, leaf, port, x=x, y=y)
    m.tap(net, px)
    m.path("met4", net, [(px, line(net)), (px, py)])
    return px


def top_pin(m, net, x, to=None):
    """A pin on the top edge, down to its channel line or to a given depth."""
    depth = line(net) if to is None else to
    m.pin(net, "met4", "top", x, depth, WIRE)
    if to is None:
        m.tap(net, x)


def bias(m):
    supply(m, "vdda", "tutis_bias", "top", None, at=400.0)
    supply(m, "vssa", "tutis_bias", "left", 310.0)

    # amplifier bias to the core on fourth metal, under the core's en and over its own trunks
    x, y = m.land("iamp", "tutis_bias", "iamp")
    xi, yi = m.land("iamp", "tutis_core", "ibias", y=270.0)
    m.path("met4", "iamp", [(x, y), (238.0, y), (238.0, yi), (xi, yi)])

    # comparator bias up to the channel
    x, y = m.land("icmp", "tutis_bias", "icmp", y=1e3)
    m.path("met4", "icmp", [(x, y), (x, line("icmp"))])
    m.tap("icmp", x)
    drop(m, "en", "tutis_bias", "en")


def guard(m):
    supply(m, "vssa", "tutis_clockguard", "left", 260.0)
    supply(m, "vdda", "tutis_clockguard", "left", 270.0)

    # logic pins straight down to their trunks, and the channel's lines beside the trunks they share
    for net in ("cn", "clk_lost", "cp", "fp", "fn"):
        x, y = m.land(net, "tutis_clockguard", net, y=1e3)
        top_pin(m, net, x, y)
    drop(m, "en", "tutis_clockguard", "en", y=1e3)
    for net, beside, level in (("clk", 63.95, 295.0), ("rst", 60.95, 290.0)):
        x, y = m.land(net, "tutis_clockguard", net, y=level)
        m.tap(net, beside)
        m.path("met4", net, [(beside, line(net)), (beside, y), (x, y)])

    # gated lines to the core: third metal down beside the resistor array, under the bias's routes,
    # then fourth metal across the core's static trunks and down onto its own
    for k, net in enumerate(("cp", "cn", "fp", "fn")):
        gated = net + "_g"
        x, y = m.land(gated, "tutis_clockguard", gated, y=317.0 + 2.5 * k)
        xd, yd = 229.3 + 0.7 * k, 186.0 + 0.8 * k
        xc, yc = m.land(gated, "tutis_core", net, y=52.0)
        m.path("met4", gated, [(x, y), (xd, y)])
        m.via3(gated, xd, y)
        m.path("met3", gated, [(xd, y), (xd, yd)], 0.3)
        m.via3(gated, xd, yd)
        m.path("met4", gated, [(xd, yd), (xc, yd), (xc, yc)])


def comparator(m):
    # the core's output from above to inp, vcm from below to inn, each to its own end of its trunk
    _, (x0, y0, x1, y1) = m.port("tutis_comparator", "inp")
    xp, yp = m.land("out", "tutis_comparator", "inp", y=y1)
    xo, yo = m.land("out", "tutis_core", "out", y=252.0)
    m.path("met4", "out", [(xo, yo), (xp, yo), (xp, yp)])
    _, (x0, y0, x1, y1) = m.port("tutis_comparator", "inn")
    xn, yn = m.land("vcm", "tutis_comparator", "inn", y=y0)
    m.path("met4", "vcm", [(xn, yn), (xn, 211.0), (SIDE["vcm"], 211.0), (SIDE["vcm"], line("vcm"))])
    m.tap("vcm", SIDE["vcm"])

    supply(m, "vdda", "tutis_comparator", "top", None, at=390.0)
    supply(m, "vssa", "tutis_comparator", "right", 305.0)
    xs = [drop(m, net, "tutis_comparator", net) for net in ("icmp", "en", "clk")]
    x, y = m.land("cmp", "tutis_comparator", "out")
    top_pin(m, "cmp", x, y)
    return xs


def excitation(m):
    # electrodes down the right side and along the bottom to their pins, exc_b outside exc
    for net, below, pin in (("exc", 140.5, 480.0), ("exc_b", 142.5, 520.0)):
        x, y = m.land(net, "tutis_excitation", net, y=0.0)
        bottom = -2.5 if net == "exc" else -4.0
        m.path("met4", net, [(x, y), (x, below), (SIDE[net], below), (SIDE[net], bottom), (pin, bottom)], 1.0)
        m.pin(net, "met4", "bottom", pin, bottom)

    # drive lines from their top pins down the right side
    for net, level in (("exc_hi", 207.0), ("exc_b_hi", 205.0)):
        x, y = m.land(net, "tutis_excitation", net, y=1e3)
        m.path("met4", net, [(x, y), (x, level), (SIDE[net], level), (SIDE[net], line("clk"))])
        m.pin(net, "met4", "top", SIDE[net], line("clk"), WIRE)

    # vexc from its channel line down the right side to the switches' strap
    _, (x0, y0, x1, y1) = m.port("tutis_excitation", "vexc")
    m.claim("tutis_excitation", "vexc", "met4", (x0, y0, x1, y1))
    yv = (y0 + y1) / 2
    m.path("met4", "vexc", [(x1 - 0.5, yv), (SIDE["vexc"], yv), (SIDE["vexc"], line("vexc"))], 1.0)
    m.tap("vexc", SIDE["vexc"])

    for net in ("vdda", "vssa"):
        _, (x0, y0, x1, y1) = m.port("tutis_excitation", net)
        supply(m, net, "tutis_excitation", "right", None, at=x1 - 0.6)


def draw():
    m = Macro()
    for name in LEAVES:
        m.place(name)
    rings(m)
    core(m)
    bias(m)
    guard(m)
    comparator(m)
    excitation(m)
    m.channel()
    return m


def main():
    missing = [name for name in LEAVES if not os.path.exists(os.path.join(BUILD, "gds", name + ".gds"))]
    if missing:
        sys.exit(f"no GDS of {', '.join(missing)}: make layout draws the leaves first")
    m = draw()
    faults = m.check()
    for fault in faults[:40]:
        print(fault)
    if faults:
        sys.exit(f"{len(faults)} wiring faults, no GDS written")
    m.write()
    x0, y0, x1, y1 = OUTLINE
    print(f"tutis_analog {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2, {GDS}")


if __name__ == "__main__":
    main()
