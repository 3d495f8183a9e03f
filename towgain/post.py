# ----------------------------------------------------------------------------
# post.py    figures of each bench from its raw files
# ----------------------------------------------------------------------------
"""python3 -m towgain.post BENCH, run by signoff after each deck in $SIGNOFF_DIR.

Figures are printed as 'name = value'. A circuit that did not do what the bench
measures prints a 'no figure' line and no value, so its row fails. A run that
can't be read exits with status 2.
"""

import argparse
import sys

import numpy as np

from . import loop, transient
from .raw import RawFileError
from .run import Run, RunError

VCM = 1.0
RANGE_FROM_RAILS = 0.4

# the step deck's input edges, the settled window before each and at the end,
# and the frequency of the noise and supply rejection figures
STEP_EDGES = (1e-6, 2.5e-6)
STEP_HOLD = 200e-9
SPOT = 1e5

# the wake-up deck's falling edges of pd, and the time at which pd rises
# again between them
WAKE_FALLS = (0.5e-6, 8.005e-6)
WAKE_SLEEP = 6e-6

# the mode-switch deck's edges of lp, rising then falling
MODE_EDGES = (0.5e-6, 4.5e-6)

# nodes that the power-down switches hold, and the rail of each
CLAMPS = (("gp", "vdd"), ("gn", "vss"), ("out1", "vdd"), ("vbn", "vss"), ("vbo", "vss"), ("vbp", "vdd"), ("vcn", "vss"), ("vcp", "vdd"))
CLAMP_BAND = 50e-3


class NoFigure(Exception):
    """The circuit did not do what the bench measures."""


def say(name, value):
    print(f"{name} = {value:.6g}")


def probe_loop(run, stem, node, probe):
    voltage = run.plot(f"{stem}_v.raw", "ac")
    current = run.plot(f"{stem}_i.raw", "ac")
    frequency = voltage["frequency"].real
    if not np.array_equal(frequency, current["frequency"].real):
        raise RunError(f"{stem}: the two probe runs have different frequencies")
    return frequency, loop.tian(voltage[node], current[probe]), voltage


def read_margins(frequency, response, what):
    try:
        found = loop.margins(frequency, response)
    except loop.LoopError as error:
        raise NoFigure(f"{what}: {error}") from None
    if abs(found["dc_phase_deg"]) > 45:
        raise NoFigure(f"{what}: the loop gain is {found['gain_db']:.1f} dB at {found['dc_phase_deg']:.1f} deg "
                       f"at {frequency[0]:.3g} Hz, so the loop is not negative there")
    return found


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def openloop(run, arguments):
    frequency, response, _ = probe_loop(run, "loop", "v(out)", "i(vprobe)")
    found = read_margins(frequency, response, "main loop")
    say("dc_phase_deg", found["dc_phase_deg"])
    say("gain_db", found["gain_db"])
    say("ugbw_mhz", found["unity_hz"] / 1e6)
    say("pm_deg", found["pm_deg"])


def boost(run, arguments):
    frequency, main, _ = probe_loop(run, "loop", "v(out)", "i(vprobe)")
    gbw = read_margins(frequency, main, "main loop")["unity_hz"]
    frequency, aux_loop, voltage = probe_loop(run, "aux", "v(aux)", "i(vaux)")
    found = read_margins(frequency, aux_loop, "boosting loop")
    try:
        own = loop.own_transfer(voltage["v(aux)"], voltage[f"v({arguments.ref})"], voltage[f"v({arguments.reg})"])
        unity, _ = loop.crossing(frequency, own)
    except loop.LoopError as error:
        raise NoFigure(f"auxiliary amplifier: {error}") from None
    say("gbw_mhz", gbw / 1e6)
    say("loop_dc_phase_deg", found["dc_phase_deg"])
    say("loop_ugf_mhz", found["unity_hz"] / 1e6)
    say("pm_deg", found["pm_deg"])
    say("aux_gain_db", 20 * np.log10(abs(own[0])))
    say("ugf_mhz", unity / 1e6)
    say("ugf_ratio", unity / gbw)


