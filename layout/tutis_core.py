#!/usr/bin/env python3
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import (BUILD, TRACK, TRACK_PITCH, TRUNK, Canvas, Row, Tracks, Trunks,  # noqa: E402
                  capacitor, capacitor_variants, fold, generate_capacitors, interdigitated, resistor, snap)

GDS = os.path.join(BUILD, "gds", "tutis_core.gds")

# amplifier sizes: name, type, lvt, total w, l, fingers, drain, gate, source, body
AMP = [
    ("mpb", "p", True, 30.8, 2, 4, "ibias", "ibias", "vdda", "vdda"),
    ("mpt", "p", True, 369.6, 2, 48, "tail", "ibias", "vdda", "vdda"),
    ("mpb1", "p", True, 30.8, 2, 4, "vbn", "ibias", "vdda", "vdda"),
    ("mpb2", "p", True, 15.4, 2, 2, "vbnc", "ibias", "vdda", "vdda"),
    ("mpb3", "p", True, 15.4, 2, 2, "vabn", "ibias", "vdda", "vdda"),
    ("mnb", "n", False, 20.8, 4, 1, "vbn", "vbn", "snb", "vssa"),
    ("mnc", "n", False, 0.84, 4.67, 1, "vbnc", "vbnc", "vssa", "vssa"),
    ("mnb1", "n", False, 10.4, 4, 1, "vbpc", "vbn", "snb1", "vssa"),
    ("mnb2", "n", False, 10.4, 4, 1, "vabp", "vbn", "snb2", "vssa"),
    ("mpc", "p", True, 6.5, 4, 1, "vbpc", "vbpc", "vdda", "vdda"),
    ("mnd1", "n", True, 0.98, 0.5, 1, "xn", "xn", "vssa", "vssa"),
    ("mnd2", "n", True, 1.2, 0.5, 1, "vabn", "vabn", "xn", "vssa"),
    ("mpd1", "p", True, 8.5, 1, 2, "xp", "xp", "vdda", "vdda"),
    ("mpd2", "p", True, 9.5, 0.5, 1, "vabp", "vabp", "xp", "vdda"),
    ("mp1", "p", True, 316.8, 1.1, 16, "fo", "inp", "tail", "tail"),
    ("mp2", "p", True, 316.8, 1.1, 16, "fd", "inn", "tail", "tail"),
    ("mn1", "n", False, 208.0, 4, 8, "fd", "vbn", "sn1", "vssa"),
    ("mn2", "n", False, 208.0, 4, 8, "fo", "vbn", "sn2", "vssa"),
    ("mn3", "n", False, 100.0, 1, 2, "bd", "vbnc", "fd", "vssa"),
    ("mn4", "n", False, 100.0, 1, 2, "gn", "vbnc", "fo", "vssa"),
    ("mp5", "p", True, 184.0, 2, 8, "td", "ad", "vdda", "vdda"),
    ("mp6", "p", True, 184.0, 2, 8, "to", "ad", "vdda", "vdda"),
    ("mp7", "p", True, 200.0, 1, 4, "ad", "vbpc", "td", "vdda"),
    ("mp8", "p", True, 200.0, 1, 4, "gp", "vbpc", "to", "vdda"),
    ("mpf1", "p", True, 34.0, 0.5, 2, "ad", "vabp", "bd", "vdda"),
    ("mnf1", "n", True, 4.3, 0.5, 1, "ad", "vabn", "bd", "vssa"),
    ("mpf2", "p", True, 34.0, 0.5, 2, "gp", "vabp", "gn", "vdda"),
    ("mnf2", "n", True, 4.3, 0.5, 1, "gp", "vabn", "gn", "vssa"),
    ("mop", "p", True, 85.0, 1, 20, "out", "gp", "sop", "vdda"),
    ("mon", "n", True, 9.8, 0.5, 4, "out", "gn", "vssa", "vssa"),
    ("mcut", "p", False, 40.0, 0.15, 8, "sop", "enb", "vdda", "vdda"),
    ("mie", "p", False, 1.0, 0.15, 1, "enb", "en", "vdda", "vdda"),
    ("mine", "n", False, 0.5, 0.15, 1, "enb", "en", "vssa", "vssa"),
    ("mu_ibias", "p", False, 1.0, 0.5, 1, "ibias", "en", "vdda", "vdda"),
    ("mu_vbpc", "p", False, 1.0, 0.5, 1, "vbpc", "en", "vdda", "vdda"),
    ("mu_vabp", "p", False, 1.0, 0.5, 1, "vabp", "en", "vdda", "vdda"),
    ("mu_xp", "p", False, 1.0, 0.5, 1, "xp", "en", "vdda", "vdda"),
    ("mu_ad", "p", False, 1.0, 0.5, 1, "ad", "en", "vdda", "vdda"),
    ("mu_gp", "p", False, 1.0, 0.5, 1, "gp", "en", "vdda", "vdda"),
    ("md_vbn", "n", False, 1.0, 0.5, 1, "vbn", "enb", "vssa", "vssa"),
    ("md_vbnc", "n", False, 1.0, 0.5, 1, "vbnc", "enb", "vssa", "vssa"),
    ("md_vabn", "n", False, 1.0, 0.5, 1, "vabn", "enb", "vssa", "vssa"),
    ("md_xn", "n", False, 1.0, 0.5, 1, "xn", "enb", "vssa", "vssa"),
    ("mu_gn", "p", False, 1.0, 0.5, 1, "gn", "en", "vdda", "vdda"),
]

