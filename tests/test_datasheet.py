# ------------------------------------------------------------------------------
# test_datasheet.py      datasheet of ota_fc from a sign-off run
# ------------------------------------------------------------------------------
import csv
import itertools
import json
import re
import shutil
from pathlib import Path

import pytest

from amats.cli import main
from amats.datasheet import DatasheetError, Verdict, entries, read_config, read_run, write_datasheet
from amats.loads import LoadsError

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "ota_fc.toml"
LIMITS = ROOT / "signoff" / "ota_fc.limits.toml"

# A copy of report.json and spec/values.csv of signoff run signoff/ota_fc.toml
# at c417489, with report.json trimmed to the keys that the datasheet reads,
# and a copy of the load and feedback report of make loads at e551d83, whose
# netlists are those of the run
RUN   = ROOT / "tests" / "cases" / "datasheet_run"
LOADS = ROOT / "tests" / "cases" / "loads.md"

# The specification's seven corners, then the configuration's own three
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs", "ss_low_hot", "fs_low_hot", "ff_high_cold"]

# Case lines and figures
REPORT  = json.loads((RUN / "report.json").read_text())
GAIN_TT = next(line for line in (RUN / "spec" / "values.csv").read_text().splitlines() if line.startswith("dc_gain,tt,"))
UGB     = next(entry for entry in REPORT["checks"]["spec"]["items"] if entry["name"] == "ugb")["text"].split()[0]

# Rows with conditions of each kind, beside the rows of the limits file
CONDITIONED = f'''
include = "{LIMITS}"

[[cell]]
name  = "ota_fc"
ports = "VDD VSS INP INN OUT"

[[spec]]
name  = "gain_range"
min   = 60
at    = {{vcm = [0.90, 1.15]}}
unit  = "dB"

[[spec]]
name  = "swing_drop"
max   = 0.3
at    = {{vcm = [0.90, 1.15]}}
unit  = "V"

[[spec]]
name  = "ugb_window"
min   = 22.5
max   = 27.5
at    = {{vcm = [0.90, 1.15]}}
unit  = "MHz"

[[spec]]
name    = "swing_held"
max     = 0.3
corners = ["tt", "ss_hot"]
unit    = "V"
'''


def run_values(row):
    with open(RUN / "spec" / "values.csv") as stream:
        return {record["where"]: float(record["value"]) for record in csv.DictReader(stream) if record["row"] == row}


def figure(row):
    return REPORT["checks"]["spec"]["figures"][f"spec.{row}"]["value"]


def sheet_of(config, run):
    return {entry.row.name: entry for entry in entries(read_config(config, ROOT), read_run(run))}


def copied_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def limits_of(row):
    """The limit as signoff writes it into an item's text."""
    return ", ".join(f"at {word} {bar:.7g}" for word, bar in (("least", row.minimum), ("most", row.maximum))
                     if bar is not None)


