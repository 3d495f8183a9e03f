# ----------------------------------------------------------------------------
# curves.py    typical curves of the datasheet from bench runs
# ----------------------------------------------------------------------------
"""python3 -m towgain.curves [PLOT ...], after signoff sim of each bench into RUNS/BENCH.

A plot is written only from a whole run that its figures can be read from.
Any plot that can't be drawn is named on stderr and the exit status is 1.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path
from unittest import mock

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter, LogLocator, MultipleLocator, NullFormatter

from . import loop, post, transient
from .raw import RawFileError
from .run import LEAVES, Run, RunError

LIMITS    = Path(__file__).resolve().parents[1] / "signoff" / "towgain.limits.toml"
CORE      = ("towgain_fc", "towgain_boost_p", "towgain_boost_n")
MAX_BYTES = 150_000
SIZE      = (6.4, 4.0)
DPI       = 100
EDGES     = post.STEP_EDGES
HOLD      = post.STEP_HOLD
AT        = post.SPOT


class CurveError(RuntimeError):
    """A plot that can't be drawn from what its run left."""


# ----------------------------------------------------------------------------
# Runs and limits
# ----------------------------------------------------------------------------

def run_folder(runs, bench, corner, out=None):
    """The one corner folder that signoff sim left under RUNS/OUT (OUT the bench by default), its name maybe suffixed."""
    top = Path(runs) / (out or bench) / "spec" / bench
    found = sorted(path for path in top.glob(f"{corner}*") if path.is_dir()
                   and (path.name == corner or path.name.startswith(f"{corner}_")))
    # signoff sim also runs the rows of the low-power mode, in a folder suffixed
    # with lp; the corner's own folder is the full-power run
    if any(path.name == corner for path in found):
        found = [path for path in found if path.name == corner]
    if not found:
        raise CurveError(f"{top}: no run at {corner}; run signoff sim with --out {Path(runs) / (out or bench)}")
    if len(found) > 1:
        raise CurveError(f"{top}: {len(found)} runs at {corner} ({', '.join(path.name for path in found)})")
    return found[0]


def open_run(folder):
    """(Run, caption) of a run folder, its corner taken from the deck that signoff wrote."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise CurveError(f"{deck}: no deck")
    with deck.open(errors="replace") as file:
        title = file.readline()
    match = re.match(r"\* run at (\S+), (\S+) V, (\S+) C", title)
    if not match:
        raise CurveError(f"{deck}: title line '{title.strip()}' names no corner")
    corner, vdd, temp = match.groups()
    with mock.patch.dict("os.environ", {"SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp}):
        run = Run(folder)
    run.check()
    bench = folder.parent.name
    return run, f"{corner}, {vdd} V, {temp} C, {netlist_source(run.netlist)}, signoff sim {bench}"


def netlist_source(netlist):
    """Which of the drawn cells the run took from their layouts."""
    text = netlist.read_text(errors="replace") if netlist.is_file() else ""
    extracted = [cell for cell in LEAVES if re.search(rf"(?im)^\*\s*{cell}, extracted by magic", text)]
    if len(extracted) == len(LEAVES):
        return "extracted layout"
    if set(extracted) == set(CORE):
        return "extracted core"
    if not extracted:
        return "schematic"
    return "extracted " + " and ".join(extracted)


def limit(figure, side, limits=LIMITS):
    """The min or max of the specification row that judges a figure."""
    with open(limits, "rb") as file:
        rows = tomllib.load(file).get("spec", [])
    for row in rows:
        if row.get("figure") == figure and side in row:
            return float(row[side])
    raise CurveError(f"{limits}: no row sets a {side} on {figure}")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def new_figure(height=SIZE[1]):
    return Figure(figsize=(SIZE[0], height), dpi=DPI, layout="constrained")


def titled(figure, title, caption):
    figure.suptitle(f"{title}\n{caption}", fontsize=10)


def save(figure, path):
    """Write through a temporary file, so that a failed plot leaves no half-written PNG."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".part")
    figure.savefig(partial, dpi=DPI, format="png", metadata={"Software": None})
    size = partial.stat().st_size
    if size >= MAX_BYTES:
        partial.unlink()
        raise CurveError(f"{path} would be {size / 1e3:.0f} kB, over {MAX_BYTES / 1e3:.0f} kB")
    partial.replace(path)
    return size


