# ------------------------------------------------------------------------------
# test_checkseed.py      seed model against the ngspice operating point
# ------------------------------------------------------------------------------
import math
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from amats.checkseed import (BLOCK, CheckSeedError, Comparison, Miss, Outcome, agrees, check_seed, compare,
                             compare_block, judge, read_misses, require_listed)
from amats.cli import main
from amats.process import load_constants
from amats.seed.folded_cascode import SeedError, core_current, ekv_vgs, lifted_vt, predict, read_vector
from amats.sizing import Size, read_sizing
from amats.spice import TT, corners_from_limits, operating_point

ROOT      = Path(__file__).resolve().parent.parent
SIZING    = ROOT / "designs" / "ota_fc" / "sizing.toml"
VECTOR    = ROOT / "designs" / "ota_fc" / "vector.toml"
MISSES    = ROOT / "designs" / "ota_fc" / "seed_misses.toml"
PENDING   = ROOT / "signoff" / "pending"
CONSTANTS = ROOT / "data" / "sky130_square_law.toml"
LIMITS    = ROOT / "signoff" / "ota_fc.limits.toml"
NETLIST   = ROOT / "cells" / "ota_fc.spice"
REPORT    = ROOT / "doc" / "seed_vs_op.md"
CORNERS   = [corner.name for corner in corners_from_limits(LIMITS)]


def amats(*argv):
    return subprocess.run([sys.executable, "-m", "amats.cli", *argv], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)


def misses_text(*entries):
    return "".join(f'[[miss]]\ncorner = "{corner}"\ndevice = "{device}"\nquantity = "{quantity}"\nrow = "{row}"\n\n'
                   for corner, device, quantity, row in entries)


