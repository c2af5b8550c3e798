#!/usr/bin/env python3
"""Agreement bench: one transistor conversion of 2 pF against the model's code at the same corner."""

import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))
import blocks  # noqa: E402
import convert  # noqa: E402
import converter_runs  # noqa: E402
import spice  # noqa: E402
from model import conversion, converter  # noqa: E402


def agreement(transistor_code, model_code, rc):
    """Difference of the two codes in % of the transistors' full scale."""
    return conversion.pct_fs(transistor_code - model_code, rc)


def main():
    place = spice.environment()
    folder = place["folder"]
    vdd = blocks.supply()

    spice.run(converter_runs.conversion_deck(place), folder, limit_s=converter_runs.RUN_LIMIT_S)
    run = convert.conversion(folder / "convert.txt", conversion.CX, vdd)

    block = blocks.run(place, vdd)
    model_code, terms = converter.convert(conversion.CX, block)

    figures = {
        "agreement_pct_fs": agreement(run["code"], model_code, run["rc_mohm"] * 1e6),
        "code_transistors": run["code"],
        "code_model": model_code,
        "ideal_transistors": run["ideal_code"],
        "ideal_model": conversion.ideal_code(conversion.CX, block["rc"]),
        "rc_transistors_mohm": run["rc_mohm"],
        "rc_model_mohm": block["rc"] / 1e6,
        "error_transistors_pct_fs": run["error_pct_fs"],
    }
    figures.update({f"model_{name}_codes": value for name, value in terms.items()})
    spice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