# amplifier resistors and miller capacitors: name, l or side, top or first node, second node
AMP_RES = [
    ("rnb", 17.9, "snb", "vssa"), ("rnb1", 36.8, "snb1", "vssa"), ("rnb2", 36.8, "snb2", "vssa"),
    *[(f"rn{side}_{k}", 29.1, f"sn{side}", "vssa") for k in range(1, 17) for side in (1, 2)],
    ("rz1", 3.0, "zp", "gp"), ("rz2", 3.0, "zn", "gn"),
]
AMP_CAP = [("cc1", 45.5, "out", "zp"), ("cc2", 45.5, "out", "zn")]

# amplifier rows above the input pair, bottom to top; a bracketed pair is interdigitated
AMP_ROWS = [
    ("n", [("mn1", "mn2"), "mn3", "mn4"]),
    ("p", [("mp5", "mp6"), "mp7", "mp8"]),
    ("p", ["mpt", "mpb", "mpb1", "mpb2", "mpb3", "mpc", "mpd1", "mpd2"]),
    ("p", ["mop", "mcut", "mpf1", "mpf2", "mie", "mu_ibias", "mu_vbpc", "mu_vabp", "mu_xp",
           "mu_ad", "mu_gp", "mu_gn"]),
    ("n", ["mon", "mnb", "mnc", "mnb1", "mnb2", "mnd1", "mnd2", "mnf1", "mnf2", "mine",
           "md_vbn", "md_vbnc", "md_vabn", "md_xn"]),
    ("n", ["rnb", "rnb1", "rnb2", "rz1", "rz2"]),
    ("n", [f"rn{side}_{k}" for k in range(1, 17) for side in (1, 2)]),
]

# steering and reset switches: w, l; the driver p are 0.18 um long, which leaks 27 times less than 0.15 um at ff and 125 C
SWITCH = {
    "driver_n": (0.42, 0.15), "driver_p": (1.0, 0.18), "nand_n": (0.84, 0.15),
    "phase_n": (0.84, 0.15), "phase_p": (2.0, 0.18), "steer": (0.84, 0.35),
    "reset_driver_n": (0.5, 0.15), "reset_driver_p": (1.0, 0.15),
    "reset_series": (2.0, 0.35), "reset_shunt": (1.0, 0.35),
}

# feedback and charge generator
FEEDBACK_SIDE = 28.57
FEEDBACK_COLUMNS, FEEDBACK_ROWS = 3, 2
RESET_RES_L = 7.1
UNIT_L = 200.0
COARSE_UNITS, FINE_UNITS = 8, 128
END_DUMMIES = 2

# charge generator resistor array

def resistor_order():
    order = ["dummy"] * END_DUMMIES
    groups = 2 * COARSE_UNITS
    per_group = 2 * FINE_UNITS // groups
    for g in range(groups):
        order.append("cp" if g % 2 == 0 else "cn")
        for k in range(per_group):
            order.append(("fp", "fn")[(k + g) % 2])
    return order + ["dummy"] * END_DUMMIES