def supply_rejection(run):
    """(frequency, signal gain, supply gain) of the psrr deck's two AC runs."""
    signal = run.plot("psrr_in.raw", "ac")
    supply = run.plot("psrr_vdd.raw", "ac")
    frequency = signal["frequency"].real
    if not np.array_equal(frequency, supply["frequency"].real):
        raise RunError("the signal and supply runs of psrr have different frequencies")
    return frequency, signal["v(out)"] / signal["v(in)"], supply["v(out)"] / supply["v(vdd)"]


def rejection_db(gain, ripple):
    """Input-referred supply rejection from the signal and supply gains."""
    return 20 * np.log10(np.abs(gain) / np.abs(ripple))


def psrr(run, arguments):
    frequency, gain, ripple = supply_rejection(run)
    gain, ripple = loop.value_at(frequency, gain, arguments.at), loop.value_at(frequency, ripple, arguments.at)
    say("signal_gain", abs(gain))
    say("supply_gain_db", 20 * np.log10(abs(ripple)))
    say("psrr_db", rejection_db(gain, ripple))


def step_edge(time, out, pin, at, until, hold):
    """(swing, gain, settling time) of the edge at `at`, settled in the hold before `until`."""
    initial = transient.window_mean(time, out, at - hold, at)
    final = transient.window_mean(time, out, until - hold, until)
    moved = transient.window_mean(time, pin, until - hold, until) - transient.window_mean(time, pin, at - hold, at)
    swing = final - initial
    if abs(swing) < 0.1:
        raise NoFigure(f"out moved {swing * 1e3:.1f} mV for an input step of {moved * 1e3:.1f} mV at {at * 1e6:g} us")
    inside = time < until if until < time[-1] else time <= until
    try:
        settle = transient.settling_time(time[inside], out[inside], at, final, 1e-4 * abs(swing))
    except transient.TransientError as error:
        raise NoFigure(f"settling after {at * 1e6:g} us: {error}") from None
    return swing, swing / moved, settle


def step(run, arguments):
    trace = run.plot("step.raw", "tran")
    time, out, pin = trace["time"].real, trace["v(out)"].real, trace["v(in)"].real
    edges = arguments.edges
    if len(edges) < 2 or any(later <= earlier + 2 * arguments.hold for earlier, later in zip(edges, edges[1:])):
        raise RunError(f"the edges {edges} need two or more, each {2 * arguments.hold:g} s after the one before")
    fold = np.minimum(trace[f"v({arguments.fold_l})"].real, trace[f"v({arguments.fold_r})"].real)
    say("sp_min_v", float(np.min(fold[time >= edges[0] - arguments.hold])))
    ends = [*edges[1:], time[-1]]
    results = [step_edge(time, out, pin, at, until, arguments.hold) for at, until in zip(edges, ends)]
    if not (results[0][0] < 0 < results[1][0]):
        raise NoFigure("the first two edges do not take out down and then up")
    for name, (swing, gain, settle) in zip(("fall", "rise"), results):
        say(f"step_{name}_v", swing)
        say(f"gain_{name}", gain)
        say(f"settle_{name}_ns", settle * 1e9)
    say("gain_error_pct", max(abs(gain / -4 - 1) for _, gain, _ in results) * 100)
    say("settle_ns", max(settle for _, _, settle in results) * 1e9)


def supply(run, arguments):
    trace = run.plot("supply.raw", "tran")
    time = trace["time"].real
    try:
        current = transient.supply_current(time, trace["i(vdd)"].real, trace["v(vdd)"].real, time[-1] - arguments.window, time[-1])
    except transient.TransientError as error:
        raise RunError(str(error)) from None
    say("idd_ua", current * 1e6)


def startup(run, arguments):
    trace = run.plot("startup.raw", "tran")
    time = trace["time"].real
    rails = (RANGE_FROM_RAILS, run.vdd - RANGE_FROM_RAILS)
    try:
        settle = transient.startup_time(time, trace["v(out)"].real, trace[f"v({arguments.gp})"].real,
                                        trace[f"v({arguments.gn})"].real, ramp_end=arguments.ramp, vcm=VCM,
                                        gp_range=rails, gn_range=rails)
    except transient.TransientError as error:
        raise NoFigure(f"start-up: {error}") from None
    say("out_final_v", trace["v(out)"].real[-1])
    say("pin_max_v", float(np.max(trace["v(bias)"].real[time <= arguments.ramp])))
    say("settle_us", settle * 1e6)


