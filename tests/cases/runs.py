# ----------------------------------------------------------------------------
# runs.py    a bench run folder as signoff leaves it
# ----------------------------------------------------------------------------

from . import rawfile

LEAVES = ("towgain_bias", "towgain_fc", "towgain_boost_p", "towgain_boost_n", "towgain_out", "towgain_fbnet")


def make_run(folder, vdd=1.8, temp=27.0, ideal_in=None, raws=()):
    """Write the netlist, deck, log and operating point; then the given raw files after them."""
    cells = []
    for leaf in LEAVES:
        device = "XM1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1"
        if leaf == ideal_in:
            device = "E1 d 0 g 0 1000"
        cells.append(f".subckt {leaf} d g s b\n{device}\n.ends")
    (folder / "cells.spice").write_text("* The cells of bench test\n" + "\n".join(cells) + "\n")
    (folder / "run.sp").write_text("* test at tt\n.subckt towgain_amp vdd vss\nxfc vdd vss towgain_fc\nC1 vdd vss 1f\n.ends\n.end\n")
    (folder / "run.log").write_text(f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000\n")
    rawfile.write(folder / "op.raw", "Operating Point", {"v(vdd)": [vdd]})
    for name, plotname, columns in raws:
        rawfile.write(folder / name, plotname, columns)
    return folder
