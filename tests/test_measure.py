import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure

RC = 1.6e6


def test_ideal_code_at_two_picofarads():
    assert measure.ideal_code(2e-12, RC) == pytest.approx(1024.0)


def test_error_of_the_right_code_is_zero():
    assert measure.error_pct_fs(1024.0, 2e-12, RC) == pytest.approx(0.0, abs=1e-12)


def test_error_of_one_code():
    assert measure.error_pct_fs(1025.0, 2e-12, RC) == pytest.approx(100 / 2048)
    assert measure.error_pct_fs(1023.0, 2e-12, RC) == pytest.approx(100 / 2048)


def test_doubled_code_reads_as_a_large_error():
    assert measure.error_pct_fs(2048.0, 2e-12, RC) == pytest.approx(50.0)


def test_inl_of_a_straight_line_is_zero():
    cxs = [0.5e-12, 2e-12, 3.5e-12]
    codes = [measure.ideal_code(c, RC) + 3 for c in cxs]
    assert measure.inl_pct_fs(cxs, codes, RC) == pytest.approx(0.0, abs=1e-9)


def test_inl_of_a_bowed_middle_in_both_orders():
    cxs = [0.5e-12, 2e-12, 3.5e-12]
    codes = [256.0, 1024.0 + 4.0, 1792.0]
    forward = measure.inl_pct_fs(cxs, codes, RC)
    backward = measure.inl_pct_fs(cxs[::-1], codes[::-1], RC)
    assert forward == pytest.approx(100 * 4 / 2048)
    assert backward == pytest.approx(forward)
    low = measure.inl_pct_fs(cxs, [256.0, 1024.0 - 4.0, 1792.0], RC)
    assert low == pytest.approx(forward)


def test_inl_picks_the_worst_point():
    cxs = [0.5e-12, 1.5e-12, 2.5e-12, 3.5e-12]
    line = [measure.ideal_code(c, RC) for c in cxs]
    one = measure.inl_pct_fs(cxs, [line[0], line[1] + 1, line[2] - 3, line[3]], RC)
    other = measure.inl_pct_fs(cxs, [line[0], line[1] - 3, line[2] + 1, line[3]], RC)
    assert one == pytest.approx(100 * 3 / 2048)
    assert other == pytest.approx(one)


def test_inl_refuses_missing_codes():
    with pytest.raises(ValueError):
        measure.inl_pct_fs([0.5e-12, 3.5e-12], [256.0, 1792.0], RC)
    with pytest.raises(ValueError):
        measure.inl_pct_fs([0.5e-12, 2e-12, 3.5e-12], [256.0, np.nan, 1792.0], RC)


def test_rising_and_falling_crossings_differ():
    time = np.linspace(0, 4e-6, 4001)
    pulse = np.where((time > 1e-6) & (time < 3e-6), 1.8, 0.0)
    assert measure.first_crossing(time, pulse, 0.9, rising=True) == pytest.approx(1e-6, abs=2e-9)
    assert measure.first_crossing(time, pulse, 0.9, rising=False) == pytest.approx(3e-6, abs=2e-9)


def test_no_crossing_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.first_crossing(time, np.zeros_like(time), 0.9)


def bit_levels(word, width=16, samples=3):
    return np.array([[1.8 if (word >> b) & 1 else 0.0 for b in range(width)]] * samples)


def test_code_with_one_fractional_bit():
    time = np.array([0.0, 1e-6, 2e-6])
    assert measure.code_at(time, bit_levels(2049), 1.5e-6, 0.9) == pytest.approx(1024.5)


def test_negative_code_is_twos_complement():
    time = np.array([0.0, 1e-6, 2e-6])
    assert measure.code_at(time, bit_levels(0xFFFE), 1.5e-6, 0.9) == pytest.approx(-1.0)


def test_code_bit_order_matters():
    time = np.array([0.0, 1e-6, 2e-6])
    assert measure.code_at(time, bit_levels(0x0002), 1.5e-6, 0.9) == pytest.approx(1.0)
    assert measure.code_at(time, bit_levels(0x4000), 1.5e-6, 0.9) == pytest.approx(8192.0)


def test_code_sampled_after_the_waveform_fails():
    time = np.array([0.0, 1e-6, 2e-6])
    with pytest.raises(ValueError):
        measure.code_at(time, bit_levels(3), 3e-6, 0.9)


def test_power_of_a_constant_current():
    time = np.linspace(0, 10e-6, 101)
    current = np.full_like(time, 300e-6)
    assert measure.average_power_mw(time, current, 1.8, 1e-6, 9e-6) == pytest.approx(0.54)


def test_power_counts_only_its_window():
    time = np.linspace(0, 10e-6, 1001)
    current = np.where(time < 5e-6, 100e-6, 400e-6)
    assert measure.average_power_mw(time, current, 1.8, 6e-6, 9e-6) == pytest.approx(0.72)
    assert measure.average_power_mw(time, current, 1.8, 1e-6, 4e-6) == pytest.approx(0.18)


def test_power_window_outside_the_run_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError):
        measure.average_power_mw(time, np.ones_like(time), 1.8, 5e-6, 12e-6)


def test_wakeup_of_a_good_first_conversion():
    assert measure.wakeup_us(1e-6, 9.05e-6, True, 60e-6) == pytest.approx(7.05)


def test_wakeup_of_a_missed_conversion_is_a_lower_bound():
    assert measure.wakeup_us(1e-6, 9.05e-6, False, 60e-6) == pytest.approx(59.0)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 0 2\n1e-9 nan 1e-9 3\n")
    with pytest.raises(ValueError):
        measure.read_table(path, 2)
    path.write_text("0 1 0\n1 2 1\n")
    with pytest.raises(ValueError):
        measure.read_table(path, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_table(tmp_path / "absent.txt", 2)


def test_wakeup_before_enable_fails():
    with pytest.raises(ValueError):
        measure.wakeup_us(1e-6, 1.5e-6, True, 60e-6)
