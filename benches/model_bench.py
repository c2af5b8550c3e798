#!/usr/bin/env python3
"""Model bench: block simulations at one corner and the noise estimate built from them."""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import spice  # noqa: E402
import temperatures  # noqa: E402
from model import conversion, converter, differential, dwell, noise, ratio  # noqa: E402

BENCHES = Path(__file__).resolve().parent
GAIN_FREQUENCY = 5e3
LOOP_LAG_FREQUENCY = 200e3
PREAMP_LAG_FREQUENCY = 1e6
CF_BAND = (1e3, 100e3)
RESISTANCES = ["rcp_ohm", "rcn_ohm", "rfp_ohm", "rfn_ohm"]
ERROR_POINTS = (0.5e-12, 3.5e-12)
SWEEP_POINTS = [0.25e-12 * step for step in range(17)]
SPECTRA = {"integrating": ("model_noise_int.txt", 2), "comparator": ("model_noise_cmp.txt", 1),
           "reset": ("model_noise_reset.txt", 2)}
PAIR_SPECTRA = {"integrating": ("model_pair_noise_int.txt", 2), "reset": ("model_pair_noise_reset.txt", 2)}
DIFF_ERROR_PAIRS = [(3e-12, 1e-12), (1e-12, 3e-12)]
DIFF_ZERO_POINTS = [0.5e-12, 1e-12, 2e-12, 3e-12, 4e-12]
DIFF_OVERRANGE_PAIRS = [(4e-12, 0.0), (0.0, 4e-12)]
RATIO_REFERENCE_PAIR = (3e-12, 2e-12)
RATIO_DIFFERENTIAL_PAIR = (2.5e-12, 1.5e-12)
RATIO_NAMES = {"reference": "ref", "differential": "diff"}
DRIFT_CORNER = "tt"
# the pair's csum may differ from the single-ended csum plus the added 6 pF by this share
CSUM_TOLERANCE = 0.05


def interpolate(freq, values, at):
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz is outside the sweep")
    return np.interp(np.log(at), np.log(freq), values)


def lag(freq, response, at):
    """Time constant of a first-order lag, tan(phase lag) over omega, at one frequency."""
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz is outside the sweep")
    # an inverting response is turned round by its sign at the lowest frequency, not its phase there
    phase = -np.unwrap(np.angle(response * np.sign(response[0].real)))
    index = int(np.searchsorted(freq, at))
    nearby = phase[max(index - 1, 0):index + 1]
    if np.any(nearby <= 0) or np.any(nearby >= math.pi / 2):
        raise ValueError(f"phase lag near {at:g} Hz is not that of a first-order lag")
    constant = np.tan(np.clip(phase, 0, 1.5)) / (2 * math.pi * freq)
    return float(interpolate(freq, constant, at))


def read_responses(folder):
    """Integrating loop from vcm to out, preamplifier to the latch, feedback capacitor current."""
    data = spice.read_columns(folder / "model_ac.txt", 6)
    freq = data[:, 0]
    loop = data[:, 1] + 1j * data[:, 2]
    preamp = data[:, 3] + 1j * data[:, 4]
    current = data[:, 5] + 1j * data[:, 6]
    return freq, loop, preamp, current


def read_spectra(folder, freq, files=SPECTRA):
    spectra = {}
    for name, (file, columns) in files.items():
        data = spice.read_columns(folder / file, columns)
        if data.shape[0] != len(freq) or not np.allclose(data[:, 0], freq, rtol=1e-6):
            raise ValueError(f"{file} does not share the ac sweep's frequencies")
        if np.any(data[:, 1:] <= 0):
            raise ValueError(f"{file} has densities that are not positive")
        spectra[name] = data[:, 1:]
    return spectra


