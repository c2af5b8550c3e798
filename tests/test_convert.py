import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import convert
import measure

# ends of the first three conversions, and the word of each 16 cycles later
ENDS = (58.05e-6, 108.05e-6, 158.05e-6)
LATENCY = 16 * 100e-9
WORDS = tuple(end + LATENCY for end in ENDS)


def write_run(path, word, supply_current=300e-6, vdd=1.8, duration=60.2e-6, overrange=False):
    time = np.linspace(0, duration, round(duration / 10e-9) + 1)
    step = lambda at: np.where(time >= at, vdd, 0.0)
    columns = [
        np.full_like(time, -supply_current),
        step(1e-6),
        vdd - step(9.05e-6),
        step(WORDS[0]),
        step(WORDS[0]) if overrange else np.zeros_like(time),
        np.full_like(time, 1.05),
        np.full_like(time, 0.15),
        np.full_like(time, 0.6),
        # each tap feeds a coarse path and a fine path of 16 times its resistance
        np.full_like(time, 0.45 / 1.6e6 * 17 / 16),
        np.full_like(time, -0.45 / 1.6e6 * 17 / 16),
    ]
    columns += [np.full_like(time, vdd if (word >> bit) & 1 else 0.0) for bit in range(16)]
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, table)


def test_right_code(tmp_path):
    write_run(tmp_path / "convert.txt", 2048)
    figures = convert.conversion(tmp_path / "convert.txt", 2e-12, 1.8)
    assert figures["code"] == pytest.approx(1024.0)
    assert figures["rc_mohm"] == pytest.approx(1.6)
    assert figures["error_pct_fs"] == pytest.approx(0.0, abs=1e-9)
    assert figures["wakeup_us"] == pytest.approx(7.05, abs=0.01)
    assert figures["power_mw"] == pytest.approx(0.54, rel=1e-3)
    assert figures["ovr"] == 0


def test_overrange_flag(tmp_path):
    write_run(tmp_path / "convert.txt", 2048, overrange=True)
    assert convert.conversion(tmp_path / "convert.txt", 2e-12, 1.8)["ovr"] == 1


def test_doubled_code_fails_the_error_row(tmp_path):
    write_run(tmp_path / "convert.txt", 4096)
    figures = convert.conversion(tmp_path / "convert.txt", 2e-12, 1.8)
    assert figures["error_pct_fs"] == pytest.approx(50.0)
    assert figures["wakeup_us"] > 50


def test_swapped_tap_current_sign_fails(tmp_path):
    write_run(tmp_path / "convert.txt", 2048)
    table = np.loadtxt(tmp_path / "convert.txt")
    table[:, 17] *= -1
    table[:, 19] *= -1
    np.savetxt(tmp_path / "convert.txt", table)
    with pytest.raises(ValueError):
        convert.conversion(tmp_path / "convert.txt", 2e-12, 1.8)


