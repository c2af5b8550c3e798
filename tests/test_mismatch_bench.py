import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import mismatch_bench  # noqa: E402
from model import conversion  # noqa: E402

DC = {"vos_mv": 0.5, "loop_gain": 3.24, "loop_phase": -math.atan(2 * math.pi * 200e3 * 37e-9),
      "cf_f": 9.9e-12, "rcp_ohm": 1.6e6, "rcn_ohm": 1.602e6, "rfp_ohm": 25.5e6, "rfn_ohm": 25.52e6,
      "exchange_f": 74e-15}
CMP = {"preamp_phase_rad": math.pi - math.atan(2 * math.pi * 1e6 * 15e-9), "preamp_real": -75.0,
       "vcmp_mv": 2.0, "vcmp_bracket_mv": 0.0002}


def test_block_figures_of_a_sample():
    block = mismatch_bench.block_figures(DC, CMP)
    assert block["vos"] == pytest.approx(0.5e-3)
    assert block["vcmp"] == pytest.approx(2e-3)
    assert block["rc"] == pytest.approx(1.601e6)
    assert block["rf"] == pytest.approx(25.51e6)
    assert block["loop_lag"] == pytest.approx(37e-9, rel=1e-9)
    assert block["preamp_lag"] == pytest.approx(15e-9, rel=1e-9)
    assert block["gbw"] == pytest.approx(3.24 / (2 * math.pi * 37e-9))


def test_phase_lag_of_inverting_and_plain_responses():
    assert mismatch_bench.phase_lag(-0.1, 3.0) == pytest.approx(0.1)
    assert mismatch_bench.phase_lag(math.pi - 0.1, -3.0) == pytest.approx(0.1)
    assert mismatch_bench.phase_lag(-math.pi + 0.1, -3.0) == pytest.approx(-0.1)
    with pytest.raises(ValueError):
        mismatch_bench.phase_lag(0.1, 0.0)


@pytest.mark.parametrize("change", [
    {"vcmp_mv": 7.95},
    {"vcmp_mv": -8.0},
    {"vcmp_bracket_mv": 0.5},
])
def test_comparator_bisection_at_its_ends_fails(change):
    with pytest.raises(ValueError):
        mismatch_bench.block_figures(DC, dict(CMP, **change))


@pytest.mark.parametrize("change", [
    {"rcp_ohm": 0.0},
    {"exchange_f": 5e-12},
    {"vos_mv": 300.0},
    {"cf_f": 0.0},
    {"loop_phase": 0.2},
])
def test_implausible_block_figures_fail(change):
    with pytest.raises(ValueError):
        mismatch_bench.block_figures(dict(DC, **change), CMP)


def sweep_of(differences, residues, errors):
    return {"connections_difference": np.array(differences), "residue": np.array(residues),
            "dwell_error": np.array(errors)}


def test_worst_terms_are_picked_in_both_orders():
    block = mismatch_bench.block_figures(DC, CMP)
    forward = mismatch_bench.error_terms(block, sweep_of([-9, 2, 8], [40.0, 47.5, 33.0], [0.25, -0.4, 0.1]))
    backward = mismatch_bench.error_terms(block, sweep_of([8, 2, -9], [33.0, 47.5, 40.0], [0.1, -0.4, 0.25]))
    assert forward == backward
    assert forward["dwell"] == pytest.approx(-0.4)
    assert forward["exchange"] == pytest.approx(
        conversion.path_exchange_error(0.5e-3, 0.0, 74e-15, -9, block["rc"]))
    assert forward["ratio"] == pytest.approx(conversion.ratio_error(block["rc"], block["rf"], 47.5))


def test_error_of_a_sample_by_hand():
    block = mismatch_bench.block_figures(DC, CMP)
    terms = mismatch_bench.error_terms(block, sweep_of([0], [40.0], [0.0]))
    ideal = conversion.ideal_code(2e-12, block["rc"])
    assert terms["bandwidth"] == pytest.approx(ideal * 2 * math.pi * 37e-9 / 3.24 / (2 * math.pi * block["rc"] * 9.9e-12))
    assert terms["exchange"] == 0.0
    assert terms["ratio"] == pytest.approx(40 * (16 * 1.601e6 / 25.51e6 - 1))
    assert terms["tap"] == pytest.approx(ideal * (0.5e-3 / 0.45) ** 2, rel=1e-5)
    error = conversion.worst_sum(terms)
    assert conversion.pct_fs(error, block["rc"]) == pytest.approx(100 * error / (2 * ideal))


def test_halves_see_opposite_thresholds():
    block = mismatch_bench.block_figures(DC, CMP)
    sweep = mismatch_bench.halves(block, points=8)
    assert len(sweep["residue"]) == 8
    assert np.all(sweep["residue"] >= 28) and np.all(sweep["residue"] <= 52)
    assert np.max(np.abs(sweep["dwell_error"])) <= 1.0
    balanced = mismatch_bench.halves(dict(block, vos=0.0, vcmp=0.0), points=8)
    assert np.all(balanced["connections_difference"] == 0)