def resistor_array(cv, tracks, trunks, x0, y0):
    order = resistor_order()
    pitch = 0.83
    xs = [snap(x0 + 1.0 + i * pitch) for i in range(len(order))]
    starts = {"cp": "vtp", "fp": "vtp", "cn": "vtn", "fn": "vtn"}
    ends = {"cp": "ecp", "cn": "ecn", "fp": "efp", "fn": "efn"}
    bottom_levels = ["cp", "cn", "fp", "fn", "vtp", "vtn", "ecp", "ecn", "efp", "efn", "vssa"]
    top_levels = ["cp", "cn", "fp", "fn", "vssa"]
    y_res = snap(y0 + 0.8 + TRACK_PITCH * len(bottom_levels) + 0.3)
    top_res = y_res + UNIT_L + 4.16
    bottom_y = {n: y_res - 0.6 - TRACK / 2 - TRACK_PITCH * k for k, n in enumerate(bottom_levels)}
    top_y = {n: top_res + 0.6 + TRACK / 2 + TRACK_PITCH * k for k, n in enumerate(top_levels)}

    # implants over the whole array, then each unit
    cv.rect("rpm", xs[0] - 0.635, y_res - 0.2, xs[-1] + 0.635, top_res + 0.2)
    cv.rect("psdm", xs[0] - 0.285, y_res - 0.11, xs[-1] + 0.285, top_res + 0.11)
    ends_of = {}
    for x, role in zip(xs, order):
        top_pin, bottom_pin = resistor(cv, x, y_res, UNIT_L, role, role)
        ends_of.setdefault(role, []).append((x, top_pin[3], bottom_pin[3]))

    def stub(x, edge, y):
        cv.rect("met1", x - 0.125, edge, x + 0.125, y)
        cv.via1(x, y)

    terminals = {}
    for role in ("cp", "cn", "fp", "fn"):
        units = ends_of[role]
        x, top_edge, bottom_edge = units[0]
        stub(x, bottom_edge, bottom_y[starts[role]])
        terminals.setdefault(starts[role], []).append(x)
        for k in range(len(units) - 1):
            (xa, ta, ba), (xb, tb, bb) = units[k], units[k + 1]
            if k % 2 == 0:
                y = top_y[role]
                stub(xa, ta, y)
                stub(xb, tb, y)
            else:
                y = bottom_y[role]
                stub(xa, ba, y)
                stub(xb, bb, y)
            cv.rect("met2", xa - 0.13, y - TRACK / 2, xb + 0.13, y + TRACK / 2)
        x, top_edge, bottom_edge = units[-1]
        stub(x, bottom_edge, bottom_y[ends[role]])
        terminals.setdefault(ends[role], []).append(x)

    # dummies tie both ends to vssa, and a third-metal strap joins the two vssa tracks
    dummies = ends_of["dummy"]
    for x, top_edge, bottom_edge in dummies:
        stub(x, top_edge, top_y["vssa"])
        stub(x, bottom_edge, bottom_y["vssa"])
    strap = xs[0] - 1.5
    cv.rect("met2", strap - 0.2, top_y["vssa"] - TRACK / 2, dummies[-1][0] + 0.13, top_y["vssa"] + TRACK / 2)
    cv.via2(strap, top_y["vssa"])
    cv.via2(strap, bottom_y["vssa"])
    cv.rect("met3", strap - TRUNK / 2, bottom_y["vssa"] - 0.2, strap + TRUNK / 2, top_y["vssa"] + 0.2)
    terminals["vssa"] = [strap] + [d[0] for d in dummies]
    for net, points in terminals.items():
        tracks.add(trunks, net, snap(bottom_y[net]), points)
    return xs[-1] + 1.0, top_y["vssa"] + 0.5


def main():
    caps = generate_capacitors([FEEDBACK_SIDE] + sorted({c[1] for c in AMP_CAP}))

    # the left trunks are counted on a first pass and the rows moved up to them
    reserve = 200.0
    needed = draw(caps, reserve)
    if needed > reserve - 2.0:
        sys.exit(f"the left trunks need {needed} um")
    lib, top = draw(caps, needed + 2.0, keep=True)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    lib.write_gds(GDS)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"tutis_core {x1 - x0:.1f} x {y1 - y0:.1f} um, {GDS}")


