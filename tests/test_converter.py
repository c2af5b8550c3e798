import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import mismatch_bench  # noqa: E402
from model import conversion, converter  # noqa: E402

RC = 1.6e6
UNIT = conversion.code_charge(RC)
VOLTAGE = np.linspace(0.15, 1.05, 91)


def quiet_block(**change):
    block = {
        "rc": RC, "rf": 16 * RC, "cf": 9.9e-12, "gbw": 1e15, "vos": 0.0, "vcmp": 0.0, "exchange": 74e-15,
        "loop_lag": 40e-9, "preamp_lag": 10e-9,
        "transfer": (VOLTAGE, np.full(VOLTAGE.shape, 0.6)),
        "leakage": (VOLTAGE, np.full(VOLTAGE.shape, 3e-12)),
        "injection": {"cp": 0.0, "cn": 0.0, "fp": 0.0, "fn": 0.0},
    }
    block.update(change)
    return block


def terms_at(cx, block):
    ideal = conversion.ideal_code(cx, block["rc"])
    first, second = converter.halves([ideal], block)
    return converter.error_terms(cx, block, first, second), first, second


# conversion terms

def test_excursion_mean_of_a_line_in_either_direction():
    assert conversion.excursion_mean(VOLTAGE, 2 * VOLTAGE, 0.3, 0.6) == pytest.approx(0.9)
    assert conversion.excursion_mean(VOLTAGE, 2 * VOLTAGE, 0.6, 0.3) == pytest.approx(0.9)
    assert conversion.excursion_mean(VOLTAGE, 2 * VOLTAGE, 0.4, 0.4) == pytest.approx(0.8)


@pytest.mark.parametrize("voltage, start, stop", [
    (VOLTAGE, 0.1, 0.6), (VOLTAGE, 0.6, 1.2), (VOLTAGE[::-1], 0.3, 0.6), (VOLTAGE[:1], 0.15, 0.15)])
def test_excursion_mean_outside_or_of_a_bad_table_fails(voltage, start, stop):
    with pytest.raises(ValueError):
        conversion.excursion_mean(voltage, np.ones(len(voltage)), start, stop)


def test_finite_gain_error_size_and_sign():
    assert conversion.finite_gain_error(1000.0, 45e-6, -45e-6) == pytest.approx(-0.1)
    assert conversion.finite_gain_error(1000.0, -45e-6, 45e-6) == pytest.approx(0.1)


def test_unbalanced_charge_error_size_and_sign():
    assert conversion.unbalanced_charge_error(2 * UNIT, 0.0, RC) == pytest.approx(1.0)
    assert conversion.unbalanced_charge_error(0.0, 2 * UNIT, RC) == pytest.approx(-1.0)
    assert conversion.unbalanced_charge_error(UNIT, UNIT, RC) == 0.0


def test_step_swing_at_two_picofarads():
    assert conversion.step_swing(2e-12, 9.9e-12) == pytest.approx(0.1818, rel=1e-3)


# terms of a conversion

def test_quiet_block_leaves_bandwidth_ratio_and_dwell_only():
    code, terms = converter.convert(2e-12, quiet_block())
    ideal = conversion.ideal_code(2e-12, RC)
    for name in ["tap", "comparator", "exchange", "injection", "leakage", "finite_gain", "ratio"]:
        assert terms[name] == pytest.approx(0.0, abs=1e-12)
    assert abs(terms["dwell"]) <= 0.5
    assert code == pytest.approx(ideal + sum(terms.values()))


def test_kicks_of_each_half_by_path_and_sign():
    block = quiet_block(injection={"cp": -0.9e-15, "cn": 0.8e-15, "fp": 0.85e-15, "fn": 0.7e-15})
    first, second = converter.kicks(block)
    assert first == pytest.approx({"coarse_positive": 0.8e-15 / UNIT, "coarse_negative": -0.9e-15 / UNIT,
                                   "fine_positive": 0.7e-15 / UNIT, "fine_negative": 0.85e-15 / UNIT})
    assert second == pytest.approx({"coarse_positive": 0.9e-15 / UNIT, "coarse_negative": -0.8e-15 / UNIT,
                                    "fine_positive": -0.85e-15 / UNIT, "fine_negative": -0.7e-15 / UNIT})


def test_coarse_injection_unequal_between_halves_reads_high():
    injection = {"cp": -9e-15, "cn": 8e-15, "fp": 0.0, "fn": 0.0}
    ideal = conversion.ideal_code(2e-12, RC)
    term = converter.injection_error([ideal], quiet_block(injection=injection))[0]
    assert term == pytest.approx(17e-15 / (2 * UNIT), abs=0.5)
    swapped = {"cp": 8e-15, "cn": -9e-15, "fp": 0.0, "fn": 0.0}
    term = converter.injection_error([ideal], quiet_block(injection=swapped))[0]
    assert term == pytest.approx(-17e-15 / (2 * UNIT), abs=0.5)


def test_equal_fine_injection_cancels_between_halves():
    injection = {"cp": 0.0, "cn": 0.0, "fp": UNIT / 2, "fn": UNIT / 2}
    ideal = conversion.ideal_code(2e-12, RC)
    charges = ideal + np.arange(8) * 2.0
    assert np.max(np.abs(converter.injection_error(charges, quiet_block(injection=injection)))) <= 1.0


def test_injection_term_and_dwell_add_up_to_the_code():
    block = quiet_block(injection={"cp": -0.9e-15, "cn": 0.8e-15, "fp": 0.8e-15, "fn": 0.85e-15})
    code, terms = converter.convert(2e-12, block)
    assert terms["injection"] != 0.0
    assert code == pytest.approx(conversion.ideal_code(2e-12, RC) + sum(terms.values()))


def test_leakage_that_follows_the_output_by_hand():
    slope = 1e-9
    block = quiet_block(leakage=(VOLTAGE, 3e-12 + slope * (VOLTAGE - 0.6)))
    terms, first, second = terms_at(2e-12, block)
    swing = conversion.step_swing(2e-12, 9.9e-12)
    first_charge = 100e-9 * (3 * -slope * swing + first["coarse_cycles"][0] * -slope * swing / 2)
    second_charge = 100e-9 * (3 * slope * swing + second["coarse_cycles"][0] * slope * swing / 2)
    assert terms["leakage"].item() == pytest.approx((first_charge - second_charge) / (2 * UNIT), rel=1e-3)
    assert terms["leakage"].item() < 0


def test_summing_node_that_follows_the_output_reads_low():
    gain = 1e4
    block = quiet_block(transfer=(VOLTAGE, 0.6 - (VOLTAGE - 0.6) / gain))
    terms, _, _ = terms_at(3.5e-12, block)
    ideal = conversion.ideal_code(3.5e-12, RC)
    swing = conversion.step_swing(3.5e-12, 9.9e-12)
    assert terms["finite_gain"].item() == pytest.approx(-ideal * swing / gain / (2 * 0.45), rel=1e-3)


def test_convert_adds_the_terms_to_the_ideal_code():
    block = quiet_block(gbw=12e6, injection={"cp": -0.9e-15, "cn": 0.8e-15, "fp": 0.8e-15, "fn": 0.85e-15})
    code, terms = converter.convert(2e-12, block)
    ideal = conversion.ideal_code(2e-12, RC)
    assert terms["bandwidth"] == pytest.approx(ideal / (2 * np.pi * 12e6 * RC * 9.9e-12))
    assert code == pytest.approx(ideal + sum(terms.values()))
    assert code * 2 == round(code * 2)


def test_overrange_at_four_picofarads():
    ovr, last = converter.overrange(4e-12, quiet_block())
    assert ovr == 0
    assert 14 + 128 <= last <= 14 + 128 + 4
    ovr, last = converter.overrange(4e-12, quiet_block(rc=1.5 * RC))
    assert ovr == 1
    assert last == 185


# mismatch bench's sweep

def test_worst_terms_are_picked_in_both_orders():
    forward = mismatch_bench.worst_terms({"dwell": np.array([0.25, -0.4, 0.1]), "tap": 0.02})
    backward = mismatch_bench.worst_terms({"dwell": np.array([0.1, -0.4, 0.25]), "tap": 0.02})
    assert forward == backward == {"dwell": pytest.approx(-0.4), "tap": pytest.approx(0.02)}


def test_sweep_of_a_quiet_block_is_within_a_code():
    terms, first, second = mismatch_bench.sweep(quiet_block(), points=8)
    assert len(terms["dwell"]) == 8
    assert np.max(np.abs(terms["dwell"])) <= 1.0
    assert np.all(first["connections"] == second["connections"])
