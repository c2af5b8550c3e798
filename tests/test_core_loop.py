import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "core_loop.py"
sys.path.insert(0, str(SCRIPT.parent))
import core_loop  # noqa: E402
import loopgain  # noqa: E402

FREQ = np.logspace(3, 9, 241)
CF = 9.9e-12
CSUM = 24e-12
CONFIG_SETS = core_loop.CONFIGURATIONS


def box(freq, pole=2e3, unity=12e6, second=20e6, rout=1e3, reset=None):
    """A core with a two-pole transconductance, Cf and an optional reset resistor."""
    s = 2j * math.pi * freq
    gain = unity / pole
    gm = gain / rout / ((1 + s / (2 * math.pi * pole)) * (1 + s / (2 * math.pi * second)))
    feedback = s * CF + (0 if reset is None else 1 / reset)
    return {"s": s, "ground": s * CSUM, "feedback": feedback, "gm": gm, "output": 1 / rout + s * 0.2e-12}


def responses(core, sensors, loads):
    """Node voltages of each copy with 1 V on the excitation source."""
    s = core["s"]
    electrode = 1 / core_loop.EXCITATION_R + s * core_loop.EXCITATION_C
    result = []
    for sensor, load in zip(sensors, loads):
        exc_sum = s * sensor
        # unknowns v_exc, v_sum, v_out at each frequency
        a = np.zeros((len(s), 3, 3), complex)
        b = np.zeros((len(s), 3), complex)
        a[:, 0, 0] = electrode + exc_sum
        a[:, 0, 1] = -exc_sum
        b[:, 0] = 1 / core_loop.EXCITATION_R
        a[:, 1, 0] = -exc_sum
        a[:, 1, 1] = exc_sum + core["ground"] + core["feedback"]
        a[:, 1, 2] = -core["feedback"]
        a[:, 2, 1] = -core["feedback"] + core["gm"]
        a[:, 2, 2] = core["feedback"] + core["output"] + s * load
        result.append(tuple(np.linalg.solve(a, b[..., None])[..., 0].T))
    return result


def direct_loop(core, sensor, load):
    """Return ratio of gm by breaking its control: unit control, returned summing voltage."""
    s = core["s"]
    electrode = 1 / core_loop.EXCITATION_R + s * core_loop.EXCITATION_C
    branch = s * sensor * electrode / (s * sensor + electrode)
    a = np.zeros((len(s), 2, 2), complex)
    a[:, 0, 0] = core["feedback"] + core["ground"] + branch
    a[:, 0, 1] = -core["feedback"]
    a[:, 1, 0] = -core["feedback"]
    a[:, 1, 1] = core["feedback"] + core["output"] + s * load
    b = np.zeros((len(s), 2), complex)
    b[:, 1] = -core["gm"]
    summing = np.linalg.solve(a, b[..., None])[:, 0, 0]
    return -summing


def write(path, copies):
    columns = [FREQ]
    for copy in copies:
        for node in copy:
            columns += [node.real, node.imag]
    header = "frequency " + " ".join(f"v(n{k}) v(n{k})" for k in range(6)) + "\n"
    path.write_text(header + "\n".join(" ".join(f"{x:.15e}" for x in row) for row in np.column_stack(columns)) + "\n")


def test_recovers_the_return_ratio():
    core = box(FREQ)
    copies = responses(core, core_loop.SENSORS, core_loop.LOADS)
    solved = core_loop.solve_box(FREQ, core_loop.SENSORS, core_loop.LOADS, copies)
    for key in ("ground", "feedback", "gm", "output"):
        assert np.allclose(solved[key], core[key], rtol=1e-6)
    for sensor in (0.5e-12, 4.4e-12):
        found = core_loop.loop_gain(solved, sensor, 30e-15)
        assert np.allclose(found, direct_loop(core, sensor, 30e-15), rtol=1e-6)


def test_margin_of_a_two_pole_loop():
    # a factor of two in the second pole moves the margin by 8 degrees
    margins = []
    for second in (20e6, 10e6):
        core = box(FREQ, second=second)
        solved = core_loop.solve_box(FREQ, core_loop.SENSORS, core_loop.LOADS,
                                     responses(core, core_loop.SENSORS, core_loop.LOADS))
        margin, _ = loopgain.margin(FREQ, core_loop.loop_gain(solved, 0.5e-12, 30e-15), lowest_phase=120)
        expected, _ = loopgain.margin(FREQ, direct_loop(core, 0.5e-12, 30e-15), lowest_phase=120)
        assert margin == pytest.approx(expected, abs=0.01)
        margins.append(margin)
    assert margins[0] - margins[1] > 8


def test_reset_resistor_in_the_feedback():
    core = box(FREQ, reset=8e3)
    solved = core_loop.solve_box(FREQ, core_loop.SENSORS, core_loop.LOADS,
                                 responses(core, core_loop.SENSORS, core_loop.LOADS))
    assert np.allclose(solved["feedback"], core["feedback"], rtol=1e-6)


def test_copies_that_do_not_separate_fail():
    core = box(FREQ)
    copies = responses(core, core_loop.SENSORS, core_loop.LOADS)
    with pytest.raises(ValueError):
        core_loop.solve_box(FREQ, core_loop.SENSORS, (30e-15, 30e-15), copies)
    with pytest.raises(ValueError):
        core_loop.solve_box(FREQ, core_loop.SENSORS, core_loop.LOADS, copies[:1])
    # equal loads leave v_out / v_sum alike in both copies, and the solve must refuse
    alike = responses(core, core_loop.SENSORS, (30e-15, 30e-15))
    with pytest.raises(ValueError):
        core_loop.solve_box(FREQ, core_loop.SENSORS, (30e-15, 2e-12), alike)


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


@pytest.mark.parametrize("weaker", CONFIG_SETS)
def test_worst_case_in_either_file(tmp_path, weaker):
    for configuration in CONFIG_SETS:
        second = 10e6 if configuration == weaker else 40e6
        core = box(FREQ, second=second)
        write(tmp_path / f"core_{configuration}.txt", responses(core, core_loop.SENSORS, core_loop.LOADS))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    worst = min(values[f"pm_{weaker}_0p5_deg"], values[f"pm_{weaker}_4p4_deg"])
    other = "rst" if weaker == "int" else "int"
    assert values["pm_deg"] == pytest.approx(worst, abs=1e-3)
    assert values["pm_deg"] < min(values[f"pm_{other}_0p5_deg"], values[f"pm_{other}_4p4_deg"]) - 5


def test_missing_file_fails(tmp_path):
    core = box(FREQ)
    write(tmp_path / "core_int.txt", responses(core, core_loop.SENSORS, core_loop.LOADS))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "core_rst.txt" in result.stderr


def test_garbled_file_fails(tmp_path):
    core = box(FREQ)
    for configuration in CONFIG_SETS:
        write(tmp_path / f"core_{configuration}.txt", responses(core, core_loop.SENSORS, core_loop.LOADS))
    text = (tmp_path / "core_rst.txt").read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    (tmp_path / "core_rst.txt").write_text("\n".join(text) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
