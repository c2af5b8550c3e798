#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import results  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_ERROR = "datasheet_model_error.png"
MODEL_NOISE = "datasheet_model_noise.png"
CONVERSION = "datasheet_conversion.png"
CONVERSION_CORNER = "tt"
CONTROLS = ["rst", "exc_hi", "cp", "cn", "fp", "fn", "cmp", "valid"]
DPI = 100


def model_sweeps(build, corners):
    """Every corner's sweep, so that a missing one stops the build before anything is drawn."""
    return {corner: results.read_sweep(results.sweep_path(build, corner)) for corner in corners}


def limit(config, figure):
    """The bound of the binding max row on a figure, which the plot draws."""
    bounds = [spec["max"] for spec in config.specs
              if spec["figure"] == figure and "max" in spec and not spec.get("stretch", False)]
    if not bounds:
        raise ValueError(f"no binding max row on {figure}")
    return min(bounds)


def plot_sweeps(sweeps, column, label, bound, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=DPI)
    for corner, sweep in sweeps.items():
        axes.plot(sweep["cx_pf"], sweep[column], marker="o", markersize=3, linewidth=1.2, label=corner)
    axes.axhline(bound, color="#808080", linestyle="--", linewidth=1, label="limit")
    axes.set_xlabel("sensor capacitance (pF)")
    axes.set_ylabel(label)
    axes.set_xlim(0, 4)
    axes.set_ylim(bottom=min(0, *(sweep[column].min() for sweep in sweeps.values())))
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_conversion(time, wave, start, stop, vdd, path):
    shown = (time >= start - 0.5e-6) & (time <= stop + 0.5e-6)
    t_us = (time[shown] - start) * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.2, 5.0), dpi=DPI, sharex=True,
                                         gridspec_kw={"height_ratios": [1, 1.6]})

    # integrator output
    top.plot(t_us, (wave["out"][shown] - wave["vcm"][shown]) * 1e3, color="#2050a0", linewidth=0.8)
    top.set_ylabel("out - vcm (mV)")
    top.grid(True, linewidth=0.4, alpha=0.6)

    # control lines, one lane each
    for lane, name in enumerate(CONTROLS):
        level = (len(CONTROLS) - 1 - lane) * 1.4
        bottom.plot(t_us, wave[name][shown] / vdd + level, color="#303030", linewidth=0.6)
        bottom.text(-0.8, level + 0.3, name, ha="right", va="center", fontsize=8)
    bottom.set_yticks([])
    bottom.set_ylim(-0.3, len(CONTROLS) * 1.4)
    bottom.set_xlabel("time from the start of the conversion (us)")
    bottom.set_xlim(t_us[0], t_us[-1])
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    build, out = Path(arguments.build), Path(arguments.out)

    config = results.load_config("signoff/tutis.toml", ROOT)
    corners = {corner["name"]: corner for corner in config.corners}
    sweeps = model_sweeps(build, corners)

    spec = build / "signoff" / "tutis" / "spec"
    results.check_extracted(spec, "convert", [CONVERSION_CORNER])
    vdd = corners[CONVERSION_CORNER]["vdd"]
    time, wave, start, stop = results.read_wave(spec / "convert" / CONVERSION_CORNER / "convert_wave.txt", vdd)

    plot_sweeps(sweeps, "error_pct_fs", "code error (% FS)", limit(config, "model.error_pct_fs"), out / MODEL_ERROR)
    plot_sweeps(sweeps, "noise_ff", "noise (fF rms)", limit(config, "model.noise_ff"), out / MODEL_NOISE)
    plot_conversion(time, wave, start, stop, vdd, out / CONVERSION)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        print("the plots read the last `signoff run signoff/tutis.toml`, which make datasheet does not start",
              file=sys.stderr)
        sys.exit(1)
