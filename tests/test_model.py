import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import conversion, dwell, noise  # noqa: E402

RC = 1.6e6
CF = 9.9e-12
UNIT = 0.45 * 100e-9 / (16 * RC)


# conversion

def test_ideal_code_at_two_picofarads():
    assert conversion.ideal_code(2e-12, RC) == pytest.approx(1024.0)
    assert conversion.full_scale_codes(RC) == pytest.approx(2048.0)


def test_code_charge_and_capacitance():
    assert conversion.code_charge(RC) == pytest.approx(1.7578e-15, rel=1e-4)
    assert conversion.code_capacitance(RC) == pytest.approx(1.953e-15, rel=1e-3)


def test_output_code_keeps_one_fractional_bit():
    assert conversion.output_code(512.2, 512.1) == 512.0
    assert conversion.output_code(512.3, 512.3) == 512.5
    assert conversion.output_code(-1.0, 0.2) == -0.5


def test_tap_offset_is_second_order_and_positive():
    # a = 0.01, so the count reads high by 1e-4 / (1 - 1e-4) of the ideal code
    assert conversion.tap_offset_error(2e-12, RC, 4.5e-3) == pytest.approx(1024 * 1e-4 / (1 - 1e-4))
    assert conversion.tap_offset_error(2e-12, RC, -4.5e-3) == pytest.approx(1024 * 1e-4 / (1 - 1e-4))
    assert conversion.tap_offset_error(2e-12, RC, 0.0) == 0.0


def test_comparator_offset_alone_cancels():
    assert conversion.comparator_offset_error(0.0, 3e-3, CF, RC) == 0.0


def test_comparator_offset_remainder_size_and_sign():
    # a = 1e-3 / 0.45, threshold charge 9.9 pF x -2 mV
    expected = (1e-3 / 0.45) * CF * (1e-3 - 3e-3) / UNIT
    value = conversion.comparator_offset_error(1e-3, 3e-3, CF, RC)
    assert value == pytest.approx(expected)
    assert value < 0
    # both offsets reversed leave the same remainder, a threshold on the other side reverses it
    assert conversion.comparator_offset_error(-1e-3, -3e-3, CF, RC) == pytest.approx(expected)
    assert conversion.comparator_offset_error(1e-3, -1e-3, CF, RC) > 0


def test_exchange_of_eight_connections_at_three_millivolts():
    # 8 x 67 fF x 3 mV is 1.608 fC, half of it in the code, taken from the first half
    value = conversion.path_exchange_error(3e-3, 0.0, 67e-15, 8, RC)
    assert value == pytest.approx(-0.804e-15 / UNIT)
    assert conversion.path_exchange_error(3e-3, 0.0, 67e-15, -8, RC) == pytest.approx(-value)
    assert conversion.path_exchange_error(3e-3, 3e-3, 67e-15, 8, RC) == 0.0
    assert conversion.path_exchange_error(3e-3, 0.0, 67e-15, 0, RC) == 0.0


def test_ratio_error_of_one_percent_over_forty_units():
    assert conversion.ratio_error(RC, 16 * RC / 1.01, 40) == pytest.approx(0.4)
    # a fine path that is too long gives fine units that are too small, and the count reads low
    assert conversion.ratio_error(RC, 16 * RC * 1.01, 40) == pytest.approx(40 * (1 / 1.01 - 1))
    assert conversion.ratio_error(RC, 16 * RC, 48) == 0.0


def test_bandwidth_error_at_twelve_megahertz():
    value = conversion.bandwidth_error(2e-12, RC, CF, 12e6)
    assert value / 1024 == pytest.approx(8.37e-4, rel=1e-3)
    assert conversion.bandwidth_error(2e-12, RC, CF, 24e6) == pytest.approx(value / 2)


def test_pct_fs_and_worst_sum():
    assert conversion.pct_fs(2.048, RC) == pytest.approx(0.1)
    assert conversion.pct_fs(-2.048, RC) == pytest.approx(0.1)
    assert conversion.worst_sum({"a": 0.5, "b": -0.25, "c": 0.0}) == pytest.approx(0.75)


# noise

FREQ = np.linspace(1e3, 1e7, 10001)


def test_integral_of_a_flat_density():
    density = np.full_like(FREQ, 30e-9)
    assert noise.integrate(FREQ, density ** 2) == pytest.approx((30e-9) ** 2 * (1e7 - 1e3))


