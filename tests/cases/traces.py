# ----------------------------------------------------------------------------
# traces.py    transient traces with known settling and start-up
# ----------------------------------------------------------------------------

import numpy as np


def exponential_step(tau, start=1e-6, stop=3e-6, step=1e-9, initial=1.25, final=0.75):
    time = np.arange(0, stop + step / 2, step)
    out = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, out


def two_steps(tau_fall, tau_rise, fall=1e-6, rise=2.5e-6, stop=4e-6, step=1e-9, high=1.25, low=0.75):
    """out falling at `fall` and rising back at `rise`, each edge settling with its own time constant."""
    time = np.arange(0, stop + step / 2, step)
    out = np.full_like(time, high)
    down = (time >= fall) & (time < rise)
    out[down] = low + (high - low) * np.exp(-(time[down] - fall) / tau_fall)
    settled = low + (high - low) * np.exp(-(rise - fall) / tau_fall)
    up = time >= rise
    out[up] = high - (high - settled) * np.exp(-(time[up] - rise) / tau_rise)
    return time, out


def ringing_step(tau, period, start=1e-6, stop=4e-6, step=1e-9, initial=1.25, final=0.75):
    time = np.arange(0, stop + step / 2, step)
    late = np.clip(time - start, 0, None)
    out = np.where(time < start, initial, final + (initial - final) * np.exp(-late / tau) * np.cos(2 * np.pi * late / period))
    return time, out


def start_up(kind, vdd=1.8, stop=26e-6, step=10e-9):
    """out, gp and gn for a start that settles, or that fails in the way named."""
    time = np.arange(0, stop + step / 2, step)
    ramp = np.clip(time / 1e-6, 0, 1)
    after = np.clip(time - 1e-6, 0, None)
    gp = 0.9 * ramp
    gn = 1.0 * ramp
    if kind == "settles":
        out = 1.0 - 0.8 * np.exp(-after / 0.5e-6)
    elif kind == "flat_zero":
        out = np.zeros_like(time)
    elif kind == "flat_vdd":
        out = vdd * ramp
    elif kind == "drifting":
        out = 1.0 + 0.01 * (time / stop - 0.5)
    elif kind == "latched_gp":
        out = 1.0 - 0.8 * np.exp(-after / 0.5e-6)
        gp = vdd * ramp
    else:
        raise ValueError(kind)
    return time, out, gp, gn


HELD = {"gp": "vdd", "gn": "vss", "out1": "vdd", "vbn": "vss", "vbo": "vss", "vbp": "vdd", "vcn": "vss", "vcp": "vdd"}
ACTIVE = {"gp": 0.94, "gn": 1.08, "out1": 0.86, "vbn": 0.74, "vbo": 0.74, "vbp": 0.56, "vcn": 0.5, "vcp": 0.6}


def held_nodes(asleep, vdd=1.8, prefix="xdut.xamp."):
    """The nodes that the power-down switches hold: at their rails where asleep, at their active levels elsewhere."""
    return {f"v({prefix}{node})": np.where(asleep, vdd if rail == "vdd" else 0.0, ACTIVE[node])
            for node, rail in HELD.items()}


def wake_up(tau_first, tau_second, first=0.5e-6, sleep=6e-6, second=8.005e-6, stop=12e-6, step=5e-9, vcm=1.0,
            depths=(0.1, 0.1)):
    """out after pd falls twice, each wake-up an exponential of its own from depth below vcm."""
    time = np.arange(0, stop + step / 2, step)
    out = np.full_like(time, vcm)
    for at, until, tau, depth in ((first, sleep, tau_first, depths[0]), (second, time[-1] + step, tau_second, depths[1])):
        awake = (time >= at) & (time < until)
        out[awake] = vcm - depth * np.exp(-(time[awake] - at) / tau)
    asleep = (time < first) | ((time > sleep) & (time < second))
    return time, out, asleep
