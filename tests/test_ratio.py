import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import blocks  # noqa: E402
import model_bench  # noqa: E402
import spice  # noqa: E402
import temperatures  # noqa: E402
from model import conversion, ratio  # noqa: E402
from test_converter import quiet_block  # noqa: E402

RC = 1.6e6
PAIR_LOOP = {"loop_lag": 70e-9, "gbw": 14e6}
REFERENCE_PAIR = (3e-12, 2e-12)
DIFFERENTIAL_PAIR = (2.5e-12, 1.5e-12)
# Rc of the extracted core at tt, -40, 27 and 125 C
RC_BY_TEMPERATURE = {-40.0: 1.557e6, 27.0: 1.603e6, 125.0: 1.702e6}


def rc_only_runs(order=(-40.0, 27.0, 125.0), **change):
    return {value: (quiet_block(rc=RC_BY_TEMPERATURE[value], rf=16 * RC_BY_TEMPERATURE[value], **change), PAIR_LOOP)
            for value in order}


# ideal ratios

def test_ideal_ratios_of_the_two_cases_in_either_order():
    assert ratio.ideal_reference_ratio(3e-12, 2e-12) == pytest.approx(1.5)
    assert ratio.ideal_reference_ratio(2e-12, 3e-12) == pytest.approx(2 / 3)
    assert ratio.ideal_differential_ratio(2.5e-12, 1.5e-12) == pytest.approx(0.25)
    assert ratio.ideal_differential_ratio(1.5e-12, 2.5e-12) == pytest.approx(-0.25)


def test_quiet_block_gives_the_ideal_ratios():
    found = ratio.cases(REFERENCE_PAIR, DIFFERENTIAL_PAIR, quiet_block(), PAIR_LOOP)
    assert found["reference"]["ratio"] == pytest.approx(1.5, abs=1e-9)
    assert found["differential"]["ratio"] == pytest.approx(0.25, abs=1e-9)
    assert found["reference"]["codes"] == pytest.approx((1536.0, 1024.0), abs=1e-6)
    assert found["differential"]["codes"] == pytest.approx((1280.0, 768.0), abs=1e-6)


def test_terms_that_scale_with_the_charge_divide_out():
    # finite gain-bandwidth and the taps' offset move every code by the same share, and the
    # comparator's threshold equals the amplifier's offset, so it leaves no remainder
    block = quiet_block(gbw=12e6, vos=5e-3, vcmp=5e-3, exchange=0.0)
    found = ratio.cases(REFERENCE_PAIR, DIFFERENTIAL_PAIR, block, PAIR_LOOP)
    numerator, denominator = found["reference"]["codes"]
    assert numerator - 1536.0 > 0.5
    assert abs(found["reference"]["error"]) < 1e-6
    assert abs(found["differential"]["error"]) < 1e-6


def test_a_constant_offset_moves_the_ratios_by_hand():
    # the comparator's remainder is the same number of codes in every conversion
    vos, vcmp = 10e-3, -5e-3
    block = quiet_block(vos=vos, vcmp=vcmp, exchange=0.0)
    offset = conversion.comparator_offset_error(vos, vcmp, block["cf"], RC)
    a = vos / conversion.VTAP
    scale = 1 + a * a / (1 - a * a)
    found = ratio.cases(REFERENCE_PAIR, DIFFERENTIAL_PAIR, block, PAIR_LOOP)
    assert offset == pytest.approx(1.877, rel=1e-3)
    reference = (1536 * scale + offset) / (1024 * scale + offset)
    assert found["reference"]["ratio"] == pytest.approx(reference, rel=1e-9)
    assert found["reference"]["error"] == pytest.approx(reference - 1.5, rel=1e-6)
    assert found["reference"]["error"] < 0
    differential = 512 * scale / (2048 * scale + 2 * offset)
    assert found["differential"]["ratio"] == pytest.approx(differential, rel=1e-9)
    assert found["differential"]["error"] == pytest.approx(differential - 0.25, rel=1e-6)


def test_the_mean_code_leaves_out_the_estimator():
    block = quiet_block()
    # 2.001 pF lies off the code grid, so the output code carries a residue
    assert ratio.mean_code(2.001e-12, 1e-12, block, PAIR_LOOP)[0] == pytest.approx(1024.512, abs=1e-6)