def clamped(voltage, vdd, when, band=CLAMP_BAND):
    """NoFigure unless every held node sits within band of its rail; voltage(node) reads one."""
    off = []
    for node, rail in CLAMPS:
        value = voltage(node)
        if abs(value - (vdd if rail == "vdd" else 0.0)) > band:
            off.append(f"{node} at {value:.3f} V")
    if off:
        raise NoFigure(f"{when}, {', '.join(off)}, more than {band * 1e3:g} mV from the rail that holds it")


def held_at_rest(run, prefix):
    """clamped() on the operating point with pd high."""
    operating = run.plot("op.raw")
    clamped(lambda node: float(operating[f"v({prefix}{node})"][0].real), run.vdd, "at the operating point with pd high")


def held_at(run, trace, at, when, prefix):
    """clamped() on a transient at one time."""
    time = trace["time"].real
    clamped(lambda node: float(np.interp(at, time, trace[f"v({prefix}{node})"].real)), run.vdd, when)


def powerdown(run, arguments):
    trace = run.plot("powerdown.raw", "tran")
    time = trace["time"].real
    held_at_rest(run, arguments.prefix)
    held_at(run, trace, time[-1], "at the end of the run", arguments.prefix)
    start = time[-1] - arguments.window
    try:
        supply, pin = transient.powerdown_current(time, trace["i(vdd)"].real, trace["v(vdd)"].real,
                                                  trace["i(vpin)"].real, start, time[-1])
    except transient.TransientError as error:
        raise RunError(str(error)) from None
    say("idd_pd_na", supply * 1e9)
    say("pin_pd_na", pin * 1e9)
    say("pin_v", float(trace["v(bias)"].real[-1]))
    say("pd_current_na", (supply + pin) * 1e9)


def wake_times(time, out, gp, gn, vdd, falls=WAKE_FALLS, sleep=WAKE_SLEEP):
    """[(name, time pd falls, wake-up time, final out)] of the two starts, each judged as a start-up."""
    if len(falls) != 2:
        raise RunError(f"the wake-up deck has two falling edges of pd, not {len(falls)}")
    first, second = falls
    if not first < sleep < second < time[-1]:
        raise RunError(f"the falling edges {list(falls)} and the sleep at {sleep:g} s do not fit the run")
    rails = (RANGE_FROM_RAILS, vdd - RANGE_FROM_RAILS)
    starts = []
    for name, at, window in (("first", first, time <= sleep), ("second", second, time >= sleep)):
        try:
            settle = transient.startup_time(time[window], out[window], gp[window], gn[window], ramp_end=at, vcm=VCM,
                                            gp_range=rails, gn_range=rails)
        except transient.TransientError as error:
            raise NoFigure(f"wake-up {name}: {error}") from None
        starts.append((name, at, settle, float(out[window][-1])))
    return starts


def wake_swing(time, out, starts, vcm=VCM):
    """The largest distance of out from vcm between pd falling and the end of each wake-up, V."""
    widest = 0.0
    for _, at, settle, _ in starts:
        window = (time >= at) & (time <= at + settle)
        if not window.any():
            raise RunError(f"the run holds no point between {at:g} s and the end of its wake-up")
        widest = max(widest, float(np.max(np.abs(out[window] - vcm))))
    return widest


def wakeup(run, arguments):
    trace = run.plot("wakeup.raw", "tran")
    time, out = trace["time"].real, trace["v(out)"].real
    gp, gn = trace[f"v({arguments.prefix}gp)"].real, trace[f"v({arguments.prefix}gn)"].real
    held_at_rest(run, arguments.prefix)
    held_at(run, trace, time[time < arguments.falls[-1]][-1], "after power-down entered from the active state",
            arguments.prefix)
    starts = wake_times(time, out, gp, gn, run.vdd, arguments.falls, arguments.sleep)
    for name, _, settle, _ in starts:
        say(f"wake_{name}_us", settle * 1e6)
    say("out_final_v", out[-1])
    say("wakeup_us", max(settle for _, _, settle, _ in starts) * 1e6)
    say("wake_swing_mv", wake_swing(time, out, starts) * 1e3)


