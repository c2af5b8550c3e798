import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import converter_runs  # noqa: E402
import linearity_bench  # noqa: E402


def place(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    return {"header": header, "netlist": netlist, "folder": tmp_path}


def run(code, rc_mohm=1.6, ovr=0, error=0.0):
    return {"code": code, "rc_mohm": rc_mohm, "ovr": ovr, "error_pct_fs": error}


def test_macro_keeps_its_subcircuit_and_drops_its_includes(tmp_path):
    macro = converter_runs.macro_without_cells(ROOT / "circuits" / "tutis_analog.spice", tmp_path / "macro.spice")
    text = macro.read_text().lower()
    assert ".include" not in text
    assert ".subckt tutis_analog" in text and ".ends" in text


def test_macro_without_includes_or_subcircuit_fails(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt tutis_analog a b\n.ends\n")
    with pytest.raises(ValueError):
        converter_runs.macro_without_cells(bare, tmp_path / "out.spice")
    other = tmp_path / "other.spice"
    other.write_text(".include x.spice\n.subckt other a b\n.ends\n")
    with pytest.raises(ValueError):
        converter_runs.macro_without_cells(other, tmp_path / "out.spice")


def test_conversion_deck_names_the_project_and_the_corner(tmp_path):
    corner = place(tmp_path)
    deck = converter_runs.conversion_deck(corner)
    text = deck.read_text()
    assert "$ROOT" not in text and "$ROOT" not in (tmp_path / "converter.spice").read_text()
    assert f".include {corner['header']}" in text and f".include {tmp_path / 'tutis_analog.spice'}" in text
    assert str(ROOT / "build" / "rtl" / "tutis_logic.vvp") in (tmp_path / "converter.spice").read_text()


def test_linearity_decks_each_in_their_own_folder_with_their_sensor(tmp_path):
    decks = linearity_bench.decks(place(tmp_path))
    assert [deck.parent.name for deck in decks] == ["cx_0p5", "cx_2", "cx_3p5"]
    for deck, value in zip(decks, ["0.5p", "2p", "3.5p"]):
        lines = deck.read_text().splitlines()
        assert f".param cx={value}" in lines
        assert sum(line.startswith(".param cx=") for line in lines) == 1
        assert (deck.parent / "converter.spice").is_file()


def test_runs_that_share_a_folder_are_refused(tmp_path):
    with pytest.raises(ValueError):
        converter_runs.run_side_by_side([tmp_path / "a.sp", tmp_path / "b.sp"])


def test_inl_from_the_line_through_the_ends():
    # 512 codes a pF at 1.6 Mohm, so one code off the line is 1/2048 of full scale
    straight = linearity_bench.figures({0.5: run(256), 2.0: run(1024), 3.5: run(1792)})
    assert straight["inl_pct_fs"] == pytest.approx(0.0, abs=1e-12)
    bent = linearity_bench.figures({0.5: run(256), 2.0: run(1025), 3.5: run(1792)})
    assert bent["inl_pct_fs"] == pytest.approx(100 / 2048)
    assert bent["code_2"] == 1025 and bent["code_0p5"] == 256 and bent["code_3p5"] == 1792


def test_inl_does_not_depend_on_the_order_of_the_runs():
    forward = linearity_bench.figures({0.5: run(256), 2.0: run(1023), 3.5: run(1792)})
    backward = linearity_bench.figures({3.5: run(1792), 2.0: run(1023), 0.5: run(256)})
    assert forward == backward


def test_runs_that_disagree_on_rc_fail():
    with pytest.raises(ValueError):
        linearity_bench.figures({0.5: run(256), 2.0: run(1024, rc_mohm=1.603), 3.5: run(1792)})
    with pytest.raises(ValueError):
        linearity_bench.figures({0.5: run(256, rc_mohm=1.603), 2.0: run(1024), 3.5: run(1792)})


def test_an_overranged_or_missing_conversion_fails():
    with pytest.raises(ValueError):
        linearity_bench.figures({0.5: run(256), 2.0: run(1024), 3.5: run(1792, ovr=1)})
    with pytest.raises(ValueError):
        linearity_bench.figures({0.5: run(256), 3.5: run(1792)})
