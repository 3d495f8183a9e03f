# ----------------------------------------------------------------------------
# noisebudget.py    input noise at one frequency, grouped by device
# ----------------------------------------------------------------------------
"""python3 -m towgain.noisebudget, the post script of the noise_devices bench,
and `python3 -m towgain.noisebudget table RECORD RST`, which writes the
datasheet's noise budget from records/noise_budget.txt.

The noise1 plot of a one-point .noise run holds each device's output noise
density (the root of its power) as onoise.m.PATH, with its thermal (.id) and
flicker (.1overf) parts, and each resistor's as onoise_r.PATH. Every part is
referred to the input through the run's own gain, onoise over inoise.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .raw import RawFileError
from .run import Run, RunError

# matched devices of the first stage, the rest by cell
GROUPS = (
    ("mirror", "mirror M9, M10", ("xfc.xm9", "xfc.xm10")),
    ("pair", "input pair M1, M2", ("xfc.xm1", "xfc.xm2")),
    ("sources", "PMOS sources M3, M4", ("xfc.xm3", "xfc.xm4")),
    ("cascodes", "cascodes M5 to M8", ("xfc.xm5", "xfc.xm6", "xfc.xm7", "xfc.xm8")),
    ("tail", "tail M0", ("xfc.xm0",)),
    ("boost_p", "towgain_boost_p", ("xbp.",)),
    ("boost_n", "towgain_boost_n", ("xbn.",)),
    ("output", "towgain_out (M6, M7, Rz)", ("xout.",)),
    ("bias", "towgain_bias", ("xbias.",)),
    ("network", "towgain_fbnet of the bench", ("xnet.",)),
)
DEVICE = re.compile(r"^onoise\.m\.(?:xdut\.)?(\S+?)\.m\S+?(?:\.(\w+))?$")
RESISTOR = re.compile(r"^onoise_r\.(?:xdut\.)?(\S+?)\.r(?:body|head)(?:_(\w+))?$")
LINE = re.compile(r"^(\w+) +(\S+) +(\S+) +(\S+) +(\S+)%(?: |$)")


class BudgetError(ValueError):
    """The run or the record does not hold a whole noise budget."""


def parts(plot):
    """{device path: [thermal power, flicker power, other power]} at the output, V^2/Hz."""
    found = {}
    for name in plot.names:
        key = name.lower()
        for pattern, thermal, flicker in ((DEVICE, "id", "1overf"), (RESISTOR, "thermal", "1overf")):
            match = pattern.match(key)
            if not match or match[2] is None:
                continue
            power = float(plot[key].real[0]) ** 2
            slot = found.setdefault(match[1], [0.0, 0.0, 0.0])
            slot[0 if match[2] == thermal else 1 if match[2] == flicker else 2] += power
    if not found:
        raise BudgetError("the noise plot holds no device part")
    return found


def group_of(path):
    for key, _, prefixes in GROUPS:
        if any(path == prefix or path.startswith(prefix) and prefix.endswith(".") for prefix in prefixes):
            return key
    return None


def budget(plot):
    """[(group key, thermal, flicker, total)] in V/rtHz at the input, and the input total."""
    output = float(plot["onoise_spectrum"].real[0])
    total = float(plot["inoise_spectrum"].real[0])
    if not output > 0 or not total > 0:
        raise BudgetError("the noise plot holds no positive total")
    gain = output / total
    groups = {key: [0.0, 0.0, 0.0] for key, _, _ in GROUPS}
    for path, power in parts(plot).items():
        key = group_of(path)
        if key is None:
            raise BudgetError(f"{path} belongs to no group of the budget")
        for index in range(3):
            groups[key][index] += power[index]
    summed = sum(sum(power) for power in groups.values())
    # the parts must make up the total that ngspice gives
    if abs(summed / output ** 2 - 1) > 0.01:
        raise BudgetError(f"the parts add up to {np.sqrt(summed) * 1e9:.3f} nV/rtHz at the output, "
                          f"the total is {output * 1e9:.3f}")
    rows = [(key, np.sqrt(thermal) / gain, np.sqrt(flicker) / gain, np.sqrt(thermal + flicker + other) / gain)
            for key, (thermal, flicker, other) in groups.items()]
    return rows, total


def post(argv):
    parser = argparse.ArgumentParser(prog="python3 -m towgain.noisebudget")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        run = Run(arguments.folder)
        run.check()
        rows, total = budget(run.plot("parts.raw", "noise"))
    except (RunError, RawFileError, BudgetError) as error:
        print(f"noise_devices: cannot read the run: {error}", file=sys.stderr)
        return 2
    names = {key: name for key, name, _ in GROUPS}
    print(f"{'group':10s} {'thermal':>8s} {'flicker':>8s} {'total':>8s} {'share':>6s}   nV/rtHz at the input")
    for key, thermal, flicker, whole in sorted(rows, key=lambda row: -row[3]):
        print(f"{key:10s} {thermal * 1e9:8.2f} {flicker * 1e9:8.2f} {whole * 1e9:8.2f} {100 * (whole / total) ** 2:5.1f}%"
              f"   {names[key]}")
    for key, thermal, flicker, whole in rows:
        print(f"{key}_thermal_nv = {thermal * 1e9:.4g}")
        print(f"{key}_flicker_nv = {flicker * 1e9:.4g}")
    print(f"vn_nv = {total * 1e9:.4g}")
    return 0


# ----------------------------------------------------------------------------
# Datasheet table from the record
# ----------------------------------------------------------------------------

def read_record(path):
    """{corner: {group key: (thermal, flicker, total, share)}} and {corner: (schematic total, extracted total)}."""
    tables, totals, corner, extracted = {}, {}, None, {}
    for line in Path(path).read_text().splitlines():
        command = re.match(r"^\$ signoff sim \S+ (\w+) (?:--schematic )?--corner (\w+)", line)
        if command:
            bench, corner = command[1], command[2]
            continue
        if corner is None:
            continue
        row = LINE.match(line)
        if row and bench == "noise_devices" and row[1] in {key for key, _, _ in GROUPS}:
            tables.setdefault(corner, {})[row[1]] = tuple(float(value) for value in row.group(2, 3, 4, 5))
        figure = re.match(rf"^{bench} {corner}: .*\bvn_nv=(\S+?),?(?: |$)", line)
        if figure:
            slot = totals.setdefault(corner, [None, None])
            slot[0 if bench == "noise_devices" else 1] = float(figure[1])
    for corner, table in tables.items():
        if len(table) != len(GROUPS):
            raise BudgetError(f"{path}: the budget at {corner} has {len(table)} groups, not {len(GROUPS)}")
        if None in totals.get(corner, [None]):
            raise BudgetError(f"{path}: {corner} lacks its schematic or its extracted total")
    if not tables:
        raise BudgetError(f"{path}: no budget in the record")
    return tables, totals


def table(record, rst):
    """tt and the corner of the highest extracted total, each group's parts."""
    tables, totals = read_record(record)
    if "tt" not in tables:
        raise BudgetError(f"{record}: no budget at tt")
    worst = max(tables, key=lambda corner: totals[corner][1])
    corners = ["tt"] + ([worst] if worst != "tt" else [])
    names = {key: name for key, name, _ in GROUPS}
    head = ["group"] + [f"{corner} {part}" for corner in corners for part in ("thermal", "flicker", "share")]
    lines = [".. Generated by towgain/noisebudget.py from records/noise_budget.txt (make noise). Do not edit by hand.",
             "", ".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - " + head[0]] + [f"     - {word}" for word in head[1:]]
    for key, _, _ in sorted(GROUPS, key=lambda group: -tables["tt"][group[0]][2]):
        lines.append(f"   * - {names[key]}")
        for corner in corners:
            thermal, flicker, _, share = tables[corner][key]
            lines += [f"     - {thermal:.2f}", f"     - {flicker:.2f}", f"     - {share:.1f}%"]
    lines.append("   * - total on the schematic (extracted)")
    for corner in corners:
        schematic, extracted = totals[corner]
        lines += [f"     - {schematic:.2f} ({extracted:.2f})", "     -", "     -"]
    Path(rst).write_text("\n".join(lines) + "\n")
    return corners


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["table"]:
        if len(argv) != 3:
            print("usage: python3 -m towgain.noisebudget table RECORD RST", file=sys.stderr)
            return 2
        try:
            table(argv[1], argv[2])
        except (OSError, BudgetError) as error:
            print(f"noisebudget: {error}", file=sys.stderr)
            return 1
        return 0
    return post(argv)


if __name__ == "__main__":
    sys.exit(main())
