# ----------------------------------------------------------------------------
# datasheet.py    results tables from the sign-off runs
# ----------------------------------------------------------------------------
"""python3 -m towgain.datasheet --runs build/signoff --rst doc/electrical.rst --markdown doc/results.md
[--splice README.md]

Reads spec/values.csv and report.json of each configuration's run and writes
the results tables, in RST for the datasheet and in Markdown for the README.
Nothing is written unless every run, limit and value can be read, so a table
is never left half made. A failure prints its reason and exits with status 2.
"""

import argparse
import csv
import json
import math
import os
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

MARKERS = ("<!-- results: begin -->", "<!-- results: end -->")
MODEL_BENCH = "model"
MACRO = "towgain_g4"
LIST_KEYS = ("corner", "spec", "bench", "cell", "fault", "goal")
LOCKED = "_locked"

# rows of the low-power mode: lp_ROW beside ROW, and the mode change alone
MODE_PREFIX = "lp_"
MODE_ROWS = ("mode_switch",)


class DatasheetError(Exception):
    """A run, a configuration or a target file that the tables can't be made from."""


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------

def read_toml(root, name, seen=()):
    """A configuration with its includes merged in, as signoff adds them up."""
    path = root / name
    if name in seen:
        raise DatasheetError(f"{name} includes itself")
    try:
        with open(path, "rb") as file:
            own = tomllib.load(file)
    except OSError as error:
        raise DatasheetError(f"cannot read {name}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"cannot read {name}: {error}") from None

    # rows of a locked limits file are the specification's, the others the
    # project's own
    if name.endswith(".limits.toml"):
        for row in own.get("spec", []):
            row[LOCKED] = True
    includes = own.pop("include", [])
    merged = {}
    for include in [includes] if isinstance(includes, str) else includes:
        merged = merge(merged, read_toml(root, include, (*seen, name)))
    return merge(merged, own)


def merge(base, extra):
    result = dict(base)
    for key, value in extra.items():
        if key in LIST_KEYS:
            result[key] = [*result.get(key, []), *value]
        elif isinstance(value, dict):
            result[key] = {**result.get(key, {}), **value}
        else:
            result[key] = value
    return result


@dataclass
class Configuration:
    path: str
    name: str
    kind: str
    cells: list
    extracted: list
    corners: list
    rows: list

    @property
    def command(self):
        return f"signoff run {self.path}"

    @property
    def netlist(self):
        """What the benches of this configuration simulate, in the project's words."""
        # signoff's netlist column reads "schematic" as soon as one cell of a
        # bench is a schematic, so the layout keys decide instead. A run of
        # kind analog extracts its own cell, and one of kind models extracts
        # the cells that have a layout key and takes the rest as schematics.
        if self.kind == "analog":
            return "extracted macro" if MACRO in self.cells else "extracted cell"
        if not self.extracted:
            return "schematic"
        if set(self.extracted) == set(self.cells):
            return "extracted layout"
        return "extracted core"

    def source(self, row):
        """Where the figure of a row comes from."""
        # the model bench compares the Verilog-A model with that same netlist
        if row["figure"].split(".")[0] == MODEL_BENCH:
            return f"model against {self.netlist}"
        return self.netlist


def load_configuration(root, path):
    merged = read_toml(root, path)
    library = merged.get("library", {})
    cells = list(library.get("cells", []))
    if "layout" in library:
        extracted = list(cells)
    else:
        extracted = [cell["name"] for cell in merged.get("cell", []) if "layout" in cell]
    corners = [corner["name"] for corner in merged.get("corner", [])]
    rows = merged.get("spec", [])
    for row in rows:
        missing = [key for key in ("name", "figure", "unit") if key not in row]
        if missing:
            raise DatasheetError(f"{path}: a [[spec]] row lacks {', '.join(missing)}")
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row['name']} has neither min nor max")
    return Configuration(path=path, name=merged.get("name", Path(path).stem), kind=merged.get("kind", ""),
                         cells=cells, extracted=extracted, corners=corners, rows=rows)


