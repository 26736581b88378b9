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
from amats.files import finite_number, read_toml
from amats.limits import spec_rows
from amats.loads import least, read_loads, smallest_load
from amats.spice import corners_from_limits


class DatasheetError(AmatsError):
    pass


VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS      = ("layout", "schematic")
ITEM_STATUS   = ("pass", "fail", "error")
ON_SCHEMATIC  = " on the schematic"
STRETCH_NOTE  = re.compile(r"stretch row (?P<name>\S+), (?P<status>(?:met|missed|measured|not measured)"
                           r"(?: on the schematic)?): (?P<text>.*)", re.S)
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
    for row in rows:
        if unknown := [name for name in row.corners if name not in corners]:
            raise DatasheetError(f"{path}: row {row.name} names corner {unknown[0]}, which is no [[corner]]")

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
class Value:
    number: int
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Spec:
    items: dict
    notes: list
    figures: dict


@dataclass
class Run:
    folder: str
    report: Path
    name: str
    verdict: str
    inputs: dict
    spec: Spec
    values_file: Path
    values: list


def text_of(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path.read_text()


def read_spec(path, report):
    checks = report.get("checks")
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict):
        raise DatasheetError(f"{path}: no spec check")

    items, notes, figures = spec.get("items"), spec.get("notes"), spec.get("figures")
    if not isinstance(items, list) or not all(
            isinstance(item, dict) and isinstance(item.get("name"), str) and item.get("status") in ITEM_STATUS
            and isinstance(item.get("text"), str) for item in items):
        raise DatasheetError(f"{path}: the spec check's items are not each a name, a status and a text")
    if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
        raise DatasheetError(f"{path}: the spec check's notes are not a list of texts")
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path}: the spec check's figures are not a table")

    values = {}
    for name, figure in figures.items():
        value = figure.get("value") if isinstance(figure, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{path}: figure {name} is not a finite number")
        values[name] = float(value)
    return Spec({item["name"]: item for item in items}, notes, values)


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
    return name, verdict, inputs, read_spec(path, report)


def read_values(path):
    records = list(csv.reader(text_of(path).splitlines()))
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")

    values = []
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(record)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = record
        value = finite_number(text, DatasheetError, f"{path}:{number}: value")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}:{number}: netlist {netlist!r} is neither layout nor schematic")
        values.append(Value(number, row, where, value, unit, netlist))
    return values


def read_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    report = folder / "report.json"
    name, verdict, inputs, spec = read_report(report)
    values = folder / "spec" / "values.csv"
    return Run(str(folder), report, name, verdict, inputs, spec, values, read_values(values))


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------
# signoff judges a binding row in the spec check's item of its name, or in
# ROW/schematic while the row has no layout, and names a stretch row's status
# in a note. The worst value is the figure spec.ROW, or spec.ROW.schematic.

@dataclass
class Verdict:
    status: str
    worst: float | None = None
    where: str = ""


def result_pattern(row):
    unit = re.escape(f" {row.unit}") if row.unit else ""
    return re.compile(rf"(?P<value>\S+){unit} \([^()]*\) at (?P<where>.+?)(?:; \d+ values from \S+ to \S+(?:, \d+ outside)?)?")


def status_and_text(path, row, spec):
    """The row's status in the sign-off's words, the text that holds its worst value, and the figure's name."""
    if row.stretch:
        notes = [match for note in spec.notes if (match := STRETCH_NOTE.fullmatch(note)) and match["name"] == row.name]
        if len(notes) != 1:
            raise DatasheetError(f"{path}: stretch row {row.name} has {len(notes) or 'no'} notes in the spec check")
        word, text = notes[0]["status"], notes[0]["text"]
        schematic = word.endswith(ON_SCHEMATIC)
        return f"{word} (stretch)", text, f"spec.{row.name}" + ".schematic" * schematic

    item = spec.items.get(row.name)
    if item is None:
        raise DatasheetError(f"{path}: row {row.name} has no item in the spec check")
    judged = spec.items.get(f"{row.name}/schematic", item)
    schematic = judged is not item
    figure = f"spec.{row.name}" + ".schematic" * schematic
    word = "met" if judged["status"] == "pass" else "missed" if figure in spec.figures else "not measured"
    opened = any("pending" in entry for entry in (item, judged))
    return word + ON_SCHEMATIC * schematic + ", open" * opened, judged["text"], figure


