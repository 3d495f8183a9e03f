# ----------------------------------------------------------------------------
# twotone.py    two-tone intermodulation of the gain-of-4 stage
# ----------------------------------------------------------------------------
"""python3 -m towgain.twotone post, run by signoff after bench/two_tone.sp in $SIGNOFF_DIR.
python3 -m towgain.twotone model --fit DIR --run DIR [--finer DIR], the model in the same circuit.

The model command takes the deck that signoff simulated, puts the model fitted
at the same corner in place of towgain_amp, and runs it twice, as fitted and
with a linear amplifier for the floor. The transistors' figure stands only
with every leaf extracted, and with a run at a finer step bound that agrees. Figures are printed as 'name = value'.
A figure that a run does not give is printed as 'no figure' with its reason.
A run that can't be read exits with status 2.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import filter as channel
from .fit import log_faults
from .model import SPICEINIT, subcircuits
from .raw import RawFileError
from .run import LEAVES, Run, RunError, transistor_cells

# as bench/two_tone.sp
TONES_HZ = (400e3, 500e3)
PERIODS  = 20
DECK     = "two_tone.sp"
RAW      = "two_tone.raw"

# a run counts as settled when out repeats over the pattern to this level, and
# the transistors' IM3 stands when a finer step bound moves it by less than
# STEP_CHANGE_DB
SETTLED_DBC    = -100.0
STEP_CHANGE_DB = 0.5

RUNS = ("transistors", "finer", "model", "floor")
MODEL_AMP = """\
.include towgain_amp_fit.spice
.subckt towgain_amp vdd vss ibias inp inn out pd lp
nmodel vdd vss ibias inp inn out pd lp towgain_amp_fit
.ends"""


class NoFigure(Exception):
    """The run does not give this figure."""


def say(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def drift_dbc(time, out, found, tones=TONES_HZ, step=channel.SAMPLE_S):
    """Change of out from the window's first period of the pattern to its last, dBc.

    A run in its periodic steady state repeats with the pattern of the two
    tones, so the change is what is left of its start.
    """
    period = 1 / (tones[1] - tones[0])
    span = found["span_s"]
    if span < 2 * period * (1 - 1e-9):
        raise NoFigure(f"the {span:g} s window holds fewer than two periods of the pattern")
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
    end = time[-1]
    keep = max(np.searchsorted(time, end - span) - 2, 0)
    spline = CubicSpline(time[keep:], out[keep:])
    phase = np.arange(int(round(period / step))) * step
    change = spline(end - period + phase) - spline(end - span + phase)
    return 20 * np.log10(np.max(np.abs(change)) / found["tone_v"] + 1e-300)


def off_pattern_dbc(found, tones=TONES_HZ, top=2e6):
    """Highest bin up to `top` that is no harmonic of the pattern, dBc.

    Every tone and product of a settled run falls on a harmonic of the
    pattern, so the bins between hold only what the run got wrong.
    """
    every = int(round(found["span_s"] * (tones[1] - tones[0])))
    bins = np.arange(1, int(top * found["span_s"]) + 1)
    return float(np.max(channel.dbc(found, bins[bins % every != 0])))


def figures(plot, operating, tones=TONES_HZ, periods=PERIODS):
    """Tone levels, products, drift and level off the pattern of one run, from v(in) and v(out)."""
    resting = operating["v(out)"].real[0] - operating["v(in)"].real[0]
    if abs(resting) > channel.RESTING_V:
        raise NoFigure(f"out rests {resting * 1e3:.1f} mV from in, so the stage is not at its operating point")
    time, source, out = plot["time"].real, plot["v(in)"].real, plot["v(out)"].real
    found = channel.two_tone(time, source, out, tones, periods)
    found["drift_dbc"] = drift_dbc(time, out, found, tones)
    found["off_pattern_dbc"] = off_pattern_dbc(found, tones)
    found["steps"] = channel.steps(plot, found["span_s"])
    return found


def settled(found):
    if found["drift_dbc"] > SETTLED_DBC:
        raise NoFigure(f"out changes by {found['drift_dbc']:.1f} dBc over the window, above the "
                       f"{SETTLED_DBC:g} dBc of a settled run")


def im3_figure(found, floor, finer=None):
    """The IM3 figure of a settled run, kept only when the floor is well below it
    and, where a finer run is given, when that run agrees with it."""
    settled(found)
    if isinstance(floor, Exception):
        raise NoFigure(f"floor run: {floor}")
    settled(floor)
    if floor["im3_dbc"] > found["im3_dbc"] - channel.FLOOR_MARGIN_DB:
        raise NoFigure(f"the floor of {floor['im3_dbc']:.1f} dBc is within {channel.FLOOR_MARGIN_DB:g} dB of it")
    if finer is None:
        return found["im3_dbc"]
    if isinstance(finer, Exception):
        raise NoFigure(f"finer run: {finer}")
    settled(finer)
    if finer["steps"][2] >= found["steps"][2] * (1 - 1e-6):
        raise NoFigure(f"the finer run's steps reach {finer['steps'][2] * 1e9:.3g} ns, "
                       f"not under the {found['steps'][2] * 1e9:.3g} ns of this run")
    change = abs(finer["im3_dbc"] - found["im3_dbc"])
    if change > STEP_CHANGE_DB:
        raise NoFigure(f"it moves by {change:.2f} dB at the finer step bound, more than {STEP_CHANGE_DB:g} dB")
    return found["im3_dbc"]


# ----------------------------------------------------------------------------
# Post
# ----------------------------------------------------------------------------

def post(folder=None):
    run = Run(folder)
    run.check()
    found = figures(run.plot(RAW, "tran"), run.plot("op.raw"))
    say("tone_in_mv", found["source_v"] * 1e3)
    say("tone_out_mv", found["tone_v"] * 1e3)
    for name, (_, _, level) in found["levels"].items():
        if not name.startswith("tone"):
            say(f"{name}_dbc", level)
    say("drift_dbc", found["drift_dbc"])
    say("off_pattern_dbc", found["off_pattern_dbc"])
    say("window_us", found["span_s"] * 1e6)
    settled(found)
    say("im3_dbc", found["im3_dbc"])


# ----------------------------------------------------------------------------
# Model in the same circuit
# ----------------------------------------------------------------------------

def with_model(deck):
    """The deck that signoff wrote, with the fitted model in place of towgain_amp."""
    found = subcircuits(deck)
    if "towgain_amp" not in found:
        raise RunError("the deck holds no .subckt towgain_amp")
    if not re.search(r"(?im)^\.control\s*$", deck):
        raise RunError("the deck holds no .control block")
    deck = deck.replace(found["towgain_amp"], MODEL_AMP)
    return re.sub(r"(?im)^\.control\s*$", ".control\npre_osdi towgain_amp.osdi", deck, count=1)


def same_corner(fit, deck):
    """Every line of the fit's corner header is in the deck, so both are at one corner."""
    header = fit / "header.spice"
    lines = {line.strip() for line in deck.split("\n")}
    missing = [line for line in header.read_text().split("\n") if line.strip() and not line.startswith("*")
               and line.strip() not in lines]
    if missing:
        raise RunError(f"{header} and the deck differ in '{missing[0].strip()}', so the fit is of another corner")


