# ----------------------------------------------------------------------------
# transient.py    settling, start-up acceptance and supply current
# ----------------------------------------------------------------------------

import numpy as np


class TransientError(ValueError):
    """The trace does not support the figure asked of it."""


def _trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise TransientError("time and values must be one trace of equal length")
    if np.any(np.diff(time) < 0):
        raise TransientError("time must not run backwards")
    return time, values


def window_mean(time, values, start, stop):
    """Time average over [start, stop], by the trapezoid rule on the simulator's own points."""
    time, values = _trace(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise TransientError(f"window {start:g} s to {stop:g} s lies outside the run ({time[0]:g} s to {time[-1]:g} s)")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return np.trapezoid(np.interp(grid, time, values), grid) / (stop - start)


def settling_time(time, values, start, final, band):
    """Time from start until values stay within band of final for the rest of the run."""
    time, values = _trace(time, values)
    if band <= 0:
        raise TransientError("the settling band must be positive")
    if not time[0] <= start < time[-1]:
        raise TransientError("the step lies outside the run")
    after = time >= start
    outside = np.abs(values - final) > band
    if outside[-1]:
        raise TransientError("the trace ends outside its settling band")
    late = np.nonzero(outside & after)[0]
    if not len(late):
        return 0.0
    k = late[-1]
    # crossing back into the band, between point k and k + 1
    error = np.abs(values[k:k + 2] - final) - band
    fraction = error[0] / (error[0] - error[1])
    return time[k] + fraction * (time[k + 1] - time[k]) - start


def startup_time(time, out, gp, gn, *, ramp_end, vcm, gp_range, gn_range,
                 to_vcm=10e-3, band=1e-3, flat=1e-3):
    """Time from the end of the supply ramp until out stays within band of its final value.

    The figure stands only for a start that ended where it should: out within
    to_vcm of vcm, gp and gn inside their planned ranges, and the last fifth
    of the run flat to within flat. Otherwise TransientError says which failed.
    """
    time, out = _trace(time, out)
    _, gp = _trace(time, gp)
    _, gn = _trace(time, gn)
    final = out[-1]
    problems = []
    if abs(final - vcm) > to_vcm:
        problems.append(f"out ends at {final:.4f} V, {abs(final - vcm) * 1e3:.1f} mV from vcm")
    for name, trace, (low, high) in (("gp", gp, gp_range), ("gn", gn, gn_range)):
        if not low <= trace[-1] <= high:
            problems.append(f"{name} ends at {trace[-1]:.3f} V, outside {low:.3f} V to {high:.3f} V")
    tail = time >= time[-1] - (time[-1] - time[0]) / 5
    swing = np.ptp(out[tail])
    if swing > flat:
        problems.append(f"out moves {swing * 1e3:.2f} mV in the last fifth of the run")
    if ramp_end >= time[-1]:
        problems.append("the run ends before the ramp does")
    if problems:
        raise TransientError("; ".join(problems))
    return settling_time(time, out, ramp_end, final, band)


def supply_current(time, current, supply, start, stop):
    """Mean current drawn from a supply source, positive, over [start, stop].

    current is the source's branch current as ngspice gives it (negative while
    the source delivers power) and supply its positive terminal's voltage.
    """
    volts = window_mean(time, supply, start, stop)
    if volts <= 0:
        raise TransientError(f"the supply sits at {volts:.3f} V: its source is reversed or missing")
    amperes = -window_mean(time, current, start, stop)
    if amperes <= 0:
        raise TransientError(f"the supply takes in {-amperes:.3g} A: the current's sign is swapped")
    return amperes


def powerdown_current(time, current, supply, pin, start, stop):
    """(from the supply, through the bias pin) into a powered-down stage, each a mean over [start, stop].

    current and supply are as supply_current() takes them, and pin is the
    branch current of the ammeter in series with the bias pin, positive into
    the pin.
    """
    return supply_current(time, current, supply, start, stop), window_mean(time, pin, start, stop)
