# ------------------------------------------------------------------------------
# test_loads.py          load and feedback report of ota_fc
# ------------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import pytest

from amats import loads as L
from amats.checkseed import digest
from amats.spice import corners_from_limits

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ota_fc.limits.toml"
CONFIG = ROOT / "signoff" / "ota_fc.toml"
REPORT = ROOT / "doc" / "loads.md"


@pytest.fixture(scope="module")
def corners():
    found = corners_from_limits(LIMITS)
    return found + L.crossings(found)


def stand_in(margin=lambda corner, load: 40.0 + 12.0 * load, gain=68.0, calls=None):
    """A runner that gives the phase margin from the load and a fixed loop gain."""
    def runner(deck, corner, netlist, params):
        if calls is not None:
            calls.append((deck.name, corner.name, dict(params)))
        return {"pm_deg": margin(corner, float(params["cload"].rstrip("p"))), "dc_gain_db": gain}
    return runner


def written(tmp_path, result, commit="abc1234"):
    inputs = [("extracted netlist", "build/extracted/ota_fc.spice", LIMITS),
              ("schematic", "cells/ota_fc.spice", ROOT / "cells" / "ota_fc.spice")]
    path = tmp_path / "loads.md"
    path.write_text(L.report(result, inputs, commit, "ngspice-45", 60.0))
    return path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ------------------------------------------------------------------------------
# Corners and picks
# ------------------------------------------------------------------------------

def test_crossings_take_the_lowest_supply_and_highest_temperature():
    ff, fs = L.crossings(corners_from_limits(LIMITS))
    assert (ff.name, ff.process, ff.vdd, ff.temp, ff.res) == ("ff_hot vdd=1.62", "ff", 1.62, 125, "low")
    assert (fs.name, fs.process, fs.vdd, fs.temp, fs.res) == ("fs temp=125 vdd=1.62", "fs", 1.62, 125, "nom")


def test_crossing_of_a_missing_corner_fails():
    with pytest.raises(L.LoadsError, match="no corner fs"):
        L.crossings([corner for corner in corners_from_limits(LIMITS) if corner.name != "fs"])


@pytest.mark.parametrize("edge, smallest", [(60.0, 1.5), (59.99, 2.0)])
def test_smallest_load_just_at_and_past_the_limit(edge, smallest):
    margins = {"tt": [50.0, 62.0, 65.0], "ff_hot": [40.0, edge, 61.0]}
    assert L.smallest_load([1.0, 1.5, 2.0], margins, 60.0) == smallest


def test_smallest_load_lies_above_every_heavier_miss():
    margins = {"tt": [61.0, 59.0, 62.0, 63.0]}
    assert L.smallest_load([0.5, 1.0, 1.5, 2.0], margins, 60.0) == 1.5


def test_no_load_holds():
    assert L.smallest_load([1.0, 2.0], {"tt": [50.0, 59.9]}, 60.0) is None


@pytest.mark.parametrize("values, worst", [({"tt": 61.0, "ff_hot": 58.0}, (58.0, "ff_hot")),
                                           ({"tt": 58.0, "ff_hot": 61.0}, (58.0, "tt"))])
def test_least_in_either_order(values, worst):
    assert L.least(values) == worst


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_runs_set_the_load_and_the_network(corners):
    calls = []
    result = L.simulate(LIMITS, corners, runner=stand_in(calls=calls))
    assert len(calls) == len(corners) * (len(L.LOADS_PF) + len(L.NETWORKS))
    assert ("ac.sp", "tt", {"cload": "1.5p"}) in calls
    assert ("feedback.sp", "fs temp=125 vdd=1.62", {"rtop": "50000", "ctop": "0", "rbottom": "50000",
                                                    "cbottom": "0", "cload": "2.0p"}) in calls
    assert result.margins["ss_cold"] == [40.0 + 12.0 * load for load in L.LOADS_PF]
    assert result.feedback_margin["capacitive"]["ff_hot vdd=1.62"] == 40.0 + 12.0 * L.RATED_LOAD_PF


@pytest.mark.parametrize("values", [{"dc_gain_db": 68.0}, {"pm_deg": math.nan, "dc_gain_db": 68.0},
                                    {"pm_deg": 64.0}])
def test_run_without_its_figure_fails(corners, values):
    with pytest.raises(L.LoadsError, match="at tt, 0.5 pF: no|at tt, capacitive: no"):
        L.simulate(LIMITS, corners[:1], runner=lambda *args, **kwargs: values)


