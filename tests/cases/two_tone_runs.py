# ----------------------------------------------------------------------------
# two_tone_runs.py    synthetic two-tone runs of the gain-of-4 stage
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import numpy as np

from . import rawfile
from .filter_runs import stand_in, uneven_time
from .runs import make_run

# as bench/two_tone.sp
LEVEL = 31.25e-3
TONES = (400e3, 500e3)
START, STOP, STEP = 19e-6, 220e-6, 5e-9

HEADER = "* tt\n.temp 27\n.param vdd=1.8\n"
DECK = f"""\
* run at tt, 1.8 V, 27 C
{HEADER}.include cells.spice
.subckt towgain_g4 vdd vss ibias vcm in out pd lp
xamp vdd vss ibias vcm sum out pd lp towgain_amp
xnet in sum out vss towgain_fbnet
.ends
.subckt towgain_amp vdd vss ibias inp inn out pd lp
xfc vdd vss inp inn out1 towgain_fc
C1 out1 vss 30f m=1
.ends
.param lp = 0
vlp lp 0 {{lp*vdd}}
xdut vdd 0 bias vcm in out 0 lp towgain_g4
.control
op
tran 5n 220u 19u 5n
.endc
.end
"""


def traces(time, im3_dbc=-83.0, im2_dbc=-76.0, gain=-4.0, start=0.0, spur=None):
    """in and out of the stage, with IM3 and IM2 products at out, a decaying start and a spur off the pattern."""
    low, high = TONES
    source = 1.0 + LEVEL * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time))
    tone = abs(gain) * LEVEL
    out = 1.0 + gain * (source - 1.0)
    for frequency, level in ((2 * low - high, im3_dbc), (2 * high - low, im3_dbc), (low + high, im2_dbc)):
        out += tone * 10 ** (level / 20) * np.sin(2 * np.pi * frequency * time + 0.5)
    out += start * np.exp(-(time - 20e-6) / 20e-6) * np.cos(2 * np.pi * 3e6 * time)
    if spur:
        out += tone * 10 ** (spur[1] / 20) * np.sin(2 * np.pi * spur[0] * time)
    return source, out


def raws(im3_dbc=-83.0, resting=1.0, step=STEP, **shape):
    time = uneven_time(START, STOP, step)
    source, out = traces(time, im3_dbc, **shape)
    return [("op.raw", "Operating Point", {"v(vdd)": [1.8], "v(out)": [resting], "v(in)": [1.0]}),
            ("two_tone.raw", "Transient Analysis", {"time": time, "v(out)": out, "v(in)": source})]


def transistor_run(folder, im3_dbc=-83.0, resting=1.0, step=STEP, schematic=(), **shape):
    """A two_tone run folder as signoff leaves it, every leaf extracted but those in `schematic`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    make_run(folder, raws=raws(im3_dbc, resting, step, **shape))
    # the netlist keeps its time, so the raw files stay newer than it
    cells = folder / "cells.spice"
    written = cells.stat()
    cells.write_text(re.sub(r"(?m)^\.subckt (\w+)",
                            lambda match: match[0] if match[1] in schematic else f"* {match[1]}, extracted by Magic\n{match[0]}",
                            cells.read_text()))
    os.utime(cells, ns=(written.st_atime_ns, written.st_mtime_ns))
    (folder / "run.sp").write_text(DECK)
    return folder


# ----------------------------------------------------------------------------
# Stand-in simulator
# ----------------------------------------------------------------------------

def simulate(mode):
    """Write what ngspice would leave for the model deck in the current folder, or a failure named by `mode`."""
    linear = "itail=1" in Path("towgain_amp_fit.spice").read_text()
    print("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
    if mode == "error" and not linear:
        print("Error: unknown model type towgain_amp")
        return 0
    if mode == "redefinition":
        print("Warning: redefinition of .subckt towgain_amp, ignored")
    if mode == "cold":
        print("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000")
    floor = -95.0 if mode == "high floor" else -200.0
    for name, plotname, columns in raws(floor if linear else -85.0):
        rawfile.write(name, plotname, columns)
    return 0


def write_simulator(path, mode="good"):
    """An executable that stands in for ngspice -b DECK."""
    return stand_in(path, "two_tone_runs", f"simulate({mode!r})")
