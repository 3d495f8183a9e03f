# ----------------------------------------------------------------------------
# test_paths.py    supply paths of the powered-down stage
# ----------------------------------------------------------------------------

import pytest

from conftest import ROOT
from towgain import paths

BUILT = ROOT / "build" / "xschem" / "towgain_g4.spice"

# a reference branch with its series switch, a source, a pull-down and the
# lpb inverter
STAGE = """\
.subckt towgain_g4 vdd vss ibias vcm in out pd lp
xamp vdd vss ibias pd lp towgain_amp
.ends
.subckt towgain_out vdd vss lp
XM24 lpb lp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1
XM25 lpb lp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1
.ends
.subckt towgain_amp vdd vss ibias pd lp
xout vdd vss lp towgain_out
XM11 ibias pdb ref vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4
XM1 ref vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=5
XR1 vbn ref vss sky130_fd_pr__res_high_po W=0.69 L=41.07
XM16 vbn pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1
XM4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=6
XM2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.5
.ends
"""


@pytest.mark.parametrize("lp", ["low", "high"])
def test_built_stage_has_a_held_device_on_every_path(capsys, lp):
    assert BUILT.is_file(), f"{BUILT} is missing: run make first"
    assert paths.main([str(BUILT), "--lp", lp]) == 0
    printed = capsys.readouterr().out
    assert " 0 with no device held off" in printed
    assert "held by xamp.xbias.XM11 " in printed and "xamp.xbias.XR1e - xamp.xbias.XM16" in printed
    assert "held by xamp.xbias.XM18 " in printed


def test_each_path_of_a_small_stage_and_its_held_devices():
    found = {tuple(device[0] for device in trail): [device[0] for device in trail if paths.held(device)]
             for trail in paths.paths(paths.devices([STAGE]))}
    assert found == {("xamp.XM11", "xamp.XM1"): ["xamp.XM11", "xamp.XM1"],
                     ("xamp.XM11", "xamp.XR1", "xamp.XM16"): ["xamp.XM11"],
                     ("xamp.XM4", "xamp.XM2"): ["xamp.XM4", "xamp.XM2"],
                     ("xamp.xout.XM24", "xamp.xout.XM25"): ["xamp.xout.XM25"]}


def test_lp_high_holds_the_other_device_of_the_lpb_inverter():
    low, high = paths.LOW + paths.MODE["high"][0], paths.HIGH + paths.MODE["high"][1]
    found = {tuple(device[0] for device in trail): [device[0] for device in trail if paths.held(device, low, high)]
             for trail in paths.paths(paths.devices([STAGE]))}
    assert found[("xamp.xout.XM24", "xamp.xout.XM25")] == ["xamp.xout.XM24"]


def test_reference_switch_left_out_opens_a_path(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STAGE.replace("XM11 ibias pdb ref vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4",
                                     "XR9 ibias ref vss sky130_fd_pr__res_high_po W=1.41 L=1"))
    assert paths.main([str(netlist)]) == 1
    printed = capsys.readouterr().out
    assert "OPEN" in printed and "xamp.XR9 - xamp.XR1 - xamp.XM16" in printed
    assert "1 with no device held off" in printed


def test_missing_cell_cannot_be_read(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STAGE.split(".subckt towgain_amp")[0])
    assert paths.main([str(netlist)]) == 2
    assert "no .subckt towgain_amp" in capsys.readouterr().err


def test_fingers_in_parallel_count_as_one_device():
    fingers = STAGE.replace("XM1 ref vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=5",
                            "X3 ref vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.5\n"
                            "X4 vss vbn ref vss sky130_fd_pr__nfet_01v8 L=2 W=2.5")
    trails = [[device[0] for device in trail] for trail in paths.paths(paths.devices([fingers]))]
    assert ["xamp.XM11", "xamp.X3(x2)"] in trails and len(trails) == 4
