import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import convert


def write_run(path, word, supply_current=300e-6, vdd=1.8):
    time = np.linspace(0, 58.6e-6, 5861)
    step = lambda at: np.where(time >= at, vdd, 0.0)
    columns = [
        np.full_like(time, -supply_current),
        step(1e-6),
        vdd - step(9.05e-6),
        step(58.05e-6),
        np.full_like(time, 1.05),
        np.full_like(time, 0.15),
        np.full_like(time, 0.6),
        np.full_like(time, 0.45 / 1.6e6),
        np.full_like(time, -0.45 / 1.6e6),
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


def test_doubled_code_fails_the_error_row(tmp_path):
    write_run(tmp_path / "convert.txt", 4096)
    figures = convert.conversion(tmp_path / "convert.txt", 2e-12, 1.8)
    assert figures["error_pct_fs"] == pytest.approx(50.0)
    assert figures["wakeup_us"] > 50


def test_swapped_tap_current_sign_fails(tmp_path):
    write_run(tmp_path / "convert.txt", 2048)
    table = np.loadtxt(tmp_path / "convert.txt")
    table[:, 15] *= -1
    table[:, 17] *= -1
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
    write_run(path, words[0], vdd=vdd)
    table = np.loadtxt(path)
    time = table[:, 0]
    valid = np.zeros_like(time)
    for end in (18e-6, 38e-6, 58.05e-6):
        valid[(time >= end) & (time < end + 100e-9)] = vdd
    table[:, 7] = valid
    for bit in range(16):
        column = np.zeros_like(time)
        for end, word in zip((18e-6, 38e-6, 58.05e-6), words):
            column[time >= end] = vdd if (word >> bit) & 1 else 0.0
        table[:, 19 + 2 * bit] = column
    np.savetxt(path, table)


def test_linearity_of_three_conversions(tmp_path):
    write_three(tmp_path / "linearity.txt", [512, 2048 + 8, 3584])
    figures = convert.linearity(tmp_path / "linearity.txt", [0.5e-12, 2e-12, 3.5e-12], 1.8)
    assert figures["code_2"] == pytest.approx(1028.0)
    assert figures["code_0p5"] == pytest.approx(256.0)
    assert figures["inl_pct_fs"] == pytest.approx(100 * 4 / 2048)


def test_linearity_with_too_few_conversions_fails(tmp_path):
    write_run(tmp_path / "linearity.txt", 2048)
    with pytest.raises(ValueError):
        convert.linearity(tmp_path / "linearity.txt", [0.5e-12, 2e-12, 3.5e-12], 1.8)
