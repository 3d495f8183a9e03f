# ----------------------------------------------------------------------------
# run.py    what a bench run left in its folder
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

from .raw import RawFileError, read_plot

LEAVES = ("towgain_bias", "towgain_fc", "towgain_boost_p", "towgain_boost_n", "towgain_out", "towgain_fbnet")
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+$", re.I)


class RunError(RuntimeError):
    """The run folder does not hold a whole, current run of this circuit."""


class Run:
    """One bench run: its folder, its corner and its raw files."""

    def __init__(self, folder=None):
        folder = folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise RunError("SIGNOFF_DIR is not set")
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise RunError(f"{self.folder}: no run folder")
        self.vdd = self._number("SIGNOFF_VDD")
        self.temp = self._number("SIGNOFF_TEMP")
        self.netlist = self.folder / "cells.spice"

    @staticmethod
    def _number(name):
        try:
            return float(os.environ[name])
        except (KeyError, ValueError):
            raise RunError(f"{name} is not set to a number") from None

    def plot(self, name, kind=None):
        """A raw file of this run, written after the netlist that it simulates."""
        path = self.folder / name
        if not path.is_file():
            raise RunError(f"{path}: the deck wrote no such raw file")
        if self.netlist.is_file() and path.stat().st_mtime < self.netlist.stat().st_mtime:
            raise RunError(f"{path} is older than this run's netlist")
        try:
            return read_plot(path, kind)
        except RawFileError as error:
            raise RunError(str(error)) from None

    def check(self, leaves=LEAVES):
        """The run was at this corner's temperature and supply, with every leaf on kit devices."""
        log = self.folder / "run.log"
        if not log.is_file():
            raise RunError(f"{log}: no simulator log")
        temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log.read_text(errors="replace"))}
        if not temperatures or any(abs(value - self.temp) > 0.01 for value in temperatures):
            raise RunError(f"the run was at {sorted(temperatures)} C, not {self.temp:g} C")
        # the operating point, or the end of a ramp
        supply = float(self.plot("op.raw")["v(vdd)"][-1].real)
        if abs(supply - self.vdd) > 1e-3:
            raise RunError(f"vdd sat at {supply:.4f} V, not {self.vdd:g} V")
        transistor_cells(self.netlist, leaves, also=self.folder / "run.sp")
        upper_levels(self.folder / "run.sp")


def transistor_cells(netlist, leaves, also=None):
    """Each leaf is a subcircuit of kit devices alone, with no ideal element in it.

    signoff writes the cells that it lists to the netlist and leaves the deck's
    own copies of the others in the deck, so both are read. A cell extracted by
    Magic may hold its wiring capacitors besides the kit devices.
    """
    texts = []
    for path in (netlist, also):
        if path is None:
            continue
        if not Path(path).is_file():
            raise RunError(f"{path}: no netlist")
        texts.append(Path(path).read_text(errors="replace").replace("\n+", " "))
    bodies = {}
    for text in texts:
        for match in re.finditer(r"(?ims)^(\*[^\n]*\n)?\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text):
            extracted = bool(match[1]) and "extracted by magic" in match[1].lower()
            bodies.setdefault(match[2].lower(), (match[3], extracted))
    # the drawn macro, extracted flat, holds every leaf, and signoff gives its
    # benches the macro alone
    macro = bodies.get("towgain_g4")
    if macro and macro[1]:
        leaves = ["towgain_g4"] + [leaf for leaf in leaves if leaf in bodies]
    for leaf in leaves:
        if leaf not in bodies:
            raise RunError(f"the netlist has no subcircuit {leaf}")
        body, extracted = bodies[leaf]
        devices = 0
        for line in body.split("\n"):
            words = line.split()
            if not words or words[0][0] in "*.":
                continue
            if extracted and words[0][0] in "cC" and len(words) == 4:
                continue
            model = next((word for word in reversed(words) if "=" not in word), "")
            if words[0][0] not in "xX" or not KIT_DEVICE.match(model):
                raise RunError(f"{leaf} holds '{words[0]}', which is not a kit device")
            devices += 1
        if not devices:
            raise RunError(f"{leaf} holds no device")


def upper_levels(deck):
    """towgain_amp and towgain_g4 hold leaf instances and wire loads alone."""
    if not Path(deck).is_file():
        raise RunError(f"{deck}: no deck")
    text = Path(deck).read_text(errors="replace").replace("\n+", " ")
    for match in re.finditer(r"(?ims)^\.subckt\s+(towgain_amp\w*|towgain_g4)\s[^\n]*\n(.*?)^\.ends", text):
        for line in match[2].split("\n"):
            words = line.split()
            if not words or words[0][0] in "*.":
                continue
            if words[0][0] in "cC" and len(words) >= 4:
                continue
            if words[0][0] not in "xX" or not words[-1].lower().startswith("towgain_"):
                raise RunError(f"{match[1]} holds '{words[0]}', which is neither a towgain block nor a wire load")