def parameters(freq, loop, preamp, current, printed):
    """Block figures that the model uses, from the ac responses and the printed resistances."""
    low = (freq >= CF_BAND[0]) & (freq <= CF_BAND[1])
    if np.count_nonzero(low) < 3:
        raise ValueError("too few points to read the feedback capacitor")
    cf = float(np.median(np.abs(current[low].imag) / (2 * math.pi * freq[low])))
    gain = float(interpolate(freq, np.abs(loop), GAIN_FREQUENCY))
    if abs(gain - printed["noise_gain"]) > 1e-3 * gain:
        raise ValueError(f"noise gain {gain:.5g} differs from the deck's {printed['noise_gain']:.5g}")
    if not 1 < gain < 20 or not 1e-12 < cf < 100e-12:
        raise ValueError(f"noise gain {gain:.4g} or Cf {cf:.4g} F is not plausible")
    loop_lag = lag(freq, loop, LOOP_LAG_FREQUENCY)
    figures = {
        "cf": cf,
        "csum": (gain - 1) * cf,
        "noise_gain": gain,
        "loop_lag": loop_lag,
        "gbw": gain / (2 * math.pi * loop_lag),
        "preamp_gain": float(np.abs(preamp[0])),
        "preamp_lag": lag(freq, preamp, PREAMP_LAG_FREQUENCY),
    }
    for name in RESISTANCES:
        if not 1e5 < printed[name] < 1e9:
            raise ValueError(f"{name} {printed[name]:.4g} is not plausible")
    figures["rc"] = (printed["rcp_ohm"] + printed["rcn_ohm"]) / 2
    figures["rf"] = (printed["rfp_ohm"] + printed["rfn_ohm"]) / 2
    return figures


def estimate(freq, spectra, block, temperature, estimator="mean", tclk=conversion.TCLK, cx=conversion.CX):
    """Noise terms of one conversion, in farads rms, with the figures behind them."""
    cf, csum, rc = block["cf"], block["csum"], block["rc"]
    unit = conversion.code_charge(rc)
    center = conversion.ideal_code(cx, rc)
    lag_cycles = (block["loop_lag"] + block["preamp_lag"]) / tclk

    output, amp_input = spectra["integrating"][:, 0], spectra["integrating"][:, 1]
    island = spectra["reset"][:, 0]
    latch = spectra["comparator"][:, 0]
    cmp_input = latch / np.abs(block["preamp_response"])

    floor = noise.white_floor(freq, amp_input)
    share = noise.white_share(freq, amp_input, floor)
    cmp_floor = noise.white_floor(freq, cmp_input)
    cmp_share = noise.white_share(freq, cmp_input, cmp_floor)

    nominal = dwell.simulate([center], lag_cycles)
    start = int(nominal["dwell_start"][0])
    coarse_cycles = int(nominal["coarse_cycles"][0])
    times = dwell.sample_times(start, estimator)

    out_sigma = noise.decision_sigma(freq, output, block["preamp_response"], share)
    cmp_sigma = noise.comparator_sigma(freq, latch, block["preamp_gain"], cmp_share)
    decision_units = math.hypot(cf * out_sigma, cf * cmp_sigma) / unit
    gain = dwell.averaging_gain(center, lag_cycles, decision_units, estimator=estimator)
    quantisation_rms, quantisation_worst = dwell.quantisation(center, lag_cycles, estimator=estimator)

    weight = noise.sample_weight(freq, times, 0.0, dwell.HALF_CYCLES, csum, cf, tclk)
    cmp_weight = noise.threshold_weight(freq, times, dwell.HALF_CYCLES, cf, tclk)
    flicker = math.hypot(noise.flicker_term(freq, noise.flicker_power(freq, amp_input, floor), weight),
                         noise.flicker_term(freq, noise.flicker_power(freq, cmp_input, cmp_floor), cmp_weight))

    coarse_noise = noise.resistor_term(temperature, coarse_cycles * tclk, rc)
    fine_noise = noise.resistor_term(temperature, dwell.DWELL_CYCLES * tclk, block["rf"])

    charges = {
        "reset": noise.per_conversion(noise.reset_term(freq, island, cf, share)),
        "flicker": flicker,
        "decision": noise.per_conversion(cf * out_sigma / gain),
        "comparator": noise.per_conversion(cf * cmp_sigma / gain),
        "resistor": noise.per_conversion(math.hypot(coarse_noise, fine_noise)),
        "quantisation": quantisation_rms * unit,
    }
    terms = {name: value / conversion.VEXC for name, value in charges.items()}
    kelvin = temperature + 273.15
    details = {
        "amp_white_nv": floor * 1e9,
        "cmp_white_nv": cmp_floor * 1e9,
        "out_decision_uv": out_sigma * 1e6,
        "cmp_noise_uv": cmp_sigma * 1e6,
        "decision_units": decision_units,
        "averaging_gain": gain,
        "coarse_cycles": coarse_cycles,
        "dwell_start": start,
        "overshoot_units": float(nominal["overshoot"][0]),
        "quantisation_codes": quantisation_rms,
        "quantisation_worst_codes": quantisation_worst,
        "reset_ktc_ff": noise.per_conversion(math.sqrt(noise.BOLTZMANN * kelvin * cf)) / conversion.VEXC * 1e15,
    }
    return terms, details


