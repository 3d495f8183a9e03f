# ----------------------------------------------------------------------------
# test_schematics.py    committed sheets and built netlists
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from towgain.run import LEAVES, RunError, transistor_cells

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "xschem"


def test_built_leaves_hold_kit_devices_alone():
    assert BUILT.is_dir(), "build/xschem is missing: run make first"
    text = "\n".join((BUILT / f"{leaf}.spice").read_text() for leaf in LEAVES)
    netlist = BUILT.parent / "leaves.check.spice"
    netlist.write_text(text)
    transistor_cells(netlist, LEAVES)


def test_ports_follow_the_plan():
    plan = {
        "towgain_bias": "vdd vss ibias vbn vbp vcn vcp",
        "towgain_fc": "vdd vss inp inn out1 vbn vbp vcp vcn gp gn sp_l sp_r sn_l sn_r",
        "towgain_boost_p": "vdd vss ref reg out vbn vbp vcn vcp",
        "towgain_boost_n": "vdd vss ref reg out vbn vbp vcn vcp",
        "towgain_out": "vdd vss in out vbn",
        "towgain_fbnet": "in sum out vss",
        "towgain_amp": "vdd vss ibias inp inn out",
        "towgain_g4": "vdd vss ibias vcm in out",
    }
    for cell, ports in plan.items():
        path = BUILT / f"{cell}.spice"
        assert path.is_file(), f"{path} is missing: run make first"
        assert f".subckt {cell} {ports}\n" in path.read_text()


def test_an_ideal_source_in_a_leaf_is_found(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {leaf} a b\nXM1 a b a b sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends\n" for leaf in LEAVES)
                       .replace("XM1 a b a b sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends\n.subckt towgain_out",
                                "G1 a b a b 1m\n.ends\n.subckt towgain_out"))
    with pytest.raises(RunError, match="towgain_boost_n holds 'G1'"):
        transistor_cells(netlist, LEAVES)