def log_grid(axes):
    axes.grid(True, which="major", color="0.8", linewidth=0.6)
    axes.grid(True, which="minor", color="0.92", linewidth=0.4)


def figure_of(what, action):
    """Call action; a circuit that did not do what its bench measures is no plot either."""
    try:
        return action()
    except post.NoFigure as reason:
        raise CurveError(f"{what}: {reason}") from None


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def open_loop(folder, what):
    """(caption, frequency, loop gain, margins, phase reference) of an openloop run."""
    run, caption = open_run(folder)
    frequency, response, _ = post.probe_loop(run, "loop", "v(out)", "i(vprobe)")
    found = figure_of(what, lambda: post.read_margins(frequency, response, "main loop"))
    return caption, frequency, response, found, -180 + 360 * round(found["dc_phase_deg"] / 360)


def bode_axes(figure):
    return figure.subplots(2, 1, sharex=True, height_ratios=(3, 2))


def finish_bode(gain_axes, phase_axes, frequency):
    gain_axes.axhline(0, color="0.4", linewidth=0.8)
    gain_axes.set_ylabel("gain (dB)")
    phase_axes.yaxis.set_major_locator(MultipleLocator(90))
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.xaxis.set_major_locator(LogLocator(base=10, numticks=20))
        log_grid(axes)
    phase_axes.set_xlim(frequency[0], frequency[-1])


def plot_openloop(folder, path):
    caption, frequency, response, found, reference = open_loop(folder, "open loop")
    phase = loop.phase_deg(response)
    unity, margin = found["unity_hz"], found["pm_deg"]

    # gain, then phase, with the unity-gain crossing
    figure = new_figure()
    gain_axes, phase_axes = bode_axes(figure)
    gain_axes.semilogx(frequency, 20 * np.log10(np.abs(response)), color="C0")
    gain_axes.plot(unity, 0, "o", color="C3", markersize=4)
    gain_axes.annotate(f"GBW {unity / 1e6:.1f} MHz", (unity, 0), xytext=(6, 8), textcoords="offset points",
                       ha="left", fontsize=9, color="C3")
    gain_axes.annotate(f"{found['gain_db']:.0f} dB at {frequency[0]:g} Hz", (frequency[0], found["gain_db"]),
                       xytext=(6, -14), textcoords="offset points", fontsize=9)

    phase_axes.semilogx(frequency, phase, color="C0")
    phase_axes.axhline(reference, color="0.4", linewidth=0.8)
    phase_axes.annotate("", (unity, reference + margin), xytext=(unity, reference),
                        arrowprops={"arrowstyle": "<->", "color": "C3", "shrinkA": 0, "shrinkB": 0})
    phase_axes.annotate(f"PM {margin:.1f}°", (unity, reference + margin / 2), xytext=(6, 0),
                        textcoords="offset points", va="center", fontsize=9, color="C3")
    lowest = min(np.min(phase), reference)
    phase_axes.set_ylim(45 * np.floor(lowest / 45) - 10, 45 * np.ceil(max(np.max(phase), 0) / 45) + 10)
    for axes in (gain_axes, phase_axes):
        axes.axvline(unity, color="C3", linestyle=":", linewidth=0.8)
    finish_bode(gain_axes, phase_axes, frequency)
    titled(figure, "Open-loop gain and phase into 10 pF and the feedback network", caption)
    size = save(figure, path)
    return size, f"GBW {unity / 1e6:.3f} MHz, PM {margin:.2f} deg, DC gain {found['gain_db']:.1f} dB"