def read_pair(folder, freq):
    """The loop's response with the pair deck's sensors, on the single-ended sweep's frequencies."""
    data = spice.read_columns(folder / "model_pair_ac.txt", 2)
    if data.shape[0] != len(freq) or not np.allclose(data[:, 0], freq, rtol=1e-6):
        raise ValueError("model_pair_ac.txt does not share the ac sweep's frequencies")
    return data[:, 1] + 1j * data[:, 2]


def pair_block(block, pair, freq, loop, preamp, current, printed):
    """Noise figures of the loop with the pair deck's sensors, checked against the single-ended csum.

    The noise gain, the lag and the spectra are measured with 4 + 4 pF on the
    summing node, and csum is computed from that noise gain as it is single-ended.
    """
    loaded = parameters(freq, loop, preamp, current, dict(printed, noise_gain=pair["pair_noise_gain"]))
    added = loaded["csum"] - block["csum"]
    expected = sum(differential.PAIR) - differential.SINGLE_LOAD
    if abs(added - expected) > CSUM_TOLERANCE * expected:
        raise ValueError(f"the pair adds {added * 1e12:.3g} pF to csum, not {expected * 1e12:.3g} pF")
    loaded["preamp_response"] = preamp
    return loaded


def code_error(block, cx):
    """The model's code at cx, its error in % FS and its terms in codes."""
    code, terms = converter.convert(cx, block)
    ideal = conversion.ideal_code(cx, block["rc"])
    return code, conversion.pct_fs(code - ideal, block["rc"]), terms


