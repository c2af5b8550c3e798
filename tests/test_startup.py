import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import startup  # noqa: E402

EDGE = 2e-6
FINAL = 10e-6
TAU = 0.2e-6


def rise(time, start=EDGE, tau=TAU, final=FINAL):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def write(path, time, current, reference):
    rows = "\n".join(f"{t:.9e} {i:.9e} {r:.9e}" for t, i, r in zip(time, current, reference))
    path.write_text("time i(vma) v(ref)\n" + rows + "\n")


def step(time, at=EDGE, level=1.8):
    return np.where(time < at, 0.0, level)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "startup.py")],
                          env=env, capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# known answers

def test_first_order_rise():
    time = np.linspace(0, 10e-6, 20001)
    startup_s, settle_s, final = startup.measure(time, rise(time), step(time), 0.5)
    assert startup_s == pytest.approx(TAU * np.log(20), rel=0.01)
    assert settle_s == pytest.approx(TAU * np.log(1000), rel=0.01)
    assert final == pytest.approx(FINAL, rel=1e-3)


def test_twice_the_time_constant_reads_twice():
    time = np.linspace(0, 10e-6, 20001)
    fast = startup.measure(time, rise(time), step(time), 0.5)[0]
    slow = startup.measure(time, rise(time, tau=2 * TAU), step(time), 0.5)[0]
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_falling_current_is_not_a_rise():
    time = np.linspace(0, 10e-6, 20001)
    falling = FINAL * (1 + 2 * np.exp(-np.maximum(time - EDGE, 0) / TAU))
    startup_s, settle_s, _ = startup.measure(time, falling, step(time), 0.5)
    assert startup_s == pytest.approx(0, abs=1e-9)
    assert settle_s == pytest.approx(TAU * np.log(2000), rel=0.01)


def test_clock_starts_at_the_last_rising_reference_edge():
    time = np.linspace(0, 10e-6, 20001)
    reference = np.where(time < 1e-6, 0.0, 1.8) - np.where(time < 1.5e-6, 0.0, 1.8) + step(time)
    startup_s = startup.measure(time, rise(time), reference, 0.5)[0]
    assert startup_s == pytest.approx(TAU * np.log(20), rel=0.01)


def test_reference_share_of_a_ramp():
    time = np.linspace(0, 20e-6, 40001)
    ramp = np.clip(time / 10e-6, 0, 1) * 1.8
    current = rise(time, start=9.5e-6)
    startup_s = startup.measure(time, current, ramp, 0.95)[0]
    assert startup_s == pytest.approx(TAU * np.log(20), rel=0.01)


def test_never_starting_gives_the_record_length():
    time = np.linspace(0, 10e-6, 20001)
    startup_s, settle_s, _ = startup.measure(time, np.full_like(time, 1e-9), step(time), 0.5)
    assert startup_s == pytest.approx(10e-6 - EDGE, rel=1e-3)
    assert settle_s == pytest.approx(10e-6 - EDGE, rel=1e-3)


# worst case

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_both_orders(order):
    cases = {"a": (1e-6, 3e-6, FINAL), "b": (2e-6, 2e-6, FINAL)}
    results = {name: cases[name] for name in order}
    assert startup.worst(results) == (2e-6, 3e-6)


def test_script_prints_worst_of_two_unequal_records(tmp_path):
    time = np.linspace(0, 20e-6, 40001)
    write(tmp_path / "startup_supply_first.txt", time, rise(time, start=12e-6, tau=0.3e-6), step(time, at=12e-6))
    ramp = np.clip(time / 10e-6, 0, 1) * 1.8
    write(tmp_path / "startup_enable_first.txt", time, rise(time, start=9.5e-6, tau=0.1e-6), ramp)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["startup_us"] == pytest.approx(0.3 * np.log(20), rel=0.01)
    assert values["startup_enable_first_us"] == pytest.approx(0.1 * np.log(20), rel=0.01)


def test_script_prints_record_length_when_never_started(tmp_path):
    time = np.linspace(0, 20e-6, 40001)
    write(tmp_path / "startup_supply_first.txt", time, np.zeros_like(time), step(time, at=12e-6))
    ramp = np.clip(time / 10e-6, 0, 1) * 1.8
    write(tmp_path / "startup_enable_first.txt", time, rise(time, start=9.5e-6), ramp)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["startup_us"] == pytest.approx(8.0, rel=1e-3)


# bad input

def test_missing_record_fails(tmp_path):
    time = np.linspace(0, 20e-6, 4001)
    write(tmp_path / "startup_supply_first.txt", time, rise(time), step(time))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "startup_us" not in result.stdout


@pytest.mark.parametrize("text", [
    "",
    "time i(vma) v(ref)\n1e-9 nan 0\n",
    "time i(vma) v(ref)\n" + "0 1 x\n" * 20,
    "time i(vma)\n" + "0 1\n" * 20,
    "garbage\n" * 20,
])
def test_garbled_record_fails(tmp_path, text):
    time = np.linspace(0, 20e-6, 4001)
    write(tmp_path / "startup_enable_first.txt", time, rise(time), step(time))
    (tmp_path / "startup_supply_first.txt").write_text(text)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "startup_us" not in result.stdout