def find_configurations(root):
    """Every configuration in signoff/, as make signoff runs them."""
    return sorted(str(path.relative_to(root)) for path in (root / "signoff").glob("*.toml")
                  if not path.name.endswith(".limits.toml"))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Value:
    corner: str
    where: str
    value: float


@dataclass
class Result:
    row: dict
    source: str
    values: list = field(default_factory=list)
    missing: list = field(default_factory=list)
    project: bool = False

    @property
    def name(self):
        return self.row["name"]

    @property
    def corners(self):
        return self.row.get("corners")

    @property
    def stretch(self):
        return bool(self.row.get("stretch"))

    def margin(self, value):
        margins = []
        if "min" in self.row:
            margins.append(value.value - self.row["min"])
        if "max" in self.row:
            margins.append(self.row["max"] - value.value)
        return min(margins)

    @property
    def least(self):
        return min(self.values, key=lambda value: value.value) if self.values else None

    @property
    def greatest(self):
        return max(self.values, key=lambda value: value.value) if self.values else None

    @property
    def typical(self):
        return next((value for value in self.values if value.corner == "tt"), None)

    @property
    def worst(self):
        return min(self.values, key=self.margin) if self.values else None

    @property
    def measured(self):
        return bool(self.values)

    @property
    def met(self):
        return self.measured and not self.missing and all(self.margin(value) >= 0 for value in self.values)

    @property
    def status(self):
        if not self.measured:
            return "not measured"
        word = "met" if self.met else "missed"
        if self.stretch:
            return f"stretch {word}"
        return f"{word}, project row" if self.project else word


@dataclass
class Run:
    configuration: Configuration
    values_path: Path
    verdict: str
    version: str
    results: list
    release: bool = False

    @property
    def command(self):
        return self.configuration.command + (" --release" if self.release else "")


def read_values(path, configuration):
    try:
        with open(path, newline="") as file:
            lines = list(csv.DictReader(file))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if lines and not {"row", "where", "value", "unit"} <= set(lines[0]):
        raise DatasheetError(f"{path}: the header is not row, where, value, unit, netlist")

    rows = {row["name"]: row for row in configuration.rows}
    found = {}
    for line_number, line in enumerate(lines, start=2):
        name, where, text = line["row"], line["where"].strip(), (line["value"] or "").strip()
        if name not in rows:
            raise DatasheetError(f"{path}, line {line_number}: row {name} is not a row of {configuration.path}")
        if line["unit"] != rows[name]["unit"]:
            raise DatasheetError(f"{path}, line {line_number}: {name} is in {line['unit']}, its limit in {rows[name]['unit']}")
        if not text:
            continue
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {line_number}: {name} at {where} has the value {text!r}, which is no number")
        # "tt", "tt, sigma of 30 samples" or, for a row with at, "tt lp=1"
        corner = where.split(",")[0].split()[0]
        if any(earlier.corner == corner for earlier in found.get(name, [])):
            raise DatasheetError(f"{path}, line {line_number}: {name} has two values at {corner}")
        found.setdefault(name, []).append(Value(corner, where, value))
    return found


def read_report(path):
    try:
        with open(path) as file:
            report = json.load(file)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if "verdict" not in report:
        raise DatasheetError(f"{path} gives no verdict")
    return report


def check_against_report(result, items, path):
    """The row's status must agree with what signoff judged."""
    if result.stretch:
        return
    if result.name not in items:
        raise DatasheetError(f"{path} has no item for row {result.name}, so the run is older than its configuration")
    passed = items[result.name]["status"] == "pass"
    if passed != result.met:
        raise DatasheetError(f"row {result.name} is {result.status} by its values but {items[result.name]['status']} "
                             f"in {path}: {items[result.name].get('text', '')}")


