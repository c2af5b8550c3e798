#!/usr/bin/env python3
"""Seeded check of the noise model: whole conversions of 2 pF with a shaped source at the amplifier input."""

import argparse
import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
import spice  # noqa: E402
from model import conversion, dwell, noise  # noqa: E402

SEEDS = (1, 2)
CONVERSIONS = 12
SCALE = 15.0  # the spread of a half must stand well above one fine unit
STEP = 10e-9
TOLERANCE = 0.3
T_ENABLE = 1e-6
WAKE_CYCLES = 70
TCLK = conversion.TCLK
SIGNALS = ["cp", "cn", "fp", "fn", "rst"]
AMPLIFIER = "xamp vdda vssa vcm sum out ibias en tutis_opamp"


def source_density(freq, amp_input, floor, scale, step, duration):
    """Power density of the injected source on the .noise grid.

    The source is the amplifier's white floor and flicker excess scaled up,
    held to the band that a record of this length and step can carry, and
    seen through the PWL's linear interpolation.
    """
    freq = np.asarray(freq, dtype=float)
    power = floor ** 2 + noise.flicker_power(freq, amp_input, floor)
    inside = (freq >= 1 / duration) & (freq <= 0.5 / step)
    return scale ** 2 * power * np.sinc(freq * step) ** 2 * inside


def shaped_noise(count, step, power, seed):
    """Samples of Gaussian noise with the one-sided power density power(f), f in Hz.

    White noise of unit variance at a rate fs has a density of 2/fs, so each
    bin is scaled by sqrt(S fs / 2).
    """
    rng = np.random.default_rng(seed)
    white = rng.standard_normal(count)
    freq = np.fft.rfftfreq(count, step)
    density = np.zeros_like(freq)
    density[1:] = power(freq[1:])
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("the source density is not finite and positive")
    return np.fft.irfft(np.fft.rfft(white) * np.sqrt(density / (2 * step)), n=count)


def pwl_source(name, plus, minus, step, values):
    pairs = [f"{index * step:.9g} {value:.6e}" for index, value in enumerate(values)]
    lines = [f"{name} {plus} {minus} pwl("]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def prepare(folder, header, values, stop):
    """A copy of the schematic with the source in series with the amplifier's vcm input, and its deck."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(ROOT / "circuits", folder / "circuits")
    integrator = folder / "circuits" / "tutis_integrator.spice"
    text = integrator.read_text()
    if text.count(AMPLIFIER) != 1:
        raise ValueError("tutis_integrator no longer has the amplifier line that the check replaces")
    source = pwl_source("vnoise", "vcm_noise", "vcm", STEP, values)
    text = text.replace(AMPLIFIER, "xamp vdda vssa vcm_noise sum out ibias en tutis_opamp\n" + source)
    integrator.write_text(text)

    converter = (ROOT / "benches" / "converter.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "converter.spice").write_text(converter)
    deck = folder / "noise_check.sp"
    deck.write_text(
        "TUTIS seeded noise check, conversions of 2 pF\n"
        f".include {header}\n"
        ".param cx=2p\n"
        ".param vdump_offset=0\n"
        ".param cb=0 diff=0 ratiometric=0\n"
        ".param t_stop=1 t_gap=0 clk_hold_level=1\n"
        f".param t_enable={T_ENABLE:g}\n"
        f".include {folder / 'circuits' / 'tutis_analog.spice'}\n"
        f".include {folder / 'converter.spice'}\n"
        ".control\n"
        "set num_threads=1\n"
        f"save {' '.join(f'v({name})' for name in SIGNALS)}\n"
        f"tran 10n {stop:.6g}\n"
        f"wrdata noise_check.txt {' '.join(f'v({name})' for name in SIGNALS)}\n"
        ".endc\n"
        ".end\n")
    return deck


def half_results(time, wave, vdd):
    """Result of every complete half, the mean of the running count over its last 12 dwell cycles.

    Levels are read 50 ns after each rising clock edge. A half starts ten
    cycles before its reset release, the first release after enable is a
    first half, and the count of a second half is negated, as in the counter.
    """
    cycles = np.arange(int(time[-1] / TCLK)) * TCLK + TCLK
    cycles = cycles[cycles <= time[-1]]
    level = {name: np.interp(cycles, time, wave[name]) > vdd / 2 for name in SIGNALS}
    step = 16 * level["cn"].astype(int) - 16 * level["cp"].astype(int) + level["fn"].astype(int) \
        - level["fp"].astype(int)
    releases = np.flatnonzero(level["rst"][:-1] & ~level["rst"][1:]) + 1
    if len(releases) == 0:
        raise ValueError("reset never released")
    results = []
    for number, release in enumerate(releases):
        start = release - dwell.RESET_END
        end = start + dwell.HALF_CYCLES
        if end > len(cycles):
            break
        sign = -1 if number % 2 else 1
        count = np.cumsum(step[start:end]) * sign
        fine = np.flatnonzero((level["fp"] | level["fn"])[start:end])
        if len(fine) < dwell.WINDOW_CYCLES:
            raise ValueError(f"half {number} has {len(fine)} dwell cycles")
        results.append(float(np.mean(count[fine[-dwell.WINDOW_CYCLES:]])))
    return np.array(results)


def pooled_spread(results):
    """Spread of the half results about the mean of their own kind (first or second)."""
    results = np.asarray(results, dtype=float)
    first, second = results[0::2], results[1::2]
    if len(first) < 2 or len(second) < 2:
        raise ValueError("too few halves for a spread")
    squares = np.sum((first - first.mean()) ** 2) + np.sum((second - second.mean()) ** 2)
    return math.sqrt(squares / (len(results) - 2))


def prediction(freq, spectra, block, source):
    """The model's spread of a half for the injected source alone, in fine units."""
    cf, csum, rc = block["cf"], block["csum"], block["rc"]
    unit = conversion.code_charge(rc)
    center = conversion.ideal_code(conversion.CX, rc)
    lag_cycles = (block["loop_lag"] + block["preamp_lag"]) / TCLK
    island_gain = spectra["reset"][:, 0] / spectra["reset"][:, 1]
    output_gain = spectra["integrating"][:, 0] / spectra["integrating"][:, 1]

    floor = math.sqrt(np.max(source[(freq >= noise.WHITE_BAND[0]) & (freq <= noise.WHITE_BAND[1])]))
    density = np.sqrt(source)
    share = np.where(source > 0, noise.white_share(freq, np.maximum(density, 1e-30), floor), 0.0)

    start = int(dwell.simulate([center], lag_cycles)["dwell_start"][0])
    times = dwell.sample_times(start)
    reset = cf * math.sqrt(noise.integrate(freq, source * island_gain ** 2 * share))
    out_sigma = noise.decision_sigma(freq, density * output_gain, block["preamp_response"], share)
    gain = dwell.averaging_gain(center, lag_cycles, cf * out_sigma / unit)
    decision = cf * out_sigma / gain
    flicker = math.sqrt(noise.integrate(freq, source * (1 - share) * noise.half_weight(
        freq, times, 0.0, csum, cf, TCLK)))
    terms = {"reset": reset / unit, "decision": decision / unit, "flicker": flicker / unit}
    return math.sqrt(sum(value ** 2 for value in terms.values())), terms, gain


