"""Figures of whole-converter runs: codes, error, wake-up, power and ratio."""

import os
import sys
from pathlib import Path

import numpy as np

import measure

SIGNALS = ["isupply", "en", "rst", "valid", "ovr", "vtp", "vtn", "vcm", "itap_p", "itap_n"] + [f"code{b}" for b in range(16)]
ERROR_LIMIT_PCT_FS = 0.2


def read_run(path, vdd):
    time, columns = measure.read_table(path, len(SIGNALS))
    wave = dict(zip(SIGNALS, columns.T))
    half = vdd / 2

    enable = measure.first_crossing(time, wave["en"], half)
    after = time > enable
    release = measure.first_crossing(time[after], wave["rst"][after], half, rising=False)
    valids = measure.crossings(time, wave["valid"], half)
    if len(valids) == 0:
        raise ValueError("no conversion ended within the run")
    codes = [measure.code_at(time, columns[:, 10:26], valid + 50e-9, half) for valid in valids]
    flags = [int(np.interp(valid + 50e-9, time, wave["ovr"]) > half) for valid in valids]

    # rc of the drawn paths, over the first conversion
    start, stop = measure.conversion_window(valids[0])
    mean = {name: measure.window_mean(time, wave[name], start, stop) for name in ("vtp", "vtn", "vcm", "itap_p", "itap_n")}
    rc_p = measure.coarse_resistance(mean["vtp"], mean["vcm"], mean["itap_p"])
    rc_n = measure.coarse_resistance(mean["vtn"], mean["vcm"], mean["itap_n"])
    rc = (rc_p + rc_n) / 2
    if not 0.5e6 < rc < 5e6:
        raise ValueError(f"coarse path resistance {rc:.4g} ohm is not plausible")

    return {"time": time, "isupply": wave["isupply"], "enable": enable, "release": release,
            "valids": valids, "codes": codes, "flags": flags, "rc": rc}


def conversion(path, cx, vdd):
    run = read_run(path, vdd)
    code, valid = run["codes"][0], run["valids"][0]
    error = measure.error_pct_fs(code, cx, run["rc"])
    start, end = measure.conversion_window(valid)
    meets = error <= ERROR_LIMIT_PCT_FS
    return {
        "code": code,
        "ovr": run["flags"][0],
        "ideal_code": measure.ideal_code(cx, run["rc"]),
        "rc_mohm": run["rc"] / 1e6,
        "error_pct_fs": error,
        "wakeup_us": measure.wakeup_us(run["enable"], run["release"], meets, run["time"][-1]),
        "power_mw": measure.average_power_mw(run["time"], -run["isupply"], vdd, start, end),
    }


def repeat(path, cx, vdd):
    """The first two conversions after enable, which must agree."""
    run = read_run(path, vdd)
    if len(run["codes"]) < 2:
        raise ValueError(f"{len(run['codes'])} conversion in the run, two are needed")
    first, second = run["codes"][:2]
    return {"code_first": first, "code_second": second, "repeat_codes": abs(second - first),
            "error_second_pct_fs": measure.error_pct_fs(second, cx, run["rc"]), "rc_mohm": run["rc"] / 1e6}


def differential(path, ca, cb, vdd):
    """One conversion of a sensor pair, judged against the ideal code of the difference."""
    figures = conversion(path, ca - cb, vdd)
    figures["code_magnitude"] = abs(figures["code"])
    return figures


def beside(run, path, count, vdd):
    """A table written beside a run of two conversions or more, with valid first, and the valid pulses in it."""
    if len(run["codes"]) < 2:
        raise ValueError(f"{len(run['codes'])} conversion in the run, two are needed")
    time, columns = measure.read_table(path, count)
    if abs(time[-1] - run["time"][-1]) > 1e-9:
        raise ValueError(f"{path} and the conversions do not cover the same run")
    ends = measure.crossings(time, columns[:, 0], vdd / 2)
    if len(ends) != len(run["valids"]):
        raise ValueError(f"{len(ends)} valid pulses in {path} against {len(run['valids'])} in the run")
    return time, columns, ends


def stopped(path, flags_path, cx, vdd):
    """A conversion whose clock stopped, flagged by err, and the clean conversion after it."""
    run = read_run(path, vdd)
    time, columns, ends = beside(run, flags_path, 3, vdd)
    _, err, lost = columns.T
    flags = [int(np.interp(end + 50e-9, time, err) > vdd / 2) for end in ends[:2]]
    return {
        "err_stopped": flags[0],
        "err_next": flags[1],
        "guard_trips": len(measure.crossings(time, lost, vdd / 2)),
        "code_stopped": run["codes"][0],
        "error_stopped_pct_fs": measure.error_pct_fs(run["codes"][0], cx, run["rc"]),
        "code_next": run["codes"][1],
        "ideal_code": measure.ideal_code(cx, run["rc"]),
        "error_next_pct_fs": measure.error_pct_fs(run["codes"][1], cx, run["rc"]),
        "rc_mohm": run["rc"] / 1e6,
    }


def ratio(path, word_path, numerator, reference, vdd):
    """A denominator and then a numerator of a / Cref, and the quotient that the logic presents."""
    run = read_run(path, vdd)
    time, columns, ends = beside(run, word_path, 3 + measure.RATIO_BITS, vdd)
    half = vdd / 2
    sample = [end + 50e-9 for end in ends[:2]]
    dens = [int(np.interp(at, time, columns[:, 1]) > half) for at in sample]
    if dens != [1, 0]:
        raise ValueError(f"den reads {dens}, a denominator and then a numerator were expected")
    errs = [int(np.interp(at, time, columns[:, 2]) > half) for at in sample]
    quotients = [measure.ratio_at(time, columns[:, 3:], at, half) for at in sample]
    denominator, numerator_code = run["codes"][:2]
    expected = numerator / reference
    return {
        "ratio": quotients[1],
        "ratio_error_pct": 100 * abs(quotients[1] - expected) / expected,
        "ratio_denominator": quotients[0],
        "code_denominator": denominator,
        "code_numerator": numerator_code,
        "ratio_of_codes": numerator_code / denominator,
        "divide_lsb": (numerator_code / denominator - quotients[1]) / measure.RATIO_LSB,
        "ovr_denominator": run["flags"][0],
        "ovr_numerator": run["flags"][1],
        "err_denominator": errs[0],
        "err_numerator": errs[1],
        "rc_mohm": run["rc"] / 1e6,
    }


def main():
    mode, capacitances = sys.argv[1], [float(value) * 1e-12 for value in sys.argv[2:]]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    if mode == "convert":
        figures = conversion(folder / "convert.txt", capacitances[0], vdd)
    elif mode == "diff":
        figures = differential(folder / "convert.txt", capacitances[0], capacitances[1], vdd)
    elif mode == "stop":
        figures = stopped(folder / "convert_stop.txt", folder / "convert_stop_flags.txt", capacitances[0], vdd)
    elif mode == "repeat":
        figures = repeat(folder / "convert_twice.txt", capacitances[0], vdd)
    elif mode == "ratio":
        figures = ratio(folder / "convert_ratio.txt", folder / "convert_ratio_word.txt",
                        capacitances[0], capacitances[1], vdd)
    else:
        raise SystemExit(f"unknown mode {mode}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