def plot_modes(folders, path):
    """Open-loop gain and phase at full power and with lp high, from two openloop runs."""
    figure = new_figure()
    gain_axes, phase_axes = bode_axes(figure)
    figures, captions = [], []
    for (mode, folder), color in zip(folders, ("C0", "C1")):
        caption, frequency, response, found, reference = open_loop(folder, f"open loop, {mode}")
        unity, margin = found["unity_hz"], found["pm_deg"]
        label = f"{mode}: GBW {unity / 1e6:.1f} MHz, PM {margin:.1f}°"
        gain_axes.semilogx(frequency, 20 * np.log10(np.abs(response)), color=color, label=label)
        gain_axes.plot(unity, 0, "o", color=color, markersize=4)
        phase_axes.semilogx(frequency, loop.phase_deg(response) - reference - 180, color=color)
        for axes in (gain_axes, phase_axes):
            axes.axvline(unity, color=color, linestyle=":", linewidth=0.8)
        figures.append(f"{mode} GBW {unity / 1e6:.3f} MHz, PM {margin:.2f} deg, DC gain {found['gain_db']:.1f} dB")
        captions.append(caption)

    gain_axes.legend(fontsize=8, loc="upper right")
    phase_axes.axhline(-180, color="0.4", linewidth=0.8)
    phase_axes.set_ylim(-280, 10)
    finish_bode(gain_axes, phase_axes, frequency)
    titled(figure, "Open-loop gain and phase at full power and with lp high", f"{captions[0]}, and --at lp=1 for lp high")
    size = save(figure, path)
    return size, "; ".join(figures)


def plot_step(folder, path):
    run, caption = open_run(folder)
    trace = run.plot("step.raw", "tran")
    time, out, pin = trace["time"].real, trace["v(out)"].real, trace["v(in)"].real
    ends = (*EDGES[1:], time[-1])
    edges = []
    for at, until in zip(EDGES, ends):
        swing, _, settle = figure_of("step", lambda: post.step_edge(time, out, pin, at, until, HOLD))
        final = transient.window_mean(time, out, until - HOLD, until)
        edges.append((at, until, swing, settle, final))

    figure = new_figure(4.8)
    grid = figure.add_gridspec(2, 2)

    # whole run
    whole = figure.add_subplot(grid[0, :])
    whole.plot(time * 1e6, out, color="C0", label="out")
    whole.plot(time * 1e6, pin, color="0.55", linewidth=0.9, label="in")
    whole.set_xlim(time[0] * 1e6, time[-1] * 1e6)
    whole.set_xlabel("time (µs)")
    whole.set_ylabel("voltage (V)")
    whole.grid(True, color="0.88", linewidth=0.6)

    # tail of each edge about its final value
    for column, (name, (at, until, swing, settle, final)) in enumerate(zip(("falling", "rising"), edges)):
        band = 1e-4 * abs(swing)
        inside = (time >= at) & (time <= until)
        since = (time[inside] - at) * 1e9
        error = (out[inside] - final) * 1e6
        axes = figure.add_subplot(grid[1, column])
        axes.axhspan(-band * 1e6, band * 1e6, color="C2", alpha=0.18, linewidth=0)
        axes.plot(since, error, color="C0")
        axes.axvline(settle * 1e9, color="C3", linestyle="--", linewidth=0.9)
        axes.annotate(f"{settle * 1e9:.0f} ns", (settle * 1e9, 3.2 * band * 1e6), xytext=(4, 0),
                      textcoords="offset points", fontsize=9, color="C3", va="center")
        axes.set_xlim(0, min(2 * settle, until - at) * 1e9)
        axes.set_ylim(-4 * band * 1e6, 4 * band * 1e6)
        axes.set_title(f"{name} edge at {at * 1e6:g} µs, ±0.01% is ±{band * 1e6:.0f} µV", fontsize=9)
        axes.set_xlabel("time after the edge (ns)")
        axes.grid(True, color="0.88", linewidth=0.6)
        if column == 0:
            axes.set_ylabel("out − final (µV)")
        whole.axvspan(at * 1e6, (at + settle) * 1e6, color="C3", alpha=0.08, linewidth=0,
                      label="settling" if column == 0 else None)

    whole.legend(loc="lower right", fontsize=8, frameon=False)
    titled(figure, "0.5 V output step of the gain-of-4 stage, 10 pF load", caption)
    size = save(figure, path)
    return size, ", ".join(f"settling {name} {edge[3] * 1e9:.1f} ns" for name, edge in zip(("fall", "rise"), edges))


