# ----------------------------------------------------------------------------
# headroom.py    least saturation margin of a headroom record
# ----------------------------------------------------------------------------
"""python3 -m towgain.headroom RECORD [--least 0.05]

Reads the headroom lines of a record that make headroom wrote, prints the
least vds less vdsat of the first stage for each mode, with its device and
corner, and exits 1 when one lies under the least margin, 2 when the record
holds no headroom line.
"""

import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^headroom (\S+)( lp=(\S+))?: (.*)$")


def margins(text):
    """{mode: [(margin, device, corner)]} of every *_v figure, mode 'full' or 'lp'."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        mode = "lp" if match[3] and float(match[3]) else "full"
        for pair in match[4].split(", "):
            name, value = pair.split("=")
            if name.endswith("_v"):
                found.setdefault(mode, []).append((float(value), name, match[1]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m towgain.headroom")
    parser.add_argument("record", type=Path)
    parser.add_argument("--least", type=float, default=0.05, help="least margin allowed, V")
    arguments = parser.parse_args(argv)
    found = margins(arguments.record.read_text())
    if not found:
        print(f"headroom: {arguments.record} holds no headroom line", file=sys.stderr)
        return 2
    under = False
    for mode, values in sorted(found.items()):
        margin, device, corner = min(values)
        under |= margin < arguments.least
        print(f"least margin, {mode}: {margin * 1e3:.1f} mV, {device} at {corner}"
              f"{' (under ' + format(arguments.least * 1e3, 'g') + ' mV)' if margin < arguments.least else ''}")
    return 1 if under else 0


if __name__ == "__main__":
    sys.exit(main())