@pytest.mark.parametrize("pair", [(3e-12, 0.0), (5e-12, 2e-12), (float("nan"), 2e-12), ("3p", 2e-12)])
def test_a_garbled_reference_case_fails(pair):
    with pytest.raises(ValueError):
        ratio.case("reference", pair, quiet_block(), PAIR_LOOP)


def test_a_pair_of_no_capacitance_fails():
    with pytest.raises(ValueError):
        ratio.case("differential", (0.0, 0.0), quiet_block(), PAIR_LOOP)
    with pytest.raises(ValueError):
        ratio.quotient(1.0, float("nan"))


def test_dithered_injection_of_one_coarse_kick():
    # 0.2 fine units on each first half's coarse connection move the mean of the halves by 0.1 code,
    # which the noiseless dwell gives at one charge as 0 or 0.25
    for size in (0.2, -0.2):
        block = quiet_block(injection={"cp": 0.0, "cn": size * conversion.code_charge(RC), "fp": 0.0, "fn": 0.0})
        assert ratio.dithered_injection(2e-12, 1e-12, block, PAIR_LOOP, 1024.0) == pytest.approx(size / 2, abs=0.01)
    assert ratio.dithered_injection(2e-12, 1e-12, quiet_block(), PAIR_LOOP, 1024.0) == 0.0


def test_a_case_is_judged_on_the_dithered_injection_term():
    block = quiet_block(injection={"cp": 0.0, "cn": 0.2 * conversion.code_charge(RC), "fp": 0.0, "fn": 0.0})
    found = ratio.case("reference", REFERENCE_PAIR, block, PAIR_LOOP)
    assert found["injection"] == pytest.approx((0.1, 0.1), abs=0.01)
    assert found["ratio"] == pytest.approx(1536.1 / 1024.1, abs=2e-5)
    assert found["error"] == pytest.approx(1536.1 / 1024.1 - 1.5, abs=2e-5)
    assert found["plain"] == pytest.approx(1.5, abs=1e-9)
    # at one charge the noiseless dwell moves the mean of the halves in steps of a 24th of a code
    single = [ratio.single(stepped, other, block, PAIR_LOOP)[1]["injection"]
              for stepped, other in (REFERENCE_PAIR, REFERENCE_PAIR[::-1])]
    assert all(abs(24 * value - round(24 * value)) < 1e-6 for value in single)
    assert found["undithered"] == pytest.approx((1536 + single[0]) / (1024 + single[1]), abs=1e-9)


# drift

def test_drift_size_and_sign_on_either_side():
    assert ratio.drift_ppm_k({27.0: 2.0, 125.0: 2.000196}, 27.0) == {125.0: pytest.approx(1.0)}
    assert ratio.drift_ppm_k({27.0: 2.0, -40.0: 2.000134}, 27.0) == {-40.0: pytest.approx(-1.0)}
    assert ratio.drift_ppm_k({-40.0: 0.25, 27.0: 0.25}, 27.0) == {-40.0: 0.0}


def test_rc_alone_gives_no_ratio_drift_and_the_code_its_own():
    runs = rc_only_runs()
    found = {value: ratio.cases(REFERENCE_PAIR, DIFFERENTIAL_PAIR, block, loop)
             for value, (block, loop) in runs.items()}
    ratios, code = ratio.drifts(found, 27.0)
    for by in ratios.values():
        assert set(by) == {-40.0, 125.0}
        assert all(abs(value) < 1e-6 for value in by.values())
    assert code[-40.0] == pytest.approx(1e6 * (1.557 / 1.603 - 1) / -67, rel=1e-6)
    assert code[-40.0] == pytest.approx(428.3, rel=1e-3)
    assert code[125.0] == pytest.approx(630.2, rel=1e-3)


@pytest.mark.parametrize("values", [{125.0: 1.0, -40.0: 1.0}, {27.0: 1.0}, {27.0: 0.0, 125.0: 1.0},
                                    {27.0: 1.0, 125.0: float("nan")}, {27.0: "1", 125.0: 1.0}])
