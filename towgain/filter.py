# ----------------------------------------------------------------------------
# filter.py    channel filter records on the amplifier model
# ----------------------------------------------------------------------------
"""python3 -m towgain.filter --fit DIR --corner NAME --out records

A run that could not be read leaves its CSV with a 'run failed' line, and the
script exits with status 2. A figure that the run does not give is written as
'no figure' with its reason.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .raw import RawFileError, read_plot
from .run import RunError

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "filter"
OSDI = Path("build/model/towgain_amp.osdi")
FIT_FILES = ("header.spice", "towgain_amp_fit.spice")

# ideal response
CORNER_HZ = 1e6
ORDER = 4
PASSBAND_HZ = 0.5e6
STOP_HZ = 4e6
RESTING_V = 0.05

# two-tone run, as in filter/filter_two_tone.sp
TONES_HZ = (400e3, 500e3)
PERIODS = 200
SAMPLE_S = 10e-9
NEAR_BINS = 5
FLOOR_MARGIN_DB = 20.0
LEAKAGE_DB = -100.0

# a linear amplifier for the floor run, in both modes: no tanh, no clamps
LINEAR = {name + suffix: value for suffix in ("", "_lp")
          for name, value in {"itail": "1", "isrc": "1", "isink": "1", "vol": "-1e3", "voh": "1e3"}.items()}

ERROR_LINE = re.compile(r"Error|error:")


class NoFigure(Exception):
    """The run does not give this figure."""


# ----------------------------------------------------------------------------
# AC response
# ----------------------------------------------------------------------------

def butterworth_db(frequency, corner=CORNER_HZ, order=ORDER):
    """Magnitude of the unity-gain Butterworth low-pass, dB."""
    ratio = np.asarray(frequency, dtype=float) / corner
    return -10 * np.log10(1 + ratio ** (2 * order))


def ac_figures(frequency, response):
    """Passband error against the ideal, -3 dB frequency and stopband attenuation.

    The -3 dB frequency and the attenuation are taken against the gain at the
    lowest frequency of the sweep. The passband error is taken against the
    ideal unity-gain magnitude, so it holds the DC gain error too.
    """
    frequency = np.asarray(frequency, dtype=float)
    measured = 20 * np.log10(np.abs(response))
    inside = frequency <= PASSBAND_HZ
    if not inside.any():
        raise NoFigure(f"the sweep starts above {PASSBAND_HZ:g} Hz")
    found = {"dc_gain_db": measured[0],
             "passband_error_db": float(np.max(np.abs(measured - butterworth_db(frequency))[inside]))}

    relative = measured - measured[0]
    below = np.flatnonzero(relative < -10 * np.log10(2))
    if not below.size or below[0] == 0:
        raise NoFigure(f"the response does not fall through -3 dB between {frequency[0]:g} Hz and {frequency[-1]:g} Hz")
    index = below[0]
    log_f = np.interp(-10 * np.log10(2), relative[index - 1:index + 1][::-1], np.log(frequency[index - 1:index + 1])[::-1])
    found["f_3db_hz"] = float(np.exp(log_f))

    if not frequency[0] <= STOP_HZ <= frequency[-1]:
        raise NoFigure(f"the sweep does not reach {STOP_HZ:g} Hz")
    found["attenuation_db"] = float(-np.interp(np.log(STOP_HZ), np.log(frequency), relative))
    return found


# ----------------------------------------------------------------------------
# Two tones
# ----------------------------------------------------------------------------

def products(low, high):
    """Name and frequency of each tone and product that the record lists."""
    return [("tone1", low), ("tone2", high),
            ("im3_low", 2 * low - high), ("im3_high", 2 * high - low),
            ("im2_low", high - low), ("im2_high", low + high),
            ("im5_low", 3 * low - 2 * high), ("im5_high", 3 * high - 2 * low),
            ("hd2_tone1", 2 * low), ("hd2_tone2", 2 * high),
            ("hd3_tone1", 3 * low), ("hd3_tone2", 3 * high)]


def spectrum(time, values, span, step=SAMPLE_S):
    """Peak amplitude of each bin over the last `span` seconds.

    ngspice steps are uneven, so the trace is put on an even grid by a cubic
    spline first. Its error falls as the fourth power of the step.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise RunError(f"the run holds {time[-1] - time[0]:.6g} s, less than the {span:.6g} s window")
    points = int(round(span / step))
    grid = time[-1] - span + np.arange(points) * (span / points)
    keep = np.searchsorted(time, grid[0]) - 2
    spline = CubicSpline(time[max(keep, 0):], values[max(keep, 0):])
    amplitude = np.abs(np.fft.rfft(spline(grid))) * 2 / points
    amplitude[0] /= 2
    return np.arange(amplitude.size) / span, amplitude