def load_run(runs, configuration):
    folder = runs / configuration.name
    values_path = folder / "spec" / "values.csv"
    report_path = folder / "report.json"
    for path in (values_path, report_path):
        if not path.is_file():
            raise DatasheetError(f"{path} is missing, which {configuration.command} leaves")
    report = read_report(report_path)
    if report.get("name") != configuration.name:
        raise DatasheetError(f"{report_path} is of {report.get('name')}, not of {configuration.name}")
    found = read_values(values_path, configuration)
    items = {item["name"]: item for item in report.get("checks", {}).get("spec", {}).get("items", [])}

    results = []
    for row in configuration.rows:
        result = Result(row, configuration.source(row), found.get(row["name"], []),
                        project=configuration.kind == "models" and not row.get(LOCKED))
        expected = row.get("corners") or configuration.corners
        stray = [value.corner for value in result.values if value.corner not in expected]
        if stray:
            raise DatasheetError(f"{values_path}: row {result.name} has a value at {stray[0]}, "
                                 f"which is not one of its corners")
        if result.values:
            measured = {value.corner for value in result.values}
            result.missing = [corner for corner in expected if corner not in measured]
        check_against_report(result, items, report_path)
        results.append(result)
    return Run(configuration, values_path, report["verdict"], report.get("version", ""), results,
               bool(report.get("release", False)))


# ----------------------------------------------------------------------------
# Words and numbers
# ----------------------------------------------------------------------------

def number(value):
    """Four significant figures, in plain notation from 0.001 to 99999."""
    if value == 0:
        return "0"
    rounded = float(f"{value:.4g}")
    if not 1e-3 <= abs(rounded) < 1e5:
        return f"{value:.3e}"
    decimals = max(0, 3 - math.floor(math.log10(abs(rounded))))
    return f"{rounded:.{decimals}f}"


def quantity(value, unit):
    return f"{number(value)} {unit}"


def limit(row):
    unit = row["unit"]
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f"at least {row['min']:g} {unit}"
    return f"at most {row['max']:g} {unit}"