def plot_wakeup(folder, path):
    run, caption = open_run(folder)
    trace = run.plot("wakeup.raw", "tran")
    time, out, pd = trace["time"].real, trace["v(out)"].real, trace["v(pd)"].real
    starts = figure_of("wake-up", lambda: post.wake_times(time, out, trace["v(xdut.xamp.gp)"].real,
                                                          trace["v(xdut.xamp.gn)"].real, run.vdd))

    figure = new_figure(4.8)
    grid = figure.add_gridspec(2, 2)

    # whole run, pd on a second axis
    whole = figure.add_subplot(grid[0, :])
    whole.plot(time * 1e6, out, color="C0", label="out")
    whole.set_ylabel("out (V)")
    whole.set_xlabel("time (µs)")
    whole.set_xlim(time[0] * 1e6, time[-1] * 1e6)
    whole.grid(True, color="0.88", linewidth=0.6)
    level = whole.twinx()
    level.plot(time * 1e6, pd, color="0.55", linewidth=0.9)
    level.set_ylabel("pd (V)", color="0.4")

    # out about its final value after each falling edge of pd
    for column, (name, at, settle, final) in enumerate(starts):
        inside = (time >= at) & (time <= at + 2.5 * settle)
        axes = figure.add_subplot(grid[1, column])
        axes.axhspan(-1, 1, color="C2", alpha=0.18, linewidth=0)
        axes.plot((time[inside] - at) * 1e6, (out[inside] - final) * 1e3, color="C0")
        axes.axvline(settle * 1e6, color="C3", linestyle="--", linewidth=0.9)
        axes.annotate(f"{settle * 1e6:.2f} µs", (settle * 1e6, 6), xytext=(4, 0), textcoords="offset points",
                      fontsize=9, color="C3", va="center")
        axes.set_xlim(0, 2.5 * settle * 1e6)
        axes.set_ylim(-10, 10)
        axes.set_title(f"{name} start, pd falls at {at * 1e6:g} µs", fontsize=9)
        axes.set_xlabel("time after pd falls (µs)")
        axes.grid(True, color="0.88", linewidth=0.6)
        if column == 0:
            axes.set_ylabel("out − final (mV)")
        whole.axvspan(at * 1e6, (at + settle) * 1e6, color="C3", alpha=0.08, linewidth=0)

    titled(figure, "Wake-up of the gain-of-4 stage, with the ±1 mV band", caption)
    size = save(figure, path)
    return size, ", ".join(f"wake-up {name} {settle * 1e6:.3f} us" for name, _, settle, _ in starts)


