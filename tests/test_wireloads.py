# ----------------------------------------------------------------------------
# test_wireloads.py    macro straps against the sheet's wire loads
# ----------------------------------------------------------------------------

import pytest

from towgain import wireloads

SHEET = """* sheets
.subckt towgain_g4 vdd vss in out
xamp vdd vss sum out towgain_amp
xnet in sum out vss towgain_fbnet
C1 sum vss 10f m=1
.ends
.subckt towgain_amp vdd vss inn out
xfc vdd vss inn gp towgain_fc
xbp vdd vss gp pdb towgain_boost_p
xout vdd vss gp out pdb towgain_out
C2 gp vss 8f m=1
.ends
"""

LEAVES = """* leaves, extracted
.subckt towgain_fc vdd vss inn gate
X0 a gate inn vss sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 gate vss 2e-15
Cw1 inn vss 1f
.ends towgain_fc
.subckt towgain_boost_p vdd vss out pdb
Cw0 out vss 3e-15
.ends towgain_boost_p
.subckt towgain_out vdd vss in out pdb
Cw0 in out 1e-15
.ends towgain_out
.subckt towgain_fbnet in sum out vss
Cw0 sum vss 4e-15
.ends towgain_fbnet
"""


def macro(gp, total_sum):
    return f"""* towgain_g4, extracted by Magic
.subckt towgain_g4 vdd vss in out
Cw0 xamp_gp vss {gp}
Cw1 sum vss {total_sum}
Cw2 xamp_gp out 1e-15
Cw3 xamp_pdb vss 9e-15
.ends towgain_g4
"""


def run(tmp_path, capsys, gp, total_sum):
    (tmp_path / "sheet.spice").write_text(SHEET)
    (tmp_path / "macro.spice").write_text(macro(gp, total_sum) + LEAVES)
    status = wireloads.main(["--sheet", str(tmp_path / "sheet.spice"), str(tmp_path / "macro.spice")])
    return status, capsys.readouterr()


def figure(text):
    return float(text.split("wiring_excess_ff = ")[1].split()[0])


def test_strap_is_the_macro_less_the_leaves(tmp_path, capsys):
    # gp: 9 fF + 1 fF to out in the macro, 2 + 3 + 1 fF in the leaves, so a 4 fF strap under its 8 fF
    status, out = run(tmp_path, capsys, "9e-15", "15e-15")
    assert status == 0
    rows = {line.split()[0]: line.split() for line in out.out.splitlines()[1:-2]}
    assert float(rows["xamp/gp"][3]) == pytest.approx(4.0)
    assert float(rows["sum"][3]) == pytest.approx(10.0)
    assert figure(out.out) == 0.0
    assert "least margin on" in out.out
    assert "xamp/pdb" not in rows


def test_strap_over_its_load_is_the_figure(tmp_path, capsys):
    status, out = run(tmp_path, capsys, "20e-15", "15e-15")
    assert status == 0
    assert figure(out.out) == pytest.approx(7.0)
    assert "largest excess on xamp/gp" in out.out


def test_missing_leaf_or_net_fails(tmp_path, capsys):
    (tmp_path / "sheet.spice").write_text(SHEET)
    (tmp_path / "macro.spice").write_text(macro("9e-15", "1e-15"))
    assert wireloads.main(["--sheet", str(tmp_path / "sheet.spice"), str(tmp_path / "macro.spice")]) == 1
    assert "no extraction of" in capsys.readouterr().err
    (tmp_path / "macro.spice").write_text(macro("9e-15", "1e-15").replace("xamp_gp", "other") + LEAVES)
    assert wireloads.main(["--sheet", str(tmp_path / "sheet.spice"), str(tmp_path / "macro.spice")]) == 1
    assert "no capacitance on xamp/gp" in capsys.readouterr().err
    assert wireloads.main(["--sheet", str(tmp_path / "sheet.spice"), str(tmp_path / "none.spice")]) == 1