def temperatures(log):
    return {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", Path(log).read_text(errors="replace"))}


def prepare(build, fit, osdi, run):
    """A model folder and its floor folder inside it, each with the deck, the cells and the card."""
    deck = (run / "run.sp").read_text()
    same_corner(fit, deck)
    text = with_model(deck)
    folders = {"model": build, "floor": build / "linear"}
    for name, folder in folders.items():
        channel.prepare(folder, fit, osdi, linear=name == "floor", decks=[run / "cells.spice"])
        (folder / DECK).write_text(text)
        (folder / ".spiceinit").write_text(SPICEINIT)
    return folders


def model_runs(folders, simulator, expected):
    """Both model runs side by side, two simulators at most: {name: (plot, operating point) or RunError}."""
    running, plots = [], {}
    for name, folder in folders.items():
        try:
            running.append((name, folder, *channel.start(folder, DECK, simulator)))
        except RunError as error:
            plots[name] = error
    for name, folder, process, log in running:
        code, cpu = channel.finish(process, log)
        print(f"{name}: {DECK} in {folder}, {cpu:.1f} s CPU")
        try:
            faults = log_faults((folder / "two_tone.log").read_text(errors="replace"))
            if faults:
                raise RunError(f"two_tone.log: {faults[0]}")
            if temperatures(folder / "two_tone.log") != expected:
                raise RunError(f"two_tone.log: the run was at {sorted(temperatures(folder / 'two_tone.log'))} C, "
                               f"not at the transistors' {sorted(expected)} C")
            plots[name] = (channel.result(folder, DECK, code, RAW, "tran"),
                           channel.result(folder, DECK, code, "op.raw", None))
        except RunError as error:
            plots[name] = error
    return plots


def table(found):
    """Each tone and product of the runs, side by side."""
    names = [name for name, _ in channel.products(*TONES_HZ)]
    runs = [run for run in RUNS if run in found]
    print(f"{'row':<10} {'frequency_khz':>13} " + " ".join(f"{run + '_dbc':>16}" for run in runs))
    for name in names:
        frequency = next(value for value in found.values() if isinstance(value, dict))["levels"][name][0]
        cells = [f"{value['levels'][name][2]:16.2f}" if isinstance(value, dict) else f"{'-':>16}"
                 for value in (found[run] for run in runs)]
        print(f"{name:<10} {frequency / 1e3:13.6g} " + " ".join(cells))


def plot_spectra(path, found):
    plt = channel.pyplot()
    figure, axes = plt.subplots(figsize=(7, 4.5))
    labels = {"transistors": "transistors, every leaf extracted", "model": "model fitted at the corner",
              "floor": "model with a linear amplifier, the floor"}
    for index, run in enumerate(labels):
        if not isinstance(found[run], dict):
            continue
        shown = np.flatnonzero(found[run]["frequency"] <= 2e6)
        axes.plot(found[run]["frequency"][shown] / 1e6, channel.dbc(found[run], shown), color=f"C{index}",
                  linewidth=0.8, marker=".", markersize=3, label=labels[run])
    channel.spectrum_axes(axes, -200)
    axes.set_title(f"towgain_g4, {TONES_HZ[0] / 1e3:g} kHz and {TONES_HZ[1] / 1e3:g} kHz, 125 mV each at out",
                   fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def every_leaf_extracted(netlist, leaves=LEAVES):
    """Each leaf of the run is signoff's extraction of its layout, on kit devices."""
    transistor_cells(netlist, leaves)
    text = Path(netlist).read_text(errors="replace")
    drawn = set(re.findall(r"(?im)^\*\s*(\w+), extracted by magic\s*$", text))
    missing = [leaf for leaf in leaves if leaf not in drawn]
    if missing:
        raise RunError(f"{netlist}: {', '.join(missing)} not extracted from the layout")


def transistor_plots(run, fit, expected):
    """Plot and operating point of a transistor run at the fit's corner, or its RunError."""
    try:
        every_leaf_extracted(run / "cells.spice")
        same_corner(fit, (run / "run.sp").read_text())
        if temperatures(run / "run.log") != expected:
            raise RunError(f"{run / 'run.log'}: the run was at {sorted(temperatures(run / 'run.log'))} C, "
                           f"not at {sorted(expected)} C")
        return channel.result(run, "run.sp", 0, RAW, "tran"), channel.result(run, "run.sp", 0, "op.raw", None)
    except RunError as error:
        return error


def model(arguments):
    run, fit, build = arguments.run, arguments.fit, arguments.build
    runs = [run] + ([arguments.finer] if arguments.finer else [])
    missing = [str(path) for folder in runs for path in (folder / "run.sp", folder / "run.log", folder / RAW,
                                                         folder / "cells.spice") if not path.is_file()]
    missing += [str(path) for path in (fit / "header.spice", fit / "towgain_amp_fit.spice", arguments.osdi)
                if not path.is_file()]
    if missing:
        raise RunError(f"missing {', '.join(missing)}")
    expected = temperatures(run / "run.log")
    folders = prepare(build, fit, arguments.osdi, run)
    plots = model_runs(folders, arguments.simulator, expected)
    plots["transistors"] = transistor_plots(run, fit, expected)
    if arguments.finer:
        plots["finer"] = transistor_plots(arguments.finer, fit, expected)

    found = {}
    for name in [name for name in RUNS if name in plots]:
        try:
            found[name] = plots[name] if isinstance(plots[name], Exception) else figures(*plots[name])
        except (NoFigure, channel.NoFigure) as reason:
            found[name] = reason
    if any(isinstance(value, dict) for value in found.values()):
        table(found)
        plot_spectra(build / "two_tone_g4.png", found)

    for name in found:
        value = found[name]
        if isinstance(value, Exception):
            print(f"{name}: {'run failed' if isinstance(value, RunError) else 'no figure'}: {value}")
            continue
        count, shortest, longest = value["steps"]
        print(f"{name}: {count} steps of {shortest * 1e9:.3g} ns to {longest * 1e9:.3g} ns in the "
              f"{value['span_s'] * 1e6:g} us window")
        say(f"{name}_tone_in_mv", value["source_v"] * 1e3)
        say(f"{name}_tone_out_mv", value["tone_v"] * 1e3)
        say(f"{name}_drift_dbc", value["drift_dbc"])
        say(f"{name}_off_pattern_dbc", value["off_pattern_dbc"])
    if isinstance(found["transistors"], dict) and isinstance(found.get("finer"), dict):
        say("step_change_db", abs(found["finer"]["im3_dbc"] - found["transistors"]["im3_dbc"]))
    for name in ("transistors", "model", "floor"):
        value = found[name]
        if isinstance(value, Exception):
            continue
        try:
            if name == "floor":
                settled(value)
                say("floor_im3_dbc", value["im3_dbc"])
            elif name == "transistors":
                say("transistors_im3_dbc", im3_figure(value, found["floor"], found.get("finer")))
            else:
                say("model_im3_dbc", im3_figure(value, found["floor"]))
        except NoFigure as reason:
            print(f"{name}_im3_dbc: no figure: {reason}")
    return 2 if any(isinstance(value, RunError) for value in found.values()) else 0


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m towgain.twotone")
    commands = parser.add_subparsers(dest="command", required=True)
    after = commands.add_parser("post", help="figures of the transistor run, in $SIGNOFF_DIR")
    after.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    beside = commands.add_parser("model", help="the model in the circuit of a transistor run")
    beside.add_argument("--fit", required=True, type=Path, help="model bench folder of header.spice and the card")
    beside.add_argument("--run", required=True, type=Path, help="folder of the two_tone run")
    beside.add_argument("--finer", type=Path, help="folder of the same run at a finer step bound")
    beside.add_argument("--build", type=Path, default=Path("build/two_tone/model"), help="model run folder")
    beside.add_argument("--osdi", type=Path, default=channel.OSDI, help="compiled towgain_amp model")
    beside.add_argument("--simulator", default="ngspice")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "post":
            post(arguments.folder)
            return 0
        return model(arguments)
    except (NoFigure, channel.NoFigure) as reason:
        print(f"two_tone: no figure: {reason}")
        return 0
    except (OSError, RunError, RawFileError) as error:
        print(f"two_tone: cannot read the run: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
