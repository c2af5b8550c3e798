"""Behavioural model of one half, in fine units and clock cycles.

The output follows the island charge with a first-order lag, the comparator
decides at each falling edge, and the sequencer acts at the next rising edge.
"""

import math

import numpy as np

STEP_CYCLE = 11
COARSE_START = 14
COARSE_LIMIT = 186
DWELL_CYCLES = 64
WINDOW_CYCLES = 12
TAIL_CYCLES = 6
ESTIMATORS = ("mean", "midpoint")
COARSE_UNITS = 16
RESET_END = 10
HALF_CYCLES = 250
KICKS = ("coarse_positive", "coarse_negative", "fine_positive", "fine_negative")


def simulate(charge, lag, noise=None, threshold=0.0, steps=20, estimator="mean", strict=True, kicks=None):
    """Runs one half for each entry of charge and returns its figures.

    The result of a half is the mean of the running count over the last 12
    dwell cycles, or with estimator "midpoint" the midpoint of its extremes
    over the last 6, the estimator that the logic used first.

    charge: sensor charge in fine units, one entry a trial.
    lag: time constant of the output behind the charge, in cycles.
    noise: decision noise in fine units, one row a trial and one column a cycle.
    threshold: comparator threshold in fine units of charge.
    strict: a charge beyond the half's range raises, else it is flagged in overrange.
    kicks: charge in fine units that a connection adds to the charge still to
        remove, by "coarse_positive", "coarse_negative", "fine_positive" and
        "fine_negative" for the path's direction, landing as the path connects.
    """
    if estimator not in ESTIMATORS:
        raise ValueError(f"unknown estimator {estimator}")
    charge = np.atleast_1d(np.asarray(charge, dtype=float))
    if charge.ndim != 1 or len(charge) == 0 or not np.all(np.isfinite(charge)):
        raise ValueError("charge must be a finite vector")
    if not lag > 0:
        raise ValueError("lag must be positive")
    if steps % 2:
        raise ValueError("steps must be even, so that a decision falls on a step")
    trials = len(charge)
    if noise is None:
        noise = np.zeros((trials, HALF_CYCLES))
    noise = np.asarray(noise, dtype=float)
    if noise.shape != (trials, HALF_CYCLES):
        raise ValueError(f"noise must be {trials} by {HALF_CYCLES}")

    kicks = dict.fromkeys(KICKS, 0.0) if kicks is None else kicks
    if set(kicks) != set(KICKS):
        raise ValueError(f"kicks must name {', '.join(KICKS)}")
    remaining = charge.copy()
    output = np.zeros(trials)
    decay = math.exp(-1 / (steps * lag))

    current = np.zeros(trials)
    count = np.zeros(trials)
    coarse = np.zeros(trials, dtype=bool)
    coarse_dir = np.ones(trials)
    coarse_cycles = np.zeros(trials, dtype=int)
    flipped = np.zeros(trials, dtype=bool)
    dwell = np.zeros(trials, dtype=bool)
    dwell_index = np.full(trials, -1)
    dwell_start = np.full(trials, -1)
    overshoot = np.zeros(trials)
    previous_fine = np.zeros(trials)
    connections = np.zeros(trials, dtype=int)
    window = np.zeros((trials, WINDOW_CYCLES))
    decision = np.ones(trials)
    overrange = np.zeros(trials, dtype=bool)

    for cycle in range(STEP_CYCLE, HALF_CYCLES):
        # rising edge: the sequencer acts on the last decision
        if cycle == COARSE_START:
            coarse[:] = True
            coarse_dir = decision.copy()
            remaining += np.where(coarse_dir > 0, kicks["coarse_positive"], kicks["coarse_negative"])
        elif cycle > COARSE_START:
            ending = coarse & (flipped | (cycle == COARSE_LIMIT))
            overrange |= ending & ~flipped
            continuing = coarse & ~ending
            flipped = continuing & (decision != coarse_dir)
            coarse = continuing
            dwell_index = np.where(ending, 0, np.where(dwell, dwell_index + 1, dwell_index))
            dwell_start = np.where(ending, cycle, dwell_start)
            overshoot = np.where(ending, -remaining * coarse_dir, overshoot)
            dwell = ending | (dwell & (dwell_index < DWELL_CYCLES))
        fine = np.where(dwell, decision, 0.0)
        connecting = dwell & (fine != 0) & (fine != previous_fine)
        remaining += np.where(connecting, np.where(fine > 0, kicks["fine_positive"], kicks["fine_negative"]), 0.0)
        connections += connecting.astype(int)
        previous_fine = fine
        current = np.where(coarse, COARSE_UNITS * coarse_dir, fine)
        coarse_cycles += coarse.astype(int)

        # the cycle, with a decision at its falling edge
        for step in range(steps):
            remaining -= current / steps
            output = remaining + (output - remaining) * decay
            if step == steps // 2 - 1:
                decision = np.where(output + noise[:, cycle] > threshold, 1.0, -1.0)

        count += current
        in_window = dwell & (dwell_index >= DWELL_CYCLES - WINDOW_CYCLES)
        slot = np.clip(dwell_index - (DWELL_CYCLES - WINDOW_CYCLES), 0, WINDOW_CYCLES - 1)
        window[in_window, slot[in_window]] = count[in_window]

    overrange |= (dwell_start < 0) | (dwell_start + DWELL_CYCLES > HALF_CYCLES)
    if strict and np.any(overrange):
        raise ValueError("a charge is beyond the half's range")
    if estimator == "mean":
        result = window.mean(axis=1)
    else:
        tail = window[:, -TAIL_CYCLES:]
        result = (tail.max(axis=1) + tail.min(axis=1)) / 2
    return {
        "result": result,
        "error": result - charge,
        "coarse_cycles": coarse_cycles,
        "dwell_start": dwell_start,
        "overshoot": overshoot,
        "connections": connections,
        "direction": coarse_dir,
        "overrange": overrange,
    }


