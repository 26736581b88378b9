# ------------------------------------------------------------------------------
# test_process.py        square-law constants, fit and reader
# ------------------------------------------------------------------------------
import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from amats.extract import fit_square_law, parse_wrdata, run_sweep
from amats.spice import TT, SimulationError, corner_header, corners_from_limits
from amats.process import ConstantsError, corners_in, load_constants, thermal_voltage

ROOT      = Path(__file__).resolve().parent.parent
CONSTANTS = ROOT / "data" / "sky130_square_law.toml"
LIMITS    = ROOT / "signoff" / "ota_fc.limits.toml"


def table_lines(table, prefix=""):
    lines = []
    for key, value in table.items():
        if isinstance(value, dict):
            lines.append(f"[{prefix}{key}]")
            lines += [f"{name} = {json.dumps(item)}" for name, item in value.items() if not isinstance(item, dict)]
            lines += table_lines(value, f"{prefix}{key}.")
    return lines


def dump_toml(data):
    lines = [f"{key} = {json.dumps(value)}" for key, value in data.items() if not isinstance(value, dict)]
    return "\n".join(lines + table_lines(data)) + "\n"


def committed_data():
    return tomllib.loads(CONSTANTS.read_text())


def written(tmp_path, data):
    path = tmp_path / "constants.toml"
    path.write_text(dump_toml(data))
    return path


def test_dump_keeps_the_committed_data(tmp_path):
    assert tomllib.loads(written(tmp_path, committed_data()).read_text()) == committed_data()


# ------------------------------------------------------------------------------
# Constants against the simulator
# ------------------------------------------------------------------------------

def test_nfet_operating_point_matches_square_law():
    constants = load_constants(CONSTANTS)
    kp = constants.kp("nfet_01v8", 1.0)
    vt = constants.vt("nfet_01v8", 1.0)
    lam = constants.lam("nfet_01v8", 1.0)
    vgs = vt + 0.2

    # Hand calculation with the committed values, W = 5 um, L = 1 um:
    #   VGS = 0.5632 + 0.2 = 0.7632 V
    #   ID  = 201.03 uA/V^2 / 2 * 5 * 0.2^2 * (1 + 0.06928 * 0.9)
    #       = 100.515 * 5 * 0.04 * 1.06235 = 21.36 uA
    expected = kp / 2 * (5.0 / 1.0) * 0.2**2 * (1 + lam * 0.9)

    netlist = "\n".join([
        "* nfet_01v8 operating point for the square-law check",
        corner_header(TT),
        f"vgate gate 0 {vgs:.6f}",
        "vdrain drain 0 0.9",
        "vsense drain d 0",
        "x1 d gate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1",
    ])
    simulated = run_sweep(netlist, "op", ["i(vsense)"])["i(vsense)"][0]

    assert simulated == pytest.approx(expected, rel=0.15)


def test_pmos_thresholds_are_positive_and_ordered():
    # Sanity: the lvt device must sit below pfet_01v8 at every L
    constants = load_constants(CONSTANTS)
    for l in (0.5, 1.0, 2.0, 4.0):
        vt_standard = constants.vt("pfet_01v8", l)
        vt_low = constants.vt("pfet_01v8_lvt", l)
        assert 0 < vt_standard < 1.2
        assert 0 < vt_low < vt_standard


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_committed_constants_interpolate_and_refuse():
    constants = load_constants(CONSTANTS)
    data = committed_data()["tt"]
    assert constants.kp("nfet_01v8", 2.0) == pytest.approx(data["nfet_01v8"]["kp_ua_v2"][2] * 1e-6)
    assert constants.vt("pfet_01v8_lvt", 1.0, 0.2) == pytest.approx(
        data["pfet_01v8_lvt"]["vt_v"]["vbs_0p2"][1])
    between = constants.lam("nfet_01v8", math.sqrt(0.5 * 1.0))
    lambdas = data["nfet_01v8"]["lambda_per_v"]
    assert between == pytest.approx((lambdas[0] + lambdas[1]) / 2)
    between = constants.n("pfet_01v8", math.sqrt(2.0 * 4.0))
    slopes = data["pfet_01v8"]["n"]
    assert between == pytest.approx((slopes[2] + slopes[3]) / 2)

    with pytest.raises(ConstantsError):
        constants.kp("pfet_01v8_lvt", 0.3)
    with pytest.raises(ConstantsError):
        constants.lam("nfet_01v8", 8.0)
    with pytest.raises(ConstantsError):
        constants.vt("nfet_01v8", 1.0, 0.5)
    with pytest.raises(ConstantsError):
        constants.kp("nokit_nfet", 1.0)
    with pytest.raises(ConstantsError):
        constants.n("nfet_01v8", 0.4)