def synthetic_run(tmp_path, records, text=CONDITIONED):
    """A run of a configuration of its own: each measured row met with its first value as the worst."""
    config = tmp_path / "ota_fc.toml"
    config.write_text(text)
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    report = json.loads((RUN / "report.json").read_text())

    items, notes, figures = [], [], {}
    for row in read_config(config, ROOT).rows:
        first = next(((where, value) for name, where, value, _ in records if name == row.name), None)
        if first is None:
            result, word = "there is no [[bench]] yet", "not measured"
        else:
            result, word = f"{first[1]:.7g} {row.unit} ({limits_of(row)}) at {first[0]}", "met"
            figures[f"spec.{row.name}"] = {"value": first[1], "recorded": False, "scale": None}
        if row.stretch:
            notes.append(f"stretch row {row.name}, {word}: {result}")
        else:
            items.append({"name": row.name, "status": "pass" if first else "fail", "text": result})
    report["checks"] = {"spec": {"items": items, "notes": notes, "figures": figures}}
    (folder / "report.json").write_text(json.dumps(report))

    with open(folder / "spec" / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        table.writerows([*record, "layout"] for record in records)
    return config, folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def edit_report(run, change):
    path = run / "report.json"
    report = json.loads(path.read_text())
    change(report, report["checks"]["spec"])
    path.write_text(json.dumps(report))


def item(spec, name):
    return next(entry for entry in spec["items"] if entry["name"] == name)


def lines_of(tmp_path, run=RUN, loads=LOADS, config=CONFIG):
    return write_datasheet(run, tmp_path / "ota_fc.rst", "c0fb1a4", loads, config, ROOT).splitlines()


# ------------------------------------------------------------------------------
# Copied run
# ------------------------------------------------------------------------------

def test_dc_gain_at_every_corner_is_the_run_value():
    entry = sheet_of(CONFIG, RUN)["dc_gain"]
    assert list(entry.by_corner) == CORNERS
    assert entry.by_corner == run_values("dc_gain")
    assert entry.verdict == Verdict("met", figure("dc_gain"), "ss_cold")


def test_verdicts_of_stretch_pending_and_sample_rows():
    sheet = sheet_of(CONFIG, RUN)
    assert sheet["gate_area"].verdict == Verdict("missed (stretch)", figure("gate_area"), "tt")
    assert sheet["ugb_trimmed"].verdict == Verdict("not measured, open")
    assert sheet["offset_sigma"].verdict == Verdict("met (stretch)", figure("offset_sigma"), "tt, sigma of 40 samples")
    assert sheet["cmrr_mc"].verdict == Verdict("met (stretch)", figure("cmrr_mc"), "tt sample 28")
    assert sheet["cmrr_mc"].by_corner == {}
    assert sheet["sat_margin_mc"].verdict == Verdict("met", figure("sat_margin_mc"), "tt sample 21")
    assert sheet["sat_margin_mc"].by_corner == {}


@pytest.mark.parametrize("row, corners, where", [
    ("dc_gain_range",        CORNERS,     "fs_low_hot temp=125 vcm=1.15 vdd=1.62"),
    ("sat_margin_crossings", CORNERS,     "fs temp=125 vcm=0.9 vdd=1.62"),
    ("sat_margin",           CORNERS[:7], "ss_cold vcm=1.15"),
])
def test_rows_at_conditions_give_the_least_at_each_corner(row, corners, where):
    least = {}
    for place, value in run_values(row).items():
        corner = place.split(" ")[0]
        least[corner] = min(least.get(corner, value), value)
    entry = sheet_of(CONFIG, RUN)[row]
    assert list(entry.by_corner) == corners
    assert entry.by_corner == least
    assert entry.verdict == Verdict("met", figure(row), where)


def test_table_lines_of_dc_gain_and_stretch_rows(tmp_path):
    lines = lines_of(tmp_path)
    start = lines.index("   * - ``dc_gain``")
    assert lines[start + 3:start + 15] == [
        "     - 70.093", "     - 67.518", "     - 69.217", "     - 70.12", "     - 71.125", "     - 69.301",
        "     - 71.078", "     - 69.391", "     - 69.912", "     - 69.269", "     - 67.518 (ss_cold)", "     - met"]
    start = lines.index("   * - ``gate_area``")
    assert lines[start + 13:start + 15] == ["     - 6452.4 (tt)", "     - missed (stretch)"]
    start = lines.index("   * - ``ugb_trimmed``")
    assert lines[start + 3:start + 15] == ["     -"] * 11 + ["     - not measured, open"]


def test_performance_names_the_source_at_inp(tmp_path):
    lines = lines_of(tmp_path)
    start = lines.index("4. Performance")
    words = " ".join(lines[start:lines.index(".. list-table:: Performance by corner")])
    assert "every row at every corner, each measured with INP driven from an ideal voltage source." in words
    assert "With 1 kOhm it falls below 60 deg at fs_low_hot, and at ff_hot with INP at 1.15 V." in words


def test_table_lines_of_a_row_held_at_fewer_corners(tmp_path):
    lines = lines_of(tmp_path)
    start = lines.index("   * - ``sat_margin``")
    assert lines[start + 9:start + 15] == [
        "     - 110.64", "     - not held", "     - not held", "     - not held", "     - 103.74 (ss_cold vcm=1.15)",
        "     - met"]


def test_output_names_the_run_and_the_commit(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = write_datasheet("tests/cases/datasheet_run", tmp_path / "ota_fc.rst", "c0fb1a4", LOADS)
    words = " ".join(text.split())
    assert text.startswith(".. Generated by amats datasheet from the sign-off run in tests/cases/datasheet_run.")
    assert "``signoff run signoff/ota_fc.toml`` with verdict OPEN" in words
    assert "generated at commit c0fb1a4" in words
    assert f"``cells/ota_fc.spice`` has sha256 {REPORT['inputs']['cells/ota_fc.spice'][:12]}." in words
    assert (tmp_path / "ota_fc.rst").read_text() == text


def test_command_line(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "doc" / "ota_fc.rst"
    assert main(["datasheet", "tests/cases/datasheet_run", str(out), "--commit", "c0fb1a4",
                 "--loads", "tests/cases/loads.md"]) == 0
    assert "commit c0fb1a4" in out.read_text()
    assert main(["datasheet", str(tmp_path / "absent"), str(out), "--commit", "c0fb1a4"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "no such run folder" in error


# ------------------------------------------------------------------------------
# The sign-off's verdict against values.csv
# ------------------------------------------------------------------------------

def test_report_json_wins_where_values_csv_disagrees(tmp_path):
    run = copied_run(tmp_path)

    def missed(report, spec):
        item(spec, "dc_gain").update(status="fail", text="59.5 dB (at least 60) at ss_hot; 10 values from 59.5 to 71.1")
        spec["figures"]["spec.dc_gain"]["value"] = 59.5
        item(spec, "ugb").update(text="22.5 MHz (at least 20) at tt; 10 values from 22.5 to 30.5")
        spec["figures"]["spec.ugb"]["value"] = 22.5

    edit_report(run, missed)
    edit(run / "spec" / "values.csv", f"ugb,ss_cold,{UGB},", "ugb,ss_cold,19.5,")
    sheet = sheet_of(CONFIG, run)
    assert sheet["dc_gain"].verdict == Verdict("missed", 59.5, "ss_hot")
    assert sheet["dc_gain"].by_corner["ss_hot"] == run_values("dc_gain")["ss_hot"]
    assert sheet["ugb"].verdict == Verdict("met", 22.5, "tt")
    assert sheet["ugb"].by_corner["ss_cold"] == 19.5

    lines = lines_of(tmp_path, run)
    start = lines.index("   * - ``ugb``")
    assert lines[start + 4] == "     - 19.5"
    assert lines[start + 13:start + 15] == ["     - 22.5 (tt)", "     - met"]


def test_row_judged_on_the_schematic(tmp_path):
    run = copied_run(tmp_path)

    def schematic(report, spec):
        item(spec, "dc_gain").update(status="fail", text="ota_fc has no layout yet; met on the schematic")
        spec["items"].append({"name": "dc_gain/schematic", "status": "pass", "text": "68.1 dB (at least 60) at ss_hot"})
        spec["figures"]["spec.dc_gain.schematic"] = spec["figures"].pop("spec.dc_gain") | {"value": 68.1}

    edit_report(run, schematic)
    assert sheet_of(CONFIG, run)["dc_gain"].verdict == Verdict("met on the schematic", 68.1, "ss_hot")


@pytest.mark.parametrize("spoil, words", [
    (lambda path: path.unlink(), "no such file"),
    (lambda path: path.write_text(path.read_text()[:-40]), "not JSON"),
    (lambda path: path.write_text(path.read_text().replace('"name": "dc_gain"', '"name": "dc_gain_old"')),
     "row dc_gain has no item in the spec check"),
])
def test_report_error_is_one_line(tmp_path, capsys, spoil, words):
    run = copied_run(tmp_path)
    spoil(run / "report.json")
    out = tmp_path / "ota_fc.rst"
    assert main(["datasheet", str(run), str(out), "--commit", "c0fb1a4", "--loads", str(LOADS),
                 "--config", str(CONFIG)]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"amats: {run / 'report.json'}: {words}") and error.count("\n") == 1
    assert not out.exists()


@pytest.mark.parametrize("change, words", [
    (lambda report, spec: spec["items"].remove(item(spec, "phase_margin")), "row phase_margin has no item"),
    (lambda report, spec: spec["notes"].pop(1), "stretch row gate_area has no notes"),
    (lambda report, spec: spec["notes"].append(spec["notes"][1]), "stretch row gate_area has 2 notes"),
    (lambda report, spec: report["checks"].pop("spec"), "no spec check"),
    (lambda report, spec: spec.update(items={}), "items are not each a name"),
    (lambda report, spec: item(spec, "ugb").update(status="passed"), "items are not each a name"),
    (lambda report, spec: item(spec, "ugb").pop("text"), "items are not each a name"),
    (lambda report, spec: spec.update(notes="none"), "notes are not a list"),
    (lambda report, spec: spec.update(figures=[]), "figures are not a table"),
    (lambda report, spec: spec["figures"]["spec.ugb"].update(value=UGB), "figure spec.ugb is not a finite"),
    (lambda report, spec: spec["figures"]["spec.ugb"].update(value=float("nan")), "figure spec.ugb is not a finite"),
    (lambda report, spec: spec["figures"]["spec.ugb"].update(value=21.9), f"worst value {UGB} and the figure 21.9"),
    (lambda report, spec: spec["figures"].pop("spec.ugb"), "row ugb is 'met' with no figure"),
    (lambda report, spec: spec["figures"].pop("spec.noise"), "row noise is 'met \\(stretch\\)' with no figure"),
    (lambda report, spec: item(spec, "ugb").update(text=f"{UGB} MHz at ss_cold"), "no worst value in"),
    (lambda report, spec: item(spec, "ugb").update(text=f"{UGB} kHz (at least 20) at ss_cold"), "no worst value"),
    (lambda report, spec: item(spec, "ugb_trimmed").update(status="pass"), "'met, open' with no figure"),
    (lambda report, spec: report.pop("verdict"), "verdict None"),
    (lambda report, spec: report["inputs"].update({"cells/ota_fc.spice": "9e8ea6a4"}), "sha256"),
])
def test_garbled_report_fails(tmp_path, change, words):
    run = copied_run(tmp_path)
    edit_report(run, change)
    with pytest.raises(DatasheetError, match=words):
        entries(read_config(CONFIG, ROOT), read_run(run))


@pytest.mark.parametrize("old, new, words", [
    ('"verdict": "OPEN",', "", "verdict None"),
    ("{", "[", "not JSON"),
])
def test_report_that_is_no_json_object_fails(tmp_path, old, new, words):
    run = copied_run(tmp_path)
    edit(run / "report.json", old, new)
    with pytest.raises(DatasheetError, match=words):
        read_run(run)


# ------------------------------------------------------------------------------
# Worst of conditions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("row, first, second, worst", [
    ("gain_range", 61.0, 62.0, 61.0),
    ("gain_range", 62.0, 61.0, 61.0),
    ("gain_range", 59.99, 60.01, 59.99),
    ("swing_drop", 0.2, 0.25, 0.25),
    ("swing_drop", 0.25, 0.2, 0.25),
    ("swing_drop", 0.30001, 0.29999, 0.30001),
    ("ugb_window", 23.0, 27.4, 27.4),
    ("ugb_window", 27.4, 23.0, 27.4),
    ("ugb_window", 22.49, 27.49, 22.49),
    ("ugb_window", 27.49, 22.49, 22.49),
    ("ugb_window", 22.4, 28.0, 28.0),
    ("ugb_window", 28.0, 22.4, 28.0),
])
def test_worst_of_conditions_at_a_corner(tmp_path, row, first, second, worst):
    unit = {"gain_range": "dB", "swing_drop": "V", "ugb_window": "MHz"}[row]
    records = [(row, "ss_hot vcm=0.9", first, unit), (row, "ss_hot vcm=1.15", second, unit),
               (row, "tt vcm=0.9", 25.0, unit), (row, "tt vcm=1.15", 25.0, unit)]
    entry = sheet_of(*synthetic_run(tmp_path, records))[row]
    assert entry.by_corner == {"tt": 25.0, "ss_hot": worst}


def test_corner_that_a_measured_row_was_not_run_at(tmp_path):
    config, run = synthetic_run(tmp_path, [("swing_drop", "tt vcm=0.9", 0.2, "V")])
    lines = lines_of(tmp_path, run, config=config)
    start = lines.index("   * - ``swing_drop``")
    assert lines[start + 3:start + 5] == ["     - 0.2", "     - not run"]


def test_corner_that_a_row_is_not_held_at(tmp_path):
    config, run = synthetic_run(tmp_path, [("swing_held", "tt", 0.2, "V")])
    lines = lines_of(tmp_path, run, config=config)
    start = lines.index("   * - ``swing_held``")
    assert lines[start + 3:start + 6] == ["     - 0.2", "     - not held", "     - not run"]


def test_value_at_a_corner_that_the_row_is_not_held_at_fails(tmp_path):
    with pytest.raises(DatasheetError, match="is at ss_cold, which is not among the row's corners"):
        sheet_of(*synthetic_run(tmp_path, [("swing_held", "tt", 0.2, "V"), ("swing_held", "ss_cold", 0.2, "V")]))


# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------

def test_statistic_of_samples(tmp_path):
    config, run = synthetic_run(tmp_path, [("offset_sigma", "tt, sigma of 40 samples", 1.25, "mV")])
    entry = sheet_of(config, run)["offset_sigma"]
    assert entry.by_corner == {}
    assert entry.verdict == Verdict("met (stretch)", 1.25, "tt, sigma of 40 samples")
    assert "     - 1.25 (tt, sigma of 40 samples)" in lines_of(tmp_path, run, config=config)


@pytest.mark.parametrize("row, where, unit, words", [
    ("offset_sigma", "tt, mean of 40 samples", "mV", "asks for sigma"),
    ("offset_sigma", "tt sample 4", "mV", "asks for its sigma"),
    ("ugb_trimmed_mc", "tt", "MHz", "does not fit samples = 40"),
    ("dc_gain", "tt sample 4", "dB", "does not fit samples = 0"),
    ("ugb_trimmed_mc", "nokit sample 4", "MHz", "names no corner"),
])
def test_sample_where_that_does_not_fit_fails(tmp_path, row, where, unit, words):
    with pytest.raises(DatasheetError, match=words):
        sheet_of(*synthetic_run(tmp_path, [(row, where, 1.0, unit)]))


# ------------------------------------------------------------------------------
# Missing and garbled values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["report.json", "spec/values.csv"])
def test_missing_file_fails(tmp_path, name):
    run = copied_run(tmp_path)
    (run / name).unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        read_run(run)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such run folder"):
        read_run(tmp_path / "absent")


@pytest.mark.parametrize("old, new, words", [
    ("row,where,value,unit,netlist", "row,corner,value,unit,netlist", "header"),
    (GAIN_TT, GAIN_TT.replace(",dB,", " dB,dB,"), "not a number"),
    (GAIN_TT, "dc_gain,tt,nan,dB,layout", "not finite"),
    (GAIN_TT, GAIN_TT.removesuffix(",layout"), "4 fields"),
    (GAIN_TT, GAIN_TT.replace(",layout", ",configured"), "netlist"),
])
def test_garbled_values_fail(tmp_path, old, new, words):
    run = copied_run(tmp_path)
    edit(run / "spec" / "values.csv", old, new)
    with pytest.raises(DatasheetError, match=words):
        entries(read_config(CONFIG, ROOT), read_run(run))


@pytest.mark.parametrize("old, new, words", [
    ("dc_gain,tt,", "open_loop_gain,tt,", "row open_loop_gain is not in"),
    ("dc_gain,tt,", "dc_gain,tt_warm,", "names no corner"),
    ("dc_gain,tt,", "dc_gain,tt vcm=0.9,", "no condition of the row"),
    ("sat_margin,tt vcm=0.9,", "sat_margin,tt vdd=1.7,", "no condition of the row"),
    ("sat_margin,tt vcm=0.9,", "sat_margin,tt vcm,", "no condition of the row"),
    ("sat_margin,tt vcm=0.9,", "sat_margin,ss_low_hot vcm=0.9,", "not among the row's corners"),
    ("dc_gain_range,tt temp=-40 vcm=0.9 vdd=1.62,", "dc_gain_range,tt temp=-40 vcm=0.9 load=1p,",
     "no condition of the row"),
    (GAIN_TT, GAIN_TT.replace(",dB,", ",mV,"), "unit 'mV'"),
])
def test_value_that_fits_no_row_or_corner_fails(tmp_path, old, new, words):
    run = copied_run(tmp_path)
    edit(run / "spec" / "values.csv", old, new)
    with pytest.raises(DatasheetError, match=words):
        entries(read_config(CONFIG, ROOT), read_run(run))


@pytest.mark.parametrize("ports, words", [
    ("VDD VSS INP INN OUT VBIAS", "port VBIAS of ota_fc is not in the pin table"),
    ("VDD VSS INP INN", "pin OUT of the datasheet is no port"),
])
def test_pins_that_differ_from_the_ports_fail(tmp_path, ports, words):
    config, run = synthetic_run(tmp_path, [], CONDITIONED.replace("VDD VSS INP INN OUT", ports))
    with pytest.raises(DatasheetError, match=words):
        lines_of(tmp_path, run, config=config)


@pytest.mark.parametrize("commit", ["", "c0fb1a", "C0FB1A4", "c0fb1a4 ", "main"])
def test_commit_that_is_no_hash_fails(tmp_path, commit):
    with pytest.raises(DatasheetError, match="not a git hash"):
        write_datasheet(RUN, tmp_path / "ota_fc.rst", commit, LOADS, CONFIG, ROOT)
    assert not (tmp_path / "ota_fc.rst").exists()


def test_run_without_the_schematic_input_fails(tmp_path):
    run = copied_run(tmp_path)
    edit_report(run, lambda report, spec: report["inputs"].pop("cells/ota_fc.spice"))
    with pytest.raises(DatasheetError, match="inputs hold no cells/ota_fc.spice"):
        lines_of(tmp_path, run)


@pytest.mark.parametrize("text, words", [
    ('include = "signoff/absent.limits.toml"\n', "no such sign-off configuration file"),
    ('include = "signoff/ota_fc.limits.toml"\n[[spec]]\nname = "dc_gain"\nmin = 50\n', "row dc_gain is given twice"),
    ("[[spec]\n", "ota_fc.toml"),
    ('[[spec]]\nname = "gain"\nmin = 60\n', "no \\[\\[corner\\]\\] entries"),
    ('include = "signoff/ota_fc.limits.toml"\n[[spec]]\nname = "gain"\nmin = 60\ncorners = ["tt", "tt_warm"]\n',
     "row gain names corner tt_warm, which is no"),
])
def test_garbled_configuration_fails(tmp_path, text, words):
    config = tmp_path / "ota_fc.toml"
    config.write_text(text)
    with pytest.raises(DatasheetError, match=words):
        read_config(config, ROOT)


# ------------------------------------------------------------------------------
# Application notes
# ------------------------------------------------------------------------------

LOADS_TEXT = LOADS.read_text()


def loads_with(tmp_path, old, new):
    assert LOADS_TEXT.count(old) == 1
    path = tmp_path / "loads.md"
    path.write_text(LOADS_TEXT.replace(old, new))
    return path


def case_table(words):
    """Column names and rows by corner of the table that follows the line holding words in the loads case."""
    lines = LOADS_TEXT.splitlines()
    start = next(index for index, line in enumerate(lines) if words in line) + 2
    header, _, *rows = [line.strip("| ").split(" | ") for line in itertools.takewhile(
        lambda line: line.startswith("|"), lines[start:])]
    return header[1:], {row[0]: row[1:] for row in rows}


def least_text(table, column):
    """The least figure of a column as the case writes it, and its first corner."""
    corner = min(table, key=lambda name: float(table[name][column]))
    return table[corner][column], corner


def test_load_note_and_its_table(tmp_path):
    lines = lines_of(tmp_path)
    words = " ".join(lines)
    commit = re.search(r"`amats loads` at commit (\w+)", LOADS_TEXT).group(1)
    extracted = re.search(r"\| extracted netlist \| \S+ \| (\w+) \|", LOADS_TEXT).group(1)
    held = re.search(r"holds 60 deg at every corner from (\S+ pF) up\.", LOADS_TEXT).group(1)
    assert (f"from ``amats loads`` at commit {commit}, run on the rc-extracted netlist with sha256 {extracted} at "
            "every corner above and at ff_hot vdd=1.62 and fs temp=125 vdd=1.62.") in words
    assert (f"With INP driven from an ideal voltage source, the phase margin holds 60 deg at every corner from a "
            f"load of {held} at OUT") in words

    loads, margins = case_table("The table below gives the phase margin in degrees.")
    start = lines.index(".. list-table:: Phase margin by load") + 6
    for index, load in enumerate(loads):
        value, corner = least_text(margins, index)
        assert lines[start + 3 * index:start + 3 * index + 3] == [
            f"   * - {load.removesuffix(' pF')}", f"     - {value}", f"     - {corner}"]


# The case holds 60 deg from 2 pF, its heaviest load, so a margin just under
# the limit there leaves no load held
@pytest.mark.parametrize("corner", ["tt", "ss_low_hot"])
@pytest.mark.parametrize("edge, words", [
    ("60.00", "holds 60 deg at every corner from a load of 2 pF at OUT"),
    ("59.99", "falls under 60 deg at some corner at every load that was run"),
])
def test_load_note_just_at_and_past_the_limit(tmp_path, corner, edge, words):
    _, margins = case_table("The table below gives the phase margin in degrees.")
    figures = margins[corner]
    loads = loads_with(tmp_path, f"| {corner} | {' | '.join(figures)} |",
                       f"| {corner} | {' | '.join(figures[:-1])} | {edge} |")
    assert words in " ".join(lines_of(tmp_path, loads=loads))


def test_feedback_note_and_its_table(tmp_path):
    lines = lines_of(tmp_path)
    words = " ".join(lines)
    assert ("Of these networks, *capacitive* holds 60 deg and 60 dB at every corner, and *10 MOhm, feed-forward* "
            "and *1 MOhm, feed-forward* hold the phase margin with less loop gain.") in words
    networks, margins = case_table("The phase margin in degrees is given below.")
    _, gains = case_table("The loop gain at 10 Hz in dB is given below.")
    column = networks.index("50 kOhm")
    start = lines.index("   * - 50 kOhm")
    assert lines[start + 6:start + 8] == [
        "     - {} ({})".format(*least_text(margins, column)), "     - {} ({})".format(*least_text(gains, column))]


def test_feedback_note_when_no_network_holds(tmp_path):
    loads = loads_with(tmp_path, "| ss_cold | 61.43 |", "| ss_cold | 59.99 |")
    assert "Of these networks, none holds 60 deg and 60 dB at every corner, and *capacitive*, *10 MOhm" in \
        " ".join(lines_of(tmp_path, loads=loads))


def test_loads_of_another_schematic_fail(tmp_path):
    sha = REPORT["inputs"]["cells/ota_fc.spice"][:12]
    loads = loads_with(tmp_path, f"| schematic | cells/ota_fc.spice | {sha} |",
                       "| schematic | cells/ota_fc.spice | 19b81c7fac78 |")
    with pytest.raises(DatasheetError, match="made from cells/ota_fc.spice with sha256 19b81c7fac78.*run make loads"):
        lines_of(tmp_path, loads=loads)


@pytest.mark.parametrize("corner", ["sf", "ss_low_hot"])
def test_loads_without_a_corner_fail(tmp_path, corner):
    text = LOADS.read_text()
    loads = tmp_path / "loads.md"
    loads.write_text("\n".join(line for line in text.splitlines() if not line.startswith(f"| {corner} |")) + "\n")
    with pytest.raises(DatasheetError, match=f"corner {corner} of .* was not run"):
        lines_of(tmp_path, loads=loads)


def test_missing_or_garbled_loads_fail(tmp_path):
    with pytest.raises(LoadsError, match="no such file"):
        lines_of(tmp_path, loads=tmp_path / "absent.md")
    with pytest.raises(LoadsError, match="not a number"):
        lines_of(tmp_path, loads=loads_with(tmp_path, "| tt | 34.83 |", "| tt | 34.83 deg |"))