def sweep(center, lag, points=64, threshold=0.0, estimator="mean"):
    """One half at charges spread evenly over one coarse unit from center."""
    charge = center + np.arange(points) * COARSE_UNITS / points
    return charge, simulate(charge, lag, threshold=threshold, estimator=estimator)


def quantisation(center, lag, points=64, estimator="mean"):
    """Code error of a conversion whose halves see the same charge, rms and worst.

    Both halves end at the same phase of the dwell, so their errors add rather
    than average. The code keeps one bit below the fine unit.
    """
    charge, half = sweep(center, lag, points, estimator=estimator)
    code = np.round(2 * half["result"]) / 2
    error = code - charge
    return float(np.sqrt(np.mean(error ** 2))), float(np.max(np.abs(error)))


def averaging_gain(center, lag, sigma, points=16, repeats=32, seed=1, estimator="mean"):
    """Decision noise over the noise it leaves in the result of a half.

    Each decision gets its own normal sample of sigma fine units. The gain is
    found at the noise level given, because the bang-bang loop is not linear.
    """
    if not sigma > 0:
        raise ValueError("sigma must be positive")
    base = center + np.arange(points) * COARSE_UNITS / points
    charge = np.repeat(base, repeats)
    quiet = simulate(charge, lag, estimator=estimator)
    rng = np.random.default_rng(seed)
    noisy = simulate(charge, lag, noise=rng.normal(0.0, sigma, (len(charge), HALF_CYCLES)), estimator=estimator)
    spread = float(np.std(noisy["result"] - quiet["result"]))
    if spread == 0:
        raise ValueError("the decision noise never moved a result")
    return sigma / spread


def sample_times(start, estimator="mean"):
    """Decision times that the result of a half reads, in cycles after reset release.

    The count of a cycle follows the decision taken half a cycle before it starts.
    """
    length = WINDOW_CYCLES if estimator == "mean" else TAIL_CYCLES
    cycles = np.arange(start + DWELL_CYCLES - length, start + DWELL_CYCLES) - 0.5
    return cycles - RESET_END