def verdict(path, row, spec):
    status, text, name = status_and_text(path, row, spec)
    figure = spec.figures.get(name)
    if (figure is None) != status.startswith("not measured"):
        raise DatasheetError(f"{path}: row {row.name} is {status!r} with {'no' if figure is None else 'a'} figure")
    if figure is None:
        return Verdict(status)

    match = result_pattern(row).fullmatch(text)
    if match is None:
        raise DatasheetError(f"{path}: row {row.name} has the figure {figure:g} and no worst value in {text!r}")
    try:
        printed = float(match["value"])
    except ValueError:
        raise DatasheetError(f"{path}: row {row.name} gives the worst value {match['value']!r}") from None
    if not math.isclose(printed, figure, rel_tol=1e-6, abs_tol=1e-12):
        raise DatasheetError(f"{path}: row {row.name} gives the worst value {match['value']} and the figure {figure:g}")
    return Verdict(status, figure, match["where"])


# ------------------------------------------------------------------------------
# Rows by corner
# ------------------------------------------------------------------------------

@dataclass
class Entry:
    row: object
    verdict: Verdict
    by_corner: dict = field(default_factory=dict)


def place(config, row, value, path):
    """(kind, corner) of a value's where: kind is corner, sample, statistic or cell."""
    where, problem = value.where, f"{path}:{value.number}: where {value.where!r} of row {row.name}"

    if match := CELL_PLACE.fullmatch(where):
        if match["cell"] not in config.ports:
            raise DatasheetError(f"{problem} names no cell of {config.path}")
        return "cell", None

    kind, base = "corner", where
    if match := STATISTIC_PLACE.fullmatch(where):
        if match["statistic"] != row.statistic:
            raise DatasheetError(f"{problem} gives a {match['statistic']}, the row asks for {row.statistic}")
        kind, base = "statistic", match["base"]
    elif match := SAMPLE_PLACE.fullmatch(where):
        if row.statistic != "worst":
            raise DatasheetError(f"{problem} is one sample, the row asks for its {row.statistic}")
        kind, base = "sample", match["base"]
    if (kind == "corner") == bool(row.samples):
        raise DatasheetError(f"{problem} does not fit samples = {row.samples}")

    corner, *conditions = base.split(" ")
    if corner not in [known.name for known in config.corners]:
        raise DatasheetError(f"{problem} names no corner of {config.path}")
    if row.corners and corner not in row.corners:
        raise DatasheetError(f"{problem} is at {corner}, which is not among the row's corners")
    for condition in conditions:
        key, equals, setting = condition.partition("=")
        if not equals or not setting or key.lower() not in row.conditions:
            raise DatasheetError(f"{problem} has {condition!r}, which is no condition of the row")
    return kind, corner


def entries(config, run):
    """Each row with the sign-off's verdict and its figure at each corner from values.csv."""
    rows = {row.name: row for row in config.rows}
    placed = {name: [] for name in rows}
    for value in run.values:
        row = rows.get(value.row)
        if row is None:
            raise DatasheetError(f"{run.values_file}:{value.number}: row {value.row} is not in {config.path}")
        if value.unit != row.unit:
            raise DatasheetError(f"{run.values_file}:{value.number}: unit {value.unit!r} of row {row.name}, "
                                 f"{config.path} gives {row.unit!r}")
        placed[row.name].append((value, *place(config, row, value, run.values_file)))

    result = []
    for row in config.rows:
        entry = Entry(row, verdict(run.report, row, run.spec))
        for corner in config.corners:
            values = [value.value for value, kind, name in placed[row.name] if kind == "corner" and name == corner.name]
            if values:
                entry.by_corner[corner.name] = row.worst(values)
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


