# ------------------------------------------------------------------------------
# test_benches.py        ac and op benches against second calculations
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from amats.limits import spec_row
from amats.process import load_constants
from amats.sizing import read_sizing
from amats.topology import OTA_FC
from amats.spice import (SimulationError, TT, bench_text, corner_header, corner_params, corners_from_limits, operating_point,
                         printed_values, run_bench, run_ngspice)
from amats.study import spread_ratio, temperature_spread

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "ota_fc.spice"
LIMITS = ROOT / "signoff" / "ota_fc.limits.toml"


@pytest.fixture(scope="module")
def operating():
    return operating_point(TT, NETLIST)


@pytest.fixture(scope="module")
def ac_tt():
    return run_bench(ROOT / "benches" / "ac.sp", TT, NETLIST)


# ------------------------------------------------------------------------------
# Figures against second calculations
# ------------------------------------------------------------------------------

def test_ugb_against_gm1(operating, ac_tt):
    # A single-pole OTA crosses unity at gm1 / (2 pi CL). The second pole
    # that the phase margin shows lowers the crossing to gm1 sin(PM) / (2 pi CL)
    # for two poles; the output's own junction capacitance is left out, so
    # the two agree within 15 %.
    devices, _, _ = operating
    hand = devices["M1"]["gm"] * math.sin(math.radians(ac_tt["pm_deg"])) / (2 * math.pi * 2e-12) / 1e6
    assert ac_tt["ugb_mhz"] == pytest.approx(hand, rel=0.15)


def test_idd_against_branch_currents(operating):
    # Every current into VDD passes through a PMOS with its source on VDD or the start-up load
    devices, _, idd = operating
    names = [device.name for device in OTA_FC if device.kind.startswith("pfet") and device.source == "VDD"]
    assert set(names) == {"M4", "M5", "MRP1", "MRP2", "MST3", "MB0", "MB3", "MB5", "MB6"}
    branches = sum(abs(devices[name]["id"]) for name in names) * 1e6
    assert idd == pytest.approx(branches, rel=0.01)
    assert 100 < idd < spec_row(LIMITS, "supply_current").maximum


def test_core_current_against_rs(operating):
    # Iref through RS against the voltage on it and the resistor's fitted line
    devices, nodes, _ = operating
    per_um, head = load_constants(ROOT / "data" / "sky130_square_law.toml").resistor("res_high_po_0p35")
    ohms = per_um * read_sizing(ROOT / "designs" / "ota_fc" / "sizing.toml")["RS"].l + head
    assert nodes["xdut.rs"] / ohms == pytest.approx(devices["MR2"]["id"], rel=0.03)


def test_start_up_is_off_in_operation(operating):
    # The start-up's pull-down is off and its load draws under 1 uA
    devices, nodes, _ = operating
    assert abs(devices["MST1"]["id"]) < 1e-9
    assert abs(devices["MST3"]["id"]) < 1e-6
    assert nodes["xdut.st"] < 0.1


def test_dc_gain_against_output_resistance(operating, ac_tt):
    # Loop gain at 10 Hz is gm1 * Rout, with Rout from the cascoded branches
    devices, _, _ = operating
    d = {name: devices[name] for name in ("M2", "M5", "M7", "M9", "M11")}
    upper = d["M7"]["gm"] / d["M7"]["gds"] / (d["M2"]["gds"] + d["M5"]["gds"])
    lower = d["M9"]["gm"] / d["M9"]["gds"] / d["M11"]["gds"]
    rout = upper * lower / (upper + lower)
    hand_db = 20 * math.log10(devices["M1"]["gm"] * rout)
    assert ac_tt["dc_gain_db"] == pytest.approx(hand_db, abs=3.0)


def test_phase_margin_in_range(ac_tt):
    # 90 deg is the most that a loop with one dominant pole can show
    assert spec_row(LIMITS, "phase_margin").minimum <= ac_tt["pm_deg"] < 90


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def test_ac_prints_one_ugb_at_ss_hot():
    corner = {corner.name: corner for corner in corners_from_limits(LIMITS)}["ss_hot"]
    output = run_ngspice(bench_text(ROOT / "benches" / "ac.sp", corner, NETLIST))
    lines = [line for line in output.splitlines() if line.split("=")[0].strip() == "ugb_mhz"]
    assert len(lines) == 1


def test_bench_takes_the_corner():
    text = bench_text(ROOT / "benches" / "op.sp", TT, NETLIST)
    assert text.splitlines()[0] == "* ota_fc op testbench"
    params = [line for line in text.splitlines() if line.startswith(".param vdd=")]
    assert ".include" in text and ".temp 27" in text
    assert params[-1] == corner_params(TT) and text.rindex(params[-1]) > text.index("Xdut")
    assert "parameters_res_nom" in text


def test_failed_simulation_raises():
    with pytest.raises(SimulationError):
        run_ngspice("* broken deck\nR1 a 0 1k\nXbad a nosuchcell\n.op\n.end\n")


def test_garbled_output_gives_no_figures():
    assert printed_values("ugb_mhz = abc\nrandom text\n= 3\npm_deg = e\nidd_ua = 1.2.3\n") == {}
    assert printed_values("ugb_mhz = 2.5e+01\n") == {"ugb_mhz": 25.0}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_bench(ROOT / "benches" / "op.sp", TT, tmp_path / "absent.spice")


# ------------------------------------------------------------------------------
# Corners and the review-case study
# ------------------------------------------------------------------------------

def test_corners_of_the_limits():
    corners = corners_from_limits(LIMITS)
    assert [corner.name for corner in corners] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs"]
    ss_hot = corners[2]
    assert (ss_hot.process, ss_hot.vdd, ss_hot.temp, ss_hot.res) == ("ss", 1.62, 125, "high")
    assert "parameters_res_high" in corner_header(ss_hot) and "parameters_fet_ss" in corner_header(ss_hot)