def series(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return f"{', '.join(words[:-1])} and {words[-1]}"


def where(result, value):
    """The corner of a value, marked when the row has that corner alone."""
    if result.corners and len(result.corners) == 1:
        return value.where.replace(value.corner, f"{value.corner} only", 1)
    return value.where


def cells(result):
    """Row, parameter, limit, min, typ, max, worst at, source, status."""
    unit = result.row["unit"]
    least = greatest = typical = worst = ""
    if result.measured:
        one_corner = result.corners and len(result.corners) == 1 and result.typical
        if not one_corner:
            least = quantity(result.least.value, unit)
            greatest = quantity(result.greatest.value, unit)
        if result.typical:
            typical = quantity(result.typical.value, unit)
        worst = where(result, result.worst)
        if result.missing:
            worst += f" (no value at {series(result.missing)})"
    return [result.name, result.row.get("about", ""), limit(result.row), least, typical, greatest, worst,
            result.source, result.status]


def in_mode(result):
    return result.name.startswith(MODE_PREFIX) or result.name in MODE_ROWS


def mode_cells(result, full):
    """Row, limit, full power typ and worst, lp min, typ, max, worst at, status."""
    unit = result.row["unit"]
    full_typical = full_worst = ""
    if full is not None and full.measured:
        if full.typical:
            full_typical = quantity(full.typical.value, unit)
        if not (full.corners and len(full.corners) == 1):
            full_worst = quantity(full.worst.value, unit)
    least, typical, greatest, worst, *_ = cells(result)[3:]
    return [result.name, limit(result.row), full_typical, full_worst, least, typical, greatest, worst, result.status]


MAIN_HEADER = ["row", "parameter", "limit", "min", "typ (tt)", "max", "worst at", "source", "status"]
MODE_HEADER = ["row", "limit", "full power, typ (tt)", "full power, worst", "lp, min", "lp, typ (tt)", "lp, max",
               "lp, worst at", "status"]
DRAWN_HEADER = ["run", "cell", "row", "limit", "worst", "corner", "source", "status", "verdict"]


def drawn_cells(run, result):
    worst = result.worst
    cell = result.row.get("cell") or ", ".join(run.configuration.cells)
    return [run.command, cell, result.name, limit(result.row),
            quantity(worst.value, result.row["unit"]) if worst else "", where(result, worst) if worst else "",
            result.source, result.status, run.verdict]


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def main_introduction(run, code):
    configuration = run.configuration
    return (f"Every row of the specification, and each row of the project's own, is listed below as measured by "
            f"{code(run.command)} "
            f"(signoff {run.version}, verdict {run.verdict}), with its least, typical and greatest value over the "
            f"corners {series(configuration.corners)}.")


def main_notes(run):
    configuration = run.configuration
    schematics = [cell for cell in configuration.cells if cell not in configuration.extracted]
    notes = []
    if configuration.netlist == "extracted core":
        notes.append(f"Extracted core means that {series(configuration.extracted)} are simulated from their extracted "
                     f"layouts and {series(schematics)} from their schematics, which is why values.csv gives "
                     f"these rows as on the schematic.")
    elif configuration.netlist == "schematic":
        notes.append("Every cell is simulated from its schematic.")
    if any(result.source.startswith("model") for result in run.results):
        notes.append(f"A model row compares the Verilog-A model with the transistors of the {configuration.netlist} "
                     f"at the same corner.")
    if any(result.corners and len(result.corners) == 1 for result in run.results):
        notes.append("A row that the specification sets at one corner gives its value under typ alone, and a mismatch "
                     "row gives the statistic of its samples.")
    own = [result.name for result in run.results if result.project and not in_mode(result)]
    if own:
        notes.append(f"A project row ({series(own)}) is the project's own and goes beyond the specification, whose "
                     f"locked limits hold the other rows.")
    notes.append("A row is met when every value holds its limit. Stretch rows gate nothing, and a row is not measured "
                 "when the run left no value for it.")
    return " ".join(notes)


def mode_introduction(run, code):
    return (f"Each row of the low-power mode, run by {code(run.command)} with lp high, is listed below beside the "
            f"full-power row of the same figure in the same run. Every row of the mode is the project's own, and its "
            f"source is that of the table above.")


def drawn_introduction():
    return ("Each drawn cell also has a configuration of kind analog, whose run simulates its row with that cell "
            "extracted from its layout and every other cell of the bench from its schematic (extracted cell). The "
            f"macro {MACRO} has one too, whose benches simulate its whole flat extraction, every leaf and strap "
            "included (extracted macro).")


def banner(runs):
    sources = series(str(run.values_path) for run in runs)
    return (f"Generated by towgain/datasheet.py from {sources}, with the verdicts of their report.json. "
            f"Do not edit by hand.")


def rst_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        for position, cell in enumerate(line):
            text.append(f"   {'* -' if position == 0 else '  -'} {cell}".rstrip())
    return "\n".join(text)


def markdown_table(header, lines):
    def row(line):
        return "| " + " | ".join(cell.replace("|", "\\|") for cell in line) + " |"
    return "\n".join([row(header), "|" + "---|" * len(header), *(row(line) for line in lines)])


@dataclass
class Style:
    comment: str
    code: str
    table: object

    def literal(self, line, columns):
        return [f"{self.code}{cell}{self.code}" if position in columns and cell else cell
                for position, cell in enumerate(line)]


RST = Style(comment=".. {}", code="``", table=rst_table)
MARKDOWN = Style(comment="<!-- {} -->", code="`", table=markdown_table)


def document(style, main_runs, drawn_runs):
    parts = [style.comment.format(banner([*main_runs, *drawn_runs]))]
    code = lambda text: f"{style.code}{text}{style.code}"
    for run in main_runs:
        full = [result for result in run.results if not in_mode(result)]
        mode = [result for result in run.results if in_mode(result)]
        parts.append(main_introduction(run, code))
        parts.append(style.table(MAIN_HEADER, [style.literal(cells(result), {0}) for result in full]))
        parts.append(main_notes(run))
        if mode:
            by_name = {result.name: result for result in full}
            parts.append(mode_introduction(run, code))
            lines = [mode_cells(result, by_name.get(result.name.removeprefix(MODE_PREFIX))) for result in mode]
            parts.append(style.table(MODE_HEADER, [style.literal(line, {0}) for line in lines]))
    if drawn_runs:
        parts.append(drawn_introduction())
        lines = [style.literal(drawn_cells(run, result), {0, 2}) for run in drawn_runs for result in run.results]
        parts.append(style.table(DRAWN_HEADER, lines))
    return "\n\n".join(parts) + "\n"


def splice(text, insert, name):
    """The text with the lines between the two markers replaced."""
    lines = text.splitlines(keepends=True)
    found = [[index for index, line in enumerate(lines) if line.strip() == marker] for marker in MARKERS]
    if [len(places) for places in found] != [1, 1]:
        raise DatasheetError(f"{name} must hold each of the lines {MARKERS[0]} and {MARKERS[1]} exactly once")
    begin, end = found[0][0], found[1][0]
    if end < begin:
        raise DatasheetError(f"{name} has {MARKERS[1]} before {MARKERS[0]}")
    return "".join([*lines[:begin + 1], insert, *lines[end:]])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def build(root, runs, paths):
    main_runs, drawn_runs = [], []
    configurations = [load_configuration(root, path) for path in paths]
    order = [cell for configuration in configurations if configuration.kind == "models" for cell in configuration.cells]

    for configuration in configurations:
        if configuration.kind == "models":
            main_runs.append(load_run(runs, configuration))
        elif configuration.kind == "analog":
            drawn_runs.append(load_run(runs, configuration))
        else:
            raise DatasheetError(f"{configuration.path} is of kind {configuration.kind!r}, which has no table here")
    if not main_runs:
        raise DatasheetError("no configuration of kind models is given")

    # the macro after its leaves
    drawn_runs.sort(key=lambda run: len(order) if MACRO in run.configuration.cells else
                    min([order.index(cell) for cell in run.configuration.cells if cell in order], default=len(order)))
    return main_runs, drawn_runs


def write_all(outputs):
    """Write every file, or none when one can't be staged."""
    staged = []
    try:
        for path, text in outputs:
            temporary = path.with_name(f".{path.name}.new")
            temporary.write_text(text)
            staged.append((temporary, path))
    except OSError as error:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise DatasheetError(f"cannot write {error.filename}: {error.strerror}") from None
    for temporary, path in staged:
        os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m towgain.datasheet")
    parser.add_argument("--runs", required=True, help="folder of the signoff runs, one folder a configuration")
    parser.add_argument("--rst", help="RST tables for the datasheet")
    parser.add_argument("--markdown", help="Markdown tables for the README")
    parser.add_argument("--splice", action="append", default=[],
                        help="file whose lines between the results markers are replaced by the Markdown tables")
    parser.add_argument("--root", default=".", help="project root, which the configurations' paths start from")
    parser.add_argument("--config", action="append", dest="configs",
                        help="configuration to tabulate (default every one in signoff/)")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)

    try:
        paths = arguments.configs or find_configurations(root)
        main_runs, drawn_runs = build(root, Path(arguments.runs), paths)
        tables = document(MARKDOWN, main_runs, drawn_runs)
        outputs = []
        if arguments.rst:
            outputs.append((Path(arguments.rst), document(RST, main_runs, drawn_runs)))
        if arguments.markdown:
            outputs.append((Path(arguments.markdown), tables))
        for name in arguments.splice:
            try:
                text = Path(name).read_text()
            except OSError as error:
                raise DatasheetError(f"cannot read {name}: {error.strerror}") from None
            outputs.append((Path(name), splice(text, tables, name)))
        write_all(outputs)
    except DatasheetError as error:
        print(f"datasheet: {error}; nothing written", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
