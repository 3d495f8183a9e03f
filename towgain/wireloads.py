# ----------------------------------------------------------------------------
# wireloads.py    wiring capacitance of the macro's inter-cell nets
# ----------------------------------------------------------------------------
"""python3 -m towgain.wireloads SHEET MACRO LEAF [LEAF ...]

Prints the capacitance that the drawn macro adds to each net between its
leaves: the net's total in the macro's flat extraction (MACRO) less its parts
in the leaves' own extractions (LEAF), beside the wire load that the sheets
(SHEET, the simulation netlist of towgain_g4) give the same net. The last line
is the largest excess of the wiring over its load. Exits 1 when that excess is
above zero, 2 when a netlist can't be read.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from towgain.paths import NetlistError, subcircuits

CELL = "towgain_g4"
SUPPLIES = ("vdd", "vss")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def farads(word):
    """A SPICE value such as 30f or 3.7e-18, in farads."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", word)
    if not match:
        raise NetlistError(f"no capacitance in {word}")
    suffix = match[2][:1].lower()
    return float(match[1]) * SCALE.get(suffix, 1.0)


def totals(text):
    """{net: farads} of every capacitor of the first cell, summed over both of its nets."""
    cells = subcircuits([text])
    if not cells:
        raise NetlistError("no .subckt")
    _, lines = next(iter(cells.values()))
    found = defaultdict(float)
    for words in lines:
        if words[0][0].lower() == "c" and words[1] != words[2]:
            for net in words[1:3]:
                found[net.lower()] += farads(words[3])
    return found


def flatten(text, leaves, cell=CELL):
    """(leaf ports, loads): [(leaf, port, net)] of every leaf instance and {net: farads} of the sheets'
    capacitors, with nets named as the flat extraction names them (xamp/sp_l becomes xamp_sp_l)."""
    cells = subcircuits([text])
    ports, loads = [], defaultdict(float)

    def expand(name, nets, prefix):
        if name not in cells:
            raise NetlistError(f"no .subckt {name}")
        own, lines = cells[name]
        local = dict(zip(own, nets))

        def net(word):
            word = word.lower()
            return "vss" if word == "0" else local.get(word, prefix + word)

        for words in lines:
            kind = words[0][0].lower()
            if kind == "c":
                for node in words[1:3]:
                    if net(node) not in SUPPLIES:
                        loads[net(node)] += farads(words[3].split("=")[-1])
            elif kind == "x":
                child, wires = words[-1].lower(), [net(word) for word in words[1:-1]]
                if child in leaves:
                    ports.extend((child, port, wire) for port, wire in zip(cells[child][0], wires))
                else:
                    expand(child, wires, f"{prefix}{words[0].lower()}_")

    expand(cell, cells[cell][0] if cell in cells else [], "")
    return ports, loads


def wiring(sheet, macro, leaves):
    """[(net, macro fF, leaves fF, wiring fF, load fF or None)] of every net that joins two leaves or carries a load."""
    ports, loads = flatten(sheet, leaves)
    whole = totals(macro)
    own = {leaf: totals(text) for leaf, text in leaves.items()}
    parts, joins = defaultdict(float), defaultdict(int)
    for leaf, port, net in ports:
        parts[net] += own[leaf].get(port, 0.0)
        joins[net] += 1
    rows = []
    for net in sorted(set(joins) | set(loads)):
        if net in SUPPLIES or (joins[net] < 2 and net not in loads):
            continue
        load = loads[net] * 1e15 if net in loads else None
        rows.append((net, whole.get(net, 0.0) * 1e15, parts[net] * 1e15, (whole.get(net, 0.0) - parts[net]) * 1e15, load))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[1].replace("\n", " "))
    parser.add_argument("sheet", type=Path)
    parser.add_argument("macro", type=Path)
    parser.add_argument("leaves", type=Path, nargs="+")
    args = parser.parse_args(argv)
    try:
        leaves = {path.stem: path.read_text() for path in args.leaves}
        rows = wiring(args.sheet.read_text(), args.macro.read_text(), leaves)
    except (OSError, NetlistError) as error:
        print(f"wireloads: {error}", file=sys.stderr)
        return 2

    print(f"{'net':<14}{'macro fF':>10}{'leaves fF':>11}{'wiring fF':>11}{'load fF':>9}")
    for net, whole, parts, wire, load in rows:
        print(f"{net:<14}{whole:>10.2f}{parts:>11.2f}{wire:>11.2f}{'-' if load is None else f'{load:.0f}':>9}")
    excess = max(wire - load for _, _, _, wire, load in rows if load is not None)
    print(f"excess = {excess:.2f}")
    return 1 if excess > 0 else 0


if __name__ == "__main__":
    sys.exit(main())