def test_a_drift_without_its_reference_or_a_number_fails(values):
    with pytest.raises(ValueError):
        ratio.drift_ppm_k(values, 27.0)


def test_worst_keeps_the_sign_of_the_largest_in_either_order():
    assert ratio.worst({"a": 1.5, "b": -2.5}) == -2.5
    assert ratio.worst({"b": -2.5, "a": 1.5}) == -2.5
    assert ratio.worst({"a": 3.0, "b": -2.5}) == 3.0
    assert ratio.worst({"b": -2.5, "a": 3.0}) == 3.0
    with pytest.raises(ValueError):
        ratio.worst({})
    with pytest.raises(ValueError):
        ratio.worst({"a": float("nan")})


# bench figures

def test_ratio_error_is_the_larger_size_in_either_order():
    for first, second in [(-3e-4, 1e-4), (1e-4, -3e-4)]:
        found = {"reference": {"ratio": 1.5 + first, "ideal": 1.5, "error": first, "codes": (1536.0, 1024.0),
                               "injection": (0.0, 0.25), "plain": 1.5 - 2 * first, "undithered": 1.5},
                 "differential": {"ratio": 0.25 + second, "ideal": 0.25, "error": second, "codes": (1280.0, 768.0),
                                  "injection": (-0.25, 0.0), "plain": 0.25, "undithered": 0.25 + second / 2}}
        lines = model_bench.ratio_figures(found)
        assert lines["ratio_error"] == pytest.approx(3e-4)
        assert lines["ratio_ref_error"] == first and lines["ratio_diff_error"] == second
        assert lines["ratio_ref_codes"] == 1536.0 and lines["ratio_diff_other_codes"] == 768.0
        assert lines["ratio_ref_other_injection_codes"] == 0.25 and lines["ratio_diff_injection_codes"] == -0.25
        assert lines["ratio_error_plain"] == pytest.approx(2 * abs(first))
        assert lines["ratio_error_undithered"] == pytest.approx(abs(second) / 2)


def test_drift_figures_of_rc_alone():
    units = {-40.0: 194.3e3, 27.0: 200.0e3, 125.0: 212.2e3}
    lines = model_bench.drift_figures(rc_only_runs(), units)
    assert lines["ratio_drift_ppm_k"] < 1e-6
    assert lines["code_drift_ppm_k"] == pytest.approx(630.2, rel=1e-3)
    assert lines["code_drift_m40_ppm_k"] == pytest.approx(428.3, rel=1e-3)
    assert lines["rc_m40_mohm"] == pytest.approx(1.557) and lines["rc_125_mohm"] == pytest.approx(1.702)
    assert lines["res_unit_m40_kohm"] == pytest.approx(194.3) and lines["res_unit_27_kohm"] == pytest.approx(200.0)
    assert lines["ratio_ref_125"] == pytest.approx(1.5) and lines["code_27"] == pytest.approx(1536 * 1.603 / 1.6)
    assert lines["ratio_drift_undithered_ppm_k"] < 1e-6 and lines["ratio_drift_plain_ppm_k"] < 1e-6


def test_drift_figures_pick_the_worst_case_and_temperature_in_either_order():
    # a comparator remainder that grows with temperature moves each case by its own share
    def runs(order):
        found = {}
        for value in order:
            block = quiet_block(rc=RC_BY_TEMPERATURE[value], rf=16 * RC_BY_TEMPERATURE[value], exchange=0.0,
                                vos=10e-3, vcmp={-40.0: -2e-3, 27.0: -5e-3, 125.0: -12e-3}[value])
            found[value] = (block, PAIR_LOOP)
        return found

    units = {-40.0: 194.3e3, 27.0: 200.0e3, 125.0: 212.2e3}
    forward = model_bench.drift_figures(runs((-40.0, 27.0, 125.0)), units)
    backward = model_bench.drift_figures(runs((125.0, 27.0, -40.0)), units)
    drifts = [forward[f"ratio_{case}_drift_{label}_ppm_k"] for case in ("ref", "diff") for label in ("m40", "125")]
    assert len(set(abs(value) for value in drifts)) == 4
    assert forward["ratio_drift_ppm_k"] == backward["ratio_drift_ppm_k"] == max(abs(value) for value in drifts)
    assert forward["ratio_drift_ppm_k"] > 1


