import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402

DC = {"vos_mv": 0.5, "loop_gain": 3.24, "loop_phase": -math.atan(2 * math.pi * 200e3 * 37e-9),
      "cf_f": 9.9e-12, "rcp_ohm": 1.6e6, "rcn_ohm": 1.602e6, "rfp_ohm": 25.5e6, "rfn_ohm": 25.52e6,
      "exchange_f": 74e-15}
CMP = {"preamp_phase_rad": math.pi - math.atan(2 * math.pi * 1e6 * 15e-9), "preamp_real": -75.0,
       "vcmp_mv": 2.0, "vcmp_bracket_mv": 0.0002}


def test_block_figures_of_a_sample():
    block = blocks.block_figures(DC, CMP)
    assert block["vos"] == pytest.approx(0.5e-3)
    assert block["vcmp"] == pytest.approx(2e-3)
    assert block["rc"] == pytest.approx(1.601e6)
    assert block["rf"] == pytest.approx(25.51e6)
    assert block["loop_lag"] == pytest.approx(37e-9, rel=1e-9)
    assert block["preamp_lag"] == pytest.approx(15e-9, rel=1e-9)
    assert block["gbw"] == pytest.approx(3.24 / (2 * math.pi * 37e-9))


def test_phase_lag_of_inverting_and_plain_responses():
    assert blocks.phase_lag(-0.1, 3.0) == pytest.approx(0.1)
    assert blocks.phase_lag(math.pi - 0.1, -3.0) == pytest.approx(0.1)
    assert blocks.phase_lag(-math.pi + 0.1, -3.0) == pytest.approx(-0.1)
    with pytest.raises(ValueError):
        blocks.phase_lag(0.1, 0.0)


@pytest.mark.parametrize("change", [
    {"vcmp_mv": 7.95},
    {"vcmp_mv": -8.0},
    {"vcmp_bracket_mv": 0.5},
])
def test_comparator_bisection_at_its_ends_fails(change):
    with pytest.raises(ValueError):
        blocks.block_figures(DC, dict(CMP, **change))


@pytest.mark.parametrize("change", [
    {"rcp_ohm": 0.0},
    {"exchange_f": 5e-12},
    {"vos_mv": 300.0},
    {"cf_f": 0.0},
    {"loop_phase": 0.2},
])
def test_implausible_block_figures_fail(change):
    with pytest.raises(ValueError):
        blocks.block_figures(dict(DC, **change), CMP)


VOLTAGE = np.linspace(0.15, 1.05, 91)
TRANSFER = np.column_stack([VOLTAGE, 0.6 - 1e-5 * (VOLTAGE - 0.6)])
LEAKAGE = np.column_stack([VOLTAGE, 2e-12 + 1e-11 * (VOLTAGE - 0.6)])
SWITCHES = {"injection_cp_c": -0.9e-15, "injection_cn_c": 0.8e-15, "injection_fp_c": 0.85e-15,
            "injection_fn_c": 0.8e-15, "quiet_c": 0.05e-15}


def test_swing_figures_keep_the_tables_and_take_the_quiet_charge_off():
    figures = blocks.swing_figures(TRANSFER, LEAKAGE, SWITCHES)
    voltage, level = figures["transfer"]
    assert np.array_equal(voltage, VOLTAGE)
    assert level[0] == pytest.approx(0.6 + 4.5e-6)
    assert figures["leakage"][1][-1] == pytest.approx(6.5e-12)
    assert figures["injection"]["cp"] == pytest.approx(-0.95e-15)
    assert figures["injection"]["fn"] == pytest.approx(0.75e-15)


@pytest.mark.parametrize("transfer, leakage, switches", [
    (TRANSFER[:5], LEAKAGE, SWITCHES),
    (TRANSFER[::-1], LEAKAGE, SWITCHES),
    (TRANSFER[10:], LEAKAGE, SWITCHES),
    (TRANSFER[:-10], LEAKAGE, SWITCHES),
    (TRANSFER, LEAKAGE[:, :1], SWITCHES),
    (np.column_stack([VOLTAGE, np.full(91, 1.8)]), LEAKAGE, SWITCHES),
    (TRANSFER, np.column_stack([VOLTAGE, np.full(91, 1e-3)]), SWITCHES),
    (TRANSFER, LEAKAGE, dict(SWITCHES, injection_cn_c=50e-15)),
    (TRANSFER, LEAKAGE, dict(SWITCHES, quiet_c=5e-15)),
])
def test_garbled_swing_figures_fail(transfer, leakage, switches):
    with pytest.raises(ValueError):
        blocks.swing_figures(transfer, leakage, switches)


def test_transfer_of_an_amplifier_with_offset_passes():
    shifted = np.column_stack([VOLTAGE + 2e-3, TRANSFER[:, 1] + 2e-3])
    voltage, level = blocks.swing_figures(shifted, LEAKAGE, SWITCHES)["transfer"]
    assert voltage[0] == pytest.approx(0.152)


def test_missing_switch_figure_fails():
    switches = dict(SWITCHES)
    del switches["injection_fp_c"]
    with pytest.raises(KeyError):
        blocks.swing_figures(TRANSFER, LEAKAGE, switches)


@pytest.mark.parametrize("injection, fine, coarse", [
    ({"cp": -0.92e-15, "cn": 0.79e-15, "fp": 0.05e-15, "fn": -0.08e-15}, 0.08e-15, 0.92e-15),
    ({"cp": 0.79e-15, "cn": -0.92e-15, "fp": -0.08e-15, "fn": 0.05e-15}, 0.08e-15, 0.92e-15),
    ({"cp": 0.1e-15, "cn": 0.2e-15, "fp": 0.4e-15, "fn": 0.3e-15}, 0.4e-15, 0.2e-15),
])
def test_worst_injection_takes_the_largest_of_either_sign(injection, fine, coarse):
    assert blocks.worst_injection(injection) == pytest.approx((fine, coarse))


def test_worst_injection_without_a_path_fails():
    with pytest.raises(KeyError):
        blocks.worst_injection({"cp": 0.1e-15, "cn": 0.2e-15, "fp": 0.4e-15})
