# ----------------------------------------------------------------------------
# test_wireloads.py    wiring capacitance of the macro's inter-cell nets
# ----------------------------------------------------------------------------

import pytest

from towgain import wireloads

# a sheet with two leaves joined by w inside xamp, and a load on it and on s
SHEET = """\
.subckt towgain_g4 vdd vss s
xamp vdd vss s towgain_amp
C1 s vss 10f m=1
.ends
.subckt towgain_amp vdd vss inn
xa vdd vss inn w cell_a
xb vdd vss w cell_b
C1 w vss 8f m=1
.ends
.subckt cell_a vdd vss i o
XM1 o i vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
.subckt cell_b vdd vss i
XM1 vss i vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
"""

MACRO = """\
* towgain_g4, extracted by Magic
.subckt towgain_g4 vdd vss s
X0 xamp_w s vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 xamp_w vss 7e-15
C1 xamp_w s 2e-15
C2 s vss 3e-15
.ends
"""

LEAVES = {
    "cell_a": "* cell_a, extracted by Magic\n.subckt cell_a vdd vss i o\nC0 o vss 2e-15\nC1 i vss 1e-15\n.ends\n",
    "cell_b": "* cell_b, extracted by Magic\n.subckt cell_b vdd vss i\nC0 i vss 1.5e-15\n.ends\n",
}


def test_wiring_is_the_macro_total_less_the_leaves():
    rows = {net: row for net, *row in wireloads.wiring(SHEET, MACRO, LEAVES)}
    assert set(rows) == {"s", "xamp_w"}
    whole, parts, wire, load = rows["xamp_w"]
    assert (whole, parts, load) == pytest.approx((9.0, 3.5, 8.0))
    assert wire == pytest.approx(5.5)
    assert rows["s"] == pytest.approx((5.0, 1.0, 4.0, 10.0))


def test_an_excess_over_the_load_fails(tmp_path, capsys):
    files = {"sheet": SHEET.replace("8f", "5f"), "macro": MACRO, **LEAVES}
    for name, text in files.items():
        (tmp_path / f"{name}.spice").write_text(text)
    paths = [str(tmp_path / f"{name}.spice") for name in files]
    assert wireloads.main(paths) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "excess = 0.50"
    (tmp_path / "sheet.spice").write_text(SHEET)
    assert wireloads.main(paths) == 0


def test_spice_suffixes():
    assert wireloads.farads("30f") == pytest.approx(30e-15)
    assert wireloads.farads("3.71e-18") == pytest.approx(3.71e-18)
    with pytest.raises(wireloads.NetlistError):
        wireloads.farads("m=1")
