"""Code and conversion error of TUTIS, term by term.

Charges are in coulombs, capacitances in farads and codes in output codes. One
code is one fine unit of a half, because the code is the mean of the two halves'
counts.
"""

import math

import numpy as np

VEXC = 0.9
VTAP = 0.45
TCLK = 100e-9
COARSE_UNITS = 16
FULL_SCALE = 4e-12
CX = 2e-12
RESIDUE_RANGE = (32, 48)


def ideal_code(cx, rc, vexc=VEXC, vtap=VTAP, tclk=TCLK):
    """16 Cx Vexc Rc / (Vtap Tclk), the specification's ideal code."""
    return COARSE_UNITS * cx * vexc * rc / (vtap * tclk)


def output_code(first_half, second_half):
    """The code as the logic gives it, the mean of the halves with one fractional bit."""
    return round(first_half + second_half) / 2


def code_charge(rc, vtap=VTAP, tclk=TCLK):
    """Charge of one code, a sixteenth of the coarse cycle."""
    return vtap * tclk / (COARSE_UNITS * rc)


def code_capacitance(rc, vexc=VEXC):
    """Sensor capacitance of one code."""
    return code_charge(rc) / vexc


def full_scale_codes(rc):
    return ideal_code(FULL_SCALE, rc)


def pct_fs(error_codes, rc):
    return 100 * abs(error_codes) / full_scale_codes(rc)


def tap_offset_error(cx, rc, vos, vtap=VTAP):
    """Amplifier offset through the taps.

    With the summing node at vcm + Vos the first half's path from vtn carries
    (Vtap + Vos)/R and the second half's from vtp (Vtap - Vos)/R. The mean of
    Qx/q over the two halves cancels the first order and leaves a^2/(1 - a^2).
    """
    a = vos / vtap
    return ideal_code(cx, rc) * a * a / (1 - a * a)


def comparator_offset_error(vos, vcmp, cf, rc, vtap=VTAP):
    """What the comparator offset leaves after the halves are combined.

    The threshold needs Cf (Vos - Vcmp) less charge in the first half and as
    much more in the second, which cancels except where the halves remove it
    with unequal unit charges, that is through the taps' offset a = Vos/Vtap.
    """
    a = vos / vtap
    return a * cf * (vos - vcmp) / code_charge(rc)


def path_exchange_error(vos, vdump, exchange, connections_difference, rc):
    """Charge that the fine paths' capacitance takes from the summing node.

    Each connection of a fine path moves its end from vdump to the summing node
    and takes exchange x (Vsum - Vdump) from it. Equal numbers of connections
    cancel between the halves, so the difference (first half less second) is
    what counts, halved because the code is the mean of the halves.
    """
    charge = connections_difference * exchange * (vos - vdump)
    return -charge / (2 * code_charge(rc))


def ratio_error(rc, rf, residue):
    """The fine residue of each half weighed with the wrong unit.

    A fine unit is Vtap Tclk / Rf where the code assumes a sixteenth of the
    coarse unit, so a residue of r fine units reads r (16 Rc / Rf - 1) codes high.
    """
    return residue * (COARSE_UNITS * rc / rf - 1)


def bandwidth_error(cx, rc, cf, gbw):
    """Coarse charge lost to the summing node's lag behind the ramp.

    While a current I flows the amplifier needs I / (2 pi GBW Cf) at its input,
    which shortens each coarse cycle by 1 / (2 pi GBW Rc Cf), so the count
    reads high by that share in both halves.
    """
    return ideal_code(cx, rc) / (2 * math.pi * gbw * rc * cf)


def worst_sum(terms):
    """Error terms whose relative signs are not known, stacked in the same direction."""
    return sum(abs(value) for value in terms.values())


def step_swing(cx, cf, vexc=VEXC):
    """Output step of the integrator when the excitation moves."""
    return cx * vexc / cf


def excursion_mean(voltage, values, start, stop, points=201):
    """Mean of a tabulated function of the output voltage over a ramp from start to stop."""
    voltage = np.asarray(voltage, dtype=float)
    values = np.asarray(values, dtype=float)
    if voltage.shape != values.shape or voltage.ndim != 1 or len(voltage) < 2:
        raise ValueError("voltage and values must be vectors of one length")
    if np.any(np.diff(voltage) <= 0):
        raise ValueError("voltage must increase")
    low, high = min(start, stop), max(start, stop)
    if low < voltage[0] or high > voltage[-1]:
        raise ValueError(f"{low:.3f} to {high:.3f} V is outside the table")
    if high == low:
        return float(np.interp(low, voltage, values))
    return float(np.mean(np.interp(np.linspace(low, high, points), voltage, values)))


def finite_gain_error(code, first_rise, second_rise, vtap=VTAP):
    """Coarse charge gained because the summing node follows the output.

    first_rise and second_rise are the summing node's mean rise above its level
    at the threshold while the output ramps back in each half. A rise in the
    first half pushes more current into vtn, a fall in the second half draws
    more from vtp, and both shorten the count.
    """
    return -code * (first_rise - second_rise) / (2 * vtap)


def unbalanced_charge_error(first, second, rc):
    """Charge put on the summing node in each half that the halves do not cancel.

    The first half's count removes its sensor charge plus first, and the second
    half's, negated, removes its sensor charge less second.
    """
    return (first - second) / (2 * code_charge(rc))
