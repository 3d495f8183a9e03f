# ----------------------------------------------------------------------------
# test_loop.py    Tian loop gain, crossings and margins
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from cases.loops import auxiliary_runs, frequencies, one_pole, probe_runs, two_pole, two_pole_answer
from towgain import loop, post

CASES = [
    (1e7, 1.0, 30e6),     # near 90 deg
    (1e7, 1.0, 10e6),     # 52 deg
    (1e4, 1e3, 10e6),     # 52 deg, the probe case of the ngspice test
    (2e7, 1.0, 10e6),     # the same with twice the gain
    (1e5, 100.0, 2e6),    # 45 deg region
]


@pytest.mark.parametrize("gain, first, second", CASES)
def test_two_pole_margins(gain, first, second):
    frequency = frequencies()
    truth = two_pole(frequency, gain, first, second)
    found = loop.margins(frequency, loop.tian(*probe_runs(truth)))
    unity, margin = two_pole_answer(gain, first, second)
    assert found["gain_db"] == pytest.approx(20 * np.log10(abs(truth[0])), abs=1e-6)
    assert found["gain_db"] == pytest.approx(20 * np.log10(gain), abs=1e-3)
    assert found["unity_hz"] == pytest.approx(unity, rel=5e-3)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert found["dc_phase_deg"] == pytest.approx(np.degrees(np.angle(truth[0])), abs=1e-6)


def test_twice_the_gain_is_seen():
    frequency = frequencies()
    single = loop.margins(frequency, loop.tian(*probe_runs(two_pole(frequency, 1e7, 1.0, 10e6))))
    double = loop.margins(frequency, loop.tian(*probe_runs(two_pole(frequency, 2e7, 1.0, 10e6))))
    assert double["unity_hz"] / single["unity_hz"] == pytest.approx(
        two_pole_answer(2e7, 1.0, 10e6)[0] / two_pole_answer(1e7, 1.0, 10e6)[0], rel=5e-3)
    assert double["pm_deg"] < single["pm_deg"] - 10


@pytest.mark.parametrize("driver, load", [(2e-5, 5e-6), (5e-6, 2e-5), (1e-5, 1e-5)])
def test_probe_does_not_depend_on_the_split(driver, load):
    frequency = frequencies()
    truth = two_pole(frequency, 1e6, 10.0, 5e6)
    assert np.allclose(loop.tian(*probe_runs(truth, driver, load)), truth, rtol=1e-9)


def test_swapped_current_sign_is_seen():
    frequency = frequencies()
    truth = two_pole(frequency, 1e7, 1.0, 10e6)
    voltage, current = probe_runs(truth, 1e-5, 1e-5)
    wrong_sign = loop.tian(voltage, -current - 1)
    assert not np.allclose(wrong_sign, truth, rtol=1e-2)


def test_positive_loop_is_refused():
    frequency = frequencies()
    positive = -two_pole(frequency, 1e5, 1.0, 10e6)
    found = loop.margins(frequency, loop.tian(*probe_runs(positive)))
    assert abs(abs(found["dc_phase_deg"]) - 180) < 0.1
    with pytest.raises(post.NoFigure, match="not negative"):
        post.read_margins(frequency, loop.tian(*probe_runs(positive)), "main loop")


def test_no_crossing_fails():
    frequency = frequencies(stop=1e5)
    with pytest.raises(loop.LoopError, match="does not fall to 1"):
        loop.crossing(frequency, two_pole(frequency, 1e7, 1.0, 10e6))
    with pytest.raises(loop.LoopError, match="below 1 already"):
        loop.crossing(frequency, 0.5 * np.ones_like(frequency))


def test_first_of_two_crossings_is_taken():
    frequency = frequencies(1.0, 1e9)
    magnitude = np.select([frequency < 1e3, frequency < 1e4, frequency < 1e5], [10.0, 0.5, 10.0], 0.1)
    unity, _ = loop.crossing(frequency, magnitude + 0j)
    assert 1e3 / 1.13 < unity < 1e3 * 1.13


def test_auxiliary_amplifier_behind_a_gain_of_0_8():
    """The amplifier's own crossing, not the loop's, which is lower."""
    frequency = frequencies(1e-3, 1e10, 40)
    amplifier = one_pole(frequency, 1000.0, 100e3)
    voltage, current, ref, reg = auxiliary_runs(amplifier, follower=0.8)
    own = loop.own_transfer(voltage, ref, reg)
    assert np.allclose(own, amplifier, rtol=1e-6)
    unity, _ = loop.crossing(frequency, own)
    assert unity == pytest.approx(np.sqrt(1000.0 ** 2 - 1) * 100e3, rel=5e-3)
    loop_unity, _ = loop.crossing(frequency, loop.tian(voltage, current))
    assert loop_unity == pytest.approx(np.sqrt(800.0 ** 2 - 1) * 100e3, rel=5e-3)


def test_value_at_interpolates_and_refuses_outside():
    frequency = frequencies(1.0, 1e8)
    response = one_pole(frequency, 10.0, 1e4)
    assert abs(loop.value_at(frequency, response, 1e5)) == pytest.approx(abs(one_pole(1e5, 10.0, 1e4)), rel=1e-3)
    with pytest.raises(loop.LoopError, match="outside the run"):
        loop.value_at(frequency, response, 1e9)