def test_drift_figures_fail_on_equal_rc():
    runs = {value: (quiet_block(rc=RC, rf=16 * RC), PAIR_LOOP) for value in (-40.0, 27.0, 125.0)}
    with pytest.raises(ValueError):
        model_bench.drift_figures(runs, {-40.0: 2e5, 27.0: 2e5, 125.0: 2e5})


# temperature runs

def test_labels_of_the_temperatures():
    assert [temperatures.label(value) for value in temperatures.TEMPERATURES] == ["m40", "27", "125"]


def test_header_of_a_temperature_follows_the_corner(tmp_path):
    place = {"folder": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    moved = temperatures.place_at(place, -40.0)
    assert moved["folder"] == tmp_path / "temperature_m40"
    assert moved["header"].read_text().splitlines() == [f".include {tmp_path / 'header.spice'}", ".temp -40"]
    assert moved["netlist"] == place["netlist"] and place["folder"] == tmp_path


def test_rising_rc_passes_in_either_order():
    temperatures.check_rising(RC_BY_TEMPERATURE)
    temperatures.check_rising(dict(reversed(list(RC_BY_TEMPERATURE.items()))))


@pytest.mark.parametrize("resistances", [
    {-40.0: 1.603e6, 27.0: 1.603e6, 125.0: 1.603e6},
    {-40.0: 1.702e6, 27.0: 1.603e6, 125.0: 1.557e6},
    {-40.0: 1.557e6, 27.0: 1.702e6, 125.0: 1.603e6},
    {27.0: 1.603e6},
])
def test_rc_that_does_not_rise_fails(resistances):
    with pytest.raises(ValueError):
        temperatures.check_rising(resistances)


LOG = "Circuit: x\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000\nres = 1\n"


def test_analysis_temperatures_are_read_from_the_log():
    assert temperatures.analysis_temperatures(LOG + LOG.replace("-40.0", "125.0")) == [-40.0, 125.0]
    assert temperatures.analysis_temperatures("no analysis\n") == []


def test_logs_at_the_temperature_pass_and_others_fail(tmp_path):
    (tmp_path / "model_dc.log").write_text(LOG)
    (tmp_path / "command.log").write_text("not a deck\n")
    temperatures.check_logs(tmp_path, -40.0)
    with pytest.raises(ValueError):
        temperatures.check_logs(tmp_path, 125.0)
    (tmp_path / "model_cmp.log").write_text(LOG + LOG.replace("-40.0", "27.0"))
    with pytest.raises(ValueError):
        temperatures.check_logs(tmp_path, -40.0)
    (tmp_path / "model_cmp.log").write_text("ngspice printed nothing of its temperature\n")
    with pytest.raises(ValueError):
        temperatures.check_logs(tmp_path, -40.0)
    with pytest.raises(ValueError):
        temperatures.check_logs(tmp_path / "empty", -40.0)


@pytest.mark.parametrize("output, expected", [("res_unit_ohm = 1.94271e+05\n", 194271.0),
                                              ("res_unit_ohm = 2.12198E+05\n", 212198.0)])
def test_resistor_unit_is_read_from_the_deck(tmp_path, monkeypatch, output, expected):
    monkeypatch.setattr(spice, "run", lambda deck, folder: output)
    place = {"folder": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    assert temperatures.resistor_unit(place) == expected
    assert "sky130_fd_pr__res_high_po_0p35 l=200" in (tmp_path / "model_temperature.sp").read_text()


@pytest.mark.parametrize("output", ["", "res_unit_ohm = \n", "res_unit_ohm = 0.0\n", "res_unit_ohm = -1.9e5\n"])
def test_resistor_unit_missing_or_implausible_fails(tmp_path, monkeypatch, output):
    monkeypatch.setattr(spice, "run", lambda deck, folder: output)
    place = {"folder": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    with pytest.raises(ValueError):
        temperatures.resistor_unit(place)


def test_pair_loop_missing_from_the_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder: "pair_noise_gain = 3.7\n")
    place = {"folder": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    with pytest.raises(ValueError):
        blocks.pair_figures(place)