def names(words):
    """Network names in italics, joined by commas and a last and."""
    marked = [f"*{word}*" for word in words]
    return ", ".join(marked[:-1]) + " and " + marked[-1] if len(marked) > 1 else "".join(marked)


def config_limit(config, name, bound):
    row = next((row for row in config.rows if row.name == name), None)
    value = None if row is None else getattr(row, bound)
    if value is None:
        raise DatasheetError(f"{config.path}: no row {name} with a {bound}")
    return value


def application_notes(config, run, schematic, loads):
    """Section 5 from the report of amats loads, which must be made from the run's schematic."""
    made, sha = loads.inputs["schematic"]
    if made != schematic or not run.inputs[schematic].startswith(sha):
        raise DatasheetError(f"{loads.path}: made from {made} with sha256 {sha}, the sign-off run's {schematic} has "
                             f"{run.inputs[schematic][:12]}; run make loads")
    if missing := [corner.name for corner in config.corners if corner.name not in loads.corners]:
        raise DatasheetError(f"{loads.path}: corner {missing[0]} of {config.path} was not run")
    margin_limit = config_limit(config, "phase_margin", "minimum")
    gain_limit = config_limit(config, "dc_gain", "minimum")
    extra = [name for name in loads.corners if name not in [corner.name for corner in config.corners]]

    text = heading("5. Application notes")
    text += paragraph(f"The figures of this section come from ``amats loads`` at commit {loads.commit}, run on "
                      f"the rc-extracted netlist with sha256 {loads.inputs['extracted netlist'][1]} at every corner "
                      f"above" + (f" and at {' and '.join(extra)}" if extra else "") + ".")

    text += heading("5.1 Load", "-")
    held = smallest_load(loads.loads, loads.margins, margin_limit)
    if held is None:
        text += paragraph(f"The phase margin falls under {margin_limit:g} deg at some corner at every load that "
                          "was run. The table below gives the least phase margin over the corners at each load.")
    else:
        text += paragraph(f"With INP driven from an ideal voltage source, the phase margin holds {margin_limit:g} "
                          f"deg at every corner from a load of {held:g} pF at OUT. The table below gives the least "
                          "phase margin over the corners at each load that was run.")
    records = []
    for index, load in enumerate(loads.loads):
        value, corner = least({name: values[index] for name, values in loads.margins.items()})
        records.append([f"{load:g}", f"{value:.2f}", corner])
    text += list_table("Phase margin by load", ["Load (pF)", "Least phase margin (deg)", "Corner"], records)

    text += heading("5.2 Feedback", "-")
    margin_held = [name for name, *_ in loads.networks if least(loads.feedback_margin[name])[0] >= margin_limit]
    both = [name for name in margin_held if least(loads.feedback_gain[name])[0] >= gain_limit]
    text += paragraph("Feedback should be capacitive, or resistive of 1 MOhm and more with a feed-forward "
                      "capacitor across the upper resistor. The table below gives the least phase margin and "
                      "the least loop gain at 10 Hz over the corners for each network that was run.")
    words = [f"{names(both)} {'holds' if len(both) == 1 else 'hold'}" if both else "none holds"]
    words[0] += f" {margin_limit:g} deg and {gain_limit:g} dB at every corner"
    if margin_only := [name for name in margin_held if name not in both]:
        words.append(f"{names(margin_only)} {'holds' if len(margin_only) == 1 else 'hold'} the phase margin "
                     "with less loop gain")
    text += paragraph("Of these networks, " + ", and ".join(words) + ".")
    records = []
    for name, *parts in loads.networks:
        margin, gain = least(loads.feedback_margin[name]), least(loads.feedback_gain[name])
        records.append([name, *parts, f"{margin[0]:.2f} ({margin[1]})", f"{gain[0]:.2f} ({gain[1]})"])
    text += list_table("Feedback", ["Network", "Rtop", "Ctop", "Rbottom", "Cbottom", "Cload",
                                    "Least phase margin (deg)", "Least loop gain (dB)"], records)
    return text


