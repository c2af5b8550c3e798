import importlib.util
import os

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("tutis_clockguard_layout", os.path.join(ROOT, "layout", "tutis_clockguard.py"))
guard = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guard)
MET1 = guard.LAYER["met1"]


def islands(cell):
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == MET1]
    return gdstk.boolean(shapes, [], "or", layer=MET1[0], datatype=MET1[1])


def test_lone_small_met1_lengthened():
    cv = guard.Canvas(gdstk.Cell("lone"))
    cv.rect("met1", 1.0, 2.0, 1.23, 2.29)
    guard.lengthen_small_met1(cv)
    (found,) = islands(cv.cell)
    assert found.area() >= 0.083
    (x0, y0), (x1, y1) = found.bounding_box()
    assert (x0, x1) == pytest.approx((1.0, 1.23))
    assert (y0 + y1) / 2 == pytest.approx(2.145, abs=0.005)


def test_joined_met1_untouched():
    cv = guard.Canvas(gdstk.Cell("joined"))
    cv.rect("met1", 1.0, 2.0, 1.23, 2.29)
    cv.rect("met1", 1.0, 2.2, 1.23, 4.0)
    cv.rect("met1", 3.0, 2.0, 3.5, 2.5)
    guard.lengthen_small_met1(cv)
    assert len(cv.cell.polygons) == 3
