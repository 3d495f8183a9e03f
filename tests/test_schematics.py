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
        "towgain_bias": "vdd vss ibias vbn vbp vcn vcp pd lp pdb vbo",
        "towgain_fc": "vdd vss inp inn out1 vbn vbp vcp vcn gp gn sp_l sp_r sn_l sn_r",
        "towgain_boost_p": "vdd vss ref reg out vbn vbp vcn vcp pdb",
        "towgain_boost_n": "vdd vss ref reg out vbn vbp vcn vcp pd",
        "towgain_out": "vdd vss in out vbn pdb pd lp vbo cm",
        "towgain_fbnet": "in sum out vss",
        "towgain_amp": "vdd vss ibias inp inn out pd lp",
        "towgain_g4": "vdd vss ibias vcm in out pd lp",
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


def leaf_text(leaf, extracted=False, body="XM1 a b a b sky130_fd_pr__nfet_01v8 L=1 W=1"):
    head = f"* {leaf}, extracted by Magic\n" if extracted else ""
    return f"{head}.subckt {leaf} a b\n{body}\n.ends\n"


def test_wiring_capacitance_is_allowed_in_an_extracted_leaf_only(tmp_path):
    wired = "XM1 a b a b sky130_fd_pr__nfet_01v8 L=1 W=1\nCw0 a b 1.2e-16"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(leaf_text(leaf, leaf == "towgain_fc", wired if leaf == "towgain_fc" else
                                         "XM1 a b a b sky130_fd_pr__nfet_01v8 L=1 W=1") for leaf in LEAVES))
    transistor_cells(netlist, LEAVES)
    netlist.write_text("".join(leaf_text(leaf, False, wired) for leaf in LEAVES))
    with pytest.raises(RunError, match="towgain_bias holds 'Cw0'"):
        transistor_cells(netlist, LEAVES)


def test_leaves_left_in_the_deck_are_read_too(tmp_path):
    netlist, deck = tmp_path / "cells.spice", tmp_path / "run.sp"
    netlist.write_text(leaf_text("towgain_fc", True))
    deck.write_text("* deck\n" + "".join(leaf_text(leaf) for leaf in LEAVES if leaf != "towgain_fc"))
    transistor_cells(netlist, LEAVES, also=deck)
    deck.write_text("* deck\n" + "".join(leaf_text(leaf) for leaf in LEAVES if leaf not in ("towgain_fc", "towgain_out")))
    with pytest.raises(RunError, match="no subcircuit towgain_out"):
        transistor_cells(netlist, LEAVES, also=deck)


def test_the_extracted_macro_stands_for_its_leaves(tmp_path):
    netlist, deck = tmp_path / "cells.spice", tmp_path / "run.sp"
    wired = "XM1 a b a b sky130_fd_pr__nfet_01v8 L=1 W=1\nCw0 a b 1.2e-16"
    netlist.write_text(leaf_text("towgain_g4", True, wired))
    deck.write_text("* deck\n")
    transistor_cells(netlist, LEAVES, also=deck)
    netlist.write_text(leaf_text("towgain_g4", True, wired + "\nR1 a b 1k"))
    with pytest.raises(RunError, match="towgain_g4 holds 'R1'"):
        transistor_cells(netlist, LEAVES, also=deck)
    netlist.write_text(leaf_text("towgain_g4", False, wired))
    with pytest.raises(RunError, match="no subcircuit towgain_bias"):
        transistor_cells(netlist, LEAVES, also=deck)


KIT_RESISTOR_WIDTHS = {0.35, 0.69, 1.41, 2.85, 5.73}
KIT_MIM_SIDE = 30.0


def passives(leaf):
    text = (BUILT / f"{leaf}.spice").read_text().replace("\n+", " ")
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "xX" and "sky130_fd_pr__" in line:
            sizes = {key.lower(): float(value) for key, value in (word.split("=") for word in words if word.count("=") == 1)
                     if key.lower() in ("w", "l")}
            yield words[0], next(word for word in words if word.startswith("sky130_fd_pr__")), sizes


def test_passives_have_sizes_that_the_kit_draws():
    assert BUILT.is_dir(), "build/xschem is missing: run make first"
    found = 0
    for leaf in LEAVES:
        for name, model, sizes in passives(leaf):
            if model == "sky130_fd_pr__res_high_po":
                assert sizes["w"] in KIT_RESISTOR_WIDTHS, f"{leaf} {name}: W={sizes['w']} is no width that the kit draws"
                found += 1
            elif model == "sky130_fd_pr__cap_mim_m3_1":
                assert max(sizes["w"], sizes["l"]) <= KIT_MIM_SIDE, f"{leaf} {name}: a MIM over {KIT_MIM_SIDE} um"
                found += 1
    assert found == 18, f"{found} resistors and MIMs, not the 18 of the design"


def test_lvs_netlist_leaves_out_the_wire_loads():
    simulated, lvs = BUILT / "towgain_g4.spice", BUILT / "lvs" / "towgain_g4.spice"
    assert lvs.is_file(), f"{lvs} is missing: run make first"
    def lines(path, kind):
        return [line for line in path.read_text().splitlines() if line.lower().startswith(kind)]

    assert len(lines(simulated, "c")) == 15
    assert not lines(lvs, "c")
    assert lines(simulated, "x") == lines(lvs, "x")
