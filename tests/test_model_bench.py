import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
import spice  # noqa: E402
from model import conversion  # noqa: E402

FREQ = np.logspace(3, 9, 121)
K = 3.24
TAU = 37e-9
TAU_CMP = 15e-9
CF = 9.9e-12
PRINTED = {"rcp_ohm": 1.6e6, "rcn_ohm": 1.6e6, "rfp_ohm": 25.6e6, "rfn_ohm": 25.6e6, "noise_gain": K}


def responses(k=K, tau=TAU):
    s = 2j * math.pi * FREQ
    loop = k / (1 + s * tau)
    preamp = -75 / (1 + s * TAU_CMP)
    current = -s * CF
    return loop, preamp, current


def write_ac(folder, loop, preamp, current):
    rows = np.column_stack([FREQ, loop.real, loop.imag, preamp.real, preamp.imag, current.real, current.imag])
    text = "frequency v(out2) v(out2) v(x) v(x) i(vs4) i(vs4)\n"
    text += "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n"
    (folder / "model_ac.txt").write_text(text)


def write_spectrum(path, *columns):
    rows = np.column_stack([FREQ, *columns])
    path.write_text("frequency a b\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def write_flat_spectra(folder, island=10e-9, output=90e-9, amp_input=28e-9, latch=1.1e-6):
    ones = np.ones_like(FREQ)
    write_spectrum(folder / "model_noise_int.txt", output * ones, amp_input * ones)
    write_spectrum(folder / "model_noise_cmp.txt", latch * ones)
    write_spectrum(folder / "model_noise_reset.txt", island * ones, island / 3 * ones)


# spice helpers

def test_figures_are_read_by_name():
    output = "noise\nrcp_ohm = 1.60257E+06\nnoise_gain = 3.24\nother = 1\n"
    assert spice.figures(output, ["rcp_ohm", "noise_gain"]) == {"rcp_ohm": 1.60257e6, "noise_gain": 3.24}


def test_missing_or_garbled_figure_fails():
    with pytest.raises(ValueError):
        spice.figures("rcp_ohm = \n", ["rcp_ohm"])
    with pytest.raises(ValueError):
        spice.figures("rcp_ohm = abc\n", ["rcp_ohm"])
    with pytest.raises(ValueError):
        spice.figures("rcp_ohm = nan\n", ["rcp_ohm"])
    with pytest.raises(ValueError):
        spice.figures("", ["rcp_ohm"])


def test_read_columns_rejects_bad_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.read_columns(tmp_path / "none.txt", 1)
    path = tmp_path / "bad.txt"
    write_spectrum(path, np.ones_like(FREQ))
    with pytest.raises(ValueError):
        spice.read_columns(path, 2)
    text = path.read_text().splitlines()
    text[5] = "1e3 garbage"
    path.write_text("\n".join(text))
    with pytest.raises(ValueError):
        spice.read_columns(path, 1)
    path.write_text("frequency a\n1e3 1\n2e3 nan\n" + "".join(f"{3e3 + i} 1\n" for i in range(10)))
    with pytest.raises(ValueError):
        spice.read_columns(path, 1)


def test_write_deck_puts_the_corner_after_the_title(tmp_path):
    template = tmp_path / "t.sp"
    template.write_text("title line\nv1 a 0 SUPPLY\n.end\n")
    deck = spice.write_deck(template, "/h.spice", "/n.spice", tmp_path / "d.sp", {"SUPPLY": "1.8"})
    lines = deck.read_text().splitlines()
    assert lines[:3] == ["title line", ".include /h.spice", ".include /n.spice"]
    assert "v1 a 0 1.8" in lines
    with pytest.raises(ValueError):
        spice.write_deck(template, "/h.spice", "/n.spice", tmp_path / "d.sp", {"NOISE_GAIN": "3"})
    template.write_text("\nv1 a 0 1\n")
    with pytest.raises(ValueError):
        spice.write_deck(template, "/h.spice", "/n.spice", tmp_path / "d.sp")


def test_a_failing_simulation_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nx1 a b no_such_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(RuntimeError):
        spice.run(deck, tmp_path)


def test_a_working_simulation_prints(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\n"
                    "echo \"vb = $&vb\"\n.endc\n.end\n")
    assert spice.figures(spice.run(deck, tmp_path), ["vb"])["vb"] == pytest.approx(0.75)


# block figures

def test_parameters_of_a_first_order_loop():
    loop, preamp, current = responses()
    block = model_bench.parameters(FREQ, loop, preamp, current, PRINTED)
    assert block["cf"] == pytest.approx(CF, rel=1e-6)
    assert block["noise_gain"] == pytest.approx(K, rel=1e-3)
    assert block["csum"] == pytest.approx((K - 1) * CF, rel=2e-3)
    assert block["loop_lag"] == pytest.approx(TAU, rel=1e-3)
    assert block["gbw"] == pytest.approx(K / (2 * math.pi * TAU), rel=2e-3)
    assert block["preamp_lag"] == pytest.approx(TAU_CMP, rel=1e-3)
    assert block["preamp_gain"] == pytest.approx(75, rel=1e-6)
    assert block["rc"] == 1.6e6 and block["rf"] == 25.6e6


def test_parameters_fail_on_a_disagreeing_gain_or_a_bad_resistance():
    loop, preamp, current = responses()
    with pytest.raises(ValueError):
        model_bench.parameters(FREQ, loop, preamp, current, dict(PRINTED, noise_gain=2 * K))
    with pytest.raises(ValueError):
        model_bench.parameters(FREQ, loop, preamp, current, dict(PRINTED, rcp_ohm=-1.6e6))


def test_lag_rejects_a_response_without_one():
    with pytest.raises(ValueError):
        model_bench.lag(FREQ, np.full(FREQ.shape, 3.0 + 0j), 200e3)
    with pytest.raises(ValueError):
        model_bench.lag(FREQ, np.full(FREQ.shape, 3.0 + 0j), 10.0)


def test_spectra_must_share_the_sweep(tmp_path):
    write_flat_spectra(tmp_path)
    spectra = model_bench.read_spectra(tmp_path, FREQ)
    assert spectra["integrating"].shape == (len(FREQ), 2)
    with pytest.raises(ValueError):
        model_bench.read_spectra(tmp_path, FREQ * 1.1)
    write_spectrum(tmp_path / "model_noise_cmp.txt", np.zeros_like(FREQ))
    with pytest.raises(ValueError):
        model_bench.read_spectra(tmp_path, FREQ)
    write_flat_spectra(tmp_path)
    (tmp_path / "model_noise_reset.txt").unlink()
    with pytest.raises(FileNotFoundError):
        model_bench.read_spectra(tmp_path, FREQ)


def test_estimate_of_flat_spectra_by_hand(tmp_path):
    loop, preamp, current = responses()
    write_flat_spectra(tmp_path)
    spectra = model_bench.read_spectra(tmp_path, FREQ)
    block = model_bench.parameters(FREQ, loop, preamp, current, PRINTED)
    block["preamp_response"] = np.full(FREQ.shape, -75.0 + 0j)
    terms, details = model_bench.estimate(FREQ, spectra, block, 27.0)
    band = FREQ[-1] - FREQ[0]
    vexc = conversion.VEXC

    # no flicker excess, every white term over its whole band
    assert terms["flicker"] == pytest.approx(0.0, abs=1e-22)
    assert terms["reset"] == pytest.approx(CF * 10e-9 * math.sqrt(band) / math.sqrt(2) / vexc, rel=1e-6)
    assert details["out_decision_uv"] == pytest.approx(90e-9 * math.sqrt(band) * 1e6, rel=1e-6)
    assert details["cmp_noise_uv"] == pytest.approx(1.1e-6 / 75 * math.sqrt(band) * 1e6, rel=1e-6)
    decision = CF * 90e-9 * math.sqrt(band) / details["averaging_gain"] / math.sqrt(2) / vexc
    assert terms["decision"] == pytest.approx(decision, rel=1e-6)
    kelvin = 300.15
    resistor = math.sqrt(2 * 1.380649e-23 * kelvin * (details["coarse_cycles"] * 100e-9 / 1.6e6
                                                       + 64 * 100e-9 / 25.6e6))
    assert terms["resistor"] == pytest.approx(resistor / math.sqrt(2) / vexc, rel=1e-6)
    unit = conversion.code_charge(1.6e6)
    assert terms["quantisation"] == pytest.approx(details["quantisation_codes"] * unit / vexc)


def test_estimate_reads_flicker_below_the_white_band(tmp_path):
    loop, preamp, current = responses()
    write_flat_spectra(tmp_path)
    spectra = model_bench.read_spectra(tmp_path, FREQ)
    spectra["integrating"][:, 1] = 28e-9 * np.sqrt(1 + 100e3 / FREQ)
    block = model_bench.parameters(FREQ, loop, preamp, current, PRINTED)
    block["preamp_response"] = preamp
    terms, _ = model_bench.estimate(FREQ, spectra, block, 27.0)
    assert 0.1e-15 < terms["flicker"] < 2e-15


# sensor pair

def write_pair(folder, loop, freq=FREQ):
    rows = np.column_stack([freq, loop.real, loop.imag])
    text = "frequency v(out2) v(out2)\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n"
    (folder / "model_pair_ac.txt").write_text(text)


def test_pair_block_adds_six_picofarads_to_csum(tmp_path):
    loop, preamp, current = responses()
    block = model_bench.parameters(FREQ, loop, preamp, current, PRINTED)
    gain = K + 6e-12 / CF
    write_pair(tmp_path, responses(k=gain, tau=TAU * gain / K)[0])
    pair_loop = model_bench.read_pair(tmp_path, FREQ)
    loaded = model_bench.pair_block(block, {"pair_noise_gain": gain}, FREQ, pair_loop, preamp, current, PRINTED)
    assert loaded["csum"] - block["csum"] == pytest.approx(6e-12, rel=1e-3)
    assert loaded["loop_lag"] == pytest.approx(TAU * gain / K, rel=1e-3)
    assert loaded["gbw"] == pytest.approx(block["gbw"], rel=2e-3)


def test_pair_block_fails_on_a_load_that_is_not_the_pair(tmp_path):
    loop, preamp, current = responses()
    block = model_bench.parameters(FREQ, loop, preamp, current, PRINTED)
    # one sensor of 4 pF where the pair has two
    gain = K + 2e-12 / CF
    pair_loop = responses(k=gain)[0]
    with pytest.raises(ValueError):
        model_bench.pair_block(block, {"pair_noise_gain": gain}, FREQ, pair_loop, preamp, current, PRINTED)
    with pytest.raises(ValueError):
        model_bench.pair_block(block, {"pair_noise_gain": K + 6e-12 / CF}, FREQ, pair_loop, preamp, current, PRINTED)


def test_pair_response_must_share_the_sweep(tmp_path):
    write_pair(tmp_path, responses()[0], FREQ * 1.1)
    with pytest.raises(ValueError):
        model_bench.read_pair(tmp_path, FREQ)
    (tmp_path / "model_pair_ac.txt").unlink()
    with pytest.raises(FileNotFoundError):
        model_bench.read_pair(tmp_path, FREQ)


def test_pair_spectra_replace_the_loop_and_keep_the_comparator(tmp_path):
    write_flat_spectra(tmp_path)
    spectra = model_bench.read_spectra(tmp_path, FREQ)
    ones = np.ones_like(FREQ)
    write_spectrum(tmp_path / "model_pair_noise_int.txt", 2 * 90e-9 * ones, 28e-9 * ones)
    write_spectrum(tmp_path / "model_pair_noise_reset.txt", 3 * 10e-9 * ones, ones)
    pair = dict(spectra, **model_bench.read_spectra(tmp_path, FREQ, model_bench.PAIR_SPECTRA))
    assert pair["integrating"][0, 0] == pytest.approx(180e-9)
    assert pair["reset"][0, 0] == pytest.approx(30e-9)
    assert pair["comparator"] is spectra["comparator"]