def test_missing_netlist_fails(tmp_path, corners):
    with pytest.raises(L.LoadsError, match="no such netlist"):
        L.simulate(tmp_path / "absent.spice", corners, runner=stand_in())


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_report_reads_back(tmp_path, corners):
    result = L.simulate(LIMITS, corners, runner=stand_in(lambda corner, load: 41.234 + 10 * load, 61.5))
    loads = L.read_loads(written(tmp_path, result))
    assert loads.commit == "abc1234"
    assert loads.inputs["schematic"] == ("cells/ota_fc.spice", digest(ROOT / "cells" / "ota_fc.spice"))
    assert loads.corners == [corner.name for corner in corners]
    assert loads.loads == list(L.LOADS_PF)
    assert loads.margins["fs temp=125 vdd=1.62"] == [46.23, 51.23, 56.23, 58.73, 61.23]
    assert loads.networks[0] == ("capacitive", "1 GOhm", "1 pF", "1 GOhm", "1 pF", "2 pF")
    assert loads.networks[-1] == ("50 kOhm", "50 kOhm", "none", "50 kOhm", "none", "2 pF")
    assert loads.feedback_gain["1 MOhm"]["tt"] == 61.5
    assert ("With INP driven from an ideal voltage source, the phase margin holds 60 deg at every corner from 2 pF up"
            in (tmp_path / "loads.md").read_text())


def test_report_of_no_load_held(tmp_path, corners):
    result = L.simulate(LIMITS, corners, runner=stand_in(lambda corner, load: 50.0))
    assert "falls under 60 deg at some corner at every load" in written(tmp_path, result).read_text()


def test_missing_report_fails(tmp_path):
    with pytest.raises(L.LoadsError, match="no such file"):
        L.read_loads(tmp_path / "loads.md")


@pytest.mark.parametrize("old, new, words", [
    ("Generated by `amats loads` at commit abc1234", "Generated at commit abc1234", "no line 'Generated"),
    ("| Corner | 0.5 pF |", "| Corner | 0.5 nF |", "column '0.5 nF' is not a load"),
    ("| 0.5 pF | 1 pF |", "| 1 pF | 0.5 pF |", "do not rise"),
    ("| tt | 46.00 |", "| tt | 46.00 dB |", "'46.00 dB' is not a number"),
    ("| tt | 46.00 |", "| tt | nan |", "'nan' is not finite"),
    ("| tt | 46.00 | 52.00 |", "| tt | 46.00 |", "5 fields, expected 6"),
    ("| Network | Rtop |", "| Divider | Rtop |", "expected the tables"),
    ("| Corner | capacitive |", "| Corner | inductive |", "are not the networks listed"),
    ("| 50 kOhm | 50 kOhm | none | 50 kOhm | none | 2 pF |\n", "", "are not the networks listed"),
    ("| ff_hot | 64.00 | 64.00", "| ff_warm | 64.00 | 64.00", "differ from the load table's"),
    ("|---|---|---|\n", "|---|---|\n", "not its rule"),
    ("| schematic | cells/ota_fc.spice |", "| layout | cells/ota_fc.spice |", "name no schematic"),
    ("| extracted netlist | build/extracted/ota_fc.spice | ", "| extracted netlist | build/extracted/ota_fc.spice | 0x", "12 hex digits"),
])
def test_garbled_report_fails(tmp_path, corners, old, new, words):
    path = written(tmp_path, L.simulate(LIMITS, corners, runner=stand_in(lambda corner, load: 40 + 12 * load)))
    edit(path, old, new)
    with pytest.raises(L.LoadsError, match=words):
        L.read_loads(path)


def test_committed_report_follows_the_committed_netlist():
    # A changed sizing must be followed by make loads and a commit of the report
    loads = L.read_loads(REPORT)
    limits = corners_from_limits(LIMITS)
    own = [corner for corner in corners_from_limits(CONFIG) if corner.name not in [known.name for known in limits]]
    assert loads.inputs["schematic"] == ("cells/ota_fc.spice", digest(ROOT / "cells" / "ota_fc.spice"))
    assert loads.corners == [corner.name for corner in limits + own + L.crossings(limits)]
    assert loads.loads == list(L.LOADS_PF)
    assert [network[0] for network in loads.networks] == [network.name for network in L.NETWORKS]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("argv, words", [
    (["absent.spice", "out.md", "--commit", "abc1234"], "amats: absent.spice: no such netlist"),
    (["signoff/ota_fc.limits.toml", "out.md", "--commit", "main"], "amats: commit 'main' is not a git hash"),
])
def test_command_line_error_is_one_line(tmp_path, argv, words):
    result = subprocess.run([sys.executable, "-m", "amats.cli", "loads", *argv], cwd=tmp_path if argv[0] == "absent.spice"
                            else ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr.startswith(words) and result.stderr.count("\n") == 1
    assert not (tmp_path / "out.md").exists()
