# ----------------------------------------------------------------------------
# model.py    model bench: fit the macromodel, compare its GBW
# ----------------------------------------------------------------------------
"""python3 -m towgain.model, the command of the model bench.

Runs in $SIGNOFF_DIR at one corner. The transistor decks are written here as
$SIGNOFF_HEADER, then $SIGNOFF_NETLIST, then the two upper levels alone, so
every leaf is the one that signoff supplies. Every run is made with lp low
and again with lp high, and the two fitted sets go into one card. Exits 1
when a simulation fails, a log holds an error or a redefinition, or no model
can be fitted.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import fit, loop, transient
from .raw import RawFileError, read_plot
from .run import LEAVES, RunError, transistor_cells, upper_levels

UPPER = ("towgain_amp", "towgain_g4")
LOAD_CAPACITANCE = 10e-12
GAIN = 4.0
BIAS_CURRENT = 10e-6
BIAS_RESISTANCE = 10e6
PSRR_AT = 1e5

# lp at full power and in the low-power mode, as a fraction of vdd
MODES = (0, 1)

# printed unit and scale of each fitted parameter
SHOWN = {
    "gm1":   ("us",   1e6),
    "itail": ("ua",   1e6),
    "vos":   ("mv",   1e3),
    "r1":    ("mohm", 1e-6),
    "c1":    ("ff",   1e15),
    "vx0":   ("v",    1),
    "cc":    ("pf",   1e12),
    "rz":    ("kohm", 1e-3),
    "gm2":   ("ms",   1e3),
    "isrc":  ("ua",   1e6),
    "isink": ("ua",   1e6),
    "ro":    ("kohm", 1e-3),
    "vo0":   ("v",    1),
    "vol":   ("v",    1),
    "voh":   ("v",    1),
    "gdd":   ("us",   1e6),
    "vdd0":  ("v",    1),
    "iq":    ("ua",   1e6),
    "ipd":   ("na",   1e9),
}

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

# ----------------------------------------------------------------------------
# Circuits
# ----------------------------------------------------------------------------

# lp goes through 100 ohm, as pd does in power-down, because a source tied
# straight to lp's gates at vdd stopped a transient on a roundoff-sized last
# step
SUPPLY = """\
vdd   vdd 0 dc {vdd} ac {ripple}
ibias vdd bias 10u
rbias vdd bias 10meg
vcm   cm 0 1.0
vlp   lpsrc 0 {lp*vdd}
rlp   lpsrc lp 100
"""

OPENLOOP = """\
.param probe_v=1 probe_i=0 ripple=0
{supply}rcm   cm inp 100
xdut   vdd 0 bias inp inn out 0 lp towgain_amp
vprobe inn out dc 0 ac {{probe_v}}
iprobe 0 out dc 0 ac {{probe_i}}
cload  out 0 10p
xnet   ret sum out 0 towgain_fbnet
vret   ret 0 1.0

.control
op
write op.raw v(vdd) v(out) v(inp){inner}
ac dec 20 1m 1g
write loop_v.raw v(out) i(vprobe){inner}
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 20 1m 1g
write loop_i.raw v(out) i(vprobe)
.endc
"""

# 300 mV steps from vcm, each way, at a gain of 4: out slews toward a rail
OVERLOAD = """\
.param ripple=0
{supply}rcm   cm vcm 100
vsig  src 0 pwl(0 1.0 1u 1.0 1.005u 1.3 3u 1.3 3.005u 1.0 5u 1.0 5.005u 0.7 7u 0.7 7.005u 1.0)
rsig  src in 100
xdut  vdd 0 bias vcm in out 0 lp towgain_g4
cload out 0 10p

.control
op
write op.raw v(vdd) v(out)
tran 1n 9u 0 2n
write overload.raw v(out) v(in)
.endc
"""

PSRR = """\
.param signal=1 ripple=0
{supply}rcm   cm vcm 100
vsig  src 0 dc 1.0 ac {{signal}}
rsig  src in 100
xdut  vdd 0 bias vcm in out 0 lp towgain_g4
cload out 0 10p

