# ----------------------------------------------------------------------------
# test_fit.py    macromodel fit and model bench checks
# ----------------------------------------------------------------------------

import os
import stat
from dataclasses import fields

import numpy as np
import pytest

from cases import rawfile
from towgain import fit, loop, model

FREQUENCY = np.logspace(-3, 9, 241)
LOAD = fit.Load(10e-12, 1 / 125e3)

# a two-pole response with a zero, near the amplifier at tt
KNOWN = dict(gm1=350e-6, r1=2e9, c1=0.5e-12, cc=3.3e-12, rz=1.7e3, gm2=2.5e-3, ro=20e3)


def known_loop(**changes):
    values = {**KNOWN, **changes}
    return fit.model_loop(FREQUENCY, load=LOAD, **values), values


def refit(response, cc, rz, second_gain):
    found = loop.margins(FREQUENCY, response)
    gm1 = fit.gm1_from_loop(FREQUENCY, response, cc)
    gm2, c1, r1, ro = fit.fit_second_stage(found["unity_hz"], found["pm_deg"], abs(response[0]), second_gain,
                                           gm1, cc, rz, LOAD)
    fitted = fit.model_loop(FREQUENCY, gm1, r1, c1, cc, rz, gm2, ro, LOAD)
    return gm1, found, loop.margins(FREQUENCY, fitted)


def second_gain(values):
    return values["gm2"] / (1 / values["ro"] + LOAD.conductance)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_model_loop_is_negative_feedback():
    response, values = known_loop()
    expected = values["gm1"] * values["r1"] * second_gain(values)
    assert response[0].real == pytest.approx(expected, rel=1e-4)
    assert abs(loop.phase_deg(response)[0]) < 1


def standard_loop(gm1=350e-6, cc=3.3e-12, gain=3e7, second=40e6, zero=60e6):
    """A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)) whose gain-bandwidth product is gm1 / (2 pi Cc)."""
    first = gm1 / (2 * np.pi * cc) / gain
    s = 1j * FREQUENCY
    return gain * (1 + s / zero) / ((1 + s / first) * (1 + s / second))


def test_gm1_from_loop_within_one_percent():
    assert fit.gm1_from_loop(FREQUENCY, standard_loop(), 3.3e-12) == pytest.approx(350e-6, rel=0.01)
    assert fit.gm1_from_loop(FREQUENCY, standard_loop(gm1=200e-6), 3.3e-12) == pytest.approx(200e-6, rel=0.01)


def test_gm1_from_the_crossing_would_read_low():
    unity = loop.margins(FREQUENCY, standard_loop())["unity_hz"]
    assert 2 * np.pi * 3.3e-12 * unity < 0.98 * 350e-6


def test_refit_meets_the_crossing_and_margin():
    response, values = known_loop()
    gm1, target, fitted = refit(response, values["cc"], values["rz"], second_gain(values))
    # an output pole near 1 MHz (ro and the load) costs the reading a few
    # percent, which the bench's one correction of gm1 takes up
    assert gm1 == pytest.approx(values["gm1"], rel=0.05)
    assert fitted["unity_hz"] == pytest.approx(target["unity_hz"], rel=0.02)
    assert fitted["pm_deg"] == pytest.approx(target["pm_deg"], abs=2)


def test_twice_the_compensation_shows_in_the_model():
    single, values = known_loop()
    double, _ = known_loop(cc=2 * KNOWN["cc"])
    _, _, one = refit(single, values["cc"], values["rz"], second_gain(values))
    gm1, _, two = refit(double, 2 * values["cc"], values["rz"], second_gain(values))
    assert gm1 == pytest.approx(values["gm1"], rel=0.05)
    assert two["unity_hz"] / one["unity_hz"] == pytest.approx(0.5, rel=0.1)


def test_stage_resistances_refuse_a_negative_ro():
    with pytest.raises(fit.FitError):
        fit.stage_resistances(1e7, 400, 350e-6, 2e-3, LOAD)


def test_slew_rate_both_edges():
    time = np.linspace(0, 2e-6, 2001)
    rising = np.clip(1.0 + 8e6 * (time - 0.5e-6), 1.0, 1.6)
    falling = np.clip(1.0 - 5e6 * (time - 0.5e-6), 0.4, 1.0)
    assert fit.slew_rate(time, rising, 0.4e-6, 2e-6, 1.1, 1.3) == pytest.approx(8e6, rel=1e-3)
    assert fit.slew_rate(time, falling, 0.4e-6, 2e-6, 0.7, 0.9) == pytest.approx(5e6, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.slew_rate(time, falling, 0.4e-6, 2e-6, 0.2, 0.9)


def test_supply_conductance_gives_the_rejection():
    gdd = fit.supply_conductance(350e-6, 40.0)
    assert 20 * np.log10(0.8 * 350e-6 / gdd) == pytest.approx(40.0)
    assert fit.supply_conductance(350e-6, 46.0) == pytest.approx(gdd / 2, rel=0.01)


def test_parameter_card_names_every_parameter_of_both_sets():
    card = fit.card(fit.Parameters(*range(1, 20)), fit.Parameters(*range(101, 120)))
    assert card.startswith(".model towgain_amp_fit towgain_amp\n+ gm1=1 ")
    assert "iq=18\n" in card and "+ ipd=19\n+ gm1_lp=101 " in card and card.endswith("+ ipd_lp=119\n")
    for index, field in enumerate(fields(fit.Parameters)):
        assert f" {field.name}={index + 1}" in card and f" {field.name}_lp={index + 101}" in card


# ----------------------------------------------------------------------------
# Logs and raw files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line", ["Error on line 3 or its substitute:",
                                  "Warning: redefinition of .subckt towgain_fc, ignored",
                                  "Error: incomplete or empty netlist"])
