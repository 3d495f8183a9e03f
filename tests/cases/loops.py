# ----------------------------------------------------------------------------
# loops.py    loops with known answers and the probe runs they give
# ----------------------------------------------------------------------------

import numpy as np
from scipy.optimize import brentq


def frequencies(start=1e-3, stop=1e10, per_decade=20):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)


def two_pole(frequency, gain, first, second):
    s = 1j * np.asarray(frequency, dtype=float)
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_answer(gain, first, second):
    """(unity-gain frequency, phase margin in degrees) of gain / ((1 + jf/first) (1 + jf/second))."""
    unity = brentq(lambda f: abs(two_pole(f, gain, first, second)) - 1, first, gain * first * 10)
    return unity, 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


def one_pole(frequency, gain, pole):
    return gain / (1 + 1j * np.asarray(frequency, dtype=float) / pole)


def probe_runs(loop, driver=2e-5, load=5e-6):
    """(v(a) of the voltage run, branch current of the current run) for a loop gain.

    The loop is a transconductor into node a with output conductance driver,
    and node b loaded by load, so that T = gm / (driver + load).
    """
    transconductance = np.asarray(loop) * (driver + load)
    total = transconductance + driver + load
    return -(transconductance + load) / total, -load / total


def auxiliary_runs(amplifier, follower=0.8, output=1.0, gate=1e-9):
    """Probe runs at the gate of a cascode that an auxiliary amplifier drives.

    The amplifier is a voltage gain with output resistance output into node a.
    The gate, node b, has conductance gate, and the regulated node follows it
    with gain follower. Returns (v(a), branch current, v(ref), v(reg)) of the
    voltage run for v(a) and of the current run for the branch current.
    """
    amplifier = np.asarray(amplifier, dtype=complex)
    loading = output * gate
    voltage = -(follower * amplifier + loading) / (1 + follower * amplifier + loading)
    current = -gate * output / (1 + follower * amplifier + loading)
    regulated = follower * (voltage + 1)
    return voltage, current, np.zeros_like(voltage), regulated
