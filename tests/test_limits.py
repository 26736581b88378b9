# ------------------------------------------------------------------------------
# test_limits.py         reader of the rows of the limits file
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from amats.limits import LimitsError, spec_row

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "ota_fc.limits.toml"


def limits_file(tmp_path, *rows):
    path = tmp_path / "limits.toml"
    path.write_text("".join(f'[[spec]]\nname = "{name}"\n{bounds}\n' for name, bounds in rows))
    return path


# ------------------------------------------------------------------------------
# Committed rows
# ------------------------------------------------------------------------------

def test_committed_rows():
    assert (spec_row(LIMITS, "phase_margin").minimum, spec_row(LIMITS, "phase_margin").maximum) == (60, None)
    assert (spec_row(LIMITS, "supply_current").minimum, spec_row(LIMITS, "supply_current").maximum) == (None, 250)
    window = spec_row(LIMITS, "ugb_trimmed")
    assert (window.minimum, window.maximum) == (22.5, 27.5)


# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------

def test_window_of_equal_and_rising_bounds(tmp_path):
    path = limits_file(tmp_path, ("equal", "min = 25\nmax = 25"), ("rising", "min = 22.5\nmax = 27.5"))
    assert spec_row(path, "equal").minimum == spec_row(path, "equal").maximum == 25
    assert spec_row(path, "rising").maximum == 27.5


def test_min_just_above_max_fails(tmp_path):
    path = limits_file(tmp_path, ("window", "min = 27.500001\nmax = 27.5"))
    with pytest.raises(LimitsError, match="above max"):
        spec_row(path, "window")


@pytest.mark.parametrize("bounds", ['min = "60"', "max = true", "min = nan", "max = inf", 'unit = "deg"'])
def test_bad_or_no_bound_fails(tmp_path, bounds):
    path = limits_file(tmp_path, ("row", bounds))
    with pytest.raises(LimitsError, match="row"):
        spec_row(path, "row")


def test_corners_of_a_row(tmp_path):
    path = limits_file(tmp_path, ("named", 'min = 60\ncorners = ["tt", "fs"]'), ("every", "min = 60"))
    assert spec_row(path, "named").corners == ("tt", "fs")
    assert spec_row(path, "every").corners == ()


@pytest.mark.parametrize("corners", ['"tt"', '["tt", 3]', '["tt", ""]'])
def test_garbled_corners_fail(tmp_path, corners):
    path = limits_file(tmp_path, ("row", f"min = 60\ncorners = {corners}"))
    with pytest.raises(LimitsError, match="corners of row row"):
        spec_row(path, "row")


# ------------------------------------------------------------------------------
# Rows and files
# ------------------------------------------------------------------------------

def test_unknown_row_fails():
    with pytest.raises(LimitsError, match="0 rows named open_loop_gain"):
        spec_row(LIMITS, "open_loop_gain")


def test_twice_named_row_fails(tmp_path):
    path = limits_file(tmp_path, ("gain", "min = 60"), ("gain", "min = 70"))
    with pytest.raises(LimitsError, match="2 rows named gain"):
        spec_row(path, "gain")


def test_missing_limits_fail(tmp_path):
    with pytest.raises(LimitsError, match="no such limits file"):
        spec_row(tmp_path / "absent.toml", "gain")


@pytest.mark.parametrize("text", ["[[spec]\nname = ", "spec = 3\n", ""])
def test_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(LimitsError):
        spec_row(path, "gain")