def plot_psrr(folder, path):
    run, caption = open_run(folder)
    frequency, gain, ripple = post.supply_rejection(run)
    rejection = post.rejection_db(gain, ripple)
    at = post.rejection_db(loop.value_at(frequency, gain, AT), loop.value_at(frequency, ripple, AT))
    floor = limit("psrr.psrr_db", "min")

    figure = new_figure()
    axes = figure.subplots()
    axes.semilogx(frequency, rejection, color="C0")
    axes.axhline(floor, color="C3", linestyle="--", linewidth=0.9)
    axes.text(frequency[0] * 1.3, floor + 1.5, f"limit {floor:g} dB at {AT / 1e3:g} kHz", color="C3", fontsize=9)
    axes.axvline(AT, color="0.5", linestyle=":", linewidth=0.8)
    axes.plot(AT, at, "o", color="C3", markersize=4)
    axes.annotate(f"{at:.1f} dB at {AT / 1e3:g} kHz", (AT, at), xytext=(8, 8), textcoords="offset points", fontsize=9)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(min(np.min(rejection), floor) - 10, np.max(rejection) + 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    log_grid(axes)
    titled(figure, "Rejection of VDD referred to the input, gain-of-4 stage", caption)
    size = save(figure, path)
    return size, f"PSRR {at:.2f} dB at {AT / 1e3:g} kHz"


def plot_noise(folder, path):
    run, caption = open_run(folder)
    spectrum = run.plot("noise.raw", "noise")
    frequency = spectrum["frequency"].real
    density = spectrum["inoise_spectrum"].real
    if not np.all(density > 0):
        raise CurveError(f"{folder}: the input noise is zero or negative somewhere")
    at = abs(loop.value_at(frequency, density, AT))

    figure = new_figure()
    axes = figure.subplots()
    axes.loglog(frequency, density * 1e9, color="C0")
    axes.axvline(AT, color="0.5", linestyle=":", linewidth=0.8)
    axes.plot(AT, at * 1e9, "o", color="C3", markersize=4)
    axes.annotate(f"{at * 1e9:.1f} nV/√Hz at {AT / 1e3:g} kHz", (AT, at * 1e9), xytext=(8, 8),
                  textcoords="offset points", fontsize=9)
    axes.text(0.98, 0.96, "amplifier as a unity follower,\nthe feedback network a load only",
              transform=axes.transAxes, ha="right", va="top", fontsize=8, color="0.3")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.yaxis.set_major_locator(LogLocator(base=10, subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/√Hz)")
    log_grid(axes)
    titled(figure, "Input-referred noise density", caption)
    size = save(figure, path)
    return size, f"noise {at * 1e9:.2f} nV/rtHz at {AT / 1e3:g} kHz"


def read_filter(path):
    """(frequency, measured dB, ideal dB, comment) of a filter record."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no filter record; the filter run writes it")
    rows, comment = [], ""
    with path.open(newline="") as file:
        for words in csv.reader(file):
            if not words or not "".join(words).strip():
                continue
            if words[0].lstrip().startswith("#"):
                comment = comment or ",".join(words).lstrip("# ").strip()
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                # a line of column names ahead of the data
                if rows:
                    raise CurveError(f"{path}: '{','.join(words)}' is not a row of numbers") from None
                continue
            if len(values) < 3:
                raise CurveError(f"{path}: '{','.join(words)}' has fewer than three columns")
            rows.append(values[:3])
    data = np.array(rows)
    if len(data) < 2:
        raise CurveError(f"{path}: fewer than two rows of data")
    if np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0) or not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: frequencies must be positive and rise, and every value finite")
    return data[:, 0], data[:, 1], data[:, 2], comment


def plot_filter(record, path, corner):
    frequency, measured, ideal, _ = read_filter(record)

    figure = new_figure()
    magnitude_axes, error_axes = figure.subplots(2, 1, sharex=True, height_ratios=(3, 1.4))
    magnitude_axes.semilogx(frequency, measured, color="C0", linewidth=2.2, label="simulated")
    magnitude_axes.semilogx(frequency, ideal, color="0.15", linestyle="--", linewidth=0.9, label="ideal")
    magnitude_axes.set_ylabel("magnitude (dB)")
    magnitude_axes.legend(fontsize=8, frameon=False)
    error_axes.semilogx(frequency, measured - ideal, color="C0")
    error_axes.axhline(0, color="0.5", linewidth=0.8)
    error_axes.set_ylabel("difference (dB)")
    error_axes.set_xlabel("frequency (Hz)")
    error_axes.set_xlim(frequency[0], frequency[-1])
    for axes in (magnitude_axes, error_axes):
        log_grid(axes)
    caption = f"{corner}, model alone fitted at {corner}, make filter ({Path(record).name})"
    titled(figure, "Channel filter magnitude response against the ideal Butterworth", caption)
    size = save(figure, path)
    worst = np.max(np.abs(measured - ideal))
    return size, f"largest difference from ideal {worst:.3f} dB"


BENCHES = {"openloop": plot_openloop, "step": plot_step, "psrr": plot_psrr, "noise": plot_noise, "wakeup": plot_wakeup}
PLOTS   = (*BENCHES, "openloop_lp", "filter")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m towgain.curves")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)} (default all)")
    parser.add_argument("--no-filter", action="store_true", help="the transistor plots alone")
    parser.add_argument("--runs", default="build/curves", help="folder holding one signoff sim --out folder a bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--records", default="records", help="folder of filter_ac_CORNER.csv")
    parser.add_argument("--out", default="doc/curves", help="folder of the PNG files")
    arguments = parser.parse_args(argv)
    unknown = sorted(set(arguments.plots) - set(PLOTS))
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    plots = arguments.plots or [name for name in PLOTS if not (arguments.no_filter and name == "filter")]

    failed = []
    for name in plots:
        path = Path(arguments.out) / f"{name}.png"
        try:
            if name == "filter":
                record = Path(arguments.records) / f"filter_ac_{arguments.corner}.csv"
                size, figures = plot_filter(record, path, arguments.corner)
            elif name == "openloop_lp":
                folders = [(mode, run_folder(arguments.runs, "openloop", arguments.corner, out))
                           for mode, out in (("full power", "openloop"), ("lp high", "openloop_lp"))]
                size, figures = plot_modes(folders, path)
            else:
                folder = run_folder(arguments.runs, name, arguments.corner)
                size, figures = BENCHES[name](folder, path)
        except (CurveError, RunError, RawFileError, loop.LoopError, transient.TransientError) as error:
            print(f"curves: no {name} plot: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"{path} ({size / 1e3:.0f} kB): {figures}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