def render(config, run, commit, loads):
    if not COMMIT.fullmatch(commit):
        raise DatasheetError(f"commit {commit!r} is not a git hash in hexadecimal")
    schematic = config.schematic.format(cell=run.name)
    if schematic not in run.inputs:
        raise DatasheetError(f"{run.report}: inputs hold no {schematic}")

    pins = pin_records(config, run.name)
    sheet = entries(config, run)

    text = [f".. Generated by amats datasheet from the sign-off run in {run.folder}.",
            ".. Do not edit this file. Run make datasheet after a sign-off run instead.", ""]
    text += heading(f"{run.name} datasheet", over=True)

    # Design and pins
    text += heading("1. Design") + paragraph(DESIGN)
    text += heading("2. Pins") + paragraph("The block has the pins below.")
    text += list_table("Pins", ["Pin", "Direction", "Function"], pins)

    # Corners
    text += heading("3. Corners")
    text += paragraph("Every row is simulated at the corners below unless it names fewer. Resistors and "
                      "capacitors move together.")
    text += list_table("Corners", ["Corner", "Process", "VDD (V)", "Temperature (°C)", "Resistors"],
                       [[corner.name, corner.process, f"{corner.vdd:.2f}", f"{corner.temp:g}", RESISTORS[corner.res]]
                        for corner in config.corners])

    # Performance
    text += heading("4. Performance")
    text += paragraph("The table below gives the value of every row at every corner, each measured with INP "
                      "driven from an ideal voltage source. A resistance in series with INP lowers the phase "
                      "margin. With 1 kOhm it falls below 60 deg at fs_low_hot, and at ff_hot with INP at 1.15 V. "
                      "A row that is held at several conditions gives the worst of them at each corner. That is "
                      "the least value for a minimum, the greatest for a maximum, and for a window the value "
                      "farthest outside it or, when all are inside, the one nearest a bound.")
    text += paragraph("The worst value, the place where it was found and the status are the sign-off's own. A "
                      "row over mismatch samples has only its worst value, with its statistic and corner. A "
                      "corner that a measured row was not run at reads not run, and a corner that the row leaves "
                      "out by naming its own reads not held. Stretch rows are marked in the status and gate "
                      "nothing, and open marks a row on the pending list.")

    header = ["Row", "Limit", "Unit", *[corner.name for corner in config.corners], "Worst", "Status"]
    records = []
    for entry in sheet:
        record = [f"``{entry.row.name}``", limit_words(entry.row), entry.row.unit]
        for corner in config.corners:
            if corner.name in entry.by_corner:
                record.append(number(entry.by_corner[corner.name]))
            elif not entry.by_corner:
                record.append("")
            else:
                record.append("not held" if entry.row.corners and corner.name not in entry.row.corners else "not run")
        worst = entry.verdict.worst
        record.append(f"{number(worst)} ({entry.verdict.where})" if worst is not None else "")
        records.append(record + [entry.verdict.status])
    text += list_table("Performance by corner", header, records)

    text += paragraph(f"The values come from ``signoff run {config.path}`` with verdict {run.verdict}, read "
                      f"from {run.folder}. This datasheet was generated at commit {commit}, and the run's "
                      f"``{schematic}`` has sha256 {run.inputs[schematic][:12]}.")

    # Row definitions
    text += paragraph("The rows measure the quantities below.")
    text += list_table("Rows", ["Row", "Quantity"],
                       [[f"``{row.name}``", row.about or row.name] for row in config.rows])

    text += application_notes(config, run, schematic, loads)
    return "\n".join(text).rstrip("\n") + "\n"


def write_datasheet(run_folder, out, commit, loads, config="signoff/ota_fc.toml", root="."):
    text = render(read_config(config, root), read_run(run_folder), commit, read_loads(loads))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return text
