import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import noise_check  # noqa: E402

VDD = 1.8


def test_shaped_white_noise_has_the_density_asked_for():
    step = 10e-9
    values = noise_check.shaped_noise(200000, step, lambda f: np.full_like(f, (30e-9) ** 2), seed=3)
    # a flat one-sided density S over 0 to 1/(2 step) has the variance S / (2 step)
    assert np.std(values) == pytest.approx(30e-9 / math.sqrt(2 * step), rel=0.02)


def test_shaped_noise_follows_a_step_in_density_and_repeats_with_its_seed():
    step = 10e-9
    power = lambda f: np.where(f < 5e6, 4e-16, 1e-16)  # noqa: E731
    values = noise_check.shaped_noise(2 ** 16, step, power, seed=5)
    spectrum = np.abs(np.fft.rfft(values)) ** 2 * 2 * step / len(values)
    freq = np.fft.rfftfreq(len(values), step)
    low = np.mean(spectrum[(freq > 1e6) & (freq < 4e6)])
    high = np.mean(spectrum[(freq > 10e6) & (freq < 40e6)])
    assert low == pytest.approx(4e-16, rel=0.1)
    assert high == pytest.approx(1e-16, rel=0.1)
    assert np.array_equal(values, noise_check.shaped_noise(2 ** 16, step, power, seed=5))
    assert not np.array_equal(values, noise_check.shaped_noise(2 ** 16, step, power, seed=6))


def test_shaped_noise_refuses_a_negative_density():
    with pytest.raises(ValueError):
        noise_check.shaped_noise(1000, 10e-9, lambda f: -np.ones_like(f), seed=1)


def test_pwl_source_lists_every_point():
    text = noise_check.pwl_source("vnoise", "a", "b", 10e-9, [0.0, 1e-3, -2e-3])
    assert text.startswith("vnoise a b pwl(")
    assert "2e-08 -2.000000e-03" in text
    assert text.rstrip().endswith("+ )")


def test_source_density_is_scaled_and_band_limited():
    freq = np.logspace(3, 9, 121)
    density = noise_check.source_density(freq, np.full_like(freq, 28e-9), 28e-9, 5.0, 10e-9, 600e-6)
    assert np.all(density[freq < 1 / 600e-6] == 0)
    assert np.all(density[freq > 50e6] == 0)
    at = np.argmin(np.abs(freq - 1e6))
    assert density[at] == pytest.approx((5 * 28e-9) ** 2 * np.sinc(freq[at] * 10e-9) ** 2)


def cycles_of(first, second, wake=5):
    """Control levels cycle by cycle for a wake-up and two halves."""
    rows = [dict(rst=1) for _ in range(wake)]
    for coarse, fine_pattern in ((first, "first"), (second, "second")):
        half = [dict(rst=1 if cycle < 10 else 0) for cycle in range(250)]
        for cycle in range(14, 14 + 64):
            half[cycle][coarse] = 1
        down, up = ("fp", "fn") if fine_pattern == "first" else ("fn", "fp")
        for cycle in range(78, 78 + 40):
            half[cycle][down] = 1
        for index, cycle in enumerate(range(118, 118 + 24)):
            half[cycle][up if index % 2 == 0 else down] = 1
        rows.extend(half)
    return rows


def waveform(rows):
    time = np.arange(0, (len(rows) + 1) * 100e-9, 10e-9)
    wave = {name: np.zeros_like(time) for name in noise_check.SIGNALS}
    for index, row in enumerate(rows):
        inside = (time >= index * 100e-9 + 50e-9) & (time < (index + 1) * 100e-9 + 50e-9)
        for name, value in row.items():
            wave[name][inside] = VDD * value
    wave["rst"][time < 50e-9] = VDD
    return time, wave


def test_half_results_of_a_known_pattern():
    time, wave = waveform(cycles_of("cn", "cp"))
    results = noise_check.half_results(time, wave, VDD)
    # 64 coarse units, 40 fine back, then alternation between 985 and 984
    assert results == pytest.approx([984.5, 984.5])


def test_half_results_with_a_coarse_direction_swapped_reads_negative():
    time, wave = waveform(cycles_of("cp", "cn"))
    results = noise_check.half_results(time, wave, VDD)
    assert results[0] == pytest.approx(-1024 - 40 + 0.5)


def test_half_results_fail_without_a_release_or_a_dwell():
    time, wave = waveform(cycles_of("cn", "cp"))
    stuck = dict(wave, rst=np.full_like(time, VDD))
    with pytest.raises(ValueError):
        noise_check.half_results(time, stuck, VDD)
    no_dwell = dict(wave, fp=np.zeros_like(time), fn=np.zeros_like(time))
    with pytest.raises(ValueError):
        noise_check.half_results(time, no_dwell, VDD)


def test_pooled_spread_by_hand():
    results = [10.0, 20.0, 12.0, 22.0, 14.0, 18.0]
    # first halves 10 12 14 about 12, second 20 22 18 about 20
    expected = math.sqrt((4 + 0 + 4 + 0 + 4 + 4) / 4)
    assert noise_check.pooled_spread(results) == pytest.approx(expected)
    with pytest.raises(ValueError):
        noise_check.pooled_spread([1.0, 2.0, 3.0])


def test_prepare_needs_the_amplifier_line(tmp_path, monkeypatch):
    circuits = tmp_path / "project" / "circuits"
    circuits.mkdir(parents=True)
    (circuits / "tutis_integrator.spice").write_text("xamp vdda vssa vcm sum out ibias en other\n")
    (tmp_path / "project" / "benches").mkdir()
    (tmp_path / "project" / "benches" / "converter.spice").write_text("* $ROOT\n")
    monkeypatch.setattr(noise_check, "ROOT", tmp_path / "project")
    with pytest.raises(ValueError):
        noise_check.prepare(tmp_path / "run", tmp_path / "h.spice", [0.0, 1e-3], 1e-6)


def test_prepare_puts_the_source_in_series_with_vcm(tmp_path):
    deck = noise_check.prepare(tmp_path / "run", tmp_path / "h.spice", [0.0, 1e-3], 1e-6)
    text = (tmp_path / "run" / "circuits" / "tutis_integrator.spice").read_text()
    assert "xamp vdda vssa vcm_noise sum out ibias en tutis_opamp" in text
    assert "vnoise vcm_noise vcm pwl(" in text
    assert "$ROOT" not in (tmp_path / "run" / "converter.spice").read_text()
    assert "tran 10n 1e-06" in deck.read_text()


def test_record_must_hold_every_signal(tmp_path):
    path = tmp_path / "noise_check.txt"
    path.write_text("\n".join(" ".join(["1e-9", "0"] * 4) for _ in range(200)))
    with pytest.raises(ValueError):
        noise_check.spice_table(path)