def two_tone(time, source, out, tones=TONES_HZ, periods=PERIODS):
    """Levels of the tones and products at out, dBc against the mean output tone."""
    low, high = tones
    span = periods / (high - low)
    frequency, at_source = spectrum(time, source, span)
    _, at_out = spectrum(time, out, span)
    bins = {name: int(round(value * span)) for name, value in products(low, high)}
    for value in tones:
        where = int(round(value * span))
        if abs(where - value * span) > 1e-6:
            raise NoFigure(f"{value:g} Hz is not on a bin of the {span:g} s window")
        leak = max(at_source[where - 1], at_source[where + 1]) / at_source[where]
        if 20 * np.log10(leak + 1e-300) > LEAKAGE_DB:
            raise NoFigure(f"the source tone at {value:g} Hz leaks into its neighbour bins "
                           f"({20 * np.log10(leak):.1f} dB), so the run and the script disagree on the tones")
    tone = (at_out[bins["tone1"]] + at_out[bins["tone2"]]) / 2
    drive = (at_source[bins["tone1"]] + at_source[bins["tone2"]]) / 2
    if tone < drive / 2:
        raise NoFigure(f"the tones reach out at {20 * np.log10(tone / drive):.1f} dB of the source")
    found = {"source_v": drive, "tone_v": tone, "span_s": span, "frequency": frequency, "amplitude": at_out}
    found["levels"] = {name: (frequency[where], at_out[where], dbc(found, where)) for name, where in bins.items()}
    found["im3_dbc"] = max(found["levels"]["im3_low"][2], found["levels"]["im3_high"][2])
    return found


def dbc(found, where):
    """Level of a bin against the mean output tone."""
    return 20 * np.log10(found["amplitude"][where] / found["tone_v"] + 1e-300)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def linearized(card):
    """The fit card with a linear input pair and output stage and no clamps."""
    lines = card.split("\n")
    start = next((index for index, line in enumerate(lines) if line.lower().startswith(".model")), None)
    if start is None:
        raise RunError("the fit file holds no .model card")
    end = start
    while end + 1 < len(lines) and lines[end + 1].startswith("+"):
        end += 1
    for index in range(start, end + 1):
        for name in LINEAR:
            lines[index] = re.sub(rf"(?i)\s{name}\s*=\s*\S+", "", lines[index])
    lines.insert(end + 1, "+ " + " ".join(f"{name}={value}" for name, value in LINEAR.items()))
    return "\n".join(lines)


def prepare(folder, fit, osdi, linear=False, decks=None):
    """A fresh run folder holding the decks (the filter's by default), the corner and the model."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if decks is None:
        decks = sorted(DECKS.glob("*.sp")) + sorted(DECKS.glob("*.spice"))
    for path in decks:
        shutil.copy(path, folder)
    shutil.copy(fit / "header.spice", folder)
    card = (fit / "towgain_amp_fit.spice").read_text()
    (folder / "towgain_amp_fit.spice").write_text(linearized(card) if linear else card)
    shutil.copy(osdi, folder / "towgain_amp.osdi")
    return folder


def start(folder, deck, simulator):
    log = open(folder / f"{Path(deck).stem}.log", "wb")
    try:
        return subprocess.Popen([simulator, "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log
    except OSError as error:
        log.close()
        raise RunError(f"{simulator}: {error}") from None


def finish(process, log):
    """Exit status and CPU seconds of the simulator."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log.close()
    return process.returncode, usage.ru_utime + usage.ru_stime