def test_integral_needs_increasing_frequencies():
    with pytest.raises(ValueError):
        noise.integrate(FREQ[::-1], np.ones_like(FREQ))
    with pytest.raises(ValueError):
        noise.integrate(FREQ, np.ones(10))
    with pytest.raises(ValueError):
        noise.integrate(FREQ, np.full_like(FREQ, np.nan))


def test_white_floor_and_share_of_a_flicker_spectrum():
    freq = np.logspace(3, 8, 101)
    density = 28e-9 * np.sqrt(1 + 100e3 / freq)
    floor = noise.white_floor(freq, density)
    assert floor == pytest.approx(28e-9, rel=0.1)
    share = noise.white_share(freq, density, 28e-9)
    assert share[0] == pytest.approx(1 / (1 + 100), rel=1e-6)
    assert np.all(share[freq >= noise.WHITE_BAND[0]] == 1)
    power = noise.flicker_power(freq, density, 28e-9)
    below = freq < noise.WHITE_BAND[0]
    assert power[below] == pytest.approx((28e-9) ** 2 * 100e3 / freq[below], rel=1e-6)


def test_white_floor_needs_points_in_its_band():
    freq = np.logspace(3, 5, 20)
    with pytest.raises(ValueError):
        noise.white_floor(freq, np.ones_like(freq))


def test_reset_term_of_a_flat_island():
    island = np.full_like(FREQ, 10e-9)
    expected = CF * 10e-9 * math.sqrt(1e7 - 1e3)
    assert noise.reset_term(FREQ, island, CF, np.ones_like(FREQ)) == pytest.approx(expected)
    assert noise.reset_term(FREQ, island, CF, np.full_like(FREQ, 0.25)) == pytest.approx(expected / 2)


def test_decision_sigma_of_a_flat_output_through_a_flat_preamplifier():
    output = np.full_like(FREQ, 90e-9)
    preamp = np.full(FREQ.shape, -75.0 + 0j)
    expected = 90e-9 * math.sqrt(1e7 - 1e3)
    assert noise.decision_sigma(FREQ, output, preamp, np.ones_like(FREQ)) == pytest.approx(expected)
    # a preamplifier that drops by half above 5 MHz passes a quarter of that power
    preamp[FREQ > 5e6] *= 0.5
    lower = noise.decision_sigma(FREQ, output, preamp, np.ones_like(FREQ))
    assert lower ** 2 == pytest.approx(expected ** 2 * (0.5 + 0.5 / 4), rel=1e-3)


def test_comparator_sigma_is_referred_to_the_input():
    latch = np.full_like(FREQ, 1.5e-6)
    expected = 1.5e-6 * math.sqrt(1e7 - 1e3) / 75
    assert noise.comparator_sigma(FREQ, latch, 75.0, np.ones_like(FREQ)) == pytest.approx(expected)
    with pytest.raises(ValueError):
        noise.comparator_sigma(FREQ, latch, 0.0, np.ones_like(FREQ))


def test_resistor_term_by_hand():
    # 2 k T t / R at 300.15 K, 6.7 us on 1.6 Mohm
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 * 6.7e-6 / 1.6e6)
    assert noise.resistor_term(27.0, 6.7e-6, 1.6e6) == pytest.approx(expected)
    assert noise.resistor_term(27.0, 4 * 6.7e-6, 1.6e6) == pytest.approx(2 * expected)
    with pytest.raises(ValueError):
        noise.resistor_term(27.0, 1e-6, 0.0)


