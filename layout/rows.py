#!/usr/bin/env python3
"""Devices, rows of devices, their second-metal tracks and third-metal trunks, and the kit's
MIM units from Magic's generator: what every drawing script in layout/ places by plain coordinates."""
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")
CELLS = os.path.join(BUILD, "cells")

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

TRACK = 0.32
TRACK_PITCH = 0.6
TRUNK = 0.5
TRUNK_PITCH = 1.0
DEVICE_GAP = 1.7
FINGER_MAX = 13.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def fold(w, nf):
    """Fingers and finger width, with fingers multiplied so that every diffusion stays near its taps."""
    split = -(-w / nf // FINGER_MAX)
    fingers = int(nf * max(1, split))
    return fingers, w / fingers


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        lower = (snap(min(x0, x1)), snap(min(y0, y1)))
        upper = (snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.add(gdstk.rectangle(lower, upper, layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.rect("met2", x - 0.185, y - 0.16, x + 0.185, y + 0.16)
        self.square("met3", x, y, 0.34)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.rect("met3", x - 0.2, y - 0.16, x + 0.2, y + 0.16)
        self.square("met4", x, y, 0.34)

    def via4(self, x, y):
        self.square("via4", x, y, 0.8)
        self.square("met4", x, y, 1.2)
        self.square("met5", x, y, 1.6)


# devices

def mosfet(cv, x, y, dev):
    """Draws one diffusion with vertical fingers; returns its pins and right edge."""
    length, width = dev["l"], dev["wf"]
    columns, gates, sides = dev["columns"], dev["gates"], dev["sides"]
    pitch = length + 0.29
    centres = [snap(x + 0.145 + i * pitch) for i in range(len(columns))]
    right = centres[-1] + 0.145
    pins = []

    cv.rect("diff", x, y, right, y + width)
    implant = "nsdm" if dev["type"] == "n" else "psdm"
    cv.rect(implant, x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
    if dev["lvt"]:
        cv.rect("lvtn", x - 0.18, y - 0.18, right + 0.18, y + width + 0.18)

    # source and drain columns
    count = max(1, int((width - 0.12 + 0.17 + 1e-6) / 0.34))
    span = count * 0.34 - 0.17
    first = snap(y + (width - span) / 2)
    li_length = span + 0.16
    cuts = max(1, int((li_length + 0.19 + 1e-6) / 0.36))
    cut_span = cuts * 0.36 - 0.19
    cut_first = snap(y + width / 2 - cut_span / 2)
    for centre, net in zip(centres, columns):
        for k in range(count):
            cv.square("licon", centre, first + 0.085 + k * 0.34, 0.17)
        cv.rect("li", centre - 0.085, first - 0.08, centre + 0.085, first + span + 0.08)
        for k in range(cuts):
            cv.square("mcon", centre, cut_first + 0.085 + k * 0.36, 0.17)
        bottom, top = cut_first - 0.06, cut_first + cut_span + 0.06
        cv.rect("met1", centre - 0.115, bottom, centre + 0.115, top)
        if net in dev["local"]:
            continue
        side = sides[net]
        pins.append((net, side, centre, top if side == "top" else bottom, 0.23))

    # gate fingers
    for j, net in enumerate(gates):
        left = centres[j] + 0.145
        if sides[net] == "top":
            cv.rect("poly", left, y - 0.13, left + length, y + width + 0.73)
        else:
            cv.rect("poly", left, y - 0.73, left + length, y + width + 0.13)

    # gate bars, contacted along their length
    for net in dict.fromkeys(gates):
        side = sides[net]
        bar_y = y + width + 0.40 if side == "top" else y - 0.73
        stubs = [centres[0] - 0.5, centres[-1] + 0.5]
        if length >= 0.6:
            stubs += [centres[j] + 0.145 + length / 2 for j, g in enumerate(gates) if g == net]
        x0, x1 = centres[0] - 0.7, centres[-1] + 0.7
        cv.rect("poly", x0, bar_y, x1, bar_y + 0.33)
        cv.rect("npc", x0 - 0.05, bar_y - 0.05, x1 + 0.05, bar_y + 0.38)
        cv.rect("li", x0, bar_y, x1, bar_y + 0.33)
        cut = x0 + 0.15
        while cut + 0.17 <= x1 - 0.1 + 1e-6:
            cv.rect("licon", cut, bar_y + 0.08, cut + 0.17, bar_y + 0.25)
            cut += 0.34
        centre_y = bar_y + 0.165
        for stub in stubs:
            stub = snap(stub)
            cv.square("mcon", stub, centre_y, 0.17)
            edge = centre_y - 0.145 if side == "top" else centre_y + 0.145
            pins.append((net, side, stub, edge, 0.23))
    return pins, right


def resistor(cv, x, y, length, top_net, bottom_net):
    """A res_high_po_0p35 unit with its poly starting at y, centred on x."""
    half = length / 2
    centre = y + half + 2.08
    cv.rect("poly", x - 0.175, centre - half - 2.08, x + 0.175, centre + half + 2.08)
    cv.rect("polyres", x - 0.175, centre - half, x + 0.175, centre + half)
    cv.rect("rpm", x - 0.635, centre - half - 2.28, x + 0.635, centre + half + 2.28)
    cv.rect("psdm", x - 0.285, centre - half - 2.19, x + 0.285, centre + half + 2.19)
    cv.rect("npc", x - 0.27, centre - half - 2.175, x + 0.27, centre + half + 2.175)
    for sign in (1, -1):
        inner, outer = centre + sign * half, centre + sign * (half + 2.0)
        cv.rect("licon", x - 0.095, inner, x + 0.095, outer)
        cv.rect("li", x - 0.175, inner - sign * 0.08, x + 0.175, outer + sign * 0.08)
        for k in range(6):
            start = inner + sign * (0.01 + k * 0.36)
            cv.rect("mcon", x - 0.085, start, x + 0.085, start + sign * 0.17)
        cv.rect("met1", x - 0.125, inner - sign * 0.055, x + 0.125, outer + sign * 0.05)
    top = centre + half + 2.05
    bottom = centre - half - 2.05
    return [(top_net, "top", x, top, 0.25), (bottom_net, "bottom", x, bottom, 0.25)]


def tap_stripe(cv, x0, x1, y, well):
    cv.rect("tap", x0, y, x1, y + 0.41)
    cv.rect("psdm" if well == "n" else "nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.535)
    cv.rect("li", x0 + 0.07, y + 0.04, x1 - 0.07, y + 0.37)
    cut = x0 + 0.15
    while cut + 0.17 <= x1 - 0.15 + 1e-6:
        cv.rect("licon", cut, y + 0.12, cut + 0.17, y + 0.29)
        cut += 0.34


# trunks: vertical third-metal lines beside the rows, one per net, that
# join the horizontal second-metal tracks of every row

class Trunks:
    def __init__(self, name, x0, direction, first=(), last=()):
        self.name = name
        self.x0 = x0
        self.direction = direction
        self.first = list(first)
        self.last = list(last)
        self.hits = {}
        self.extra = {}
        self.slot = {}

    def hit(self, net, y):
        self.hits.setdefault(net, []).append(y)

    def reach(self, net, y):
        self.extra.setdefault(net, []).append(y)

    def span(self, net):
        points = self.hits.get(net, []) + self.extra.get(net, [])
        return min(points) - 0.4, max(points) + 0.4

    def assign(self):
        """Nets whose spans do not overlap share a slot; first and last nets keep their own."""
        nets = [n for n in self.hits if n not in self.first and n not in self.last]
        for i, net in enumerate(self.first):
            self.slot[net] = i
        base = len(self.first)
        taken = {}
        for net in sorted(nets, key=lambda n: self.span(n)[0]):
            low, high = self.span(net)
            slot = base
            while any(not (high + 1.0 < a or low - 1.0 > b) for a, b in taken.get(slot, [])):
                slot += 1
            taken.setdefault(slot, []).append((low, high))
            self.slot[net] = slot
        top = max([s for s in self.slot.values()] + [base - 1]) + 1
        for i, net in enumerate(self.last):
            self.slot[net] = top + i
        self.width = (top + len(self.last)) * TRUNK_PITCH

    def x(self, net):
        return snap(self.x0 + self.direction * self.slot[net] * TRUNK_PITCH)

    def draw(self, cv):
        for net in self.hits:
            low, high = self.span(net)
            x = self.x(net)
            cv.rect("met3", x - TRUNK / 2, low, x + TRUNK / 2, high)


class Tracks:
    """Pending second-metal tracks, drawn once the trunks are placed."""

    def __init__(self, dry=False):
        self.items = []
        self.dry = dry

    def add(self, trunks, net, y, xs):
        if self.dry:
            return
        self.items.append((trunks, net, y, min(xs), max(xs)))
        trunks.hit(net, y)

    def draw(self, cv):
        for trunks, net, y, x0, x1 in self.items:
            xt = trunks.x(net)
            cv.rect("met2", min(x0, xt) - 0.2, y - TRACK / 2, max(x1, xt) + 0.2, y + TRACK / 2)
            cv.via2(xt, y)


class Row:
    def __init__(self, well, body, trunks_of, track_order=None):
        """track_order, if given, sorts each channel's nets behind the body's; else they keep the devices' order."""
        self.well = well
        self.body = body
        self.trunks_of = trunks_of
        self.track_order = track_order
        self.items = []

    def mos(self, dtype, lvt, length, wf, columns, gates, sides, local=()):
        """One diffusion; a local column is contacted but joins no track, as inside a stack."""
        self.items.append(("mos", dict(type=dtype, lvt=lvt, l=length, wf=snap(wf), columns=columns,
                                       gates=gates, sides=sides, local=set(local))))

    def device(self, dtype, lvt, w, length, nf, d, g, s, gate_side="top", sd_sides=("top", "bottom")):
        """A plain transistor with alternating source and drain columns."""
        nf, wf = fold(w, nf)
        columns = [s if i % 2 == 0 else d for i in range(nf + 1)]
        sides = {g: gate_side, s: sd_sides[1], d: sd_sides[0]}
        if g == d:
            sides[d] = gate_side
        if g == s:
            sides[s] = gate_side
        self.mos(dtype, lvt, length, wf, columns, [g] * nf, sides)

    def dummy(self, dtype, lvt, length, wf):
        b = self.body
        self.mos(dtype, lvt, length, wf, [b, b], [b], {b: "bottom"})

    def res(self, length, top, bottom):
        self.items.append(("res", dict(l=length, top=top, bottom=bottom)))

    def nets(self):
        top, bottom = [], []
        for kind, item in self.items:
            if kind == "mos":
                for net in item["columns"] + item["gates"]:
                    if net not in item["local"]:
                        (top if item["sides"][net] == "top" else bottom).append(net)
            else:
                top.append(item["top"])
                bottom.append(item["bottom"])
        top = [n for n in dict.fromkeys(top) if n != self.body]
        bottom = [n for n in dict.fromkeys(bottom) if n != self.body]
        if self.track_order is not None:
            # the body's track runs next to the devices, between them and the sorted tracks
            return [self.body] + sorted(top, key=self.track_order), [self.body] + sorted(bottom, key=self.track_order)
        return top + [self.body], bottom + [self.body]

    def height_of(self, kind, item):
        return item["wf"] if kind == "mos" else item["l"] + 4.16

    def build(self, cv, tracks, x0, y0):
        top_nets, bottom_nets = self.nets()
        tallest = max(self.height_of(*i) for i in self.items)
        y_dev = snap(y0 + 0.41 + 0.8 + TRACK_PITCH * (len(bottom_nets) - 1) + TRACK + 1.0)
        bottom_y = {n: y_dev - 1.0 - TRACK / 2 - TRACK_PITCH * k for k, n in enumerate(bottom_nets)}
        top_y = {n: y_dev + tallest + 1.0 + TRACK / 2 + TRACK_PITCH * k for k, n in enumerate(top_nets)}
        top_tap = snap(max(top_y.values()) + TRACK / 2 + 0.8)

        pins = []
        x = x0 + 1.6
        for kind, item in self.items:
            if kind == "mos":
                found, right = mosfet(cv, x, y_dev, item)
                pins += found
                x = right + DEVICE_GAP
            else:
                pins += resistor(cv, x + 0.5, y_dev, item["l"], item["top"], item["bottom"])
                x += 1.0 + DEVICE_GAP
        x1 = x

        tap_stripe(cv, x0, x1, y0, self.well)
        tap_stripe(cv, x0, x1, top_tap, self.well)
        for y_tap, side in ((y0, "bottom"), (top_tap, "top")):
            xs = x0 + 0.6
            cv.square("mcon", xs, y_tap + 0.205, 0.17)
            edge = y_tap + 0.205 + (-0.145 if side == "bottom" else 0.145)
            pins.append((self.body, side, xs, edge, 0.23))
        if self.well == "p":
            cv.rect("nwell", x0 - 0.4, y0 - 0.4, x1 + 0.4, top_tap + 0.81)

        grouped = {}
        for net, side, px, edge, width in pins:
            y = (top_y if side == "top" else bottom_y)[net]
            cv.rect("met1", px - width / 2, edge, px + width / 2, y)
            cv.via1(px, y)
            grouped.setdefault((net, y), []).append(px)
        for (net, y), xs in grouped.items():
            tracks.add(self.trunks_of(net), net, snap(y), xs)
        self.x1 = x1
        return top_tap + 0.41 - y0


# magic's generators draw the capacitor units

def generate_capacitors(sides):
    os.makedirs(CELLS, exist_ok=True)
    lines = []
    for side in sides:
        name = "mim_" + f"{side:.2f}".replace(".", "p")
        lines += [
            f"load {name} -silent",
            "set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]",
            f"dict set p w {side}",
            f"dict set p l {side}",
            "sky130::sky130_fd_pr__cap_mim_m3_1_draw $p",
            f"gds write {name}.gds",
        ]
    lines.append("quit -noprompt")
    # one script for each set of sizes, so that two drawing scripts never share one
    script = os.path.join(CELLS, "capacitors_" + "_".join(f"{side:.2f}" for side in sides) + ".tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script], cwd=CELLS,
                            capture_output=True, text=True, timeout=300)
    cells = {}
    for side in sides:
        name = "mim_" + f"{side:.2f}".replace(".", "p")
        path = os.path.join(CELLS, name + ".gds")
        if result.returncode != 0 or not os.path.exists(path):
            sys.exit(f"magic did not write {path}: {result.stderr[-2000:]}")
        cells[side] = gdstk.read_gds(path).cells[0]
    return cells


def capacitor_variants(cell):
    """The generator's unit, its plate strap removed, and the geometry of its plates."""
    met4 = [p for p in cell.polygons if (p.layer, p.datatype) == LAYER["met4"]]
    plate = max(met4, key=lambda p: p.area())
    strap = min(met4, key=lambda p: p.area())
    (px0, py0), (px1, py1) = plate.bounding_box()
    (sx0, sy0), (sx1, sy1) = strap.bounding_box()
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    bare = gdstk.Cell(cell.name + "_bare")
    for p in cell.polygons:
        (qx0, _), _ = p.bounding_box()
        if (p.layer, p.datatype) in (LAYER["met4"], LAYER["via3"]) and qx0 > px1 - 1e-6:
            continue
        bare.add(p.copy())
    geometry = dict(plate=(px0, py0, px1, py1), strap=(sx0, sy0, sx1, sy1), box=(bx0, by0, bx1, by1))
    return bare, geometry


def interdigitated(rows, first, second):
    """Two devices with one gate in ABBA order, with a dummy at each end of each row."""
    _, dtype, lvt, w, length, nf, d1, g, s1, _ = first
    d2, s2 = second[6], second[8]
    if s1 == s2:
        # one diffusion, the drains alternating between shared sources
        nf, wf = fold(w, nf)
        row = rows[0]
        row.dummy(dtype, lvt, length, wf)
        columns, gates = [s1], []
        for k in range(nf):
            columns += [d1 if k % 4 in (0, 3) else d2, s1]
            gates += [g, g]
        row.mos(dtype, lvt, length, wf, columns, gates, {g: "top", d1: "top", d2: "top", s1: "bottom"})
        row.dummy(dtype, lvt, length, wf)
        return

    # separate sources: ABBA over BAAB in islands of a quarter device each
    nf, _ = fold(w, nf)
    nf = -(-nf // 8) * 8
    wf = w / nf
    for row, pattern in zip(rows, ("ABBA", "BAAB")):
        row.dummy(dtype, lvt, length, wf)
        for letter in pattern:
            d, s = (d1, s1) if letter == "A" else (d2, s2)
            columns = [s if k % 2 == 0 else d for k in range(nf // 4 + 1)]
            row.mos(dtype, lvt, length, wf, columns, [g] * (nf // 4), {g: "top", d: "top", s: "bottom"})
        row.dummy(dtype, lvt, length, wf)


def capacitor(cv, unit, x, y, top_net, bottom_net, trunks):
    """One MIM unit, turned clockwise so that its plate strap faces down, left edge at x and bottom
    at y, its plates joined on fourth metal to their trunks, which lie to its left; returns its top.
    Both nets must keep their own trunk slots (Trunks first or last), since the runs reach them
    after the slots are given."""
    _, g = capacitor_variants(unit)
    ux0, uy0, ux1, uy1 = g["box"]
    qx0, qy0, qx1, qy1 = g["plate"]
    tx0, ty0, tx1, ty1 = g["strap"]
    # a clockwise turn maps (x, y) to (y, -x)
    xr = snap(x + uy1)
    yr = snap(y + ux1)
    cv.cell.add(gdstk.Reference(unit, (xr, yr), rotation=-1.5707963267948966))
    plate_y = snap(yr - (qx0 + qx1) / 2)
    strap_y = snap(yr - (tx0 + tx1) / 2)
    xt = trunks.x(top_net)
    cv.rect("met4", xt - 0.3, plate_y - 0.5, xr + qy0 + 1.0, plate_y + 0.5)
    cv.via3(xt, plate_y)
    trunks.reach(top_net, plate_y)
    xb = trunks.x(bottom_net)
    cv.rect("met4", xb - 0.3, strap_y - 0.2, xr + ty0 + 1.0, strap_y + 0.2)
    cv.via3(xb, strap_y)
    trunks.reach(bottom_net, strap_y)
    return snap(y + (ux1 - ux0))


def stack(cv, rows, trunks, x0=0.0, y0=0.0, gap=2.2):
    """Rows bottom to top from (x0, y0), left-aligned, with the trunks to their right;
    returns the pending tracks and the top of the last row."""
    tracks = Tracks()
    widths = []
    for row in rows:
        row.build(Canvas(gdstk.Cell("scratch")), Tracks(dry=True), 0.0, 0.0)
        widths.append(row.x1)
    y = y0
    for row in rows:
        height = row.build(cv, tracks, x0, y)
        y = snap(y + height + gap)
    trunks.x0 = snap(x0 + max(widths) + 2.0)
    return tracks, y - gap


def finish(cv, tracks, trunks, ports):
    """Draws the tracks and trunks and labels each port on its trunk's third metal."""
    tracks.draw(cv)
    trunks.draw(cv)
    for net in ports:
        if net not in trunks.hits:
            sys.exit(f"port {net} reaches no trunk")
        low, high = trunks.span(net)
        cv.label("met3", net, trunks.x(net), (low + high) / 2)


def write(lib, top, path):
    lib.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    lib.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{top.name} {x1 - x0:.1f} x {y1 - y0:.1f} um, {path}")