@pytest.mark.parametrize("text", ["", "[[corner]\nname = ", '[[corner]]\nname = "tt"\nprocess = "tt"\n',
                                  '[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nres = "odd"\n'
                                  'params = {vcm = 0.95}\n'])
def test_bad_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SimulationError):
        corners_from_limits(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(SimulationError):
        corners_from_limits(tmp_path / "absent.toml")


def test_temperature_study_against_the_bench(ac_tt):
    # The study's 27 C point is the plain bench at tt
    spread = dict(temperature_spread(NETLIST, temperatures=(27,)))
    assert spread[27] == pytest.approx(ac_tt["ugb_mhz"], rel=1e-3)


@pytest.mark.parametrize("spread", [[(-40, 30.0), (125, 25.0)], [(-40, 25.0), (125, 30.0)]])
def test_spread_ratio_in_both_orders(spread):
    assert spread_ratio(spread) == pytest.approx(1.2)


@pytest.mark.parametrize("spread", [[], [(-40, 0.0), (125, 25.0)]])
def test_spread_ratio_of_bad_figures_fails(spread):
    with pytest.raises(ValueError):
        spread_ratio(spread)


def test_tian_probe_against_a_broken_loop(ac_tt):
    # Second simulation of the same loop: a 1 GH inductor closes it at DC
    # only, and an ac source on INN through 1 F gives T = -v(out)/v(inn).
    # That break leaves INN's gate capacitance off the output. M2 is 58 um by
    # 1 um, about 0.25 pF seen from INN against the 2 pF load, so the broken
    # loop's UGB reads about 10 % high; Tian's probe keeps the loading.
    text = "\n".join([
        "* ota_fc loop broken by an inductor",
        corner_header(TT),
        corner_params(TT),
        f".include {NETLIST}",
        "Xdut vdd 0 inp inn out ota_fc",
        "Vdd vdd 0 {vdd}",
        "Vcm inp 0 {vcm}",
        "Lloop out inn 1g",
        "Cinject inn drive 1",
        "Vdrive drive 0 dc 0 ac 1",
        "Cload out 0 2p",
        ".control",
        "ac dec 40 1 1g",
        "let tloop = -v(out)/v(inn)",
        "let tloop_db = db(tloop)",
        "let tloop_ph = 180/pi*cph(tloop)",
        "meas ac ugb_hz when tloop_db=0 fall=1",
        "meas ac ph_ugb find tloop_ph at=ugb_hz",
        "meas ac dc_db find tloop_db at=10",
        ".endc",
        ".end",
        "",
    ])
    broken = printed_values(run_ngspice(text))
    assert 1.0 < broken["ugb_hz"] / 1e6 / ac_tt["ugb_mhz"] < 1.15
    assert 180 + broken["ph_ugb"] == pytest.approx(ac_tt["pm_deg"], abs=2.0)
    assert broken["dc_db"] == pytest.approx(ac_tt["dc_gain_db"], abs=0.5)


STARTUP = ROOT / "benches" / "startup.sp"


def without_start_up(text):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith("XMST1 "))


def ss_cold():
    return {corner.name: corner for corner in corners_from_limits(LIMITS)}["ss_cold"]


def test_startup_bench_sees_a_dead_core():
    # MST1 pulls on vgp through both ramps, yet the hold keeps the core under
    # 1 % of its current until each ramp ends; released, the core starts.
    figures = run_bench(STARTUP, ss_cold(), NETLIST)
    assert figures["held_fast_pct"] < 1 and figures["held_slow_pct"] < 1
    assert figures["iref_error_pct"] < 1
    assert figures["st_release_v"] < 0.1


def test_sized_core_needs_its_start_up(tmp_path):
    netlist = tmp_path / "ota_fc.spice"
    netlist.write_text(without_start_up(NETLIST.read_text()))
    figures = run_bench(STARTUP, ss_cold(), netlist)
    assert figures["iref_error_pct"] > 90
    assert figures["st_release_v"] > 1


def test_startup_bench_with_a_weak_hold_gives_no_figures():
    # A hold of 1 nS lets MST1 start the core during the slow ramp
    figures = run_bench(STARTUP, ss_cold(), NETLIST, params={"ghold": 1e-9})
    assert figures["held_slow_pct"] > 1
    assert "iref_error_pct" not in figures and "st_release_v" not in figures


def dead_core_guard(held_fast, held_slow):
    # The bench's own guard lines, run on given figures
    lines = STARTUP.read_text().splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith("if held_fast_pct"))
    last = lines.index("end", first)
    text = "\n".join(["* dead-core guard of the start-up bench", "Rdummy node 0 1k", ".control", "op",
                      f"let held_fast_pct = {held_fast}", f"let held_slow_pct = {held_slow}",
                      "let iref_error_pct = 2.5", "let st_release_v = 0.05",
                      *lines[first:last + 1], ".endc", ".end", ""])
    return printed_values(run_ngspice(text))


def test_dead_core_guard_passes_a_held_core():
    assert dead_core_guard(0.99, 0.99) == {"iref_error_pct": 2.5, "st_release_v": 0.05}


@pytest.mark.parametrize("held", [(1.01, 0.99), (0.99, 1.01)])
def test_dead_core_guard_just_past_its_limit(held):
    assert dead_core_guard(*held) == {}


def test_startup_bench_without_vgp_fails(tmp_path):
    netlist = tmp_path / "ota_fc.spice"
    netlist.write_text(re.sub(r"\bvgp\b", "vgq", NETLIST.read_text()))
    with pytest.raises(SimulationError):
        run_bench(STARTUP, ss_cold(), netlist)
