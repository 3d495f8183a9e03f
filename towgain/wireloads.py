# ----------------------------------------------------------------------------
# wireloads.py    macro straps against the sheet's wire loads
# ----------------------------------------------------------------------------
"""Capacitance that the drawn macro adds between its leaves, net by net.

The strap of a net is its capacitance in the macro's flat extraction less its
capacitance in the extraction of each leaf that it joins. A strap may not
exceed the wire load that the sheets give the net, because signoff/towgain.toml
simulates the leaves extracted with those loads between them.
"""

import argparse
import os
import re
import sys
from pathlib import Path

MACRO = "towgain_g4"
LEVELS = ("towgain_g4", "towgain_amp")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}

# pd, pdb and lp carry no signal at idle, so the sheets give them no load
STATIC = ("pd", "pdb", "lp")
RAILS = ("vdd", "vss")


class WireLoadError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def subcircuits(text):
    """Each subcircuit of a netlist as name: (ports, element lines)."""
    found, name = {}, None
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            name = None
        elif name and not head.startswith(("*", ".")):
            found[name][1].append(words)
    return found


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def value(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", word)
    if not match:
        raise WireLoadError(f"capacitor value {word} is not a number")
    number = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return number * 1e6
    return number * UNITS.get(suffix[:1], 1.0) if suffix else number


def capacitor_value(words):
    for word in words[3:]:
        if "=" not in word:
            return value(word)
        key, _, text = word.partition("=")
        if key.lower() in ("c", "value"):
            return value(text)
    raise WireLoadError(f"capacitor {words[0]} has no value")


def net_capacitance(lines):
    """Total capacitance on each net from its C elements, couplings counted on both nets."""
    total = {}
    for words in lines:
        if words[0][0].lower() != "c" or words[1] == words[2]:
            continue
        farads = capacitor_value(words)
        for net in set(words[1:3]):
            total[net] = total.get(net, 0.0) + farads
    return total


# ----------------------------------------------------------------------------
# Sheet hierarchy
# ----------------------------------------------------------------------------

def instance(words):
    """Nets and cell of an X line, parameters dropped."""
    nets = [word for word in words[1:] if "=" not in word]
    return nets[:-1], nets[-1]


def flatten(sheet, leaves, cell=MACRO, path="", nets=None):
    """Every leaf instance under cell as (path, leaf, {leaf port: macro net}), and the
    sheet's wire loads as {macro net: farads}."""
    ports, lines = sheet[cell]
    nets = nets or {port: port for port in ports}
    placed, loads = [], {}

    def name(net):
        return nets.get(net, f"{path}{net}")

    for words in lines:
        kind = words[0][0].lower()
        if kind == "c":
            for net in words[1:3]:
                if name(net) not in RAILS:
                    loads[name(net)] = loads.get(name(net), 0.0) + capacitor_value(words)
        elif kind == "x":
            connections, child = instance(words)
            inner = {port: name(net) for port, net in zip(sheet[child][0] if child in sheet else leaves[child][0],
                                                           connections)}
            if child in leaves:
                placed.append((f"{path}{words[0]}", child, inner))
            elif child in sheet:
                more, more_loads = flatten(sheet, leaves, child, f"{path}{words[0]}/", inner)
                placed += more
                for net, farads in more_loads.items():
                    loads[net] = loads.get(net, 0.0) + farads
            else:
                raise WireLoadError(f"{cell} places {child}, which neither the sheet nor the leaves hold")
    return placed, loads


def shared_nets(placed):
    """Nets that join two leaves or more, with the leaf ports on each."""
    joined = {}
    for path, leaf, ports in placed:
        for port, net in ports.items():
            joined.setdefault(net, []).append((path, leaf, port))
    return {net: where for net, where in joined.items()
            if net.split("/")[-1] not in RAILS + STATIC and len({path for path, _, _ in where}) > 1}


def macro_name(net, capacitance):
    """The extracted name of a sheet net (x1/n is written x1_n)."""
    for candidate in (net, net.replace("/", "_"), net.replace("/", "."), net.lower(), net.replace("/", "_").lower()):
        if candidate in capacitance:
            return candidate
    return None


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def straps(sheet, macro, leaves):
    placed, loads = flatten(sheet, leaves)
    nets = shared_nets(placed)
    in_macro = net_capacitance(macro[1])
    in_leaf = {leaf: net_capacitance(lines) for leaf, (_, lines) in leaves.items()}
    rows = []
    for net in sorted(nets):
        found = macro_name(net, in_macro)
        if found is None:
            raise WireLoadError(f"the macro's extraction has no capacitance on {net}")
        parts = sum(in_leaf[leaf].get(port, 0.0) for _, leaf, port in nets[net])
        strap = in_macro[found] - parts
        rows.append((net, in_macro[found], parts, strap, loads.get(net, 0.0)))
    return rows


def report(rows):
    lines = [f"{'net':10} {'macro':>9} {'leaves':>9} {'strap':>9} {'sheet':>9} {'over':>9}   fF"]
    for net, total, parts, strap, load in rows:
        lines.append(f"{net:10} {total * 1e15:9.2f} {parts * 1e15:9.2f} {strap * 1e15:9.2f} "
                     f"{load * 1e15:9.2f} {(strap - load) * 1e15:9.2f}")
    worst = max(rows, key=lambda row: row[3] - row[4])
    lines.append(f"least margin on {worst[0]}, {(worst[4] - worst[3]) * 1e15:.2f} fF under its load"
                 if worst[3] <= worst[4] else f"largest excess on {worst[0]}")

    # an excess is what a strap carries over its load, never below zero
    lines.append(f"wiring_excess_ff = {max(worst[3] - worst[4], 0.0) * 1e15:.3f}")
    return "\n".join(lines)


def load(paths):
    found = {}
    for path in paths:
        text = Path(path).read_text()
        found.update(subcircuits(text))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sheet", default="build/xschem/towgain_g4.spice",
                        help="simulation netlist of the sheets, wire loads included")
    parser.add_argument("netlists", nargs="*",
                        help="extracted netlists holding towgain_g4 and the leaves (default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    paths = args.netlists or [os.environ.get("SIGNOFF_NETLIST", "")]
    try:
        if not all(paths) or not all(Path(path).is_file() for path in paths):
            raise WireLoadError(f"no extracted netlist at {' '.join(paths) or 'SIGNOFF_NETLIST'}")
        sheet = {name: cell for name, cell in subcircuits(Path(args.sheet).read_text()).items() if name in LEVELS}
        extracted = load(paths)
        if MACRO not in extracted:
            raise WireLoadError(f"no extracted {MACRO} in {' '.join(paths)}")
        names = leaf_cells(sheet)
        missing = sorted(name for name in names if name not in extracted)
        if missing:
            raise WireLoadError(f"no extraction of {', '.join(missing)} beside the macro's")
        leaves = {name: extracted[name] for name in names}
        print(report(straps(sheet, extracted[MACRO], leaves)))
    except (WireLoadError, OSError, KeyError) as error:
        print(f"wireloads: {error}", file=sys.stderr)
        return 1
    return 0


def leaf_cells(sheet):
    """Cells that the levels place."""
    return {instance(words)[1] for _, lines in sheet.values() for words in lines
            if words[0][0].lower() == "x" and instance(words)[1] not in sheet}


if __name__ == "__main__":
    sys.exit(main())
