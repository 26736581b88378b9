# ------------------------------------------------------------------------------
# test_extract.py        corner extraction and the subthreshold slope
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from amats import extract
from amats.errors import AmatsError
from amats.extract import FitError, corner_text, extract_corners, extract_kind, fit_slope_factor
from amats.process import load_constants, thermal_voltage
from amats.spice import Corner, corners_from_limits

ROOT      = Path(__file__).resolve().parent.parent
CONSTANTS = ROOT / "data" / "sky130_square_law.toml"
LIMITS    = ROOT / "signoff" / "ota_fc.limits.toml"
VGS       = np.arange(-0.4, 1.8005, 0.002)


def corner(name):
    return next(entry for entry in corners_from_limits(LIMITS) if entry.name == name)


def subthreshold(n, temperature=27.0, vt=0.45, at_vt=1e-7):
    # Exponential below VT, square law above it
    below = at_vt * np.exp((VGS - vt) / (n * thermal_voltage(temperature)))
    above = at_vt + 100e-6 * np.clip(VGS - vt, 0.0, None)**2
    return np.where(VGS < vt, below, above)


# ------------------------------------------------------------------------------
# Slope factor
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("temperature", [-40.0, 27.0, 125.0])
@pytest.mark.parametrize("n", [1.3, 1.6])
def test_slope_factor_of_an_exponential(n, temperature):
    assert fit_slope_factor(VGS, subthreshold(n, temperature), 0.45, temperature) == pytest.approx(n, rel=0.01)


def test_slope_factor_takes_the_steepest_step():
    # A leakage floor only flattens ln(ID), so n does not come out lower
    current = subthreshold(1.4) + 1e-11
    assert fit_slope_factor(VGS, current, 0.45, 27.0) == pytest.approx(1.4, rel=0.01)
    assert fit_slope_factor(VGS, current, 0.45, 27.0) >= 1.4


@pytest.mark.parametrize("n, passes", [(0.99, False), (1.01, True), (2.49, True), (2.51, False)])
def test_slope_factor_limits(n, passes):
    if passes:
        assert fit_slope_factor(VGS, subthreshold(n), 0.45, 27.0) == pytest.approx(n, rel=1e-6)
    else:
        with pytest.raises(FitError, match="outside 1.0 to 2.5"):
            fit_slope_factor(VGS, subthreshold(n), 0.45, 27.0)


def test_slope_factor_refuses_bad_sweeps():
    current = subthreshold(1.4)
    broken = current.copy()
    broken[300] = np.nan
    with pytest.raises(FitError, match="non-finite"):
        fit_slope_factor(VGS, broken, 0.45, 27.0)
    with pytest.raises(FitError, match="non-finite"):
        fit_slope_factor(VGS, current, float("nan"), 27.0)
    with pytest.raises(FitError, match="shape"):
        fit_slope_factor(VGS, current[:-1], 0.45, 27.0)
    with pytest.raises(FitError, match="not increasing"):
        fit_slope_factor(VGS[::-1], current[::-1], 0.45, 27.0)


def test_slope_factor_needs_three_points_below_vt():
    with pytest.raises(FitError, match="fewer than three points"):
        fit_slope_factor(VGS, subthreshold(1.4, at_vt=1e-12), 0.45, 27.0)
    current = subthreshold(2.0, at_vt=1e-3)
    assert current[0] > 1e-12
    with pytest.raises(FitError, match="fewer than three points"):
        fit_slope_factor(VGS, current, -0.397, 27.0)


def test_slope_factor_refuses_a_falling_or_clipped_curve():
    with pytest.raises(FitError, match="does not rise"):
        fit_slope_factor(VGS, subthreshold(1.4)[::-1], 0.45, 27.0)
    clipped = subthreshold(2.0, vt=0.3, at_vt=1e-3)
    assert clipped[0] > 1e-12
    clipped[0] /= 2
    with pytest.raises(FitError, match="start of the sweep"):
        fit_slope_factor(VGS, clipped, 0.3, 27.0)


# ------------------------------------------------------------------------------
# Extraction at corners
# ------------------------------------------------------------------------------

def test_committed_tt_equals_a_fresh_extraction():
    # Reruns the tt corner only; the other six are left to make extract
    tt = corner("tt")
    fits = extract_corners([tt], runs=3)
    assert corner_text(tt, fits["tt"]) in CONSTANTS.read_text()


def test_nfet_kp_orders_ss_tt_ff_at_27_c():
    # The specification has ss and ff only at -40 C and 125 C, so both are
    # rerun here at the temperature of tt.
    kp = {process: extract_kind("nfet_01v8", Corner(process, process, 1.8, 27.0, 0.95)).laws[1.0, 0.0].kp
          for process in ("ss", "ff")}
    tt = load_constants(CONSTANTS).kp("nfet_01v8", 1.0)
    assert kp["ss"] < tt < kp["ff"]


def test_unfitted_length_is_left_out():
    fit = extract_kind("pfet_01v8_lvt", corner("ff_hot"))
    assert fit.lengths == (1.0, 2.0, 4.0)
    assert (0.5, 0.2) not in fit.laws


def test_stale_unfitted_entry_fails(monkeypatch):
    monkeypatch.setattr(extract, "UNFITTED_UM", {("tt", "nfet_01v8"): (1.0,)})
    with pytest.raises(FitError, match="tt nfet_01v8 L=1.0 body=0.0: fits, yet UNFITTED_UM"):
        extract_kind("nfet_01v8", corner("tt"))


@pytest.mark.parametrize("corners, runs", [
    (["tt"], 0),
    (["tt"], True),
    (["tt"], 1.5),
    ([], 3),
    (["tt", "tt"], 3),
])
def test_extraction_refuses_bad_requests(corners, runs):
    with pytest.raises(AmatsError):
        extract_corners([corner(name) for name in corners], runs)