def mode_switch(run, arguments):
    trace = run.plot("mode_switch.raw", "tran")
    time, out = trace["time"].real, trace["v(out)"].real
    gp, gn = trace[f"v({arguments.prefix}gp)"].real, trace[f"v({arguments.prefix}gn)"].real
    edges = arguments.lp_edges
    if len(edges) != 2 or not time[0] < edges[0] < edges[1] < time[-1]:
        raise RunError(f"the edges {edges} of lp are not two inside the run")
    rails = (RANGE_FROM_RAILS, run.vdd - RANGE_FROM_RAILS)
    recoveries = []
    for name, at, window in (("rise", edges[0], time < edges[1]), ("fall", edges[1], time >= edges[0])):
        try:
            recovery = transient.startup_time(time[window], out[window], gp[window], gn[window], ramp_end=at, vcm=VCM,
                                              gp_range=rails, gn_range=rails)
        except transient.TransientError as error:
            raise NoFigure(f"lp {name}: {error}") from None
        say(f"recovery_{name}_us", recovery * 1e6)
        recoveries.append(recovery)
    say("out_final_v", out[-1])
    say("excursion_mv", float(np.max(np.abs(out[time >= edges[0]] - VCM))) * 1e3)
    say("recovery_us", max(recoveries) * 1e6)


def noise(run, arguments):
    spectrum = run.plot("noise.raw", "noise")
    density = loop.value_at(spectrum["frequency"].real, spectrum["inoise_spectrum"].real, arguments.at)
    say("vn_nv", abs(density) * 1e9)


def offset(run, arguments):
    trace = run.plot("offset.raw", "tran")
    time = trace["time"].real
    difference = trace["v(out)"].real - trace["v(inp)"].real
    say("offset_mv", transient.window_mean(time, difference, time[-1] - arguments.window, time[-1]) * 1e3)


BENCHES = {"openloop": openloop, "boost": boost, "psrr": psrr, "step": step, "supply": supply,
           "startup": startup, "noise": noise, "offset": offset, "powerdown": powerdown, "wakeup": wakeup,
           "mode_switch": mode_switch}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m towgain.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--ref", default="xdut.sp_l")
    parser.add_argument("--reg", default="xdut.sp_r")
    parser.add_argument("--at", type=float, default=SPOT, help="frequency in Hz, or step time in s")
    parser.add_argument("--edges", type=lambda text: [float(word) for word in text.split(",")], default=list(STEP_EDGES),
                        help="times of the falling and the rising input step, s")
    parser.add_argument("--hold", type=float, default=STEP_HOLD, help="settled window before each step and at its end, s")
    parser.add_argument("--fold-l", default="xdut.xamp.sp_l")
    parser.add_argument("--fold-r", default="xdut.xamp.sp_r")
    parser.add_argument("--window", type=float, default=1e-6, help="averaging window at the end of a run, s")
    parser.add_argument("--gp", default="xdut.xamp.gp")
    parser.add_argument("--gn", default="xdut.xamp.gn")
    parser.add_argument("--ramp", type=float, default=1e-6, help="end of the supply ramp, s")
    parser.add_argument("--falls", type=lambda text: [float(word) for word in text.split(",")], default=list(WAKE_FALLS),
                        help="times at which pd falls, s")
    parser.add_argument("--lp-edges", type=lambda text: [float(word) for word in text.split(",")],
                        default=list(MODE_EDGES), help="times at which lp rises and falls, s")
    parser.add_argument("--sleep", type=float, default=WAKE_SLEEP, help="time at which pd rises again, s")
    parser.add_argument("--prefix", default="xdut.xamp.", help="hierarchy of the held nodes")
    arguments = parser.parse_args(argv)
    try:
        run = Run(arguments.folder)
        run.check()
        BENCHES[arguments.bench](run, arguments)
    except NoFigure as reason:
        print(f"{arguments.bench}: no figure: {reason}")
        return 0
    except (RunError, RawFileError, loop.LoopError, transient.TransientError) as error:
        print(f"{arguments.bench}: cannot read the run: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
