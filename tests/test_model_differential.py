import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from model import conversion, converter, differential  # noqa: E402
from test_converter import VOLTAGE, quiet_block  # noqa: E402

RC = 1.6e6
PAIR_LOOP = {"loop_lag": 70e-9, "gbw": 14e6}




# ideal code and load

def test_ideal_code_of_the_difference():
    assert differential.ideal_code(3e-12, 1e-12, RC) == pytest.approx(1024.0)
    assert differential.ideal_code(1e-12, 3e-12, RC) == pytest.approx(-1024.0)
    assert differential.ideal_code(4e-12, 0.0, RC) == pytest.approx(2048.0)
    assert differential.ideal_code(2.5e-12, 2.5e-12, RC) == 0.0


def test_summing_node_takes_the_sum_and_the_charge_the_difference():
    assert differential.sensor_load(1e-12, 3e-12) == pytest.approx(4e-12)
    assert differential.charge_capacitance(1e-12, 3e-12) == pytest.approx(-2e-12)


def test_loop_follows_the_sum_of_the_pair():
    block = quiet_block()
    single = differential.loaded(block, PAIR_LOOP, 1e-12, 1e-12)
    assert single["loop_lag"] == block["loop_lag"] and single["gbw"] == block["gbw"]
    pair = differential.loaded(block, PAIR_LOOP, 4e-12, 4e-12)
    assert pair["loop_lag"] == pytest.approx(70e-9) and pair["gbw"] == pytest.approx(14e6)
    # 4 pF on the summing node is a third of the way from 2 pF to 8 pF, in either order
    for ca, cb in [(3e-12, 1e-12), (1e-12, 3e-12)]:
        assert differential.loaded(block, PAIR_LOOP, ca, cb)["loop_lag"] == pytest.approx(50e-9)
    assert block["loop_lag"] == 40e-9


# conversions of a pair

def test_pair_converts_with_either_sign():
    block = quiet_block()
    high, _ = differential.convert(3e-12, 1e-12, block, PAIR_LOOP)
    low, _ = differential.convert(1e-12, 3e-12, block, PAIR_LOOP)
    assert high == pytest.approx(1024.0, abs=0.5)
    assert low == pytest.approx(-1024.0, abs=0.5)


def test_terms_that_follow_the_charge_turn_with_its_sign():
    # finite gain-bandwidth, a 1% short fine path and finite gain, all odd in the charge
    block = quiet_block(gbw=12e6, rf=16 * RC / 1.01, transfer=(VOLTAGE, 0.6 - (VOLTAGE - 0.6) / 1e3))
    high, high_terms = differential.convert(3e-12, 1e-12, block, PAIR_LOOP)
    low, low_terms = differential.convert(1e-12, 3e-12, block, PAIR_LOOP)
    for name in ["bandwidth", "ratio", "finite_gain"]:
        assert high_terms[name] != 0.0
        assert low_terms[name] == pytest.approx(-high_terms[name], rel=0.05), name
    assert high_terms["ratio"] > 0 and high_terms["finite_gain"] < 0
    assert low == pytest.approx(-high, abs=0.5)


def test_equal_pair_reads_as_the_single_ended_code_at_zero():
    block = quiet_block(vos=1e-3, vcmp=2e-3, rf=16 * RC / 1.01,
                        injection={"cp": -0.9e-15, "cn": 0.8e-15, "fp": 0.8e-15, "fn": 0.85e-15})
    single, _ = converter.convert(0.0, block)
    pair, _ = differential.convert(1e-12, 1e-12, block, PAIR_LOOP)
    assert pair == single
    assert abs(single) <= 1.0


def test_zero_codes_of_a_quiet_block():
    worst, codes = differential.zero_codes([0.5e-12, 2e-12, 4e-12], quiet_block(), PAIR_LOOP)
    assert worst <= 0.5
    assert worst == max(abs(code) for code in codes.values())


def test_chopping_leaves_equal_errors_at_opposite_pairs():
    block = quiet_block(gbw=12e6, vcmp=2e-3, injection={"cp": -9e-15, "cn": 2e-15, "fp": 0.5e-15, "fn": 0.9e-15})
    _, rows = differential.worst_error([(3e-12, 1e-12), (1e-12, 3e-12)], block, PAIR_LOOP)
    assert rows[(3e-12, 1e-12)][0] == -rows[(1e-12, 3e-12)][0]


def test_worst_error_is_picked_in_both_orders():
    # the bandwidth term follows the size of the difference
    block = quiet_block(gbw=4e6)
    pair_loop = dict(PAIR_LOOP, gbw=4e6)
    pairs = [(3e-12, 1e-12), (0.5e-12, 3.5e-12)]
    forward, rows = differential.worst_error(pairs, block, pair_loop)
    backward, _ = differential.worst_error(pairs[::-1], block, pair_loop)
    errors = [error for _, error in rows.values()]
    assert errors[0] != pytest.approx(errors[1])
    assert forward == backward == max(errors)


def test_zero_codes_are_picked_in_both_orders():
    block = quiet_block(vcmp=3e-3, vos=-2e-3, injection={"cp": -9e-15, "cn": 2e-15, "fp": 0.5e-15, "fn": 0.9e-15})
    values = [0.5e-12, 4e-12]
    forward, codes = differential.zero_codes(values, block, PAIR_LOOP)
    backward, _ = differential.zero_codes(values[::-1], block, PAIR_LOOP)
    assert forward == backward == max(abs(code) for code in codes.values())


def test_overrange_past_four_picofarads_of_difference():
    assert differential.overrange(4e-12, 0.0, quiet_block(), PAIR_LOOP)[0] == 0
    assert differential.overrange(0.0, 4e-12, quiet_block(), PAIR_LOOP)[0] == 0
    assert differential.overrange(4e-12, 0.0, quiet_block(rc=1.5 * RC), PAIR_LOOP)[0] == 1
    assert differential.overrange(0.0, 4e-12, quiet_block(rc=1.5 * RC), PAIR_LOOP)[0] == 1


# missing or garbled input

@pytest.mark.parametrize("ca, cb", [(5e-12, 1e-12), (1e-12, -1e-12), (float("nan"), 1e-12), ("3p", 1e-12),
                                    (None, 1e-12)])
def test_a_garbled_pair_fails(ca, cb):
    with pytest.raises(ValueError):
        differential.convert(ca, cb, quiet_block(), PAIR_LOOP)


@pytest.mark.parametrize("pair_loop", [{}, {"loop_lag": 70e-9}, {"loop_lag": 70e-9, "gbw": float("nan")},
                                       {"loop_lag": -70e-9, "gbw": 14e6}])
def test_a_missing_or_garbled_pair_loop_fails(pair_loop):
    with pytest.raises(ValueError):
        differential.convert(3e-12, 1e-12, quiet_block(), pair_loop)


def test_no_pairs_fail():
    with pytest.raises(ValueError):
        differential.worst_error([], quiet_block(), PAIR_LOOP)
    with pytest.raises(ValueError):
        differential.zero_codes([], quiet_block(), PAIR_LOOP)


def test_full_scale_of_the_error():
    # the error is judged against the single-ended full scale, 2048 codes at 1.6 Mohm
    assert conversion.pct_fs(2.048, RC) == pytest.approx(0.1)
