"""Block simulations behind the model's code: offsets, paths, loop, switches and the swing."""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import spice

BENCHES = Path(__file__).resolve().parent
LOOP_PHASE_FREQUENCY = 200e3
PREAMP_PHASE_FREQUENCY = 1e6
CMP_RANGE_MV = 7.9
DC_FIGURES = ["vos_mv", "loop_gain", "loop_phase", "cf_f", "rcp_ohm", "rcn_ohm", "rfp_ohm", "rfn_ohm"]
CMP_FIGURES = ["preamp_phase_rad", "preamp_real", "vcmp_mv", "vcmp_bracket_mv"]
SWITCH_FIGURES = ["injection_cp_c", "injection_cn_c", "injection_fp_c", "injection_fn_c", "quiet_c"]
PAIR_FIGURES = ["pair_noise_gain", "pair_loop_phase"]
# the output's excursion at 4 pF with Cf down to 9 pF; the servoed output sits Vos above its set level
SWING = (0.2, 1.0)


def phase_lag(phase, low_frequency_real):
    """Lag of a response behind its own sign at low frequency, in radians."""
    if low_frequency_real == 0:
        raise ValueError("the response has no sign at low frequency")
    reference = 0.0 if low_frequency_real > 0 else math.pi
    return (reference - phase + math.pi) % (2 * math.pi) - math.pi


def loop_figures(gain, phase):
    """Lag and gain-bandwidth of the integrating loop from its gain at 5 kHz and its phase at 200 kHz."""
    if not 1 < gain < 20:
        raise ValueError(f"noise gain {gain:.4g} is not plausible")
    loop_lag = math.tan(phase_lag(phase, gain)) / (2 * math.pi * LOOP_PHASE_FREQUENCY)
    if not 0 < loop_lag < 1e-6:
        raise ValueError(f"a loop lag of {loop_lag:.3g} s is not a first-order lag")
    return {"loop_lag": loop_lag, "gbw": gain / (2 * math.pi * loop_lag)}


def pair_figures(place):
    """The loop's noise gain and phase with the pair deck's sensors, as the deck prints them."""
    deck = spice.write_deck(BENCHES / "model_pair_ac.sp", place["header"], place["netlist"],
                            place["folder"] / "model_pair_ac.sp")
    return spice.figures(spice.run(deck, place["folder"]), PAIR_FIGURES)


def pair_loop(pair):
    """Lag and gain-bandwidth of the loop with the pair's sensors."""
    return loop_figures(pair["pair_noise_gain"], pair["pair_loop_phase"])


def block_figures(dc, cmp):
    """Offsets, paths and loop in SI units, checked for plausibility."""
    for name in ["rcp_ohm", "rcn_ohm", "rfp_ohm", "rfn_ohm"]:
        if not 1e5 < dc[name] < 1e9:
            raise ValueError(f"{name} {dc[name]:.4g} is not plausible")
    if not 1e-12 < dc["cf_f"] < 100e-12:
        raise ValueError(f"Cf {dc['cf_f']:.4g} F is not plausible")
    if not 1 < dc["loop_gain"] < 20:
        raise ValueError(f"noise gain {dc['loop_gain']:.4g} is not plausible")
    if not 1e-15 < dc["exchange_f"] < 3e-12:
        raise ValueError(f"exchange {dc['exchange_f']:.4g} F is not plausible")
    if abs(dc["vos_mv"]) > 50:
        raise ValueError(f"amplifier offset {dc['vos_mv']:.4g} mV: the integrator did not settle in reset")
    if abs(cmp["vcmp_mv"]) > CMP_RANGE_MV:
        raise ValueError(f"comparator offset {cmp['vcmp_mv']:.4g} mV is at the end of the bisection's range")
    if not 0 < cmp["vcmp_bracket_mv"] < 0.01:
        raise ValueError(f"bisection bracket {cmp['vcmp_bracket_mv']:.4g} mV")

    loop = loop_figures(dc["loop_gain"], dc["loop_phase"])
    preamp_lag = math.tan(phase_lag(cmp["preamp_phase_rad"], cmp["preamp_real"])) \
        / (2 * math.pi * PREAMP_PHASE_FREQUENCY)
    if not 0 < preamp_lag < 1e-6:
        raise ValueError(f"a preamplifier lag of {preamp_lag:.3g} s is not a first-order lag")
    return {
        "vos": dc["vos_mv"] * 1e-3,
        "vcmp": cmp["vcmp_mv"] * 1e-3,
        "cf": dc["cf_f"],
        "rcp": dc["rcp_ohm"], "rcn": dc["rcn_ohm"], "rfp": dc["rfp_ohm"], "rfn": dc["rfn_ohm"],
        "rc": (dc["rcp_ohm"] + dc["rcn_ohm"]) / 2,
        "rf": (dc["rfp_ohm"] + dc["rfn_ohm"]) / 2,
        "exchange": dc["exchange_f"],
        "loop_lag": loop["loop_lag"],
        "preamp_lag": preamp_lag,
        "gbw": loop["gbw"],
    }