def pending_with(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# Listed misses\n" + "".join(f"{row}    the reason\n" for row in rows))
    return path


# ------------------------------------------------------------------------------
# Comparison rule
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("quantity, scale", [("id", 1e-6), ("gm", 1e-4), ("vds", 0.3), ("vdsat", 0.1),
                                             ("slew", 20e6), ("gain", 3000.0), ("idd", 130e-6)])
@pytest.mark.parametrize("factor, passes", [(1.99, True), (2.01, False)])
def test_factor_of_two_in_both_orders(quantity, scale, factor, passes):
    assert agrees(quantity, factor * scale, scale) is passes
    assert agrees(quantity, scale, factor * scale) is passes


@pytest.mark.parametrize("factor, passes", [(1.99, True), (2.01, False)])
def test_margins_over_100_mv_by_factor(factor, passes):
    assert agrees("margin", 0.2 * factor, 0.2) is passes
    assert agrees("margin", 0.2, 0.2 * factor) is passes


@pytest.mark.parametrize("difference, passes", [(0.099, True), (0.101, False)])
def test_margin_under_100_mv_by_difference(difference, passes):
    # One margin under 100 mV, then both
    assert agrees("margin", 0.05, 0.05 + difference) is passes
    assert agrees("margin", 0.05 + difference, 0.05) is passes
    assert agrees("margin", -0.02, -0.02 + difference) is passes


def test_prediction_at_or_under_zero_misses():
    assert not agrees("vds", -0.3, 0.3)
    assert not agrees("gm", 0.0, 1e-4)
    assert not agrees("id", 1e-6, 0.0)


def outcome(comparisons, misses=(), unlisted=(), stale=()):
    return Outcome([], list(comparisons), list(misses), list(unlisted), list(stale), {}, {})


def test_largest_ratio_in_both_orders():
    # Prediction 2.5 times over in one entry, 3 times under in the other, then swapped
    over, under = Comparison("tt", "M1", "gm", 2.5, 1.0), Comparison("tt", "M3", "id", 1.0, 3.0)
    assert outcome([over, under]).largest is under
    over, under = Comparison("tt", "M1", "gm", 3.0, 1.0), Comparison("tt", "M3", "id", 1.0, 2.5)
    assert outcome([over, under]).largest is over


def test_largest_ratio_leaves_out_margins_and_block_figures():
    margin, vds = Comparison("ss_hot", "M10", "margin", 0.05, 0.5), Comparison("ss_hot", "M10", "vds", 0.3, 0.4)
    gain = Comparison("tt", BLOCK, "gain", 14000.0, 3600.0)
    assert outcome([margin, gain, vds]).largest is vds


def test_largest_block_figure_in_both_orders():
    over, under = Comparison("tt", BLOCK, "slew", 30e6, 20e6), Comparison("fs", BLOCK, "slew", 10e6, 20e6)
    assert outcome([over, under]).largest_of("slew") is under
    over, under = Comparison("tt", BLOCK, "slew", 50e6, 20e6), Comparison("fs", BLOCK, "slew", 10e6, 20e6)
    assert outcome([over, under]).largest_of("slew") is over


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def block(slew=20e6, gain=3000.0, idd=130e-6, rise=20.0, fall=20.0, gain_db=None, idd_ua=130.0):
    prediction = SimpleNamespace(slew=slew, gain=gain, idd=idd)
    ac = {"dc_gain_db": 20 * math.log10(gain) if gain_db is None else gain_db, "ugb_mhz": 28.0}
    comparisons = compare_block("tt", prediction, idd_ua, ac, {"sr_rise_vus": rise, "sr_fall_vus": fall})
    return {entry.quantity: entry for entry in comparisons}


def test_slew_takes_the_lesser_edge_in_both_orders():
    assert block(rise=15.0, fall=16.0)["slew"].simulated == pytest.approx(15e6)
    assert block(rise=16.0, fall=15.0)["slew"].simulated == pytest.approx(15e6)


@pytest.mark.parametrize("factor, passes", [(1.99, True), (2.01, False)])
def test_slew_within_a_factor_of_two_of_the_lesser_edge(factor, passes):
    # The faster edge would agree, so only the lesser one can make the miss
    assert block(slew=factor * 10e6, rise=10.0, fall=19.0)["slew"].passes is passes
    assert block(slew=factor * 10e6, rise=19.0, fall=10.0)["slew"].passes is passes
    assert block(slew=10e6 / factor, rise=10.0, fall=12.0)["slew"].passes is passes


@pytest.mark.parametrize("factor, passes", [(1.99, True), (2.01, False)])
def test_gain_compared_as_linear_gains(factor, passes):
    # A factor of 2 is 6.02 dB; 1.99 and 2.01 sit 0.04 dB either side
    over = block(gain=3000.0 * factor, gain_db=20 * math.log10(3000.0))["gain"]
    under = block(gain=3000.0, gain_db=20 * math.log10(3000.0 * factor))["gain"]
    assert over.simulated == pytest.approx(3000.0)
    assert over.passes is passes and under.passes is passes


@pytest.mark.parametrize("factor, passes", [(1.99, True), (2.01, False)])
def test_supply_current_within_a_factor_of_two(factor, passes):
    assert block(idd=130e-6 * factor, idd_ua=130.0)["idd"].passes is passes
    assert block(idd=130e-6, idd_ua=130.0 * factor)["idd"].passes is passes


@pytest.mark.parametrize("bench, name", [("ac", "dc_gain_db"), ("slew", "sr_rise_vus"), ("slew", "sr_fall_vus")])
def test_missing_bench_figure_fails(bench, name):
    values = {"ac": {"dc_gain_db": 70.0}, "slew": {"sr_rise_vus": 16.0, "sr_fall_vus": 15.0}}
    del values[bench][name]
    prediction = SimpleNamespace(slew=20e6, gain=3000.0, idd=130e-6)
    with pytest.raises(CheckSeedError, match=f"the {bench} bench printed no {name} at tt"):
        compare_block("tt", prediction, 130.0, values["ac"], values["slew"])


# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

def test_unlisted_miss_fails():
    entry = Comparison("tt", "MR2", "gm", 3e-4, 1e-4)
    unlisted, stale = judge([entry], [])
    assert unlisted == [entry] and stale == []
    with pytest.raises(CheckSeedError, match="unlisted miss: gm of MR2 at tt"):
        require_listed(outcome([entry], [], unlisted, stale), "misses.toml")


def test_listed_miss_that_agrees_is_stale():
    entry = Comparison("tt", "MR2", "gm", 1.5e-4, 1e-4)
    miss = Miss("tt", "MR2", "gm", "plan:miss:example")
    unlisted, stale = judge([entry], [miss])
    assert unlisted == [] and stale == [miss]
    with pytest.raises(CheckSeedError, match="stale miss"):
        require_listed(outcome([entry], [miss], unlisted, stale), "misses.toml")


def test_listed_miss_that_misses_passes():
    entry = Comparison("tt", "MR2", "gm", 3e-4, 1e-4)
    miss = Miss("tt", "MR2", "gm", "plan:miss:example")
    assert judge([entry], [miss]) == ([], [])


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot", "sf"])
def test_misses_file_reads_any_corner_of_the_limits(tmp_path, corner):
    path = tmp_path / "misses.toml"
    path.write_text(misses_text((corner, "MR2", "gm", "plan:miss:example"),
                                (corner, BLOCK, "gain", "plan:miss:seed_gain")))
    pending = pending_with(tmp_path, "plan:miss:example", "plan:miss:seed_gain")
    assert read_misses(path, pending, CORNERS) == [Miss(corner, "MR2", "gm", "plan:miss:example"),
                                                   Miss(corner, BLOCK, "gain", "plan:miss:seed_gain")]


def test_unknown_corner_in_the_misses_fails(tmp_path):
    path = tmp_path / "misses.toml"
    path.write_text(misses_text(("tt_hot", "MR2", "gm", "plan:miss:example")))
    with pytest.raises(CheckSeedError, match="corner 'tt_hot' is not one of tt, ss_cold"):
        read_misses(path, pending_with(tmp_path, "plan:miss:example"), CORNERS)


def test_miss_row_absent_from_pending_fails(tmp_path):
    path = tmp_path / "misses.toml"
    path.write_text(misses_text(("tt", "MR2", "gm", "plan:miss:example")))
    with pytest.raises(CheckSeedError, match="not in"):
        read_misses(path, pending_with(tmp_path, "plan:miss:other"), CORNERS)


@pytest.mark.parametrize("entry", [
    ("tt", "MR2", "gm", "plan:case:example"),
    ("tt", "MST1", "gm", "plan:miss:example"),
    ("tt", "MR2", "gds", "plan:miss:example"),
    ("tt", "M1", "gain", "plan:miss:seed_gain"),
    ("tt", BLOCK, "gm", "plan:miss:seed_gain"),
])
def test_bad_miss_entry_fails(tmp_path, entry):
    path = tmp_path / "misses.toml"
    path.write_text(misses_text(entry))
    with pytest.raises(CheckSeedError):
        read_misses(path, pending_with(tmp_path, entry[3]), CORNERS)


def test_miss_listed_twice_fails(tmp_path):
    path = tmp_path / "misses.toml"
    entry = ("tt", "MR2", "gm", "plan:miss:example")
    path.write_text(misses_text(entry, entry))
    with pytest.raises(CheckSeedError, match="twice"):
        read_misses(path, pending_with(tmp_path, entry[3]), CORNERS)


def test_garbled_misses_file_fails(tmp_path):
    path = tmp_path / "misses.toml"
    path.write_text('[[miss]\ncorner = "tt\n')
    with pytest.raises(CheckSeedError):
        read_misses(path, PENDING, CORNERS)


def test_missing_misses_file_fails(tmp_path):
    with pytest.raises(CheckSeedError):
        read_misses(tmp_path / "absent.toml", PENDING, CORNERS)


def test_committed_misses_stand_in_pending():
    assert read_misses(MISSES, PENDING, CORNERS)


# ------------------------------------------------------------------------------
# Core current
# ------------------------------------------------------------------------------

class Flat:
    """Constants with one K', n and VT for every device and no body effect."""
    ut = 0.025852

    def kp(self, kind, l):
        return 200e-6

    def vt(self, kind, l, body=0.0):
        return 0.5

    def n(self, kind, l):
        return 1.3


MR1 = Size("MR1", "nfet_01v8", 14.44, 1.0, 2)
MR2 = Size("MR2", "nfet_01v8", 57.76, 1.0, 8)


def test_core_current_in_weak_inversion():
    # At 10 MOhm, IC of MR1 is under 0.001 and Iref RS tends to n Ut ln(K) = 46.6 mV
    rs = 10e6
    constants = Flat()
    iref = core_current(MR1, MR2, rs, constants)
    assert iref * rs == pytest.approx(1.3 * Flat.ut * math.log(4), rel=0.03)
    assert iref * rs > 1.3 * Flat.ut * math.log(4)


def test_core_without_a_root_fails():
    # At 1 GOhm the weak-inversion current is 0.05 nA, under the search's 1 nA
    with pytest.raises(SeedError, match="no Iref"):
        core_current(MR1, MR2, 1e9, Flat())


def test_lifted_vt_is_linear_in_vsb():
    constants = load_constants(CONSTANTS)
    zero, lifted = constants.vt("nfet_01v8", 1.0, 0.0), constants.vt("nfet_01v8", 1.0, 0.3)
    assert lifted_vt(MR2, constants, 0.0) == pytest.approx(zero)
    assert lifted_vt(MR2, constants, 0.15) == pytest.approx((zero + lifted) / 2)


def test_ekv_meets_the_square_law_in_strong_inversion():
    # At an inversion coefficient near 150 the EKV overdrive must be the square law's sqrt(2 I / (K' W/L))
    constants, current = Flat(), 1e-3
    square_law = math.sqrt(2 * current / (200e-6 * MR1.w / MR1.l))
    assert ekv_vgs(current, MR1, constants, 0.5) - 0.5 == pytest.approx(square_law, rel=0.01)


@pytest.fixture(scope="module")
def operating_tt():
    return operating_point(TT, NETLIST)


@pytest.fixture(scope="module")
def outcome_all():
    return check_seed(SIZING, VECTOR, NETLIST, CONSTANTS, LIMITS, MISSES, PENDING)


def test_core_current_corners(outcome_all):
    assert [corner.name for corner in outcome_all.corners] == CORNERS


# On v1 ff_cold read lowest, 9.6 % under MR2's current; on the sized design it reads 13.1 % under
@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(
    strict=True, reason="Iref 4.563 uA against 5.253 uA, 13.1 % under; plan:miss:seed_core_current_ff_cold"))
    if name == "ff_cold" else name for name in CORNERS])
