# ----------------------------------------------------------------------------
# filter_runs.py    synthetic channel filter runs and a stand-in simulator
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from . import rawfile

TESTS = Path(__file__).resolve().parents[1]

# fourth-order Butterworth pole pairs
QS = (0.5412, 1.3066)


def butterworth(frequency, corner=1e6, qs=QS, gain=1.0):
    """Complex response of two cascaded low-pass sections at `corner`."""
    u = 1j * np.asarray(frequency, dtype=float) / corner
    response = np.full(u.shape, gain, dtype=complex)
    for q in qs:
        response /= 1 + u / q + u ** 2
    return response


def uneven_time(start=19e-6, stop=2.02e-3, step=10e-9, seed=1):
    """Time points like a simulator's, each step between 0.6 and 1.0 of `step`."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.6, 1.0, int((stop - start) / (0.8 * step)) + 100)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def two_tones(time, im3_dbc=-60.0, amplitude=0.25, tones=(400e3, 500e3), scale_high=1.0, gain=1.0):
    """Source and out of a two-tone run with IM3 products at `im3_dbc` of the output tones."""
    low, high = tones
    source = 1.0 + amplitude * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time))
    product = gain * amplitude * 10 ** (im3_dbc / 20)
    out = (1.0 + gain * amplitude * (np.sin(2 * np.pi * low * time - 0.3) + np.sin(2 * np.pi * high * time - 0.4))
           + product * np.sin(2 * np.pi * (2 * low - high) * time + 1.0)
           + scale_high * product * np.sin(2 * np.pi * (2 * high - low) * time - 0.7))
    return source, out


# ----------------------------------------------------------------------------
# Stand-in simulator
# ----------------------------------------------------------------------------

def simulate(deck, mode):
    """Write what ngspice would leave for `deck` in the current folder, or a failure named by `mode`."""
    linear = "itail=1" in Path("towgain_amp_fit.spice").read_text()
    print("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
    if mode == "error" and deck == "filter_ac.sp":
        print("Error: unknown subckt: xfilter vdd 0 vcm in out channel_filter")
        return 0
    if deck == "filter_ac.sp":
        resting = 0.05 if mode == "latched" else 1.0
        rawfile.write("op.raw", "Operating Point", {"v(vdd)": [1.8], "v(vcm)": [1.0], "v(in)": [1.0], "v(out)": [resting]})
        frequency = np.logspace(4, 7, 301)
        rawfile.write("filter_ac.raw", "AC Analysis", {"frequency": frequency + 0j, "v(out)": butterworth(frequency),
                                                       "v(src)": np.ones_like(frequency) + 0j})
    else:
        time = uneven_time()
        source, out = two_tones(time, im3_dbc=-120.0 if linear else -70.0)
        path = rawfile.write("filter_two_tone.raw", "Transient Analysis", {"time": time, "v(out)": out, "v(src)": source})
        if mode == "truncated" and not linear:
            blob = Path(path).read_bytes()
            Path(path).write_bytes(blob[:len(blob) * 2 // 3])
    return 0


def stand_in(path, module, call):
    """An executable that stands in for ngspice -b DECK by calling simulate of a module of cases."""
    path = Path(path)
    path.write_text(f"#!{sys.executable}\n"
                    "import sys\n"
                    f"sys.path.insert(0, {str(TESTS)!r})\n"
                    f"from cases.{module} import simulate\n"
                    f"sys.exit({call})\n")
    os.chmod(path, 0o755)
    return path


def write_simulator(path, mode="good"):
    """An executable that stands in for ngspice -b DECK."""
    return stand_in(path, "filter_runs", f"simulate(sys.argv[-1], {mode!r})")


def write_fit(folder):
    """A corner folder and a model file, neither read by the stand-in simulator."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    (folder / "towgain_amp_fit.spice").write_text("* fit\n.model towgain_amp_fit towgain_amp gm1=349e-6 itail=33e-6\n"
                                                  "+ isrc=1e-3 isink=200e-6 vol=0.05 voh=1.7\n")
    osdi = folder / "towgain_amp.osdi"
    osdi.write_bytes(b"\0")
    return folder, osdi