def swing_figures(transfer, leakage, switches):
    """Summing node and leakage against the output, and each path's charge a connection.

    transfer: rows of output and summing node voltage; leakage: rows of output
    voltage and current into the summing node.
    """
    tables = {}
    for name, table, bound in [("transfer", transfer, 0.05), ("leakage", leakage, 1e-6)]:
        table = np.asarray(table, dtype=float)
        if table.ndim != 2 or table.shape[1] != 2 or len(table) < 8:
            raise ValueError(f"the {name} table is not two columns of eight rows or more")
        voltage = table[:, 0]
        if np.any(np.diff(voltage) <= 0) or voltage[0] > SWING[0] or voltage[-1] < SWING[1]:
            raise ValueError(f"the {name} table does not rise across {SWING[0]} to {SWING[1]} V")
        values = table[:, 1] - (0.6 if name == "transfer" else 0.0)
        if np.any(np.abs(values) > bound):
            raise ValueError(f"the {name} table holds values that are not plausible")
        tables[name] = (voltage, table[:, 1])
    injection = {}
    for path in ["cp", "cn", "fp", "fn"]:
        charge = switches[f"injection_{path}_c"]
        if abs(charge) > 20e-15:
            raise ValueError(f"{path} moves {charge:.3g} C a connection, which is not plausible")
        injection[path] = charge - switches["quiet_c"]
    if abs(switches["quiet_c"]) > 1e-15:
        raise ValueError(f"{switches['quiet_c']:.3g} C in the quiet window: the switches had not settled")
    tables["injection"] = injection
    return tables


def worst_injection(injection):
    """The largest net charge of one connection of a fine path and of a coarse path, either sign."""
    fine = max(abs(injection["fp"]), abs(injection["fn"]))
    coarse = max(abs(injection["cp"]), abs(injection["cn"]))
    return fine, coarse


def run(place, vdd):
    """Runs the five block decks at one corner side by side and returns the figures that the code needs."""
    folder = place["folder"]
    decks = [("model_dc.sp", {"SUPPLY": f"{vdd:g}"}), ("model_cmp.sp", None), ("model_swing.sp", None),
             ("model_switch.sp", {"SUPPLY": f"{vdd:g}"}), ("model_exchange.sp", {"SUPPLY": f"{vdd:g}"})]
    written = [spice.write_deck(BENCHES / name, place["header"], place["netlist"], folder / name, replace)
               for name, replace in decks]
    with ThreadPoolExecutor(max_workers=len(written)) as pool:
        dc_out, cmp_out, _, switch_out, exchange_out = pool.map(lambda deck: spice.run(deck, folder), written)
    dc = spice.figures(dc_out, DC_FIGURES)
    cmp = spice.figures(cmp_out, CMP_FIGURES)
    switches = spice.figures(switch_out, SWITCH_FIGURES)
    switches.update(spice.figures(exchange_out, ["exchange_f"]))

    block = block_figures(dict(dc, exchange_f=switches["exchange_f"]), cmp)
    transfer = spice.read_columns(folder / "model_transfer.txt", 2)[:, 1:3]
    leakage = spice.read_columns(folder / "model_leakage.txt", 1)
    block.update(swing_figures(transfer, leakage, switches))
    return block


def supply():
    """The corner's supply voltage, as signoff sets it."""
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise RuntimeError("SIGNOFF_VDD is not set")
    return float(value)
