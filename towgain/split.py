# ----------------------------------------------------------------------------
# split.py    towgain_amp with gp and gn broken for loop probes
# ----------------------------------------------------------------------------
"""python3 -m towgain.split AMP.spice OUT.spice

Writes towgain_amp_split, the towgain_amp subcircuit of the netlist with the
cascode gates of towgain_fc moved onto two new ports. Ports gp and gn are the
auxiliary outputs, gp_cascode and gn_cascode the gates that they drive.
"""

import re
import sys
from pathlib import Path

BROKEN = ("gp", "gn")


def subcircuits(text):
    text = re.sub(r"\n\+", " ", text)
    return {match[1].lower(): (match[2].split(), match[3])
            for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text)}


def split(text):
    parts = subcircuits(text)
    for name in ("towgain_amp", "towgain_fc"):
        if name not in parts:
            raise ValueError(f"the netlist has no .subckt {name}")
    ports, body = parts["towgain_amp"]
    fc_ports = [port.lower() for port in parts["towgain_fc"][0]]
    lines, found = [], 0
    for line in body.split("\n"):
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].lower() == "towgain_fc":
            nets = words[1:-1]
            if len(nets) != len(fc_ports):
                raise ValueError(f"{words[0]} gives towgain_fc {len(nets)} nets for {len(fc_ports)} ports")
            for port in BROKEN:
                nets[fc_ports.index(port)] += "_cascode"
            line = " ".join([words[0], *nets, words[-1]])
            found += 1
        lines.append(line)
    if found != 1:
        raise ValueError(f"towgain_amp holds {found} towgain_fc instances, not one")
    head = " ".join(["towgain_amp_split", *ports, *(f"{net}{end}" for net in BROKEN for end in ("", "_cascode"))])
    return f"* towgain_amp with its cascode gates on ports of their own, written by towgain/split.py\n.subckt {head}\n" + \
        "\n".join(line for line in lines if line.strip()) + "\n.ends\n"


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        Path(target).write_text(split(source.read_text()))
    except (OSError, ValueError) as error:
        print(f"split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