.control
op
write op.raw v(vdd) v(out)
ac dec 20 1k 10meg
write psrr_in.raw v(out) v(in)
alterparam signal=0
alterparam ripple=1
reset
ac dec 20 1k 10meg
write psrr_vdd.raw v(out) v(vdd)
.endc
"""

IDLE = """\
.param ripple=0
{supply}rcm   cm vcm 100
vsig  src 0 1.0
rsig  src in 100
xdut  vdd 0 bias vcm in out 0 lp towgain_g4
cload out 0 10p

.control
op
write op.raw v(vdd) v(out) v(bias)
tran 10n 3u
write idle.raw i(vdd) v(vdd) v(bias)
.endc
"""

# the second stage alone, out held at vcm and cm tied to out: its gate at
# vss, then at vdd. The sink is released once vbo is up, which only a
# transient shows, so both drives come from one.
OUTPUT_STAGE = """\
.param ripple=0
{supply}xbias vdd 0 bias vbn vbp vcn vcp 0 lp pdb vbo towgain_bias
xout  vdd 0 gate out vbn pdb 0 lp vbo out towgain_out
vgate gate 0 pwl(0 0 1u 0 1.01u {{vdd}})
vout  out 0 1.0

.control
op
write op.raw v(vdd) i(vout)
tran 5n 2u
write drive.raw v(vdd) i(vout)
.endc
"""

# Cc and Rz of towgain_out and the feedback network, at this corner's passives
PASSIVES = """\
vin   pin 0 dc {{vdd/2}} ac 1
vout  pout 0 0
von   pon 0 {{vdd}}
{devices}
xnet  fin fsum fout 0 towgain_fbnet
vfin  fin 0 1
vfout fout 0 0

.control
op
write op.raw i(vfin)
ac lin 1 1meg 1meg
write passives.raw i(vin)
.endc
"""

# pd high from the operating point on, the ibias pin fed by a PMOS mirror of
# the bench's own, because an ideal source would drive the open pin far
# above vdd
POWERDOWN = """\
vdd   vdd 0 {{vdd}}
vref  ref 0 {{vdd}}
iref  gate 0 10u
xdiode gate gate ref ref sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
+     sa=0 sb=0 sd=0 mult=1 m=1
xcopy mirror gate ref ref sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
+     sa=0 sb=0 sd=0 mult=1 m=1
vpin  mirror bias 0
vcm   cm 0 1.0
rcm   cm vcm 100
vsig  src 0 1.0
rsig  src in 100
vpd   pdsrc 0 {{vdd}}
rpd   pdsrc pd 100
vlp   lpsrc 0 {{lp*vdd}}
rlp   lpsrc lp 100
xdut  vdd 0 bias vcm in out pd lp towgain_g4
cload out 0 10p

.control
op
write op.raw v(vdd) v(out)
tran 10n 3u
write powerdown.raw i(vdd) i(vpin) v(vdd) v(out)
.endc
"""

FOLLOWER = """\
.param ripple=0
{supply}vsig  src 0 pwl(0 0.9 1u 0.9 1.005u 1.1)
rsig  src inp 100
xdut  vdd 0 bias inp out out 0 lp towgain_amp
cload out 0 10p
xnet  ret sum out 0 towgain_fbnet
vret  ret 0 1.0

.control
op
write op.raw v(vdd) v(out)
tran 0.5n 4u 0 1n
write follower.raw v(out) v(inp)
.endc
"""


class BenchError(RuntimeError):
    """A simulation failed or left something that can't be read."""