def draw(caps, reserve, keep=False):
    lib = gdstk.Library("tutis_core_lib", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("tutis_core")
    cv = Canvas(top)
    tracks = Tracks()

    # charge generator on the left
    # the path ends sit between static nets, away from every clocked trunk
    left = Trunks("left", 0, 1, first=["vssa", "vdda", "vtp", "ecp", "ecn", "efp", "efn", "vtn"])
    miller = [c[3] for c in AMP_CAP]
    right = Trunks("right", 0, 1, first=["sum"], last=miller + ["out"])
    ra_right, ra_top = resistor_array(cv, tracks, left, 0.0, 0.0)
    left.x0 = snap(ra_right + 2.0)

    def side_of(net):
        return right if net in ["sum", "out"] + miller else left

    # switch rows, then the amplifier rows above them; a channel holds each phase of the four
    # pairs side by side, so that no track runs beside another phase of its own pair: coupled
    # over the core's width, a pair's own phases left 0.1 fC a fine connection (doc/failures.md)
    switches = ("cp", "cn", "fp", "fn")
    phases = ("", "b", "gd", "gs", "gdb", "gsb", "dfb", "sfb")

    def phase_first(net):
        ctl, _, phase = net.partition("_")
        if ctl not in switches or phase not in phases:
            return (len(phases), 0, net)
        return (phases.index(phase), switches.index(ctl), net)

    rows = []
    drivers_n = Row("n", "vssa", side_of, phase_first)
    drivers_p = Row("p", "vdda", side_of, phase_first)
    gates_p = Row("p", "vdda", side_of, phase_first)
    gates_n = Row("n", "vssa", side_of, phase_first)
    # the transmission gates take their gates from the far channel, away from sum
    facing_down = dict(gate_side="bottom", sd_sides=("top", "top"))
    facing_up = dict(gate_side="top", sd_sides=("bottom", "bottom"))
    for ctl in switches:
        path = "e" + ctl
        inv, sum_gate, dump_gate = ctl + "_b", ctl + "_gs", ctl + "_gd"
        sum_gate_b, dump_gate_b, sum_late, dump_late = ctl + "_gsb", ctl + "_gdb", ctl + "_sfb", ctl + "_dfb"
        w, length = SWITCH["driver_n"]
        drivers_n.device("n", False, w, length, 1, inv, ctl, "vssa")
        w, length = SWITCH["nand_n"]
        for out, first, second, inner in ((sum_gate, inv, dump_late, ctl + "_sa"),
                                          (dump_gate, ctl, sum_late, ctl + "_da")):
            drivers_n.mos("n", False, length, w, [out, inner, "vssa"], [first, second],
                          {out: "top", "vssa": "bottom", first: "top", second: "bottom"}, local=[inner])
        w, length = SWITCH["phase_n"]
        drivers_n.device("n", False, w, length, 1, sum_gate_b, sum_gate, "vssa")
        drivers_n.device("n", False, w, length, 1, dump_gate_b, dump_gate, "vssa")
        drivers_n.device("n", False, w, length, 1, sum_late, sum_gate_b, "vssa")
        drivers_n.device("n", False, w, length, 1, dump_late, dump_gate_b, "vssa")

        w, length = SWITCH["driver_p"]
        drivers_p.device("p", False, w, length, 1, inv, ctl, "vdda")
        for out, first, second in ((sum_gate, inv, dump_late), (dump_gate, ctl, sum_late)):
            drivers_p.mos("p", False, length, w, ["vdda", out, "vdda"], [first, second],
                          {out: "top", "vdda": "bottom", first: "top", second: "bottom"})
        w, length = SWITCH["phase_p"]
        drivers_p.device("p", False, w, length, 1, sum_gate_b, sum_gate, "vdda")
        drivers_p.device("p", False, w, length, 1, dump_gate_b, dump_gate, "vdda")
        drivers_p.device("p", False, w, length, 1, sum_late, sum_gate_b, "vdda")
        drivers_p.device("p", False, w, length, 1, dump_late, dump_gate_b, "vdda")

        w, length = SWITCH["steer"]
        gates_p.device("p", True, w, length, 1, path, dump_gate_b, "vdump", **facing_down)
        gates_p.device("p", True, w, length, 1, path, sum_gate_b, "sum", **facing_down)
        gates_n.device("n", True, w, length, 1, path, sum_gate, "sum", **facing_up)
        gates_n.device("n", True, w, length, 1, path, dump_gate, "vdump", **facing_up)
    w, length = SWITCH["reset_driver_n"]
    drivers_n.device("n", False, w, length, 1, "rstb", "rst", "vssa")
    drivers_n.device("n", False, w, length, 1, "rstd", "rstb", "vssa")
    w, length = SWITCH["reset_driver_p"]
    drivers_p.device("p", False, w, length, 1, "rstb", "rst", "vdda")
    drivers_p.device("p", False, w, length, 1, "rstd", "rstb", "vdda")
    w, length = SWITCH["reset_series"]
    gates_n.device("n", True, w, length, 1, "rr", "rstd", "mid", **facing_up)
    gates_n.device("n", True, w, length, 1, "mid", "rstd", "sum", **facing_up)
    gates_p.device("p", True, w, length, 1, "rr", "rstb", "mid", **facing_down)
    gates_p.device("p", True, w, length, 1, "mid", "rstb", "sum", **facing_down)
    w, length = SWITCH["reset_shunt"]
    gates_n.device("n", True, w, length, 1, "mid", "rstb", "vcm", **facing_up)
    gates_p.device("p", True, w, length, 1, "mid", "rstd", "vcm", **facing_down)
    gates_n.res(RESET_RES_L, "out", "rr")
    rows += [drivers_n, drivers_p, gates_p, gates_n]

    rows += amplifier_rows(side_of)

    # the switch rows are flush right, so that the summing node's tracks stay short
    x_rows = snap(left.x0 + reserve)
    widths = []
    for row in rows:
        row.build(Canvas(gdstk.Cell("scratch")), Tracks(dry=True), 0.0, 0.0)
        widths.append(row.x1)
    row_right = x_rows + max(widths)
    y = 10.0
    for row, width in zip(rows, widths):
        x0 = snap(row_right - width) if row in (drivers_n, drivers_p, gates_p, gates_n) else x_rows
        height = row.build(cv, tracks, x0, y)
        y = snap(y + height + 2.2)
    rows_top = y

    # the tap trunks run on beside the path ends as shields
    path_top = max(max(left.hits[net]) for net in ("ecp", "ecn", "efp", "efn"))
    for net in ("vtp", "vtn"):
        left.reach(net, path_top)

    right.x0 = snap(row_right + 2.0)
    left.assign()
    right.assign()
    if not keep:
        return left.width

    tracks.draw(cv)
    ports = {}
    capacitor_right = place_capacitors(lib, cv, caps, left, right, rows_top)
    left.draw(cv)
    right.draw(cv)

    for trunks in (left, right):
        for net in ("vdda", "vssa", "vcm", "vdump", "vtp", "vtn", "sum", "out", "rst",
                    "cp", "cn", "fp", "fn", "en", "ibias"):
            if net in trunks.hits and net not in ports:
                low, high = trunks.span(net)
                ports[net] = (trunks.x(net), (low + high) / 2)
    for net, (px, py) in ports.items():
        cv.label("met3", net, px, py)

    lib.add(top, *top.dependencies(True))
    return lib, top


def amplifier_rows(side_of):
    inputs = {"inp": "vcm", "inn": "sum"}
    sizes = {d[0]: d[:6] + tuple(inputs.get(n, n) for n in d[6:]) for d in AMP}
    resistors = {r[0]: r for r in AMP_RES}

    # input pair, a common-centroid quad: ABBA over BAAB, each letter a quarter of a device
    rows = []
    _, _, lvt, w, length, nf, da, ga, s, body = sizes["mp1"]
    _, _, _, _, _, _, db, gb, _, _ = sizes["mp2"]
    nf, _ = fold(w, nf)
    nf = -(-nf // 8) * 8
    wf = w / nf
    quarter = nf // 4
    for pattern in ("ABBA", "BAAB"):
        row = Row("p", body, side_of)
        row.dummy("p", lvt, length, wf)
        columns, gates = [s], []
        for letter in pattern:
            drain, gate = (da, ga) if letter == "A" else (db, gb)
            for k in range(quarter):
                columns.append(drain if k % 2 == 0 else s)
                gates.append(gate)
        row.mos("p", lvt, length, wf, columns, gates, {ga: "top", gb: "bottom", da: "top", db: "top", s: "bottom"})
        row.dummy("p", lvt, length, wf)
        rows.append(row)

    for well, names in AMP_ROWS:
        row = Row(well, "vssa" if well == "n" else "vdda", side_of)
        added = [row]
        for name in names:
            if isinstance(name, tuple):
                first, second = sizes[name[0]], sizes[name[1]]
                if first[8] != second[8]:
                    added.append(Row(well, row.body, side_of))
                interdigitated(added, first, second)
            elif name in resistors:
                _, res_length, top, bottom = resistors[name]
                row.res(res_length, top, bottom)
            else:
                _, dtype, lvt, w, length, nf, d, g, s, _ = sizes[name]
                row.device(dtype, lvt, w, length, nf, d, g, s)
        rows += added
    return rows


def place_capacitors(lib, cv, caps, left, right, rows_top):
    """Feedback array with its ring of dummies, then the two Miller capacitors above it."""
    cell = caps[FEEDBACK_SIDE]
    bare, geo = capacitor_variants(cell)
    bx0, by0, bx1, by1 = geo["box"]
    px0, py0, px1, py1 = geo["plate"]
    sx0, sy0, sx1, sy1 = geo["strap"]
    gap = 4.0
    pitch_x, pitch_y = snap(bx1 - bx0 + gap), snap(by1 - by0 + gap)
    columns, rows = FEEDBACK_COLUMNS + 2, FEEDBACK_ROWS + 2
    x_start = snap(right.x0 + right.width + 4.0 - bx0)
    y_start = snap(-by0)

    def centre(r, c):
        return x_start + c * pitch_x, y_start + r * pitch_y

    def active(r, c):
        return 0 < r < rows - 1 and 0 < c < columns - 1

    # exits run in the gap above ring row 1 on the left
    exit_row = 1
    exit_y = snap(centre(exit_row, 0)[1] + by1 + gap / 2)

    for r in range(rows):
        for c in range(columns):
            x, y = centre(r, c)
            if active(r, c):
                cv.cell.add(gdstk.Reference(bare, (x, y)))
            else:
                cv.cell.add(gdstk.Reference(cell, (x, y)))
                cv.rect("met4", x + px1 - 0.5, y - 3.0, x + sx0 + 0.2, y + 3.0)
            for dr, dc in ((0, 1), (1, 0)):
                r2, c2 = r + dr, c + dc
                if r2 >= rows or c2 >= columns:
                    continue
                both_active = active(r, c) and active(r2, c2)
                both_dummy = not active(r, c) and not active(r2, c2)
                if not (both_active or both_dummy):
                    continue
                if both_dummy and c == 0 and r == exit_row and dr == 1:
                    continue
                if dc:
                    cv.rect("met3", x + bx1 - 0.5, y - 3.0, x + pitch_x + bx0 + 0.5, y + 3.0)
                    if both_active:
                        cv.rect("met4", x + px1 - 0.5, y - 3.0, x + pitch_x + px0 + 0.5, y + 3.0)
                else:
                    cv.rect("met3", x - 3.0, y + by1 - 0.5, x + 3.0, y + pitch_y + by0 + 0.5)
                    if both_active:
                        cv.rect("met4", x - 3.0, y + py1 - 0.5, x + 3.0, y + pitch_y + py0 + 0.5)

    # summing node on the top plates, output on the bottom plates
    x_inner = centre(exit_row, 1)[0]
    xs = right.x("sum")
    cv.rect("met4", xs - 0.3, exit_y - 0.5, x_inner, exit_y + 0.5)
    cv.via3(xs, exit_y)
    right.reach("sum", exit_y)
    xo = right.x("out")
    cv.rect("met3", xo - 0.25, exit_y - 0.5, x_inner, exit_y + 0.5)
    right.reach("out", exit_y)

    # the ring is tied to vssa by a fourth-metal run under the rows
    x0, y0 = centre(0, 0)
    y_tie = snap(y0 + py0 + 2.0)
    xv = left.x("vssa")
    cv.rect("met4", xv - 0.3, y_tie - 0.5, x0 + px0 + 1.0, y_tie + 0.5)
    cv.via3(xv, y_tie)
    left.reach("vssa", y_tie)

    # miller capacitors, turned so that their plate straps face down
    y_next = snap(y_start + rows * pitch_y)
    for name, side, top_net, bottom_net in AMP_CAP:
        top = capacitor(cv, caps[side], snap(right.x0 + right.width + 4.0), y_next, top_net, bottom_net, right)
        y_next = snap(top + gap)
    return x_start + columns * pitch_x


if __name__ == "__main__":
    main()
