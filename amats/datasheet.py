# ------------------------------------------------------------------------------
# datasheet.py           reStructuredText datasheet from a sign-off run
# ------------------------------------------------------------------------------
import csv
import json
import math
import re
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from amats.errors import AmatsError
from amats.files import read_toml
from amats.limits import spec_rows
from amats.spice import corners_from_limits


class DatasheetError(AmatsError):
    pass


TABLE_HEADER  = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_RULE    = "|---" * 8 + "|"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS      = ("layout", "schematic")
STATUS        = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
VERDICT       = re.compile(r"[A-Z]+")
SHA256        = re.compile(r"[0-9a-f]{64}")
COMMIT        = re.compile(r"[0-9a-f]{7,40}")

STATISTIC_PLACE = re.compile(r"(?P<base>.+), (?P<statistic>\S+) of (?P<count>\d+) samples")
SAMPLE_PLACE    = re.compile(r"(?P<base>.+) sample (?P<seed>\d+)")
CELL_PLACE      = re.compile(r"the bounding box of (?P<cell>\S+)")

RESISTORS = {"nom": "typical", "high": "high", "low": "low"}

DESIGN = (
    "ota_fc is a 1.8 V folded-cascode operational transconductance amplifier "
    "with an nfet_01v8 input pair and a single-ended output that drives 2 pF. "
    "The block makes its own bias in a constant-gm core. The only resistor of "
    "the core, RS, is a res_high_po body, so the gm of the input pair and the "
    "unity-gain bandwidth follow 1/RS and hold over temperature. A start-up "
    "circuit pulls the core out of its zero-current state at power-up."
)

# The supply range is taken from the corners, so VDD has no text here.
PINS = (
    ("VDD",      "supply", None),
    ("VSS",      "ground", "the only substrate tie"),
    ("INP, INN", "input",  "non-inverting and inverting inputs, 0.90 V to 1.15 V"),
    ("OUT",      "output", "single-ended output, 2 pF load"),
)


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

@dataclass
class Config:
    path: str
    rows: list
    corners: list
    ports: dict
    schematic: str


def sources(path, root, parents=()):
    """The parsed file after every file that it includes, as (path, data)."""
    data = read_toml(path, DatasheetError, "sign-off configuration")
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise DatasheetError(f"{path}: include is not a file name or a list of them")

    found = []
    for name in included:
        other = Path(root) / name
        if other.resolve() in (*parents, Path(path).resolve()):
            raise DatasheetError(f"{path}: {name} includes itself")
        found += sources(other, root, (*parents, Path(path).resolve()))
    return found + [(Path(path), data)]


def read_config(path, root="."):
    parsed = sources(path, root)

    rows = [row for source, data in parsed for row in spec_rows(source, data)]
    names = [row.name for row in rows]
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise DatasheetError(f"{path}: row {twice[0]} is given twice")

    corners = {}
    for source, data in parsed:
        if "corner" in data:
            for corner in corners_from_limits(source):
                corners.setdefault(corner.name, corner)
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] entries")

    ports, schematic = {}, "cells/{cell}.spice"
    for source, data in parsed:
        cells, library = data.get("cell", []), data.get("library", {})
        if not isinstance(cells, list) or not isinstance(library, dict):
            raise DatasheetError(f"{source}: cell is not a list of [[cell]] tables, or library is not a table")
        for entry in cells:
            if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) \
                    or not isinstance(entry.get("ports"), str):
                raise DatasheetError(f"{source}: a [[cell]] lacks its name or ports")
            ports[entry["name"]] = entry["ports"].split()
        schematic = library.get("schematic", schematic)
    return Config(str(path), rows, list(corners.values()), ports, schematic)


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

@dataclass
class Line:
    number: int
    label: str
    limit: str
    status: str


@dataclass
class Value:
    number: int
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Run:
    folder: str
    name: str
    verdict: str
    inputs: dict
    table: Path
    lines: list
    values_file: Path
    values: list