def subcircuits(text):
    """{name: whole .subckt text} of a netlist, continuation lines kept."""
    return {match[1].lower(): match[0] for match in
            re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n.*?^\.ends[^\n]*$", text)}


def upper_level_text(netlist):
    """towgain_amp and towgain_g4 alone, from a netlist that also holds the leaves."""
    found = subcircuits(Path(netlist).read_text())
    missing = [name for name in UPPER if name not in found]
    if missing:
        raise BenchError(f"{netlist} holds no .subckt {', '.join(missing)}")
    return "\n\n".join(found[name] for name in UPPER) + "\n"


def passive_devices(netlist, lp=0):
    """The MIM and res_high_po lines of towgain_out on nets of their own, with the switches of Rz set for the mode."""
    found = subcircuits(Path(netlist).read_text())
    if "towgain_out" not in found:
        raise BenchError(f"{netlist} holds no .subckt towgain_out")
    head, *body = found["towgain_out"].replace("\n+", " ").split("\n")
    ports = head.split()[2:]
    rename = {"in": "pin", "out": "pout"}

    def net(name):
        return rename.get(name, "0" if name in ports else f"p_{name}")

    devices = []
    for line in body:
        words = line.split()
        if words and words[0][0] in "xX":
            devices.append((words, next(word for word in reversed(words) if "=" not in word).lower()))
    lines, resistor_nets = [], set()
    for words, model in devices:
        if not re.search(r"cap_mim|res_high_po", model):
            continue
        count = 3 if "res_" in model else 2
        if "res_" in model:
            resistor_nets.update(words[1:3])
        lines.append(" ".join([words[0], *map(net, words[1:1 + count]), *words[1 + count:]]))

    # the switch from in to Rz, which only pd opens, is closed; the switch
    # across the segment that lp adds is closed at full power alone
    series = across = 0
    for words, model in devices:
        if not re.search(r"[np]fet", model):
            continue
        drain, gate, source, _ = words[1:5]
        ends = {drain, source}
        if "in" in ends and ends - {"in"} and (ends - {"in"}) <= resistor_nets:
            closed = True
            series += 1
        elif len(ends) == 2 and ends <= resistor_nets:
            closed = not lp
            across += 1
        else:
            continue
        nfet = "nfet" in model
        gate = "pon" if nfet == closed else "0"
        lines.append(" ".join([words[0], net(drain), gate, net(source), "0" if nfet else "pon", *words[5:]]))
    if not any("cap_mim" in line.lower() for line in lines) or not any("res_high_po" in line.lower() for line in lines):
        raise BenchError("towgain_out holds no MIM capacitor and poly resistor for Cc and Rz")
    if not series:
        raise BenchError("towgain_out holds no switch in series with Rz")
    if not across:
        raise BenchError("towgain_out holds no switch across the segment of Rz that lp adds")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Bench:
    def __init__(self, folder, header, netlist, temp):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.temp = temp

    def deck(self, name, title, body, includes, osdi=None):
        path = self.folder / f"{name}.sp"
        lines = [f"towgain model bench, {title}"] + [f".include {include}" for include in includes]
        if osdi:
            lines += [".control", f"pre_osdi {osdi}", ".endc"]
        path.write_text("\n".join(lines) + "\n\n" + body + ".end\n")
        return path

    def simulate(self, name, title, body, includes, osdi=None):
        deck = self.deck(name, title, body, includes, osdi)
        log = self.folder / f"{name}.log"
        work = self.folder / name
        work.mkdir(exist_ok=True)
        (work / ".spiceinit").write_text(SPICEINIT)
        for stale in work.glob("*.raw"):
            stale.unlink()
        with open(log, "w") as output:
            status = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=output,
                                    stderr=subprocess.STDOUT).returncode
        text = log.read_text(errors="replace")
        faults = fit.log_faults(text)
        if status or faults:
            raise BenchError(f"{log.name}: " + ("; ".join(faults[:3]) if faults else f"ngspice exited {status}"))
        temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
        if not temperatures or any(abs(value - self.temp) > 0.01 for value in temperatures):
            raise BenchError(f"{log.name}: the run was at {sorted(temperatures)} C, not {self.temp:g} C")
        return work

    def plot(self, work, name, kind=None):
        try:
            return read_plot(work / name, kind)
        except RawFileError as error:
            raise BenchError(str(error)) from None