def test_log_faults_catch_errors_and_redefinitions(line):
    assert fit.log_faults(f"Circuit: test\n{line}\nDoing analysis at TEMP = 27.000000\n") == [line]


def test_clean_log_has_no_fault():
    assert fit.log_faults("Circuit: test\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n") == []


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints the given log and exits 0."""
    tool = tmp_path / "tools"
    tool.mkdir()

    def install(log):
        script = tool / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'LOG'\n{log}\nLOG\nexit 0\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{tool}{os.pathsep}{os.environ['PATH']}")

    return install


@pytest.mark.parametrize("log, reason", [
    ("Warning: redefinition of .subckt towgain_fc, ignored\nDoing analysis at TEMP = 27.000000", "redefinition"),
    ("Error: unknown subckt: xdut.xfc\nDoing analysis at TEMP = 27.000000", "Error"),
    ("Doing analysis at TEMP = 85.000000", "not 27"),
])
def test_simulate_fails_on_a_bad_log(tmp_path, fake_ngspice, log, reason):
    fake_ngspice(log)
    bench = model.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 27.0)
    with pytest.raises(model.BenchError, match=reason):
        bench.simulate("t_openloop", "test", "", [])


def write_loop(folder, response):
    voltage, current = response
    frequency = FREQUENCY + 0j
    folder.mkdir(exist_ok=True)
    rawfile.write(folder / "loop_v.raw", "AC Analysis", {"frequency": frequency, "v(out)": voltage,
                                                          "i(vprobe)": np.zeros_like(voltage)})
    rawfile.write(folder / "loop_i.raw", "AC Analysis", {"frequency": frequency, "v(out)": np.zeros_like(current),
                                                          "i(vprobe)": current})


def test_truncated_raw_file_fails(tmp_path):
    from cases.loops import probe_runs
    response, _ = known_loop()
    work = tmp_path / "t_openloop"
    write_loop(work, probe_runs(response))
    bench = model.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 27.0)
    frequency, read, _ = model.tian_loop(work, bench)
    assert np.allclose(read, response, rtol=1e-6)
    blob = (work / "loop_i.raw").read_bytes()
    (work / "loop_i.raw").write_bytes(blob[:-100])
    with pytest.raises(model.BenchError, match="truncated"):
        model.tian_loop(work, bench)


def test_upper_levels_alone(tmp_path):
    netlist = tmp_path / "g4.spice"
    netlist.write_text(".subckt towgain_g4 vdd vss\nxamp vdd vss towgain_amp\n.ends\n"
                       ".subckt towgain_amp vdd vss\nxfc vdd vss towgain_fc\n.ends\n"
                       ".subckt towgain_fc vdd vss\nXM1 vdd vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n")
    text = model.upper_level_text(netlist)
    assert ".subckt towgain_amp" in text and ".subckt towgain_g4" in text
    assert "towgain_fc vdd vss\n" not in text and "XM1" not in text
    netlist.write_text(".subckt towgain_g4 vdd vss\n.ends\n")
    with pytest.raises(model.BenchError):
        model.upper_level_text(netlist)


# towgain_out's passives: R2 is the segment that lp adds, shorted by M22 and
# M23 at full power
OUT_CELL = """\
.subckt towgain_out vdd vss in out vbn pdb pd lp vbo
XM6 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=300 nf=30
XR1 mid rs vss sky130_fd_pr__res_high_po W=1.41 L=4.1 mult=1 m=1
XC1 mid out sky130_fd_pr__cap_mim_m3_1 W=29.8 L=29.8 MF=1 m=1
XM19 in en rz vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=2
XM20 rz enb in vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=40 nf=4
XR2 rs rz vss sky130_fd_pr__res_high_po W=1.41 L=3.5 mult=1 m=1
XM22 rz lpb rs vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=2
XM23 rs lp rz vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=40 nf=4
.ends
"""


@pytest.mark.parametrize("lp, across", [(0, ["XM22 p_rz pon p_rs 0 ", "XM23 p_rs 0 p_rz pon "]),
                                        (1, ["XM22 p_rz 0 p_rs 0 ", "XM23 p_rs pon p_rz pon "])])
def test_passives_set_the_rz_switches_of_the_mode(tmp_path, lp, across):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(OUT_CELL)
    lines = model.passive_devices(netlist, lp).split("\n")
    expected = ["XR1 p_mid p_rs 0 ", "XC1 p_mid pout ", "XR2 p_rs p_rz 0 ", "XM19 pin pon p_rz 0 ", "XM20 p_rz 0 pin pon ",
                *across]
    assert len(lines) == len(expected)
    for start in expected:
        assert any(line.startswith(start) for line in lines), start


def test_passives_without_the_lp_switch_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(line for line in OUT_CELL.split("\n") if not line.startswith(("XM22", "XM23"))))
    with pytest.raises(model.BenchError, match="segment of Rz that lp adds"):
        model.passive_devices(netlist)
