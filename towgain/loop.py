# ----------------------------------------------------------------------------
# loop.py    loop gain from a Tian probe, crossings and margins
# ----------------------------------------------------------------------------

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq


class LoopError(ValueError):
    """The response has no crossing or is not a loop that can be read."""


def tian(voltage_run, current_run):
    """Loop gain T from the two AC runs of a Tian probe.

    The probe is a voltage source from the driving node a to the driven node b
    (plus terminal on b) and a current source into a. voltage_run is v(a) with
    1 V in the voltage source, current_run is the source's branch current with
    1 A in the current source. T is positive at DC for negative feedback.
    """
    v1 = np.asarray(voltage_run, dtype=complex)
    i2 = np.asarray(current_run, dtype=complex)
    if np.any(v1 + 1 == 0) or np.any(i2 == 0):
        raise LoopError("the probe runs hold a zero that no loop gives")
    voltage_gain = -v1 / (v1 + 1)
    current_gain = -(1 + i2) / i2
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def own_transfer(out, ref, reg):
    """An auxiliary amplifier's own gain, v(out) / (v(ref) - v(reg)), inside its loop."""
    difference = np.asarray(ref, dtype=complex) - np.asarray(reg, dtype=complex)
    if np.any(difference == 0):
        raise LoopError("the amplifier's inputs do not move apart")
    return np.asarray(out, dtype=complex) / difference


def phase_deg(response):
    """Unwrapped phase in degrees, starting in (-180, 180]."""
    return np.degrees(np.unwrap(np.angle(np.asarray(response, dtype=complex))))


def crossing(frequency, response):
    """(frequency, phase in degrees) where |response| first falls through 1.

    Magnitude in dB and phase are interpolated against log frequency by
    monotone cubics through the simulated points on either side.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequencies must rise")
    if np.any(magnitude <= 0):
        raise LoopError("the response is exactly zero somewhere")
    above = magnitude >= 1
    if not above[0]:
        raise LoopError(f"the loop gain is below 1 already at {frequency[0]:.3g} Hz")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(falls):
        raise LoopError(f"the loop gain does not fall to 1 by {frequency[-1]:.3g} Hz")
    k = falls[0]
    near = slice(max(k - 2, 0), min(k + 4, len(frequency)))
    axis = np.log10(frequency[near])
    level = PchipInterpolator(axis, np.log10(magnitude[near]))
    turn = PchipInterpolator(axis, phase_deg(response)[near])
    where = brentq(level, np.log10(frequency[k]), np.log10(frequency[k + 1]))
    return 10 ** where, float(turn(where))


def margins(frequency, loop):
    """Loop figures: DC gain in dB, DC phase, unity-gain frequency and phase margin."""
    loop = np.asarray(loop, dtype=complex)
    unity, phase = crossing(frequency, loop)
    start = phase_deg(loop)[0]
    return {
        "gain_db": 20 * np.log10(abs(loop[0])),
        "dc_phase_deg": start,
        "unity_hz": unity,
        "pm_deg": 180 + phase - 360 * round(start / 360),
    }


def value_at(frequency, response, at):
    """Complex response at one frequency, interpolated in magnitude and phase."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise LoopError(f"{at:g} Hz is outside the run ({frequency[0]:g} Hz to {frequency[-1]:g} Hz)")
    response = np.asarray(response, dtype=complex)
    magnitude = np.interp(np.log10(at), np.log10(frequency), np.log10(np.abs(response)))
    phase = np.interp(np.log10(at), np.log10(frequency), np.unwrap(np.angle(response)))
    return 10 ** magnitude * np.exp(1j * phase)