def tian_loop(work, bench, node="v(out)"):
    voltage = bench.plot(work, "loop_v.raw", "ac")
    current = bench.plot(work, "loop_i.raw", "ac")
    frequency = voltage["frequency"].real
    if not np.array_equal(frequency, current["frequency"].real):
        raise BenchError(f"{work.name}: the two probe runs have different frequencies")
    # the model's inputs draw no current, so its current gain is infinite and
    # the voltage run alone is the loop gain
    if not np.any(current["i(vprobe)"]):
        driving = np.asarray(voltage[node], dtype=complex)
        return frequency, -driving / (driving + 1), voltage
    return frequency, loop.tian(voltage[node], current["i(vprobe)"]), voltage


def margins(frequency, response, what):
    try:
        found = loop.margins(frequency, response)
    except loop.LoopError as error:
        raise fit.FitError(f"{what}: {error}") from None
    if abs(found["dc_phase_deg"]) > 45:
        raise fit.FitError(f"{what}: the loop is not negative at {frequency[0]:g} Hz")
    return found


def edge_slews(bench, work):
    trace = bench.plot(work, "overload.raw", "tran")
    time, out = trace["time"].real, trace["v(out)"].real
    try:
        fall = fit.slew_rate(time, out, 1e-6, 3e-6, 0.7, 0.9)
        rise = fit.slew_rate(time, out, 5e-6, 7e-6, 1.1, 1.3)
        low = transient.window_mean(time, out, 2.5e-6, 3e-6)
        high = transient.window_mean(time, out, 6.5e-6, 7e-6)
    except transient.TransientError as error:
        raise fit.FitError(f"overload step: {error}") from None
    return rise, fall, low, high


def psrr_db(bench, work):
    signal = bench.plot(work, "psrr_in.raw", "ac")
    supply = bench.plot(work, "psrr_vdd.raw", "ac")
    gain = loop.value_at(signal["frequency"].real, signal["v(out)"] / signal["v(in)"], PSRR_AT)
    ripple = loop.value_at(supply["frequency"].real, supply["v(out)"] / supply["v(vdd)"], PSRR_AT)
    return 20 * math.log10(abs(gain) / abs(ripple))


def idle_current(bench, work):
    trace = bench.plot(work, "idle.raw", "tran")
    time = trace["time"].real
    try:
        current = transient.supply_current(time, trace["i(vdd)"].real, trace["v(vdd)"].real, time[-1] - 1e-6, time[-1])
    except transient.TransientError as error:
        raise BenchError(f"idle supply: {error}") from None
    return current, float(trace["v(bias)"].real[-1])


def powerdown_current(bench, work):
    """Current into the stage from vdd and through the ibias pin with pd high, and where out rests."""
    trace = bench.plot(work, "powerdown.raw", "tran")
    time = trace["time"].real
    start = time[-1] - 1e-6
    try:
        supply, pin = transient.powerdown_current(time, trace["i(vdd)"].real, trace["v(vdd)"].real,
                                                  trace["i(vpin)"].real, start, time[-1])
    except transient.TransientError as error:
        raise BenchError(f"power-down supply: {error}") from None
    return supply + pin, float(trace["v(out)"].real[-1])


def say(name, value):
    print(f"{name} = {value:.6g}")


def circuit(template, lp, inner=""):
    """A deck body: lp's level, the template with the supply, and any inner nodes that its openloop run saves."""
    return f".param lp = {lp}\n" + template.format(supply=SUPPLY, inner=inner)


def tag(lp):
    """What the decks of a mode end in: nothing at full power, _lp with lp high."""
    return "_lp" if lp else ""