def check_log(path):
    """ngspice reports errors inside .control and still exits 0, so its log is read."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no simulator log")
    for line in path.read_text(errors="replace").split("\n"):
        if ERROR_LINE.search(line):
            raise RunError(f"{path.name}: {line.strip()}")


def result(folder, deck, status, raw, kind):
    """The plot of a finished run, once its log and exit status are clean."""
    check_log(folder / f"{Path(deck).stem}.log")
    if status != 0:
        raise RunError(f"{deck} exited with status {status}")
    try:
        return read_plot(folder / raw, kind)
    except RawFileError as error:
        raise RunError(str(error)) from None


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def ac_record(path, heading, plot, point):
    frequency = plot["frequency"].real
    response = plot["v(out)"] / plot["v(src)"]
    try:
        resting = point["v(out)"].real[0] - point["v(vcm)"].real[0]
        if abs(resting) > RESTING_V:
            raise NoFigure(f"out rests {resting * 1e3:.1f} mV from vcm, so the filter is not at its operating point")
        found = ac_figures(frequency, response)
        words = [f"passband_error_db={found['passband_error_db']:.4f} (0 to {PASSBAND_HZ / 1e6:g} MHz)",
                 f"f_3db_mhz={found['f_3db_hz'] / 1e6:.5f}", f"attenuation_4mhz_db={found['attenuation_db']:.2f}",
                 f"dc_gain_db={found['dc_gain_db']:.4f}", f"out rests {round(resting * 1e3, 3) + 0.0:.3f} mV from vcm"]
    except NoFigure as reason:
        words = [f"no figure: {reason}"]
    measured = 20 * np.log10(np.abs(response))
    with open(path, "w") as file:
        file.write(f"# {heading}: {', '.join(words)}\n")
        file.write("frequency_hz,measured_db,ideal_db\n")
        for row in zip(frequency, measured, butterworth_db(frequency)):
            file.write("{:.6g},{:.5f},{:.5f}\n".format(*row))
    return words


def steps(plot, span):
    """Count and range of the simulator's steps inside the window, seconds."""
    time = plot["time"].real
    inside = np.diff(time[time >= time[-1] - span])
    return inside.size, inside.min(), inside.max()


def floor_words(found, floor):
    """The IM3 figure, kept only when the linear run's floor is well below it."""
    if isinstance(floor, Exception):
        return f"im3_dbc: no figure: linear run: {floor}"
    level = max(floor["levels"]["im3_low"][2], floor["levels"]["im3_high"][2])
    if level > found["im3_dbc"] - FLOOR_MARGIN_DB:
        return f"im3_dbc: no figure: the linear run's floor of {level:.1f} dBc is within {FLOOR_MARGIN_DB:g} dB of it"
    return f"im3_dbc={found['im3_dbc']:.2f}, linear floor {level:.1f} dBc"


