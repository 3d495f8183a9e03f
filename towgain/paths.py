# ----------------------------------------------------------------------------
# paths.py    supply paths of a powered-down stage
# ----------------------------------------------------------------------------
"""python3 -m towgain.paths NETLIST [NETLIST ...] [--cell towgain_g4] [--lp low|high]

Lists every DC path through transistor channels and resistors from vdd or the
ibias pin to vss or an input pin of the stage, with the devices on it whose
gates the power-down switches hold off, with lp at the level given (low by
default), since pd overrides either. Exits 1 when a path has none, 2 when a
netlist can't be read.
"""

import argparse
import re
import sys
from pathlib import Path

CELL = "towgain_g4"
PORTS = "vdd vss ibias vcm in out pd lp"
SOURCES = ("vdd", "ibias")
SINKS = ("vss", "vcm", "in")

# gate levels with pd high, by net of towgain_amp, beside the pins' own
LOW = ("vss", "pdb", "vbn", "vcn", "gn", "vbo", "xout.en", "xout.pre")
HIGH = ("vdd", "pd", "vbp", "vcp", "gp", "out1", "xout.enb", "xout.x", "xout.preb")
AMP = "xamp."

# lp and its inverse in towgain_out, by the level of lp
MODE = {"low": (("lp",), ("xout.lpb",)), "high": (("xout.lpb",), ("lp",))}


class NetlistError(ValueError):
    """The netlist lacks a cell or a device line that can be read."""


def subcircuits(texts):
    """{name: (ports, device lines)}, the first definition of each name kept as ngspice keeps it."""
    found = {}
    for text in texts:
        text = text.replace("\n+", " ")
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
            lines = [line.split() for line in match[3].split("\n") if line.strip() and line.lstrip()[0] not in "*."]
            found.setdefault(match[1].lower(), ([port.lower() for port in match[2].split()], lines))
    return found


def devices(texts, cell=CELL, ports=PORTS.split()):
    """(name, kind, drain, gate, source) of every MOS and resistor of cell, flattened; kind is nfet, pfet or res."""
    cells = subcircuits(texts)
    flat = []

    def expand(name, nets, prefix):
        if name not in cells:
            raise NetlistError(f"no .subckt {name}")
        own, lines = cells[name]
        if len(own) != len(nets):
            raise NetlistError(f"{prefix or name} gives {name} {len(nets)} nets for {len(own)} ports")
        local = dict(zip(own, nets))

        def net(word):
            word = word.lower()
            return "vss" if word == "0" else local.get(word, prefix + word)

        for words in lines:
            if words[0][0] not in "xX":
                continue
            pins = [word for word in words[1:] if "=" not in word]
            model = pins.pop().lower()
            if model in cells:
                expand(model, [net(pin) for pin in pins], f"{prefix}{words[0].lower()}.")
            elif not model.startswith("sky130_fd_pr__"):
                raise NetlistError(f"{prefix}{words[0]}: no .subckt {model}")
            elif re.search(r"[np]fet", model):
                drain, gate, source = (net(pin) for pin in pins[:3])
                flat.append((prefix + words[0], "nfet" if "nfet" in model else "pfet", drain, gate, source))
            elif "res_" in model:
                flat.append((prefix + words[0], "res", net(pins[0]), None, net(pins[1])))
            elif "cap_" not in model:
                raise NetlistError(f"{prefix}{words[0]}: no rule for {model}")

    expand(cell, ports, "")
    return flat


def held(device, low=LOW + MODE["low"][0], high=HIGH + MODE["low"][1]):
    """True where the switches hold the device's gate at the rail that turns it off, lp low by default."""
    _, kind, _, gate, _ = device
    levels = {net: level for level, nets in (("low", low), ("high", high)) for name in nets
              for net in (name, AMP + name)}
    return (kind == "nfet" and levels.get(gate) == "low") or (kind == "pfet" and levels.get(gate) == "high")


def merged(flat):
    """Parallel devices of one kind and gate between the same two nets as one, named by the first and a count."""
    groups = {}
    for device in flat:
        name, kind, one, gate, other = device
        groups.setdefault((kind, gate, frozenset((one, other))), []).append(device)
    found = []
    for parts in groups.values():
        name, kind, one, gate, other = parts[0]
        found.append((name if len(parts) == 1 else f"{name}(x{len(parts)})", kind, one, gate, other))
    return found


def paths(flat, sources=SOURCES, sinks=SINKS):
    """Every simple path of channels and resistors from a source to a sink, as a list of devices.

    Parallel parts of one device, such as the fingers of an extracted
    transistor, count as one.
    """
    touching = {}
    for device in merged(flat):
        _, _, one, _, other = device
        if one == other:
            continue
        touching.setdefault(one, []).append((other, device))
        touching.setdefault(other, []).append((one, device))
    found = []

    def walk(net, seen, trail):
        for after, device in touching.get(net, []):
            if after in seen or after in sources:
                continue
            if after in sinks:
                found.append(trail + [device])
            else:
                walk(after, seen | {after}, trail + [device])

    for source in sources:
        walk(source, {source}, [])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m towgain.paths")
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--lp", choices=sorted(MODE), default="low", help="level of the lp pin")
    arguments = parser.parse_args(argv)
    low, high = (LOW + MODE[arguments.lp][0], HIGH + MODE[arguments.lp][1])
    try:
        flat = devices([path.read_text() for path in arguments.netlists], arguments.cell)
    except (OSError, NetlistError) as error:
        print(f"paths: {error}", file=sys.stderr)
        return 2
    found = paths(flat)
    if not found:
        print(f"paths: {arguments.cell} has no path from {' or '.join(SOURCES)} to {', '.join(SINKS)}", file=sys.stderr)
        return 2
    open_paths = 0
    for trail in found:
        off = [device[0] for device in trail if held(device, low, high)]
        open_paths += not off
        route = " - ".join(device[0] for device in trail)
        print(f"{'held by ' + ', '.join(off) if off else 'OPEN':<40} {route}")
    print(f"{len(found)} paths, {open_paths} with no device held off")
    return 1 if open_paths else 0


if __name__ == "__main__":
    sys.exit(main())
