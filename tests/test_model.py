# ----------------------------------------------------------------------------
# test_model.py    compiled macromodel with pd low and high
# ----------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from towgain.raw import read_plot
from conftest import ROOT

OSDI = ROOT / "build" / "model" / "towgain_amp.osdi"
IQ = 300e-6
IPD = 2e-9

# follower at 0.9 V with a 100 kOhm pull to 0.5 V on out
DECK = f"""\
towgain model as a follower, pd low then high
vdd   vdd 0 1.8
rbias bias 0 1meg
vin   inp 0 0.9
vpull pull 0 0.5
rload out pull 100k
vpd   pd 0 0
nmodel vdd 0 bias inp out out pd towgain_amp_fit
.model towgain_amp_fit towgain_amp iq={IQ} ipd={IPD}

.control
pre_osdi {OSDI}
op
write active.raw v(out) i(vdd)
alter vpd dc=1.8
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
    return {name: read_plot(folder / f"{name}.raw") for name in ("active", "asleep")}


def test_active_model_drives_out_and_draws_iq(states):
    active = states["active"]
    assert float(active["v(out)"][0].real) == pytest.approx(0.9, abs=1e-3)
    assert -float(active["i(vdd)"][0].real) == pytest.approx(IQ, rel=0.02)


def test_powered_down_model_releases_out_and_draws_ipd(states):
    asleep = states["asleep"]
    assert float(asleep["v(out)"][0].real) == pytest.approx(0.5, abs=1e-3)
    assert -float(asleep["i(vdd)"][0].real) == pytest.approx(IPD, rel=0.02)
