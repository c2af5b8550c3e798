import importlib.util
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("tutis_comparator_layout",
                                              os.path.join(ROOT, "layout", "tutis_comparator.py"))
comparator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(comparator)
shared = sys.modules["rows"]


def mos_items(row):
    return [item for kind, item in row.items if kind == "mos"]


def test_pair_is_common_centroid():
    rows = comparator.pair_rows(lambda net: None)
    drains = []
    for row in rows:
        dummy, pair, last = mos_items(row)
        assert dummy["columns"] == last["columns"] == ["s1", "s1"]
        assert pair["columns"][::2] == ["s1"] * 5
        drains.append(pair["columns"][1::2])
        assert sum(1 for g in pair["gates"] if g == "inp") == sum(1 for g in pair["gates"] if g == "inn") == 4
    assert drains == [["o1a", "o1b", "o1b", "o1a"], ["o1b", "o1a", "o1a", "o1b"]]


def test_pair_rows_swap_the_gate_bars():
    first, second = (mos_items(row)[1]["sides"] for row in comparator.pair_rows(lambda net: None))
    assert (first["inp"], first["inn"]) == ("top", "bottom")
    assert (second["inp"], second["inn"]) == ("bottom", "top")


def test_pair_keeps_its_width():
    dummy, pair, _ = mos_items(comparator.pair_rows(lambda net: None)[0])
    assert 2 * pair["wf"] * len(pair["gates"]) == pytest.approx(2 * 40.0)


@pytest.mark.parametrize("kind, rail, next_to_rail, next_to_output", [
    ("nor", "vdda", "enb", "clk"),
    ("nand", "vssa", "cdb", "ctl"),
])
def test_series_pair_follows_the_schematic(kind, rail, next_to_rail, next_to_output):
    row_p, row_n = shared.Row("p", "vdda", None), shared.Row("n", "vssa", None)
    inputs = ["enb", "clk"] if kind == "nor" else ["ctl", "cdb"]
    comparator.add_gate(row_p, row_n, kind, inputs, "y")
    series = mos_items(row_p if kind == "nor" else row_n)[0]
    assert series["columns"] == [rail, "y_mid", "y"]
    assert series["gates"] == [next_to_rail, next_to_output]
    assert series["local"] == {"y_mid"}


def test_mirrored_device_has_its_drain_on_the_left():
    row = shared.Row("p", "vdda", None)
    comparator.add(row, "ml1")
    comparator.add(row, "ml2")
    plain, mirrored = mos_items(row)
    assert plain["columns"] == ["t", "d1"]
    assert mirrored["columns"] == ["d2", "t"]
    assert plain["wf"] == mirrored["wf"] == 4.0


def test_loads_add_up_to_the_schematic_and_mirror_their_tracks():
    trunks = shared.Trunks("test", 50.0, 1)
    tracks = shared.Tracks()
    loads = comparator.Loads(trunks, comparator.RESISTORS)
    cell = shared.gdstk.Cell("loads")
    loads.build(shared.Canvas(cell), tracks, 0.0, 0.0)
    poly = [p for p in cell.polygons if (p.layer, p.datatype) == shared.LAYER["polyres"]]
    lengths = sorted(round(p.bounding_box()[1][1] - p.bounding_box()[0][1], 3) for p in poly)
    assert len(poly) == 2 * len(comparator.RESISTORS)
    assert sum(lengths) == pytest.approx(sum(r[0] for r in comparator.RESISTORS))
    levels = {net: y for _, net, y, _, _ in tracks.items}
    for a, b in (("o1a", "o1b"), ("o2a", "o2b"), ("o3a", "o3b")):
        assert levels[a] + levels[b] == pytest.approx(levels["o1a"] + levels["o1b"])
    assert levels["cd"] < min(levels[n] for n in ("o1a", "o2a", "o3a", "o1b", "o2b", "o3b"))


def test_latch_row_carries_main_tracks_past_the_left_trunks():
    trunks = shared.Trunks("main", 40.0, 1)
    left = shared.Trunks("left", -2.1, -1)
    row = comparator.LatchRow("n", "vssa", lambda net: left if net in comparator.LATCH_SIDES else trunks)
    comparator.add(row, "mr1")
    tracks = shared.Tracks()
    row.build(shared.Canvas(shared.gdstk.Cell("latch")), tracks, 0.0, 0.0)
    starts = {net: x0 for _, net, _, x0, _ in tracks.items}
    assert starts["ctl"] < -3.0 and starts["vssa"] < -3.0
    assert starts["l1"] > 0.0