def test_run_without_a_conversion_fails(tmp_path):
    write_run(tmp_path / "convert.txt", 2048)
    table = np.loadtxt(tmp_path / "convert.txt")
    table[:, 7] = 0.0
    np.savetxt(tmp_path / "convert.txt", table)
    with pytest.raises(ValueError):
        convert.conversion(tmp_path / "convert.txt", 2e-12, 1.8)


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(OSError):
        convert.conversion(tmp_path / "convert.txt", 2e-12, 1.8)
    (tmp_path / "convert.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(ValueError):
        convert.conversion(tmp_path / "convert.txt", 2e-12, 1.8)


def write_three(path, words, vdd=1.8):
    write_run(path, words[0], vdd=vdd, duration=160.2e-6)
    table = np.loadtxt(path)
    time = table[:, 0]
    valid = np.zeros_like(time)
    for at in WORDS:
        valid[(time >= at) & (time < at + 100e-9)] = vdd
    table[:, 7] = valid
    for bit in range(16):
        column = np.zeros_like(time)
        for at, word in zip(WORDS, words):
            column[time >= at] = vdd if (word >> bit) & 1 else 0.0
        table[:, 21 + 2 * bit] = column
    np.savetxt(path, table)


def test_coarse_resistance_from_the_tap_current():
    current = 0.45 / 1.6e6 * 17 / 16
    assert measure.coarse_resistance(1.05, 0.6, current) == pytest.approx(1.6e6)
    assert measure.coarse_resistance(0.15, 0.6, -current) == pytest.approx(1.6e6)
    # the coarse path alone carries 16/17 of the tap current
    assert measure.coarse_resistance(1.05, 0.6, current * 16 / 17) == pytest.approx(1.7e6)
    with pytest.raises(ValueError):
        measure.coarse_resistance(1.05, 0.6, -current)
    with pytest.raises(ValueError):
        measure.coarse_resistance(0.15, 0.6, current)


def test_rc_follows_the_tap_current(tmp_path):
    write_run(tmp_path / "convert.txt", 2048)
    table = np.loadtxt(tmp_path / "convert.txt")
    table[:, 17] *= 0.5
    table[:, 19] *= 0.5
    np.savetxt(tmp_path / "convert.txt", table)
    figures = convert.conversion(tmp_path / "convert.txt", 2e-12, 1.8)
    assert figures["rc_mohm"] == pytest.approx(3.2)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10, 101)
    assert measure.window_mean(time, time, 2.05, 6.05) == pytest.approx(4.05)
    with pytest.raises(ValueError):
        measure.window_mean(time, time, 6, 2)
    with pytest.raises(ValueError):
        measure.window_mean(time, time, -1, 2)


def test_repeated_conversions(tmp_path):
    write_three(tmp_path / "convert_twice.txt", [2048, 2051, 2048])
    figures = convert.repeat(tmp_path / "convert_twice.txt", 2e-12, 1.8)
    assert figures["code_first"] == pytest.approx(1024.0)
    assert figures["code_second"] == pytest.approx(1025.5)
    assert figures["repeat_codes"] == pytest.approx(1.5)
    write_three(tmp_path / "convert_twice.txt", [2051, 2048, 2048])
    assert convert.repeat(tmp_path / "convert_twice.txt", 2e-12, 1.8)["repeat_codes"] == pytest.approx(1.5)


def test_repeat_with_one_conversion_fails(tmp_path):
    write_run(tmp_path / "convert_twice.txt", 2048)
    with pytest.raises(ValueError):
        convert.repeat(tmp_path / "convert_twice.txt", 2e-12, 1.8)


def test_differential_code_of_a_pair(tmp_path):
    write_run(tmp_path / "convert.txt", (1 << 16) - 2048)
    figures = convert.differential(tmp_path / "convert.txt", 1e-12, 3e-12, 1.8)
    assert figures["code"] == pytest.approx(-1024.0)
    assert figures["error_pct_fs"] == pytest.approx(0.0, abs=1e-9)
    assert figures["code_magnitude"] == pytest.approx(1024.0)
    swapped = convert.differential(tmp_path / "convert.txt", 3e-12, 1e-12, 1.8)
    assert swapped["error_pct_fs"] == pytest.approx(100.0)


def test_differential_code_of_an_equal_pair(tmp_path):
    write_run(tmp_path / "convert.txt", (1 << 16) - 2)
    figures = convert.differential(tmp_path / "convert.txt", 2e-12, 2e-12, 1.8)
    assert figures["code"] == pytest.approx(-1.0)
    assert figures["code_magnitude"] == pytest.approx(1.0)


def write_flags(path, errors, vdd=1.8, lost=(20.07e-6, 22.08e-6)):
    time = np.linspace(0, 160.2e-6, round(160.2e-6 / 10e-9) + 1)
    valid = np.zeros_like(time)
    err = np.zeros_like(time)
    for at, flag in zip(WORDS, errors):
        valid[(time >= at) & (time < at + 100e-9)] = vdd
        err[time >= at] = vdd if flag else 0.0
    guard = np.where((time >= lost[0]) & (time < lost[1]), vdd, 0.0)
    np.savetxt(path, np.column_stack([time, valid, time, err, time, guard]))