def write_sweep(path, rows):
    """The code and noise over the sensor range, for the datasheet's curves."""
    lines = ["cx_pf,code,ideal_code,error_pct_fs,noise_ff"]
    lines += [",".join(f"{value:.6g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def ratio_figures(found):
    """Both ratios at one corner, their errors and the worse error's size, with the checks of the injection term."""
    lines = {"ratio_error": max(abs(case["error"]) for case in found.values())}
    for check in ("plain", "undithered"):
        lines[f"ratio_error_{check}"] = max(abs(case[check] - case["ideal"]) for case in found.values())
    for name, short in RATIO_NAMES.items():
        case = found[name]
        lines[f"ratio_{short}"] = case["ratio"]
        lines[f"ratio_{short}_ideal"] = case["ideal"]
        lines[f"ratio_{short}_error"] = case["error"]
        lines[f"ratio_{short}_codes"] = case["codes"][0]
        lines[f"ratio_{short}_other_codes"] = case["codes"][1]
        lines[f"ratio_{short}_injection_codes"] = case["injection"][0]
        lines[f"ratio_{short}_other_injection_codes"] = case["injection"][1]
        lines[f"ratio_{short}_plain"] = case["plain"]
        lines[f"ratio_{short}_undithered"] = case["undithered"]
    return lines


def worst_size(drifts):
    """The largest size of a drift over the cases and temperatures."""
    return abs(ratio.worst({f"{name} {value:g}": drift for name, by in drifts.items() for value, drift in by.items()}))


def drift_figures(runs, units):
    """Ratios and codes at each temperature, their drift against the corner's own, and Rc and a resistor unit.

    runs maps each temperature to its block figures and the pair's loop, and
    units to one res_high_po_0p35 unit's resistance.
    """
    temperatures.check_rising({value: block["rc"] for value, (block, _) in runs.items()})
    found = {value: ratio.cases(RATIO_REFERENCE_PAIR, RATIO_DIFFERENTIAL_PAIR, block, loop)
             for value, (block, loop) in runs.items()}
    ratio_drifts, code_drifts = ratio.drifts(found, temperatures.REFERENCE)
    plain_drifts, _ = ratio.drifts(found, temperatures.REFERENCE, "plain")
    undithered_drifts, _ = ratio.drifts(found, temperatures.REFERENCE, "undithered")
    lines = {
        "ratio_drift_ppm_k": worst_size(ratio_drifts),
        "code_drift_ppm_k": abs(ratio.worst({f"{value:g}": drift for value, drift in code_drifts.items()})),
        "ratio_drift_plain_ppm_k": worst_size(plain_drifts),
        "ratio_drift_undithered_ppm_k": worst_size(undithered_drifts),
    }
    for value in sorted(runs):
        label = temperatures.label(value)
        for name, short in RATIO_NAMES.items():
            case = found[value][name]
            lines[f"ratio_{short}_{label}"] = case["ratio"]
            lines[f"ratio_{short}_injection_{label}_codes"] = case["injection"][0]
            lines[f"ratio_{short}_other_injection_{label}_codes"] = case["injection"][1]
            if value in ratio_drifts[name]:
                lines[f"ratio_{short}_drift_{label}_ppm_k"] = ratio_drifts[name][value]
                lines[f"ratio_{short}_plain_drift_{label}_ppm_k"] = plain_drifts[name][value]
                lines[f"ratio_{short}_undithered_drift_{label}_ppm_k"] = undithered_drifts[name][value]
        lines[f"code_{label}"] = found[value]["reference"]["codes"][0]
        if value in code_drifts:
            lines[f"code_drift_{label}_ppm_k"] = code_drifts[value]
        lines[f"rc_{label}_mohm"] = runs[value][0]["rc"] / 1e6
        lines[f"res_unit_{label}_kohm"] = units[value] / 1e3
    return lines


def main():
    place = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    drift = os.environ.get("SIGNOFF_CORNER") == DRIFT_CORNER
    if drift and temperature != temperatures.REFERENCE:
        raise ValueError(f"{DRIFT_CORNER} runs at {temperature:g} C, not at {temperatures.REFERENCE:g} C")

    # other temperatures beside the corner's own, each in its own folder
    with ThreadPoolExecutor(max_workers=2) as pool:
        others = {value: pool.submit(temperatures.run, place, vdd, value)
                  for value in temperatures.TEMPERATURES if value != temperature} if drift else {}
        lines, converting, pair_loop = corner_figures(place, vdd, temperature)
        if drift:
            unit = temperatures.resistor_unit(place)
            temperatures.check_logs(place["folder"], temperature)
        if drift:
            runs = {temperature: (converting, pair_loop)}
            units = {temperature: unit}
            for value, future in others.items():
                block, loop, units[value] = future.result()
                runs[value] = (block, loop)
            lines.update(drift_figures(runs, units))
    spice.print_figures(lines)


def noise_decks(place, vdd):
    """The loop's ac and noise deck, then the reset deck at its noise gain, and what the first printed."""
    folder = place["folder"]
    deck = spice.write_deck(BENCHES / "model_ac.sp", place["header"], place["netlist"], folder / "model_ac.sp",
                            {"SUPPLY": f"{vdd:g}"})
    printed = spice.figures(spice.run(deck, folder), RESISTANCES + ["noise_gain"])
    deck = spice.write_deck(BENCHES / "model_reset.sp", place["header"], place["netlist"],
                            folder / "model_reset.sp", {"NOISE_GAIN": f"{printed['noise_gain']:.7g}"})
    spice.run(deck, folder)
    return printed


def pair_decks(place):
    """The same two decks with the sensor pair, and the pair's printed loop."""
    folder = place["folder"]
    pair = blocks.pair_figures(place)
    deck = spice.write_deck(BENCHES / "model_pair_reset.sp", place["header"], place["netlist"],
                            folder / "model_pair_reset.sp", {"NOISE_GAIN": f"{pair['pair_noise_gain']:.7g}"})
    spice.run(deck, folder)
    return pair


def corner_figures(place, vdd, temperature):
    """Every figure of the corner, with the block figures and the pair's loop behind the code."""
    folder = place["folder"]

    # the loop's noise, the pair's loop and the blocks' figures side by side
    with ThreadPoolExecutor(max_workers=3) as pool:
        noise_run = pool.submit(noise_decks, place, vdd)
        pair_run = pool.submit(pair_decks, place)
        block_run = pool.submit(blocks.run, place, vdd)
        printed, pair, converting = noise_run.result(), pair_run.result(), block_run.result()

    freq, loop, preamp, current = read_responses(folder)
    spectra = read_spectra(folder, freq)
    block = parameters(freq, loop, preamp, current, printed)
    block["preamp_response"] = preamp
    terms, details = estimate(freq, spectra, block, temperature)
    midpoint, _ = estimate(freq, spectra, block, temperature, estimator="midpoint")

    # sensor pair
    loaded = pair_block(block, pair, freq, read_pair(folder, freq), preamp, current, printed)
    pair_spectra = dict(spectra, **read_spectra(folder, freq, PAIR_SPECTRA))
    pair_terms, pair_details = estimate(freq, pair_spectra, loaded, temperature,
                                        cx=differential.charge_capacitance(*differential.PAIR))

    # code
    errors = {cx: code_error(converting, cx) for cx in ERROR_POINTS}
    _, error_2pf, terms_2pf = code_error(converting, conversion.CX)
    ovr, last_coarse = converter.overrange(conversion.FULL_SCALE, converting)
    rows = []
    for cx in SWEEP_POINTS:
        code, error, _ = code_error(converting, cx)
        noise_terms, _ = estimate(freq, spectra, block, temperature, cx=cx)
        rows.append((cx * 1e12, code, conversion.ideal_code(cx, converting["rc"]), error,
                     noise.total(noise_terms) * 1e15))
    write_sweep(folder / "model_sweep.csv", rows)

    pair_loop = blocks.pair_loop(pair)
    diff_error, diff_rows = differential.worst_error(DIFF_ERROR_PAIRS, converting, pair_loop)
    diff_zero, diff_zero_rows = differential.zero_codes(DIFF_ZERO_POINTS, converting, pair_loop)
    diff_ovr = [differential.overrange(ca, cb, converting, pair_loop) for ca, cb in DIFF_OVERRANGE_PAIRS]

    lines = {
        "error_pct_fs": max(error for _, error, _ in errors.values()),
        "error_0p5_pct_fs": errors[ERROR_POINTS[0]][1],
        "error_3p5_pct_fs": errors[ERROR_POINTS[1]][1],
        "code_0p5": errors[ERROR_POINTS[0]][0],
        "code_3p5": errors[ERROR_POINTS[1]][0],
        "error_2pf_pct_fs": error_2pf,
        "ovr_4pf": ovr,
        "last_coarse_4pf": last_coarse,
    }
    lines.update({f"error_{name}_codes": value for name, value in terms_2pf.items()})
    fine, coarse = blocks.worst_injection(converting["injection"])
    lines["injection_fine_fc"] = fine * 1e15
    lines["injection_coarse_fc"] = coarse * 1e15
    lines["noise_ff"] = noise.total(terms) * 1e15
    lines.update({f"noise_{name}_ff": value * 1e15 for name, value in terms.items()})
    lines.update({
        "cf_pf": block["cf"] * 1e12,
        "csum_pf": block["csum"] * 1e12,
        "noise_gain": block["noise_gain"],
        "gbw_mhz": block["gbw"] / 1e6,
        "loop_lag_ns": block["loop_lag"] * 1e9,
        "preamp_lag_ns": block["preamp_lag"] * 1e9,
        "preamp_gain": block["preamp_gain"],
        "rc_mohm": block["rc"] / 1e6,
        "rf_mohm": block["rf"] / 1e6,
        "vos_mv": converting["vos"] * 1e3,
        "vcmp_mv": converting["vcmp"] * 1e3,
    })
    lines.update(details)
    lines["noise_midpoint_ff"] = noise.total(midpoint) * 1e15

    positive, negative = DIFF_ERROR_PAIRS
    lines.update({
        "diff_error_pct_fs": diff_error,
        "diff_error_3_1_pct_fs": diff_rows[positive][1],
        "diff_error_1_3_pct_fs": diff_rows[negative][1],
        "diff_code_3_1": diff_rows[positive][0],
        "diff_code_1_3": diff_rows[negative][0],
        "diff_ideal_3_1": differential.ideal_code(*positive, converting["rc"]),
        "diff_zero_codes": diff_zero,
        "diff_code_4_4": diff_zero_rows[4e-12],
        "diff_ovr_4pf": max(flag for flag, _ in diff_ovr),
        "diff_last_coarse_4pf": max(last for _, last in diff_ovr),
        "diff_noise_ff": noise.total(pair_terms) * 1e15,
    })
    lines.update({f"diff_noise_{name}_ff": value * 1e15 for name, value in pair_terms.items()})
    lines.update({
        "diff_csum_pf": loaded["csum"] * 1e12,
        "diff_noise_gain": loaded["noise_gain"],
        "diff_loop_lag_ns": loaded["loop_lag"] * 1e9,
        "diff_gbw_mhz": pair_loop["gbw"] / 1e6,
        "diff_averaging_gain": pair_details["averaging_gain"],
        "diff_amp_white_nv": pair_details["amp_white_nv"],
    })
    lines.update(ratio_figures(ratio.cases(RATIO_REFERENCE_PAIR, RATIO_DIFFERENTIAL_PAIR, converting, pair_loop)))
    return lines, converting, pair_loop


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