def text_of(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path.read_text()


def read_report(path):
    try:
        report = json.loads(text_of(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from error
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a JSON object")

    name, verdict, inputs = report.get("name"), report.get("verdict"), report.get("inputs")
    if not isinstance(name, str) or not name:
        raise DatasheetError(f"{path}: no name")
    if not isinstance(verdict, str) or not VERDICT.fullmatch(verdict):
        raise DatasheetError(f"{path}: verdict {verdict!r} is not a word in capitals")
    if not isinstance(inputs, dict) or not all(isinstance(sha, str) and SHA256.fullmatch(sha) for sha in inputs.values()):
        raise DatasheetError(f"{path}: inputs is not a map of files to sha256 sums")
    return name, verdict, inputs


def read_table(path):
    text = text_of(path).rstrip("\n").split("\n")
    if text[0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: the first line is not the header {TABLE_HEADER}")
    if len(text) < 2 or text[1] != TABLE_RULE:
        raise DatasheetError(f"{path}: the second line is not the rule {TABLE_RULE}")

    lines = []
    for number, text_line in enumerate(text[2:], start=3):
        body = text_line.strip()
        fields = re.split(r"(?<!\\)\|", body[1:-1]) if body.startswith("|") and body.endswith("|") else [body]
        if len(fields) != 8:
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected 8")
        fields = [word.strip().replace(r"\|", "|") for word in fields]
        if not STATUS.fullmatch(fields[7]):
            raise DatasheetError(f"{path}:{number}: status {fields[7]!r} is not one of the sign-off's")
        lines.append(Line(number, fields[0], fields[1], fields[7]))
    return lines


def read_values(path):
    records = list(csv.reader(text_of(path).splitlines()))
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")

    values = []
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(record)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = record
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}:{number}: netlist {netlist!r} is neither layout nor schematic")
        values.append(Value(number, row, where, value, unit, netlist))
    return values


def read_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    name, verdict, inputs = read_report(folder / "report.json")
    table, values = folder / "spec" / "table.md", folder / "spec" / "values.csv"
    return Run(str(folder), name, verdict, inputs, table, read_table(table), values, read_values(values))


# ------------------------------------------------------------------------------
# Rows by corner
# ------------------------------------------------------------------------------

@dataclass
class Entry:
    row: object
    status: str
    by_corner: dict = field(default_factory=dict)
    single: tuple | None = None


def limit_text(row):
    """The limit as the sign-off writes it into table.md."""
    return ", ".join(f"at {word} {bar:.7g}" for word, bar in (("least", row.minimum), ("most", row.maximum))
                     if bar is not None)


def matched_lines(config, run):
    """The table.md line of each row. Rows that share their about text take their lines in order."""
    pool, found = list(run.lines), {}
    for row in config.rows:
        line = next((line for line in pool if line.label == (row.about or row.name)), None)
        if line is None:
            raise DatasheetError(f"{run.table}: row {row.name} of {config.path} has no line")
        if line.limit != limit_text(row):
            raise DatasheetError(f"{run.table}:{line.number}: row {row.name} has limit {line.limit!r}, "
                                 f"{config.path} gives {limit_text(row)!r}")
        pool.remove(line)
        found[row.name] = line
    if pool:
        raise DatasheetError(f"{run.table}:{pool[0].number}: {pool[0].label!r} is no row of {config.path}")
    return found


def place(config, row, value, path):
    """(kind, corner, label) of a value's where: kind is corner, sample, statistic or cell."""
    where, problem = value.where, f"{path}:{value.number}: where {value.where!r} of row {row.name}"

    if match := CELL_PLACE.fullmatch(where):
        if match["cell"] not in config.ports:
            raise DatasheetError(f"{problem} names no cell of {config.path}")
        return "cell", None, f"bounding box of {match['cell']}"

    kind, base, label = "corner", where, where
    if match := STATISTIC_PLACE.fullmatch(where):
        if match["statistic"] != row.statistic:
            raise DatasheetError(f"{problem} gives a {match['statistic']}, the row asks for {row.statistic}")
        kind, base, label = "statistic", match["base"], f"{match['statistic']} of {match['count']} samples at {match['base']}"
    elif match := SAMPLE_PLACE.fullmatch(where):
        if row.statistic != "worst":
            raise DatasheetError(f"{problem} is one sample, the row asks for its {row.statistic}")
        kind, base = "sample", match["base"]
    if (kind == "corner") == bool(row.samples):
        raise DatasheetError(f"{problem} does not fit samples = {row.samples}")

    corner, *conditions = base.split(" ")
    if corner not in [known.name for known in config.corners]:
        raise DatasheetError(f"{problem} names no corner of {config.path}")
    for condition in conditions:
        key, equals, setting = condition.partition("=")
        if not equals or not setting or key.lower() not in row.conditions:
            raise DatasheetError(f"{problem} has {condition!r}, which is no condition of the row")
    return kind, corner, label


def entries(config, run):
    lines = matched_lines(config, run)
    rows = {row.name: row for row in config.rows}
    found = {name: [] for name in rows}
    for value in run.values:
        row = rows.get(value.row)
        if row is None:
            raise DatasheetError(f"{run.values_file}:{value.number}: row {value.row} is not in {config.path}")
        if value.unit != row.unit:
            raise DatasheetError(f"{run.values_file}:{value.number}: unit {value.unit!r} of row {row.name}, "
                                 f"{config.path} gives {row.unit!r}")
        found[row.name].append((value, *place(config, row, value, run.values_file)))

    result = []
    for row in config.rows:
        status, placed = lines[row.name].status, found[row.name]
        if status.startswith("not measured") == bool(placed):
            raise DatasheetError(f"{run.table}:{lines[row.name].number}: row {row.name} is {status!r} "
                                 f"with {len(placed)} values in {run.values_file}")
        entry = Entry(row, status)

        for corner in config.corners:
            values = [value.value for value, kind, name, _ in placed if kind == "corner" and name == corner.name]
            if values:
                entry.by_corner[corner.name] = row.worst(values)

        singles = [(value.value, label) for value, kind, _, label in placed if kind in ("statistic", "cell")]
        samples = [value for value, kind, _, _ in placed if kind == "sample"]
        for base in dict.fromkeys(SAMPLE_PLACE.fullmatch(value.where)["base"] for value in samples):
            group = [value.value for value in samples if SAMPLE_PLACE.fullmatch(value.where)["base"] == base]
            singles.append((row.worst(group), f"worst of {len(group)} samples at {base}"))
        if singles:
            entry.single = min(singles, key=lambda pair: row.margin(pair[0]))
        result.append(entry)
    return result


# ------------------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.5g}"


def limit_words(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}"
    return f"min {row.minimum:g}" if row.minimum is not None else f"max {row.maximum:g}"


def paragraph(words):
    return textwrap.wrap(words, 100, break_long_words=False, break_on_hyphens=False) + [""]


def heading(title, mark="=", over=False):
    rule = mark * len(title)
    return [rule, title, rule, ""] if over else [title, rule, ""]


def list_table(caption, header, records):
    text = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for record in [header, *records]:
        for column, cell in enumerate(record):
            text.append(f"{'   * -' if column == 0 else '     -'} {cell}".rstrip())
    return text + [""]


def pin_records(config, cell):
    pins = [name for pin, _, _ in PINS for name in pin.split(", ")]
    ports = config.ports.get(cell)
    if ports is None:
        raise DatasheetError(f"{config.path}: no [[cell]] named {cell}")
    if extra := [pin for pin in pins if pin not in ports]:
        raise DatasheetError(f"{config.path}: pin {extra[0]} of the datasheet is no port of {cell}")
    if extra := [port for port in ports if port not in pins]:
        raise DatasheetError(f"{config.path}: port {extra[0]} of {cell} is not in the pin table")

    supply = [corner.vdd for corner in config.corners]
    return [[pin, direction, function or f"{min(supply):.2f} V to {max(supply):.2f} V"]
            for pin, direction, function in PINS]


def render(config, run, commit):
    if not COMMIT.fullmatch(commit):
        raise DatasheetError(f"commit {commit!r} is not a git hash in hexadecimal")
    schematic = config.schematic.format(cell=run.name)
    if schematic not in run.inputs:
        raise DatasheetError(f"{run.folder}/report.json: inputs hold no {schematic}")

    pins = pin_records(config, run.name)
    sheet = entries(config, run)
    single = any(entry.row.samples or entry.single for entry in sheet)

    text = [f".. Generated by amats datasheet from the sign-off run in {run.folder}.",
            ".. Do not edit this file. Run make datasheet after a sign-off run instead.", ""]
    text += heading(f"{run.name} datasheet", over=True)

    # Design and pins
    text += heading("1. Design") + paragraph(DESIGN)
    text += heading("2. Pins") + paragraph("The block has the pins below.")
    text += list_table("Pins", ["Pin", "Direction", "Function"], pins)

    # Corners
    text += heading("3. Corners")
    text += paragraph("Every row is simulated at the corners below. Resistors and capacitors move together.")
    text += list_table("Corners", ["Corner", "Process", "VDD (V)", "Temperature (°C)", "Resistors"],
                       [[corner.name, corner.process, f"{corner.vdd:.2f}", f"{corner.temp:g}", RESISTORS[corner.res]]
                        for corner in config.corners])

    # Performance
    text += heading("4. Performance")
    text += paragraph("The table below gives the value of every row at every corner. A row that is held at "
                      "several conditions gives the worst of them at each corner. That is the least value for "
                      "a minimum, the greatest for a maximum, and for a window the value farthest outside it "
                      "or, when all are inside, the one nearest a bound.")
    if single:
        text += paragraph("A row over mismatch samples has one value, given in the column Single value with "
                          "its statistic and corner.")
    text += paragraph("A corner that a measured row was not run at reads not run. Stretch rows are marked in "
                      "the status and gate nothing.")

    header = ["Row", "Limit", "Unit", *[corner.name for corner in config.corners]]
    header += ["Single value"] * single + ["Status"]
    records = []
    for entry in sheet:
        record = [f"``{entry.row.name}``", limit_words(entry.row), entry.row.unit]
        missing = "not run" if entry.by_corner else ""
        record += [number(entry.by_corner[corner.name]) if corner.name in entry.by_corner else missing
                   for corner in config.corners]
        if single:
            record.append(f"{number(entry.single[0])} ({entry.single[1]})" if entry.single else "")
        records.append(record + [entry.status])
    text += list_table("Performance by corner", header, records)

    text += paragraph(f"The values come from ``signoff run {config.path}`` with verdict {run.verdict}, read "
                      f"from {run.folder}. This datasheet was generated at commit {commit}, and the run's "
                      f"``{schematic}`` has sha256 {run.inputs[schematic][:12]}.")

    # Row definitions
    text += paragraph("The rows measure the quantities below.")
    text += list_table("Rows", ["Row", "Quantity"],
                       [[f"``{row.name}``", row.about or row.name] for row in config.rows])
    return "\n".join(text).rstrip("\n") + "\n"


def write_datasheet(run_folder, out, commit, config="signoff/ota_fc.toml", root="."):
    text = render(read_config(config, root), read_run(run_folder), commit)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return text