def test_stopped_clock_flags_the_first_conversion(tmp_path):
    write_three(tmp_path / "convert_stop.txt", [2048 + 40, 2048, 2048])
    write_flags(tmp_path / "flags.txt", [1, 0, 0])
    figures = convert.stopped(tmp_path / "convert_stop.txt", tmp_path / "flags.txt", 2e-12, 1.8)
    assert (figures["err_stopped"], figures["err_next"], figures["guard_trips"]) == (1, 0, 1)
    assert figures["code_stopped"] == pytest.approx(1044.0)
    assert figures["error_stopped_pct_fs"] == pytest.approx(100 * 20 / 2048)
    assert figures["ideal_code"] == pytest.approx(1024.0)
    assert figures["error_next_pct_fs"] == pytest.approx(0.0, abs=1e-9)


def test_stopped_clock_with_the_flag_on_the_wrong_conversion(tmp_path):
    write_three(tmp_path / "convert_stop.txt", [2048, 2048 + 40, 2048])
    write_flags(tmp_path / "flags.txt", [0, 1, 0])
    figures = convert.stopped(tmp_path / "convert_stop.txt", tmp_path / "flags.txt", 2e-12, 1.8)
    assert (figures["err_stopped"], figures["err_next"]) == (0, 1)
    assert figures["error_stopped_pct_fs"] == pytest.approx(0.0, abs=1e-9)
    assert figures["error_next_pct_fs"] == pytest.approx(100 * 20 / 2048)


def test_stopped_clock_with_missing_or_garbled_flags_fails(tmp_path):
    write_three(tmp_path / "convert_stop.txt", [2048, 2048, 2048])
    with pytest.raises(OSError):
        convert.stopped(tmp_path / "convert_stop.txt", tmp_path / "absent.txt", 2e-12, 1.8)
    (tmp_path / "flags.txt").write_text("0 0 0\n1e-9 garbled 1\n")
    with pytest.raises(ValueError):
        convert.stopped(tmp_path / "convert_stop.txt", tmp_path / "flags.txt", 2e-12, 1.8)
    write_run(tmp_path / "one.txt", 2048)
    write_flags(tmp_path / "flags.txt", [1, 0, 0])
    with pytest.raises(ValueError):
        convert.stopped(tmp_path / "one.txt", tmp_path / "flags.txt", 2e-12, 1.8)


def write_windowed(path, outside=10.0):
    """A run whose supply and tap currents hold their conversion values only between its start and end."""
    write_run(path, 2048)
    table = np.loadtxt(path)
    time = table[:, 0]
    inside = (time >= ENDS[0] - 50e-6) & (time <= ENDS[0])
    for column in (1, 17, 19):
        table[:, column] = np.where(inside, table[:, column], outside * table[:, column])
    np.savetxt(path, table)


def test_window_ends_the_latency_before_valid(tmp_path):
    write_windowed(tmp_path / "convert.txt")
    figures = convert.conversion(tmp_path / "convert.txt", 2e-12, 1.8)
    assert figures["power_mw"] == pytest.approx(0.54, rel=1e-3)
    assert figures["rc_mohm"] == pytest.approx(1.6, rel=1e-3)
    assert measure.conversion_window(WORDS[0]) == pytest.approx((ENDS[0] - 50e-6, ENDS[0]), abs=1e-12)


@pytest.mark.parametrize("latency", [measure.LATENCY_CYCLES - 1, measure.LATENCY_CYCLES + 1, 0])
def test_window_shifted_or_taken_from_valid_is_caught(tmp_path, monkeypatch, latency):
    write_windowed(tmp_path / "convert.txt")
    monkeypatch.setattr(measure, "LATENCY_CYCLES", latency)
    figures = convert.conversion(tmp_path / "convert.txt", 2e-12, 1.8)
    assert figures["power_mw"] != pytest.approx(0.54, rel=1e-3)
    assert figures["rc_mohm"] != pytest.approx(1.6, rel=1e-3)