def two_tone_record(path, heading, found, floor, count):
    words = [f"tones {TONES_HZ[0] / 1e3:g} kHz and {TONES_HZ[1] / 1e3:g} kHz",
             f"{found['source_v'] * 1e3:.1f} mV each at the source and {found['tone_v'] * 1e3:.1f} mV at out",
             floor_words(found, floor),
             f"{count[0]} steps of {count[1] * 1e9:.3g} ns to {count[2] * 1e9:.3g} ns in the window"]
    linear = floor if isinstance(floor, dict) else None
    levels, span = found["levels"], found["span_s"]
    with open(path, "w") as file:
        file.write(f"# {heading}: {', '.join(words)}\n")
        file.write("row,frequency_hz,amplitude_v,dbc,linear_dbc\n")
        for name, (frequency, amplitude, level) in levels.items():
            other = f"{linear['levels'][name][2]:.2f}" if linear else ""
            file.write(f"{name},{frequency:.6g},{amplitude:.6e},{level:.2f},{other}\n")
        near = sorted({int(round(frequency * span)) + offset for name, (frequency, _, _) in levels.items()
                       if name.startswith(("tone", "im3")) for offset in range(-NEAR_BINS, NEAR_BINS + 1)})
        for where in near:
            amplitude = found["amplitude"][where]
            other = f"{dbc(linear, where):.2f}" if linear else ""
            file.write(f"spectrum,{found['frequency'][where]:.6g},{amplitude:.6e},{dbc(found, where):.2f},{other}\n")
    return words


def failed_record(path, heading, error):
    with open(path, "w") as file:
        file.write(f"# {heading}: run failed: {error}\n")


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def ac_plot(path, corner, plot):
    plt = pyplot()
    frequency = plot["frequency"].real
    measured = 20 * np.log10(np.abs(plot["v(out)"] / plot["v(src)"]))
    ideal = butterworth_db(frequency)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 6), sharex=True, height_ratios=(2, 1))
    upper.semilogx(frequency, ideal, color="0.6", linewidth=3, label="ideal Butterworth, 1 MHz")
    upper.semilogx(frequency, measured, color="C0", label="channel_filter")
    upper.set_ylim(-100, 5)
    upper.set_ylabel("gain (dB)")
    upper.legend(loc="lower left")
    upper.grid(True, which="both", alpha=0.3)
    lower.semilogx(frequency, measured - ideal, color="C0")
    lower.axvline(PASSBAND_HZ, color="0.5", linestyle=":")
    lower.set_ylim(-0.5, 0.5)
    lower.set_ylabel("error (dB)")
    lower.set_xlabel("frequency (Hz)")
    lower.grid(True, which="both", alpha=0.3)
    upper.set_title(f"channel_filter AC response, model alone, fitted at {corner}")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def spectrum_axes(axes, floor_dbc):
    """Axes of a two-tone spectrum up to 2 MHz, in dBc at out."""
    axes.set_ylim(floor_dbc, 10)
    axes.set_xlim(0, 2)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level at out (dBc)")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(True, alpha=0.3)