def test_corner_other_than_tt_is_read():
    constants = load_constants(CONSTANTS, "ss_hot")
    data = committed_data()["ss_hot"]
    assert constants.corner == "ss_hot"
    assert constants.temperature == 125.0
    assert constants.ut == pytest.approx(1.380649e-23 * 398.15 / 1.602176634e-19)
    assert constants.kp("nfet_01v8", 1.0) == pytest.approx(data["nfet_01v8"]["kp_ua_v2"][1] * 1e-6)
    assert constants.vt("nfet_01v8", 4.0, 0.3) == pytest.approx(data["nfet_01v8"]["vt_v"]["vsb_0p3"][3])
    assert constants.n("pfet_01v8_lvt", 2.0) == pytest.approx(data["pfet_01v8_lvt"]["n"][2])
    per_um, head = constants.resistor("res_high_po_0p35")
    assert per_um == pytest.approx(data["res_high_po_0p35"]["kohm_per_um"] * 1e3)
    assert constants.kp("nfet_01v8", 1.0) != load_constants(CONSTANTS).kp("nfet_01v8", 1.0)


def test_default_corner_is_tt_at_27_c():
    constants = load_constants(CONSTANTS)
    assert (constants.corner, constants.temperature) == ("tt", 27.0)
    assert constants.ut == pytest.approx(thermal_voltage(27.0))
    assert 0.0258 < constants.ut < 0.0259


def test_corners_follow_the_limits_file():
    names = [corner.name for corner in corners_from_limits(LIMITS)]
    assert len(names) == 7
    assert corners_in(CONSTANTS) == names
    data = committed_data()
    for corner in corners_from_limits(LIMITS):
        assert (data[corner.name]["process"], data[corner.name]["temp_c"], data[corner.name]["res"]) == (
            corner.process, corner.temp, corner.res)


def test_unfitted_length_is_refused_at_its_corner():
    # The lvt PMOS of L = 0.5 um has no fit at ff_hot
    constants = load_constants(CONSTANTS, "ff_hot")
    assert constants.device("pfet_01v8_lvt").lengths == (1.0, 2.0, 4.0)
    assert constants.kp("pfet_01v8_lvt", 1.0) > 0
    with pytest.raises(ConstantsError, match="outside the fitted range"):
        constants.kp("pfet_01v8_lvt", 0.5)


# ------------------------------------------------------------------------------
# Corners against each other
# ------------------------------------------------------------------------------

def test_ff_kp_above_ss_kp_at_each_temperature():
    # Pairs at equal temperature, since mobility falls with temperature
    kp = {name: load_constants(CONSTANTS, name).kp("nfet_01v8", 1.0) for name in corners_in(CONSTANTS)}
    assert kp["ss_cold"] < kp["ff_cold"]
    assert kp["ss_hot"] < kp["ff_hot"]