def shown(figures, lp):
    """Printed names of one mode's figures: as they stand at full power, led by lp_ with lp high."""
    return {("lp_" if lp else "") + name: value for name, value in figures.items()}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m towgain.model")
    parser.add_argument("--levels", default="build/xschem/towgain_g4.spice",
                        help="netlist holding towgain_amp and towgain_g4")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: the signoff environment is incomplete: {error}", file=sys.stderr)
        return 1
    try:
        fitted = run(Bench(folder, header, netlist, temp), Path(arguments.levels), vdd)
    except (BenchError, RunError, fit.FitError, loop.LoopError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in fitted.items():
        say(name, value)
    return 0


def run(bench, levels, vdd):
    folder = bench.folder
    upper = upper_level_text(levels)
    (folder / "levels.spice").write_text(f"* towgain_amp and towgain_g4 levels, taken by towgain/model.py from {levels}\n"
                                         + upper)
    transistor_cells(bench.netlist, LEAVES)
    upper_levels(folder / "levels.spice")
    transistors = [bench.header, bench.netlist, folder / "levels.spice"]

    # transistors and a first fit, in each mode
    measured = {lp: measure(bench, transistors, lp) for lp in MODES}
    sets = {lp: first_fit(measured[lp], vdd) for lp in MODES}

    # model, with gm1 and itail of each set corrected once to the
    # transistors' crossing and rising slew
    (folder / "model_levels.spice").write_text(
        "* towgain_amp as the fitted model, and towgain_g4 around it, written by towgain/model.py\n"
        ".subckt towgain_amp vdd vss ibias inp inn out pd lp\n"
        "nmodel vdd vss ibias inp inn out pd lp towgain_amp_fit\n.ends\n\n" + subcircuits(upper)["towgain_g4"]
        + f"\n\n.include {folder / 'towgain_amp_fit.spice'}\n")
    model = ModelRuns(bench, [bench.header, bench.netlist, folder / "model_levels.spice"], osdi_path())
    model.fit(sets)
    first, first_rise = {}, {}
    for lp in MODES:
        first[lp] = model.openloop(f"m_openloop_first{tag(lp)}", lp)
        first_rise[lp], _, _, _ = edge_slews(bench, model.simulate(f"m_overload_first{tag(lp)}", "300 mV overload steps",
                                                                   OVERLOAD, lp))
        correct(sets[lp], measured[lp], first[lp]["unity_hz"], first_rise[lp])
    model.fit(sets)

    printed = {}
    for lp in MODES:
        found = compare(model, measured[lp], sets[lp], lp)
        found["gbw_first_mhz"] = first[lp]["unity_hz"] / 1e6
        found["slew_rise_first_v_per_us"] = first_rise[lp] / 1e6
        printed.update(shown(found, lp))
        printed.update({f"fit_{name}{tag(lp)}_{unit}": getattr(sets[lp], name) * scale
                        for name, (unit, scale) in SHOWN.items()})
        if not lp:
            printed["network_kohm"] = measured[lp]["network"] / 1e3
    return printed


def measure(bench, transistors, lp):
    """Every figure of the transistors that the fit reads, with lp at 0 or 1 of vdd."""
    mode = " with lp high" if lp else ""
    work = bench.simulate(f"t_openloop{tag(lp)}", f"openloop of the transistors{mode}",
                          circuit(OPENLOOP, lp, inner=" v(xdut.out1)"), transistors)
    frequency, response, voltage = tian_loop(work, bench)
    found = margins(frequency, response, f"transistor loop{mode}")
    operating = bench.plot(work, "op.raw")
    measured = {
        "frequency": frequency,
        "response": response,
        "loop": found,
        "second_gain": abs(voltage["v(out)"][0] / voltage["v(xdut.out1)"][0]),
        "vos": float(operating["v(out)"][0].real - operating["v(inp)"][0].real),
        "vx0": float(operating["v(xdut.out1)"][0].real),
        "vo0": float(operating["v(out)"][0].real),
    }

    work = bench.simulate(f"t_overload{tag(lp)}", f"300 mV overload steps of the transistors{mode}",
                          circuit(OVERLOAD, lp), transistors)
    measured["rise"], measured["fall"], measured["low"], measured["high"] = edge_slews(bench, work)
    work = bench.simulate(f"t_psrr{tag(lp)}", f"supply rejection of the transistors{mode}", circuit(PSRR, lp),
                          transistors)
    measured["psrr"] = psrr_db(bench, work)
    work = bench.simulate(f"t_idle{tag(lp)}", f"idle supply of the transistors{mode}", circuit(IDLE, lp), transistors)
    measured["idd"], measured["bias_v"] = idle_current(bench, work)
    work = bench.simulate(f"t_powerdown{tag(lp)}", f"power-down supply of the transistors{mode}",
                          circuit(POWERDOWN, lp), transistors)
    measured["ipd"], _ = powerdown_current(bench, work)
    if measured["ipd"] < 0:
        raise fit.FitError(f"the transistors deliver {-measured['ipd']:g} A in power-down{mode}")

    work = bench.simulate(f"t_output{tag(lp)}", f"second stage at full drive{mode}", circuit(OUTPUT_STAGE, lp),
                          [bench.header, bench.netlist])
    drive = bench.plot(work, "drive.raw", "tran")
    time, current = drive["time"].real, drive["i(vout)"].real
    isrc = float(np.interp(0.9e-6, time, current))
    isink = -float(current[-1])
    work = bench.simulate(f"t_passives{tag(lp)}", f"Cc, Rz and the feedback network{mode}",
                          PASSIVES.format(devices=passive_devices(bench.netlist, lp)), [bench.header, bench.netlist])
    impedance = -1 / complex(bench.plot(work, "passives.raw", "ac")["i(vin)"][0])
    cc = -1 / (2 * math.pi * 1e6 * impedance.imag)
    rz = impedance.real
    if isink <= 0 or isrc <= 0 or cc <= 0 or rz <= 0:
        raise fit.FitError(f"the second stage or its passives read wrong{mode}: isink {isink:g} A, isrc {isrc:g} A, "
                           f"Cc {cc:g} F, Rz {rz:g} ohm")
    measured.update(isrc=isrc, isink=isink, cc=cc, rz=rz,
                    network=abs(1 / float(bench.plot(work, "op.raw")["i(vfin)"][0].real)))
    return measured


def first_fit(measured, vdd):
    """One mode's parameters from its transistor figures, before the model has run."""
    load = fit.Load(LOAD_CAPACITANCE, 1 / measured["network"])
    frequency, response, found = measured["frequency"], measured["response"], measured["loop"]
    gm1 = fit.gm1_from_loop(frequency, response, measured["cc"])
    gm2, c1, r1, ro = fit.fit_second_stage(found["unity_hz"], found["pm_deg"], abs(response[0]),
                                           measured["second_gain"], gm1, measured["cc"], measured["rz"], load)
    bias_branch = BIAS_CURRENT + (vdd - measured["bias_v"]) / BIAS_RESISTANCE
    return fit.Parameters(gm1=gm1, itail=measured["cc"] * measured["rise"], vos=measured["vos"], r1=r1, c1=c1,
                          vx0=measured["vx0"], cc=measured["cc"], rz=measured["rz"], gm2=gm2, isrc=measured["isrc"],
                          isink=measured["isink"], ro=ro, vo0=measured["vo0"], vol=measured["low"],
                          voh=measured["high"], gdd=fit.supply_conductance(gm1, measured["psrr"], GAIN), vdd0=vdd,
                          iq=measured["idd"] - bias_branch, ipd=measured["ipd"])


def correct(parameters, measured, unity_hz, rise):
    """gm1 and itail scaled once by what the model's first crossing and rising slew missed."""
    parameters.gm1 *= measured["loop"]["unity_hz"] / unity_hz
    parameters.r1 = abs(measured["response"][0]) / (parameters.gm1 * measured["second_gain"])
    parameters.gdd = fit.supply_conductance(parameters.gm1, measured["psrr"], GAIN)
    parameters.itail *= measured["rise"] / rise


def compare(model, measured, parameters, lp):
    """The model against the transistors in one mode, under the names that full power prints."""
    final = model.openloop(f"m_openloop{tag(lp)}", lp)
    trace = model.bench.plot(model.simulate(f"m_follower{tag(lp)}", "follower step", FOLLOWER, lp), "follower.raw",
                             "tran")
    time, out = trace["time"].real, trace["v(out)"].real
    settled = transient.window_mean(time, out, time[-1] - 200e-9, time[-1])
    mode = " with lp high" if lp else ""
    if abs(settled - 1.1 - parameters.vos) > 5e-3:
        raise fit.FitError(f"the model as a follower{mode} ends at {settled:.4f} V, not 1.1 V")
    try:
        follower_settle = transient.settling_time(time, out, 1e-6, settled, 1e-4 * 0.2)
    except transient.TransientError as error:
        raise fit.FitError(f"the model as a follower{mode} does not settle: {error}") from None
    model_rise, model_fall, _, _ = edge_slews(model.bench, model.simulate(f"m_overload{tag(lp)}",
                                                                          "300 mV overload steps", OVERLOAD, lp))
    model_psrr = psrr_db(model.bench, model.simulate(f"m_psrr{tag(lp)}", "supply rejection", PSRR, lp))
    model_idd, _ = idle_current(model.bench, model.simulate(f"m_idle{tag(lp)}", "idle supply", IDLE, lp))
    model_ipd, model_pd_out = powerdown_current(model.bench, model.simulate(f"m_powerdown{tag(lp)}",
                                                                            "power-down supply", POWERDOWN, lp))
    found = measured["loop"]
    return {
        "gbw_transistor_mhz": found["unity_hz"] / 1e6,
        "gbw_model_mhz": final["unity_hz"] / 1e6,
        "gbw_error_pct": 100 * abs(final["unity_hz"] / found["unity_hz"] - 1),
        "pm_transistor_deg": found["pm_deg"],
        "pm_model_deg": final["pm_deg"],
        "gain_transistor_db": found["gain_db"],
        "gain_model_db": final["gain_db"],
        "slew_rise_transistor_v_per_us": measured["rise"] / 1e6,
        "slew_rise_model_v_per_us": model_rise / 1e6,
        "slew_fall_transistor_v_per_us": measured["fall"] / 1e6,
        "slew_fall_model_v_per_us": model_fall / 1e6,
        "psrr_transistor_db": measured["psrr"],
        "psrr_model_db": model_psrr,
        "idd_transistor_ua": measured["idd"] * 1e6,
        "idd_model_ua": model_idd * 1e6,
        "pd_current_transistor_na": measured["ipd"] * 1e9,
        "pd_current_model_na": model_ipd * 1e9,
        "pd_out_model_v": model_pd_out,
        "follower_settle_ns": follower_settle * 1e9,
    }


def osdi_path():
    path = Path("build/model/towgain_amp.osdi").resolve()
    if not path.is_file():
        raise BenchError(f"{path}: the model is not compiled")
    return path


class ModelRuns:
    """Decks with the fitted model in place of towgain_amp."""

    def __init__(self, bench, includes, osdi):
        self.bench = bench
        self.includes = includes
        self.osdi = osdi

    def fit(self, sets):
        corner = os.environ.get("SIGNOFF_CORNER", "this corner")
        (self.bench.folder / "towgain_amp_fit.spice").write_text(
            f"* towgain_amp fitted at {corner} by towgain/model.py\n" + fit.card(sets[0], sets[1]))

    def simulate(self, name, title, template, lp):
        mode = " with lp high" if lp else ""
        return self.bench.simulate(name, f"{title} of the model{mode}", circuit(template, lp), self.includes, self.osdi)

    def openloop(self, name, lp):
        work = self.simulate(name, "openloop", OPENLOOP, lp)
        frequency, response, _ = tian_loop(work, self.bench)
        return margins(frequency, response, "model loop" + (" with lp high" if lp else ""))


if __name__ == "__main__":
    sys.exit(main())
