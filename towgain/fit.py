# ----------------------------------------------------------------------------
# fit.py    macromodel parameters from the transistors' figures
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import least_squares

from . import loop

GM1_AT = 1e6


class FitError(ValueError):
    """The transistors' figures give no model that can stand for them."""


@dataclass
class Parameters:
    """One corner's parameters of model/towgain_amp.va in one mode, in SI units."""

    gm1: float
    itail: float
    vos: float
    r1: float
    c1: float
    vx0: float
    cc: float
    rz: float
    gm2: float
    isrc: float
    isink: float
    ro: float
    vo0: float
    vol: float
    voh: float
    gdd: float
    vdd0: float
    iq: float
    ipd: float


def card(full, lp, name="towgain_amp_fit"):
    """The .model card of the compiled module, the full-power set first and then the set for lp high."""
    lines = [f".model {name} towgain_amp"]
    for parameters, suffix in ((full, ""), (lp, "_lp")):
        values = [f"{field.name}{suffix}={getattr(parameters, field.name):.9g}" for field in fields(parameters)]
        for start in range(0, len(values), 6):
            lines.append("+ " + " ".join(values[start:start + 6]))
    return "\n".join(lines) + "\n"


@dataclass
class Load:
    """What the openloop bench hangs on out: a capacitor and a conductance to AC ground."""

    capacitance: float
    conductance: float


# ----------------------------------------------------------------------------
# Small-signal model
# ----------------------------------------------------------------------------

def model_loop(frequency, gm1, r1, c1, cc, rz, gm2, ro, load):
    """Loop gain of the linearised model as a follower, with out loaded by load.

    Nodes x, z (between Rz and Cc) and out. The input stage draws gm1 vd out of
    x and the second stage drives gm2 (-v(x)) into out, so both stages invert
    and A(0) = gm1 r1 gm2 / (1/ro + G) is positive. In unity feedback T = A.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    go = 1 / ro + load.conductance
    response = np.empty(s.shape, dtype=complex)
    for index, point in enumerate(s):
        admittance = np.array([
            [point * c1 + 1 / r1 + 1 / rz, -1 / rz, 0],
            [-1 / rz, 1 / rz + point * cc, -point * cc],
            [gm2, -point * cc, point * cc + point * load.capacitance + go],
        ])
        drive = np.array([-gm1, 0, 0])
        response[index] = np.linalg.solve(admittance, drive)[2]
    return response


def gm1_from_loop(frequency, response, cc, at=GM1_AT):
    """gm1 = 2 pi Cc f |T(f)|, read where the dominant pole lies far below and the second far above."""
    return 2 * math.pi * cc * at * abs(loop.value_at(frequency, response, at))


def stage_resistances(gain, second_gain, gm1, gm2, load):
    """(r1, ro) that give the DC loop gain and the second stage's DC gain, both loaded.

    second_gain is |v(out) / v(out1)| at DC with the bench's load on out.
    """
    if gain <= 1 or second_gain <= 1:
        raise FitError(f"DC gains of {gain:.3g} and {second_gain:.3g} leave no amplifier to fit")
    r1 = gain / (gm1 * second_gain)
    own = gm2 / second_gain - load.conductance
    if own <= 0:
        raise FitError(f"gm2 of {gm2 * 1e3:.3g} mS and a second-stage gain of {second_gain:.1f} need a negative ro")
    return r1, 1 / own


def fit_second_stage(unity_hz, pm_deg, gain, second_gain, gm1, cc, rz, load, start=(3e-3, 0.3e-12)):
    """(gm2, c1, r1, ro) that put the model's crossing and phase margin nearest the transistors'.

    The model has no boosting doublets, so both may not be met at once. The
    crossing left over is taken up by one correction of gm1 afterwards.
    """
    frequency = np.logspace(0, 9, 181)

    def figures(point):
        gm2, c1 = np.exp(point)
        r1, ro = stage_resistances(gain, second_gain, gm1, gm2, load)
        found = loop.margins(frequency, model_loop(frequency, gm1, r1, c1, cc, rz, gm2, ro, load))
        return found["unity_hz"], found["pm_deg"]

    def residual(point):
        try:
            unity, pm = figures(point)
        except (FitError, loop.LoopError):
            return np.array([10.0, 10.0])
        return np.array([math.log(unity / unity_hz), (pm - pm_deg) / 30])

    # C1 is held under Cc / 4, because the fit otherwise trades the boosting
    # doublets that the model lacks for a second pole made of C1, which slows
    # the model's slew and settling
    lower = np.log([max(1.01 * load.conductance * second_gain, 1e-5), 1e-15])
    upper = np.log([1.0, cc / 4])
    guess = np.clip(np.log(start), lower + 1e-6, upper - 1e-6)
    result = least_squares(residual, guess, bounds=(lower, upper), x_scale=1.0, xtol=1e-12, ftol=1e-12)
    gm2, c1 = np.exp(result.x)
    unity, pm = figures(result.x)
    if abs(unity / unity_hz - 1) > 0.2 or abs(pm - pm_deg) > 5:
        raise FitError(f"no gm2 and C1 give {unity_hz / 1e6:.3f} MHz and {pm_deg:.1f} deg; "
                       f"the closest give {unity / 1e6:.3f} MHz and {pm:.1f} deg")
    r1, ro = stage_resistances(gain, second_gain, gm1, gm2, load)
    return gm2, c1, r1, ro


# ----------------------------------------------------------------------------
# Large signal and supply
# ----------------------------------------------------------------------------

def slew_rate(time, out, start, stop, low, high):
    """Mean slope in V/s of out between the levels low and high, in the first edge after start."""
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
    inside = (time >= start) & (time <= stop)
    time, out = time[inside], out[inside]
    if len(time) < 3:
        raise FitError(f"no samples between {start:g} s and {stop:g} s")
    rising = out[-1] > out[0]
    crossings = []
    for level in ((low, high) if rising else (high, low)):
        passed = out >= level if rising else out <= level
        if not passed.any():
            raise FitError(f"out never reaches {level:.3f} V between {start:g} s and {stop:g} s")
        k = int(np.argmax(passed))
        if k == 0:
            raise FitError(f"out is already past {level:.3f} V at {start:g} s")
        crossings.append(np.interp(level, *((out[k - 1:k + 1], time[k - 1:k + 1]) if rising
                                           else (out[k:k - 2:-1], time[k:k - 2:-1]))))
    if crossings[1] <= crossings[0]:
        raise FitError("out crosses the levels out of order")
    return (high - low) / (crossings[1] - crossings[0])


def supply_conductance(gm1, psrr_db, gain=4.0):
    """gdd that gives the input-referred PSRR of the gain-of-G stage.

    A current gdd v(vdd) into x equals an input of gdd v(vdd) / gm1, which the
    stage amplifies by its noise gain G + 1, while the signal sees G. Both pass
    through the same loop, so the ratio holds at any loop gain.
    """
    return gain / (gain + 1) * gm1 * 10 ** (-psrr_db / 20)


# ----------------------------------------------------------------------------
# Simulator logs
# ----------------------------------------------------------------------------

BAD_LINE = re.compile(r"Error|redefinition", re.I)


def log_faults(text):
    """Lines of a simulator log that void its run: any error, or a subcircuit defined twice."""
    return [line.strip() for line in text.splitlines() if BAD_LINE.search(line)]