def test_resistor_high_above_nom_above_low():
    per_um = {"high": [], "nom": [], "low": []}
    data = committed_data()
    for name in corners_in(CONSTANTS):
        per_um[data[name]["res"]].append(load_constants(CONSTANTS, name).resistor("res_high_po_0p35")[0])
    assert all(per_um.values())
    assert min(per_um["high"]) > max(per_um["nom"])
    assert min(per_um["nom"]) > max(per_um["low"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(ConstantsError, match="no such constants file"):
        load_constants(tmp_path / "absent.toml")


def test_garbled_toml_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[nfet_01v8\nlengths_um = [0.5, 1.0,\n")
    with pytest.raises(ConstantsError):
        load_constants(path)


def test_missing_table_fails(tmp_path):
    data = committed_data()
    del data["tt"]["pfet_01v8"]
    with pytest.raises(ConstantsError, match=r"\[tt.pfet_01v8\]: table is missing"):
        load_constants(written(tmp_path, data))


def test_wrong_list_length_fails(tmp_path):
    data = committed_data()
    data["tt"]["nfet_01v8"]["vt_v"]["vsb_0p3"].pop()
    with pytest.raises(ConstantsError, match="has 3 values"):
        load_constants(written(tmp_path, data))


def test_negative_kp_fails(tmp_path):
    data = committed_data()
    data["tt"]["pfet_01v8_lvt"]["kp_ua_v2"][1] *= -1
    with pytest.raises(ConstantsError, match="kp_ua_v2"):
        load_constants(written(tmp_path, data))


def test_unknown_corner_fails():
    with pytest.raises(ConstantsError, match="no corner 'tt_nokit'"):
        load_constants(CONSTANTS, "tt_nokit")


def test_listed_corner_without_table_fails(tmp_path):
    data = committed_data()
    data["corners"].append("sf_nokit")
    path = written(tmp_path, data)
    with pytest.raises(ConstantsError, match=r"\[sf_nokit\] table is missing"):
        corners_in(path)
    with pytest.raises(ConstantsError, match=r"\[sf_nokit\] table is missing"):
        load_constants(path, "sf_nokit")


def test_corner_table_lacking_n_fails(tmp_path):
    data = committed_data()
    del data["ff_cold"]["nfet_01v8"]["n"]
    path = written(tmp_path, data)
    with pytest.raises(ConstantsError, match=r"\[ff_cold.nfet_01v8\]: n is missing"):
        load_constants(path, "ff_cold")
    assert load_constants(path).n("nfet_01v8", 1.0) > 1.0


@pytest.mark.parametrize("value, passes", [(0.99, False), (1.0, True), (2.5, True), (2.51, False)])
def test_slope_factor_limits_on_reading(tmp_path, value, passes):
    data = committed_data()
    data["sf"]["pfet_01v8"]["n"][2] = value
    path = written(tmp_path, data)
    if passes:
        assert load_constants(path, "sf").n("pfet_01v8", 2.0) == value
    else:
        with pytest.raises(ConstantsError, match=r"\[sf.pfet_01v8\].n holds a value outside 1.0 to 2.5"):
            load_constants(path, "sf")


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("corners"), "corners must be"),
    (lambda data: data.update(corners="tt"), "corners must be"),
    (lambda data: data.update(corners=["tt", "tt"]), "twice"),
    (lambda data: data["tt"].pop("temp_c"), "temp_c must be"),
    (lambda data: data["tt"].update(temp_c="warm"), "temp_c must be"),
    (lambda data: data["tt"].update(temp_c=-274), "temp_c must be"),
    (lambda data: data["tt"].update(process=1), "process must be"),
    (lambda data: data["tt"]["nfet_01v8"].update(n=[1.4, "x", 1.4, 1.4]), "not a number"),
])
def test_garbled_corner_fails(tmp_path, change, message):
    data = committed_data()
    change(data)
    with pytest.raises(ConstantsError, match=message):
        load_constants(written(tmp_path, data))


# ------------------------------------------------------------------------------
# Fit and parser
# ------------------------------------------------------------------------------

def test_fit_recovers_synthetic_square_law():
    kp, vt, lam = 180e-6, 0.55, 0.08
    width, length = 5.0, 2.0
    vgs = np.arange(0.0, 1.8005, 0.002)
    vds = np.arange(0.6, 1.2005, 0.1)
    overdrive = np.clip(vgs - vt, 0.0, None)
    current = kp / 2 * width / length * overdrive[None, :]**2 * (1 + lam * vds[:, None])

    fit = fit_square_law(vgs, vds, current, width, length)

    assert fit.kp == pytest.approx(kp, rel=0.02)
    assert fit.vt == pytest.approx(vt, rel=0.02)
    assert fit.lam == pytest.approx(lam, rel=0.02)


@pytest.mark.parametrize("text", [
    "",
    " v-sweep  i(vsense1)\n",
    " v-sweep  i(vsense1)\n 0.0  1.0e-6\n 0.1\n",
    " v-sweep  i(vsense1)\n 0.0  garbage\n",
    " v-sweep  i(vsense9)\n 0.0  1.0e-6\n",
    " v-sweep  i(vsense1)\n 0.0  nan\n",
])
def test_parser_refuses_bad_output(text):
    with pytest.raises(SimulationError):
        parse_wrdata(text, ["i(vsense1)"])
