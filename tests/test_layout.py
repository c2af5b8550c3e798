import importlib.util
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("tutis_core_layout", os.path.join(ROOT, "layout", "tutis_core.py"))
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)
shared = sys.modules["rows"]


def test_resistor_order_counts():
    order = core.resistor_order()
    assert order.count("cp") == order.count("cn") == 8
    assert order.count("fp") == order.count("fn") == 128
    assert order[:2] == ["dummy", "dummy"] and order[-2:] == ["dummy", "dummy"]
    assert len(order) == 276


def test_coarse_units_evenly_spread():
    order = core.resistor_order()
    places = [i for i, role in enumerate(order) if role in ("cp", "cn")]
    steps = {b - a for a, b in zip(places, places[1:])}
    assert steps == {17}
    assert [order[i] for i in places[:4]] == ["cp", "cn", "cp", "cn"]


@pytest.mark.parametrize("w, nf", [(173.6, 16), (208.0, 8), (0.42, 1), (40.0, 8), (30.8, 4)])
def test_fold_keeps_width(w, nf):
    fingers, wf = shared.fold(w, nf)
    assert fingers % nf == 0
    assert wf <= shared.FINGER_MAX
    assert fingers * wf == pytest.approx(w)


def test_fold_splits_tall_fingers():
    assert shared.fold(208.0, 8) == (16, 13.0)
    assert shared.fold(316.8, 16) == (32, pytest.approx(9.9))
    assert shared.fold(33.0, 4) == (4, 8.25)


def test_interdigitated_shared_source():
    first = ("a", "n", False, 33.0, 4, 4, "da", "g", "s", "vssa")
    second = ("b", "n", False, 33.0, 4, 4, "db", "g", "s", "vssa")
    row = shared.Row("n", "vssa", lambda net: None)
    shared.interdigitated([row], first, second)
    columns = [item["columns"] for kind, item in row.items]
    assert len(columns) == 3
    assert columns[0] == columns[-1] == ["vssa", "vssa"]
    assert [c for c in columns[1] if c != "s"] == ["da", "db", "db", "da"]
    assert columns[1][::2] == ["s"] * 5


def test_interdigitated_separate_sources():
    first = ("a", "n", False, 80.0, 4, 8, "da", "g", "sa", "vssa")
    second = ("b", "n", False, 80.0, 4, 8, "db", "g", "sb", "vssa")
    rows = [shared.Row("n", "vssa", lambda net: None) for _ in range(2)]
    shared.interdigitated(rows, first, second)
    drains = []
    for row in rows:
        islands = [item["columns"] for kind, item in row.items]
        assert islands[0] == islands[-1] == ["vssa", "vssa"]
        for columns in islands[1:-1]:
            assert len(columns) == 3
            assert columns[0] == columns[2] == ("sa" if columns[1] == "da" else "sb")
        drains.append([c[1] for c in islands[1:-1]])
    assert drains == [["da", "db", "db", "da"], ["db", "da", "da", "db"]]


def test_interdigitated_separate_sources_keeps_width():
    first = ("a", "n", False, 208.0, 4, 8, "da", "g", "sa", "vssa")
    second = ("b", "n", False, 208.0, 4, 8, "db", "g", "sb", "vssa")
    rows = [shared.Row("n", "vssa", lambda net: None) for _ in range(2)]
    shared.interdigitated(rows, first, second)
    total = {"da": 0.0, "db": 0.0}
    for row in rows:
        for kind, item in row.items[1:-1]:
            total[item["columns"][1]] += item["wf"] * len(item["gates"])
    assert total == {"da": pytest.approx(208.0, rel=1e-3), "db": pytest.approx(208.0, rel=1e-3)}
