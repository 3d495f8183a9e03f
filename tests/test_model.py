# ----------------------------------------------------------------------------
# test_model.py    compiled macromodel in each mode, pd low and high
# ----------------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest

from towgain import loop
from towgain.raw import read_plot
from conftest import ROOT

OSDI = ROOT / "build" / "model" / "towgain_amp.osdi"

# a full-power set and a set for lp high, near the fit at tt
FULL = dict(gm1=945e-6, itail=77e-6, r1=0.92e9, c1=1.93e-12, vx0=0.92, cc=7.7e-12, rz=1.47e3, gm2=1.58e-3,
            ro=23.9e3, vo0=0.9, iq=357e-6, ipd=2e-9)
LOW = dict(gm1=468e-6, itail=37.6e-6, r1=1.27e9, c1=1.87e-12, vx0=0.96, cc=7.49e-12, rz=2.36e3, gm2=0.88e-3,
           ro=40.1e3, vo0=0.9, iq=180e-6, ipd=1e-9)
CARD = " ".join([f"{name}={value:g}" for name, value in FULL.items()]
                + [f"{name}_lp={value:g}" for name, value in LOW.items()])

# follower at 0.9 V with 10 pF and a 1 MOhm pull to 0.5 V on out, and a probe
# in the loop; the model's inputs draw no current, so v(out) alone gives the
# loop gain
DECK = f"""\
towgain model as a follower, lp low then high, then pd high
vdd    vdd 0 1.8
rbias  bias 0 1meg
vin    inp 0 0.9
vpull  pull 0 0.5
rload  out pull 1meg
cload  out 0 10p
vpd    pd 0 0
vlp    lp 0 0
vprobe inn out dc 0 ac 1
nmodel vdd 0 bias inp inn out pd lp towgain_amp_fit
.model towgain_amp_fit towgain_amp {CARD}

.control
pre_osdi {OSDI}
op
write full.raw v(out) i(vdd)
ac dec 20 1k 1g
write full_loop.raw v(out)
alter vlp dc=1.8
op
write low.raw v(out) i(vdd)
ac dec 20 1k 1g
write low_loop.raw v(out)
alter vpd dc=1.8
op
write asleep_low.raw v(out) i(vdd)
alter vlp dc=0
op
write asleep.raw v(out) i(vdd)
.endc
.end
"""


@pytest.fixture(scope="module")
def states(tmp_path_factory):
    assert OSDI.is_file(), f"{OSDI} is missing: run make first"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("model")
    (folder / "states.sp").write_text(DECK)
    done = subprocess.run(["ngspice", "-b", "states.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and "error" not in done.stdout.lower(), done.stdout + done.stderr
    names = ("full", "full_loop", "low", "low_loop", "asleep_low", "asleep")
    return {name: read_plot(folder / f"{name}.raw") for name in names}


def unity_hz(plot):
    out = np.asarray(plot["v(out)"], dtype=complex)
    return loop.margins(plot["frequency"].real, -out / (out + 1))["unity_hz"]


def supply(plot):
    return -float(plot["i(vdd)"][0].real)


def test_active_model_drives_out_and_draws_iq(states):
    for name, values in (("full", FULL), ("low", LOW)):
        assert float(states[name]["v(out)"][0].real) == pytest.approx(0.9, abs=1e-3)
        assert supply(states[name]) == pytest.approx(values["iq"], rel=0.01)


def test_lp_high_halves_gbw_and_supply(states):
    full, low = unity_hz(states["full_loop"]), unity_hz(states["low_loop"])
    assert full == pytest.approx(FULL["gm1"] / (2 * np.pi * FULL["cc"]), rel=0.2)
    assert low / full == pytest.approx(0.5, rel=0.1)
    assert supply(states["low"]) / supply(states["full"]) == pytest.approx(0.5, rel=0.02)


def test_powered_down_model_releases_out_and_draws_ipd(states):
    asleep = states["asleep"]
    assert float(asleep["v(out)"][0].real) == pytest.approx(0.5, abs=1e-3)
    assert supply(asleep) == pytest.approx(FULL["ipd"], rel=0.02)


def test_pd_overrides_lp(states):
    asleep = states["asleep_low"]
    assert float(asleep["v(out)"][0].real) == pytest.approx(0.5, abs=1e-3)
    assert supply(asleep) == pytest.approx(LOW["ipd"], rel=0.02)