def test_white_terms_average_over_two_halves():
    assert noise.per_conversion(2.0) == pytest.approx(math.sqrt(2))
    assert noise.total({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)


def test_sample_weight_cancels_offset_and_reads_slow_flicker_fully():
    times = np.arange(120, 132) - 0.5
    freq = np.array([1.0, 20e3])
    weight = noise.sample_weight(freq, times, 0.0, 250, 22e-12, CF, 100e-9)
    assert weight[0] < 1e-6 * CF ** 2
    # at 20 kHz the halves are 12.5 us apart, half a period, so they add
    omega = 2 * math.pi * 20e3 * 100e-9
    window = np.mean(np.exp(-1j * omega * times))
    expected = abs(22e-12 * (1 - window) - CF * window) ** 2
    assert weight[1] == pytest.approx(expected, rel=1e-9)


def test_threshold_weight_of_the_comparator():
    times = np.arange(120, 132) - 0.5
    freq = np.array([1.0, 20e3, 40e3])
    weight = noise.threshold_weight(freq, times, 250, CF, 100e-9)
    assert weight[0] < 1e-6 * CF ** 2
    assert weight[2] < 1e-20 * CF ** 2
    assert weight[1] > 0.5 * CF ** 2


def test_flicker_term_of_a_flat_excess_with_a_flat_weight():
    power = np.full_like(FREQ, (20e-9) ** 2)
    weight = np.full_like(FREQ, (10e-12) ** 2)
    expected = 10e-12 * 20e-9 * math.sqrt(1e7 - 1e3)
    assert noise.flicker_term(FREQ, power, weight) == pytest.approx(expected)


# behavioural dwell

def test_residue_of_the_dwell_and_its_timing():
    charge, half = dwell.sweep(1024.0, 0.5)
    assert np.all(half["overshoot"] >= 31) and np.all(half["overshoot"] <= 48)
    assert np.all(half["coarse_cycles"] >= 66) and np.all(half["coarse_cycles"] <= 68)
    assert np.all(half["dwell_start"] + dwell.DWELL_CYCLES <= dwell.HALF_CYCLES)
    assert np.max(np.abs(half["error"])) <= 0.5


def test_coarse_runs_two_cycles_past_an_exact_balance():
    # 64 coarse units balance exactly at the end of cycle 77, the next decision is the
    # first on the other side, and coarse stops one edge after the edge that registers it
    half = dwell.simulate([1024.0], 0.05)
    assert half["coarse_cycles"][0] == 66
    assert half["overshoot"][0] == pytest.approx(32.0, abs=1e-6)
    assert half["dwell_start"][0] == 14 + 66
    assert abs(half["error"][0]) <= 0.5


def test_quantisation_is_within_a_code():
    rms, worst = dwell.quantisation(1024.0, 0.5)
    assert 0 < rms <= worst <= 0.5


def test_averaging_gain_of_the_mean_and_the_midpoint():
    mean = dwell.averaging_gain(1024.0, 0.5, 1.4)
    midpoint = dwell.averaging_gain(1024.0, 0.5, 1.4, estimator="midpoint")
    assert 1.8 < mean < 3.2
    assert midpoint < mean
    with pytest.raises(ValueError):
        dwell.averaging_gain(1024.0, 0.5, 0.0)


def test_threshold_moves_the_balance():
    # a threshold of 5 fine units leaves 5 units on the island
    plain = dwell.simulate([1024.0], 0.5)
    shifted = dwell.simulate([1024.0], 0.5, threshold=5.0)
    assert shifted["result"][0] - plain["result"][0] == pytest.approx(-5.0, abs=1.0)


def test_simulate_rejects_bad_inputs():
    with pytest.raises(ValueError):
        dwell.simulate([1024.0], 0.0)
    with pytest.raises(ValueError):
        dwell.simulate([np.nan], 0.5)
    with pytest.raises(ValueError):
        dwell.simulate([1024.0], 0.5, noise=np.zeros((2, dwell.HALF_CYCLES)))
    with pytest.raises(ValueError):
        dwell.simulate([1024.0], 0.5, estimator="median")
    with pytest.raises(ValueError):
        dwell.simulate([3000.0], 0.5)


def test_sample_times_of_the_window():
    times = dwell.sample_times(81)
    assert len(times) == 12
    assert times[0] == pytest.approx(81 + 52 - 0.5 - 10)
    assert len(dwell.sample_times(81, "midpoint")) == 6


def test_half_weight_keeps_the_offset_through_cf():
    times = np.arange(120, 132) - 0.5
    freq = np.array([1.0, 20e3])
    weight = noise.half_weight(freq, times, 0.0, 22e-12, CF, 100e-9)
    assert weight[0] == pytest.approx(CF ** 2, rel=1e-6)
    both = noise.sample_weight(freq, times, 0.0, 250, 22e-12, CF, 100e-9)
    assert both[1] == pytest.approx(weight[1] * np.sin(math.pi * 20e3 * 25e-6) ** 2)


def test_coarse_kick_is_a_charge_added_before_coarse():
    kicks = dict.fromkeys(dwell.KICKS, 0.0)
    kicks["coarse_positive"] = 7.3
    kicked = dwell.simulate([500.0], 0.5, kicks=kicks)
    shifted = dwell.simulate([507.3], 0.5)
    assert kicked["result"][0] == pytest.approx(shifted["result"][0])
    assert kicked["coarse_cycles"][0] == shifted["coarse_cycles"][0]


def test_kicks_must_name_every_path():
    with pytest.raises(ValueError):
        dwell.simulate([500.0], 0.5, kicks={"coarse_positive": 1.0})
