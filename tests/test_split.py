# ----------------------------------------------------------------------------
# test_split.py    towgain_amp netlist broken at the cascode gates
# ----------------------------------------------------------------------------

import pytest

from conftest import ROOT

from towgain.split import split

NETLIST = """* test netlist
.subckt towgain_amp vdd vss ibias inp inn out
xfc vdd vss inp inn out1 vbn vbp vcp vcn gp gn sp_l sp_r sn_l sn_r towgain_fc
xbp vdd vss sp_l sp_r gp vbn vbp vcn vcp towgain_boost_p
C2 gp vss 8f m=1
.ends
.subckt towgain_fc vdd vss inp inn out1 vbn vbp vcp vcn gp gn sp_l sp_r sn_l
+ sn_r
XM1 a b c d sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
"""


def test_gates_move_to_their_own_ports():
    text = split(NETLIST)
    assert ".subckt towgain_amp_split vdd vss ibias inp inn out gp gp_cascode gn gn_cascode" in text
    assert "xfc vdd vss inp inn out1 vbn vbp vcp vcn gp_cascode gn_cascode sp_l sp_r sn_l sn_r towgain_fc" in text
    assert "xbp vdd vss sp_l sp_r gp vbn vbp vcn vcp towgain_boost_p" in text


def test_missing_or_doubled_first_stage_fails():
    with pytest.raises(ValueError, match="no .subckt towgain_fc"):
        split(NETLIST.split(".subckt towgain_fc")[0])
    doubled = NETLIST.replace("xbp vdd", "xfc2 vdd vss inp inn out1 vbn vbp vcp vcn gp gn sp_l sp_r sn_l sn_r towgain_fc\nxbp vdd")
    with pytest.raises(ValueError, match="2 towgain_fc instances"):
        split(doubled)


def test_pd_and_lp_stay_among_the_amplifier_ports_ahead_of_the_broken_nets():
    text = split(NETLIST.replace("inp inn out\nxfc", "inp inn out pd lp\nxfc"))
    assert ".subckt towgain_amp_split vdd vss ibias inp inn out pd lp gp gp_cascode gn gn_cascode" in text


@pytest.mark.parametrize("bench, broken, whole", [("boost_p", "gp", "gn"), ("boost_n", "gn", "gp")])
def test_boost_benches_tie_pd_low_lp_to_its_source_and_break_their_own_gate(bench, broken, whole):
    built = ROOT / "build" / "bench" / "towgain_amp_split.spice"
    assert built.is_file(), f"{built} is missing: run make first"
    head = next(line for line in built.read_text().splitlines() if line.lower().startswith(".subckt"))
    ports = head.split()[2:]
    line = next(line for line in (ROOT / "bench" / f"{bench}.sp").read_text().splitlines() if line.startswith("xdut"))
    nets = dict(zip(ports, line.split()[1:-1]))
    assert len(line.split()) - 2 == len(ports)
    assert nets["pd"] == "0"
    assert nets["lp"] == "lp"
    assert "vlp   lp 0 {lp*vdd}" in (ROOT / "bench" / f"{bench}.sp").read_text()
    assert (nets[broken], nets[f"{broken}_cascode"]) == ("aux", "cascode")
    assert nets[whole] == nets[f"{whole}_cascode"]