def two_tone_plot(path, corner, found, floor):
    plt = pyplot()
    shown = np.flatnonzero(found["frequency"] <= 2e6)
    figure, axes = plt.subplots(figsize=(7, 4.5))
    axes.plot(found["frequency"][shown] / 1e6, dbc(found, shown), color="C0", linewidth=0.8, label="model")
    if floor is not None:
        axes.plot(floor["frequency"][shown] / 1e6, dbc(floor, shown), color="C1", linewidth=0.6, alpha=0.8,
                  label="linear amplifier, the floor")
    for name in ("im3_low", "im3_high"):
        where, _, level = found["levels"][name]
        axes.annotate(f"{level:.1f} dBc", (where / 1e6, level), textcoords="offset points", xytext=(0, 6),
                      ha="center", fontsize=8)
    spectrum_axes(axes, -180)
    low, high = TONES_HZ
    axes.set_title(f"channel_filter, {low / 1e3:g} kHz and {high / 1e3:g} kHz at {found['source_v'] * 1e3:.0f} mV each, "
                   f"model alone, fitted at {corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def ac_run(folder, simulator, heading, corner, out):
    csv, png = out / f"filter_ac_{corner}.csv", out / f"filter_ac_{corner}.png"
    try:
        process, log = start(folder, "filter_ac.sp", simulator)
        code, cpu = finish(process, log)
        print(f"filter_ac.sp: {cpu:.1f} s CPU")
        plot = result(folder, "filter_ac.sp", code, "filter_ac.raw", "ac")
        point = result(folder, "filter_ac.sp", code, "op.raw", None)
    except RunError as error:
        failed_record(csv, heading, error)
        print(f"towgain.filter: AC run failed: {error}", file=sys.stderr)
        return 2
    words = ac_record(csv, heading, plot, point)
    ac_plot(png, corner, plot)
    print(f"{corner} AC: {', '.join(words)}")
    return 0


def two_tone_runs(folder, simulator, heading, corner, out):
    """The model's run and the linear run side by side, two simulators at most."""
    csv, png = out / f"filter_two_tone_{corner}.csv", out / f"filter_two_tone_{corner}.png"
    running, found = [], {}
    for where in (folder, folder / "linear"):
        try:
            running.append((where, *start(where, "filter_two_tone.sp", simulator)))
        except RunError as error:
            found[where] = error
    for where, process, log in running:
        code, cpu = finish(process, log)
        print(f"filter_two_tone.sp{' (linear)' if where != folder else ''}: {cpu:.1f} s CPU")
        try:
            plot = result(where, "filter_two_tone.sp", code, "filter_two_tone.raw", "tran")
            found[where] = (plot, two_tone(plot["time"].real, plot["v(src)"].real, plot["v(out)"].real))
        except (RunError, NoFigure) as error:
            found[where] = error

    model = found[folder]
    if isinstance(model, RunError):
        failed_record(csv, heading, model)
        print(f"towgain.filter: two-tone run failed: {model}", file=sys.stderr)
        return 2
    if isinstance(model, NoFigure):
        with open(csv, "w") as file:
            file.write(f"# {heading}: no figure: {model}\n")
        print(f"{corner} two tones: no figure: {model}")
        return 0
    plot, figures = model
    linear = found[folder / "linear"]
    floor = linear if isinstance(linear, Exception) else linear[1]
    words = two_tone_record(csv, heading, figures, floor, steps(plot, figures["span_s"]))
    two_tone_plot(png, corner, figures, floor if isinstance(floor, dict) else None)
    print(f"{corner} two tones: {', '.join(words)}")
    if isinstance(linear, RunError):
        print(f"towgain.filter: linear run failed: {linear}", file=sys.stderr)
        return 2
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m towgain.filter")
    parser.add_argument("--fit", required=True, type=Path, help="folder of header.spice and towgain_amp_fit.spice")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, type=Path, help="records folder")
    parser.add_argument("--osdi", type=Path, default=OSDI, help="compiled towgain_amp model")
    parser.add_argument("--build", type=Path, default=Path("build/filter"), help="run folders go in BUILD/CORNER")
    parser.add_argument("--simulator", default="ngspice")
    arguments = parser.parse_args(argv)

    missing = [str(arguments.fit / name) for name in FIT_FILES if not (arguments.fit / name).is_file()]
    if not arguments.osdi.is_file():
        missing.append(str(arguments.osdi))
    if missing:
        print(f"towgain.filter: missing {', '.join(missing)}", file=sys.stderr)
        return 2

    corner, out = arguments.corner, arguments.out
    heading = f"python3 -m towgain.filter {' '.join(argv)}; corner {corner}"
    folder = arguments.build / corner
    out.mkdir(parents=True, exist_ok=True)
    for name in ("ac", "two_tone"):
        (out / f"filter_{name}_{corner}.png").unlink(missing_ok=True)

    # run folders, the linear one inside the model's
    try:
        prepare(folder, arguments.fit, arguments.osdi)
        prepare(folder / "linear", arguments.fit, arguments.osdi, linear=True)
    except (OSError, RunError) as error:
        for name in ("ac", "two_tone"):
            failed_record(out / f"filter_{name}_{corner}.csv", heading, error)
        print(f"towgain.filter: {error}", file=sys.stderr)
        return 2

    status = ac_run(folder, arguments.simulator, heading, corner, out)
    return max(status, two_tone_runs(folder, arguments.simulator, heading, corner, out))


if __name__ == "__main__":
    sys.exit(main())