def read_model(folder):
    printed = spice.figures((folder / "model.log").read_text(), model_bench.RESISTANCES + ["noise_gain"])
    freq, loop, preamp, current = model_bench.read_responses(folder)
    spectra = model_bench.read_spectra(folder, freq)
    block = model_bench.parameters(freq, loop, preamp, current, printed)
    block["preamp_response"] = preamp
    return freq, spectra, block


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("build", type=Path)
    parser.add_argument("--conversions", type=int, default=CONVERSIONS)
    arguments = parser.parse_args()
    build = arguments.build.resolve()
    model_folder = build / "model" / "spec" / "model" / "tt"
    header = model_folder / "header.spice"
    if not header.is_file():
        raise FileNotFoundError(f"{header} is missing; the model bench must run at tt first")
    os.environ["SPICE_USERINIT_DIR"] = str(build / "model" / "spice")
    vdd = float(re.search(r"\.param vdd=([0-9.]+)", header.read_text()).group(1))

    freq, spectra, block = read_model(model_folder)
    amp_input = spectra["integrating"][:, 1]
    floor = noise.white_floor(freq, amp_input)
    stop = T_ENABLE + (WAKE_CYCLES + 2) * TCLK + arguments.conversions * 2 * dwell.HALF_CYCLES * TCLK + 1e-6
    count = int(math.ceil(stop / STEP)) + 1
    source = source_density(freq, amp_input, floor, SCALE, STEP, count * STEP)
    excess = noise.flicker_power(freq, amp_input, floor)

    def power(f):
        flicker = np.interp(np.log(f), np.log(freq), excess, left=excess[0], right=0.0)
        return SCALE ** 2 * (floor ** 2 + flicker)

    decks = []
    for seed in SEEDS:
        values = shaped_noise(count, STEP, power, seed)
        decks.append(prepare(build / f"run_{seed}", header, values, stop))
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        list(pool.map(lambda deck: spice.run(deck, deck.parent, limit_s=4 * 3600), decks))

    results = []
    for deck in decks:
        time, columns = spice_table(deck.parent / "noise_check.txt")
        results.extend(half_results(time, dict(zip(SIGNALS, columns.T)), vdd))
    measured = pooled_spread(results)
    predicted, terms, gain = prediction(freq, spectra, block, source)
    ratio = measured / predicted
    lines = {
        "conversions": len(results) // 2,
        "halves": len(results),
        "scale": SCALE,
        "source_white_nv": SCALE * floor * 1e9,
        "spread_measured_units": measured,
        "spread_model_units": predicted,
        "model_reset_units": terms["reset"],
        "model_decision_units": terms["decision"],
        "model_flicker_units": terms["flicker"],
        "averaging_gain": gain,
        "ratio": ratio,
        "tolerance": TOLERANCE,
        "mean_first_half_units": float(np.mean(results[0::2])),
        "mean_second_half_units": float(np.mean(results[1::2])),
    }
    text = "".join(f"{name} = {value:.6g}\n" for name, value in lines.items())
    text += "halves = " + " ".join(f"{value:.4f}" for value in results) + "\n"
    (build / "result.txt").write_text(text)
    print(text, end="")
    if abs(ratio - 1) > TOLERANCE:
        print(f"noise check: the spread is {ratio:.3g} times the model's, outside {TOLERANCE:g}", file=sys.stderr)
        sys.exit(1)


def spice_table(path):
    """A wrdata file of the saved signals, each with its own time column."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(SIGNALS) or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: not a record of {len(SIGNALS)} signals")
    return data[:, 0], data[:, 1::2]


if __name__ == "__main__":
    main()