def write_words(path, quotients, dens, errors=(0, 0, 0), vdd=1.8, duration=160.2e-6):
    """valid, den, err and ratio[15:0] of the first words, each quotient in units of 2^-13."""
    time = np.linspace(0, duration, round(duration / 10e-9) + 1)
    columns = [np.zeros_like(time) for _ in range(19)]
    for at, quotient, den, err in zip(WORDS, quotients, dens, errors):
        columns[0][(time >= at) & (time < at + 100e-9)] = vdd
        columns[1][time >= at] = vdd if den else 0.0
        columns[2][time >= at] = vdd if err else 0.0
        for bit in range(16):
            columns[3 + bit][time >= at] = vdd if ((quotient & 0xffff) >> bit) & 1 else 0.0
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def test_ratio_of_a_numerator_over_its_denominator(tmp_path):
    write_three(tmp_path / "convert_ratio.txt", [2048, 3072, 3072])
    write_words(tmp_path / "words.txt", [8192, 12288, 12288], [1, 0, 0])
    figures = convert.ratio(tmp_path / "convert_ratio.txt", tmp_path / "words.txt", 3e-12, 2e-12, 1.8)
    assert figures["ratio"] == pytest.approx(1.5)
    assert figures["ratio_error_pct"] == pytest.approx(0.0, abs=1e-12)
    assert figures["ratio_denominator"] == pytest.approx(1.0)
    assert (figures["code_denominator"], figures["code_numerator"]) == (1024.0, 1536.0)
    assert figures["divide_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert (figures["ovr_numerator"], figures["err_numerator"]) == (0, 0)


def test_ratio_off_by_a_factor_of_two_or_by_its_lsb(tmp_path):
    write_three(tmp_path / "convert_ratio.txt", [2048, 3072, 3072])
    write_words(tmp_path / "words.txt", [8192, 24576, 12288], [1, 0, 0])
    figures = convert.ratio(tmp_path / "convert_ratio.txt", tmp_path / "words.txt", 3e-12, 2e-12, 1.8)
    assert figures["ratio_error_pct"] == pytest.approx(100.0)
    write_words(tmp_path / "words.txt", [8192, 12300, 12288], [1, 0, 0])
    figures = convert.ratio(tmp_path / "convert_ratio.txt", tmp_path / "words.txt", 3e-12, 2e-12, 1.8)
    assert figures["ratio_error_pct"] == pytest.approx(100 * 12 / 12288)
    assert figures["divide_lsb"] == pytest.approx(-12.0)


def test_negative_quotient_reads_signed(tmp_path):
    write_three(tmp_path / "convert_ratio.txt", [2048, 3072, 3072])
    write_words(tmp_path / "words.txt", [8192, -12288, 12288], [1, 0, 0])
    figures = convert.ratio(tmp_path / "convert_ratio.txt", tmp_path / "words.txt", 3e-12, 2e-12, 1.8)
    assert figures["ratio"] == pytest.approx(-1.5)


def test_ratio_with_the_denominator_second_fails(tmp_path):
    write_three(tmp_path / "convert_ratio.txt", [3072, 2048, 3072])
    write_words(tmp_path / "words.txt", [12288, 8192, 12288], [0, 1, 0])
    with pytest.raises(ValueError):
        convert.ratio(tmp_path / "convert_ratio.txt", tmp_path / "words.txt", 3e-12, 2e-12, 1.8)
    write_words(tmp_path / "words.txt", [8192, 12288, 12288], [1, 1, 0])
    with pytest.raises(ValueError):
        convert.ratio(tmp_path / "convert_ratio.txt", tmp_path / "words.txt", 3e-12, 2e-12, 1.8)


def test_ratio_with_missing_or_garbled_words_fails(tmp_path):
    write_three(tmp_path / "convert_ratio.txt", [2048, 3072, 3072])
    with pytest.raises(OSError):
        convert.ratio(tmp_path / "convert_ratio.txt", tmp_path / "absent.txt", 3e-12, 2e-12, 1.8)
    (tmp_path / "words.txt").write_text("0 0\n1e-9 garbled\n")
    with pytest.raises(ValueError):
        convert.ratio(tmp_path / "convert_ratio.txt", tmp_path / "words.txt", 3e-12, 2e-12, 1.8)
    write_words(tmp_path / "words.txt", [8192, 12288, 12288], [1, 0, 0], duration=120e-6)
    with pytest.raises(ValueError):
        convert.ratio(tmp_path / "convert_ratio.txt", tmp_path / "words.txt", 3e-12, 2e-12, 1.8)