def test_core_current_at_every_corner(outcome_all, name):
    assert outcome_all.predictions[name].iref == pytest.approx(outcome_all.simulated_iref[name], rel=0.12)


def test_currents_follow_the_seed_ratios():
    prediction = predict(read_sizing(SIZING), read_vector(VECTOR), load_constants(CONSTANTS, corner="tt"),
                         TT.vdd, TT.vcm)
    devices, iref = prediction.devices, prediction.iref

    # pair_ratio 4: I3 = 8 Iref, I4 = I5 = 1.2 I3, I7 = I5 - I3 / 2; the legs of 4 units carry Iref,
    # and MB6, five of MB3's fingers for M4's 24, carries MB3's 2 Iref
    assert devices["M3"].current == pytest.approx(8 * iref)
    assert devices["M5"].current == pytest.approx(1.2 * 8 * iref)
    assert devices["M9"].current == pytest.approx((1.2 - 0.5) * 8 * iref)
    assert devices["MB2"].current == pytest.approx(2 * iref)
    assert devices["MB6"].current == devices["MB7"].current == pytest.approx(2 * iref)
    assert prediction.slew == pytest.approx(8 * iref / 2e-12)

    # IDD: I4 + I5 = 19.2 Iref, MRP1 and MRP2 2 Iref, MB0, MB3, MB5 and MB6 6 Iref
    assert prediction.idd == pytest.approx(27.2 * iref)
    assert not any(name.startswith("MST") for name in devices)


