# ----------------------------------------------------------------------------
# test_transient.py    settling, start-up acceptance and supply current
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from cases.traces import exponential_step, ringing_step, start_up
from towgain import transient

BAND = 1e-4 * 0.5


@pytest.mark.parametrize("tau", [20e-9, 50e-9, 80e-9])
def test_exponential_settling(tau):
    time, out = exponential_step(tau)
    found = transient.settling_time(time, out, 1e-6, 0.75, BAND)
    assert found == pytest.approx(tau * np.log(1e4), rel=2e-3)


def test_falling_and_rising_steps_agree():
    time, falling = exponential_step(50e-9, initial=1.25, final=0.75)
    _, rising = exponential_step(50e-9, initial=0.75, final=1.25)
    assert transient.settling_time(time, falling, 1e-6, 0.75, BAND) == pytest.approx(
        transient.settling_time(time, rising, 1e-6, 1.25, BAND), rel=1e-9)


def test_ringing_takes_the_last_exit():
    time, out = ringing_step(100e-9, 200e-9)
    dense_time, dense = ringing_step(100e-9, 200e-9, step=0.05e-9)
    outside = np.nonzero(np.abs(dense - 0.75) > BAND)[0][-1]
    assert transient.settling_time(time, out, 1e-6, 0.75, BAND) == pytest.approx(dense_time[outside] - 1e-6, abs=1.5e-9)


def test_unsettled_trace_fails():
    time, out = exponential_step(1e-6)
    with pytest.raises(transient.TransientError, match="ends outside"):
        transient.settling_time(time, out, 1e-6, 0.75, BAND)


def test_window_mean_is_exact_on_a_ramp():
    time = np.linspace(0, 1e-6, 11)
    assert transient.window_mean(time, 2 * time / 1e-6, 0.25e-6, 0.75e-6) == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(transient.TransientError, match="outside the run"):
        transient.window_mean(time, time, 0.5e-6, 2e-6)


ACCEPT = dict(ramp_end=1e-6, vcm=1.0, gp_range=(0.4, 1.4), gn_range=(0.4, 1.4))


def test_start_up_that_settles():
    time, out, gp, gn = start_up("settles")
    found = transient.startup_time(time, out, gp, gn, **ACCEPT)
    assert found == pytest.approx(0.5e-6 * np.log(0.8 / 1e-3), rel=5e-3)


@pytest.mark.parametrize("kind, message", [
    ("flat_zero", "from vcm"),
    ("flat_vdd", "from vcm"),
    ("drifting", "last fifth"),
    ("latched_gp", "gp ends"),
])
def test_start_up_that_fails(kind, message):
    time, out, gp, gn = start_up(kind)
    with pytest.raises(transient.TransientError, match=message):
        transient.startup_time(time, out, gp, gn, **ACCEPT)


def supply_case(volts, amperes):
    time = np.linspace(0, 3e-6, 301)
    return time, np.full_like(time, amperes), np.full_like(time, volts)


def test_supply_current():
    time, current, volts = supply_case(1.8, -345e-6)
    assert transient.supply_current(time, current, volts, 2e-6, 3e-6) == pytest.approx(345e-6, rel=1e-12)


def test_swapped_supply_sign_fails():
    time, current, volts = supply_case(1.8, 345e-6)
    with pytest.raises(transient.TransientError, match="sign is swapped"):
        transient.supply_current(time, current, volts, 2e-6, 3e-6)
    time, current, volts = supply_case(-1.8, -345e-6)
    with pytest.raises(transient.TransientError, match="reversed"):
        transient.supply_current(time, current, volts, 2e-6, 3e-6)
