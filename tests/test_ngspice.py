# ----------------------------------------------------------------------------
# test_ngspice.py    probe and reader on raw files that ngspice wrote
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cases.loops import two_pole, two_pole_answer
from towgain import loop
from towgain.raw import read_plot

DECK = Path(__file__).parent / "cases" / "second_order_loop.sp"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    shutil.copy(DECK, folder)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.mark.parametrize("suffix", ["", "_ascii"])
def test_two_pole_loop_from_ngspice(runs, suffix):
    voltage = read_plot(runs / f"loop_v{suffix}.raw", "ac")
    current = read_plot(runs / f"loop_i{suffix}.raw", "ac")
    frequency = voltage["frequency"].real
    measured = loop.tian(voltage["v(a)"], current["i(vprobe)"])
    assert np.allclose(measured, two_pole(frequency, 1e4, 1e3, 1e7), rtol=1e-6)
    found = loop.margins(frequency, measured)
    unity, margin = two_pole_answer(1e4, 1e3, 1e7)
    assert found["gain_db"] == pytest.approx(80, abs=1e-3)
    assert found["unity_hz"] == pytest.approx(unity, rel=5e-3)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.3)


def test_binary_and_ascii_agree(runs):
    for stem in ("loop_v", "loop_i"):
        binary = read_plot(runs / f"{stem}.raw")
        text = read_plot(runs / f"{stem}_ascii.raw")
        assert binary.names == text.names
        for name in binary.names:
            assert np.allclose(binary[name], text[name], rtol=1e-12, atol=1e-300)