def test_sizing_states_the_prediction_of_its_own_sizes():
    data = tomllib.loads(SIZING.read_text())["prediction"]
    vector = read_vector(VECTOR)
    prediction = predict(read_sizing(SIZING), vector, load_constants(CONSTANTS, corner="tt"), vector.vdd, vector.vcm)
    assert data["iref_ua"] == round(prediction.iref * 1e6, 3)
    assert data["i3_ua"] == round(prediction.i3 * 1e6, 2)
    assert data["sr_pred_vus"] == round(prediction.slew / 1e6, 2)
    assert "sr_vus" not in data


# ------------------------------------------------------------------------------
# Inputs that fail
# ------------------------------------------------------------------------------

def test_device_absent_from_the_operating_point_fails(operating_tt):
    prediction = predict(read_sizing(SIZING), read_vector(VECTOR), load_constants(CONSTANTS, corner="tt"),
                         TT.vdd, TT.vcm)
    devices = {name: values for name, values in operating_tt[0].items() if name != "MB4"}
    with pytest.raises(CheckSeedError, match="MB4"):
        compare("tt", prediction, devices)


def test_missing_sizing_fails(tmp_path):
    absent = tmp_path / "absent.toml"
    result = amats("check-seed", "--sizing", str(absent), "--out", str(tmp_path / "report.md"))
    assert result.returncode == 1
    assert result.stderr == f"amats: {absent}: no such sizing file\n"
    assert not (tmp_path / "report.md").exists()


def test_unknown_corner_fails_the_command(tmp_path):
    path = tmp_path / "misses.toml"
    path.write_text(misses_text(("nominal", "MR2", "gm", "plan:miss:seed_gain")))
    result = amats("check-seed", "--misses", str(path), "--out", str(tmp_path / "report.md"))
    assert result.returncode == 1
    assert "corner 'nominal' is not one of" in result.stderr
    assert not (tmp_path / "report.md").exists()


def test_garbled_misses_fail_the_command(tmp_path):
    path = tmp_path / "misses.toml"
    path.write_text("[[miss]]\ncorner = \n")
    result = amats("check-seed", "--misses", str(path), "--out", str(tmp_path / "report.md"))
    assert result.returncode == 1
    assert result.stderr.startswith(f"amats: {path}: ") and "Traceback" not in result.stderr


# ------------------------------------------------------------------------------
# The committed report
# ------------------------------------------------------------------------------

def test_check_seed_passes_and_matches_the_committed_report(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "seed_vs_op.md"
    assert main(["check-seed", "--out", str(out)]) == 0
    assert "check-seed:" in capsys.readouterr().out
    assert out.read_text() == REPORT.read_text()

