import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "loopgain.py"
sys.path.insert(0, str(SCRIPT.parent))
import loopgain  # noqa: E402

CASES = loopgain.CASES


def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def exact_margin(gain, pole1, pole2):
    # |T| = 1 is a quadratic in f^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase = math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))
    return 180 - phase, unity


def write_case(path, loop, freq, injection=0.8 * np.exp(0.3j)):
    returned = -loop * injection
    rows = np.column_stack([freq, np.full(len(freq), injection.real), np.full(len(freq), injection.imag),
                            returned.real, returned.imag])
    header = "frequency v(inn1) v(inn1) v(sum1) v(sum1)\n"
    path.write_text(header + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


FREQ = np.logspace(1, 9, 641)


def test_two_pole_known_margin(tmp_path):
    expected_pm, expected_unity = exact_margin(1e4, 2e3, 8e6)
    assert 20 < expected_pm < 80
    for name in CASES:
        write_case(tmp_path / f"loop_{name}.txt", two_pole(FREQ, 1e4, 2e3, 8e6), FREQ)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["pm_deg"] == pytest.approx(expected_pm, abs=1.0)
    assert values["ugf_mhz"] == pytest.approx(expected_unity / 1e6, rel=0.02)


def test_swapped_sign_is_refused():
    loop = two_pole(FREQ, 1e4, 2e3, 8e6)
    with pytest.raises(ValueError):
        loopgain.margin(FREQ, -loop)


def test_wound_phase_is_refused():
    # a delay of 2 us winds the phase by 10 turns before the crossing
    loop = two_pole(FREQ, 1e4, 2e3, 8e6) * np.exp(-2j * np.pi * FREQ * 2e-6)
    with pytest.raises(ValueError):
        loopgain.margin(FREQ, loop)


def test_frequency_in_hertz():
    pm, unity = loopgain.margin(FREQ, two_pole(FREQ, 1e4, 2e3, 8e6))
    expected_pm, expected_unity = exact_margin(1e4, 2e3, 8e6)
    assert unity == pytest.approx(expected_unity, rel=0.02)
    assert pm == pytest.approx(expected_pm, abs=1.0)


@pytest.mark.parametrize("order", [("int_0p5", "rst_4p4"), ("rst_4p4", "int_0p5")])
def test_worst_in_both_orders(tmp_path, order):
    weak, strong = order
    for name in CASES:
        pole2 = 3e6 if name == weak else 2e7
        write_case(tmp_path / f"loop_{name}.txt", two_pole(FREQ, 1e4, 2e3, pole2), FREQ)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected_weak, _ = exact_margin(1e4, 2e3, 3e6)
    expected_strong, _ = exact_margin(1e4, 2e3, 2e7)
    assert values["pm_deg"] == pytest.approx(expected_weak, abs=1.0)
    assert values[f"pm_{weak}_deg"] == pytest.approx(expected_weak, abs=1.0)
    assert values[f"pm_{strong}_deg"] == pytest.approx(expected_strong, abs=1.0)


def test_worst_picks_lower_margin():
    assert loopgain.worst({"a": (60.0, 1e6), "b": (50.0, 2e6)}) == "b"
    assert loopgain.worst({"b": (50.0, 2e6), "a": (60.0, 1e6)}) == "b"


def test_missing_file_fails(tmp_path):
    for name in CASES[:-1]:
        write_case(tmp_path / f"loop_{name}.txt", two_pole(FREQ, 1e4, 2e3, 8e6), FREQ)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_garbled_file_fails(tmp_path):
    for name in CASES:
        write_case(tmp_path / f"loop_{name}.txt", two_pole(FREQ, 1e4, 2e3, 8e6), FREQ)
    (tmp_path / "loop_rst_0p5.txt").write_text("frequency v(inn3)\n1.0 2.0 nonsense\n3.0\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_truncated_columns_fail(tmp_path):
    for name in CASES:
        write_case(tmp_path / f"loop_{name}.txt", two_pole(FREQ, 1e4, 2e3, 8e6), FREQ)
    text = (tmp_path / "loop_int_4p4.txt").read_text().splitlines()
    text[5] = " ".join(text[5].split()[:3])
    (tmp_path / "loop_int_4p4.txt").write_text("\n".join(text) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout
