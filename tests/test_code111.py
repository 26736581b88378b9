# ------------------------------------------------------------------------------
# test_code111.py        headroom with the currents of trim code 111
# ------------------------------------------------------------------------------
# Calibration picks the high codes only where the process is slow, so the
# margins and the gain must hold at the ss corners with every current 21 %
# up. Until the trim DAC exists, code 111 is emulated on a copy of the
# schematic by an ideal source that adds 21 % of MB0's own current at that
# case into VBN: the tail, both folding sources, the VCP sink and the VCN
# source all mirror VBN or VBP, which follows it. A wider MB0 is no
# emulation, because its narrow-width effect gave only 16 % to 17 % more
# for 21 % more W.
import dataclasses
import itertools
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from amats.spice import Corner, corners_from_limits, operating_point, run_bench
from amats.topology import OTA_FC, START_UP_NETS

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ota_fc.limits.toml"
NETLIST = ROOT / "cells" / "ota_fc.spice"

CODE_111   = 1.21
NAMED_MV   = 100.0
CROSSED_MV = 50.0
GAIN_DB    = 60.0


def judged(device):
    nets = {device.drain, device.gate, device.source}
    return not nets & set(START_UP_NETS)


def least_margin(devices):
    """(margin in mV, device) of the signal and bias device with the least VDS - VDSAT."""
    margins = {device.name: (abs(devices[device.name]["vds"]) - abs(devices[device.name]["vdsat"])) * 1e3
               for device in OTA_FC if judged(device)}
    name = min(margins, key=lambda key: (margins[key], key))
    return margins[name], name


def raised_netlist(netlist_path, extra_ua, folder):
    """A copy of the cell with extra_ua more reference current into VBN."""
    text = Path(netlist_path).read_text()
    if text.count(".ends ota_fc") != 1:
        raise ValueError(f"{netlist_path}: no single .ends ota_fc")
    text = text.replace(".ends ota_fc", f"Icode111 VDD vbn dc {extra_ua}u\n.ends ota_fc")
    path = Path(folder) / "ota_fc_code111.spice"
    path.write_text(text)
    return path


def at_code_111(corner, folder, netlist_path=NETLIST):
    """Operating point and loop gain with the reference 21 % up; also the plain operating point."""
    plain = operating_point(corner, netlist_path)[0]
    extra = (CODE_111 - 1) * abs(plain["MB0"]["id"]) * 1e6
    raised = raised_netlist(netlist_path, extra, folder)
    devices = operating_point(corner, raised)[0]
    gain = run_bench(ROOT / "benches" / "ac.sp", corner, raised)["dc_gain_db"]
    return plain, devices, gain


def slow_cases():
    """The ss corners at both output ends, and their crossings of supply and temperature."""
    cases, crossed = [], set()
    for corner in corners_from_limits(LIMITS):
        if corner.process != "ss":
            continue
        for vcm in (0.90, 1.15):
            cases.append((dataclasses.replace(corner, vcm=vcm), NAMED_MV))
        if corner.res in crossed:
            continue
        crossed.add(corner.res)
        for vdd, temp, vcm in itertools.product((1.62, 1.98), (-40, 125), (0.90, 1.15)):
            name = f"ss_{corner.res}_{vdd}_{temp}_{vcm}"
            cases.append((Corner(name, corner.process, vdd, temp, vcm, corner.res), CROSSED_MV))
    return cases


@pytest.fixture(scope="module")
def code111(tmp_path_factory):
    cases = slow_cases()

    def one(case):
        corner, _ = case
        _, devices, gain = at_code_111(corner, tmp_path_factory.mktemp("code111"))
        return least_margin(devices), gain

    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(one, cases))
    return [(corner, need, margin, gain) for (corner, need), (margin, gain) in zip(cases, results)]


# ------------------------------------------------------------------------------
# The emulation itself
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", [Corner("ss_cold", "ss", 1.62, -40, 0.95, "high"),
                                    Corner("ss_hot", "ss", 1.62, 125, 0.95, "high")], ids=lambda corner: corner.name)
def test_emulation_raises_every_branch(corner, tmp_path):
    plain, raised, _ = at_code_111(corner, tmp_path)
    for name in ("M3", "M5", "M7", "MB5", "MB7"):
        assert raised[name]["id"] / plain[name]["id"] == pytest.approx(CODE_111, abs=0.02), name
    assert raised["MR2"]["id"] == pytest.approx(plain["MR2"]["id"], rel=0.01)


def test_raised_netlist_needs_one_cell(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("* no cell\n")
    with pytest.raises(ValueError):
        raised_netlist(bad, 1.0, tmp_path)


def test_least_margin_picks_the_smaller_in_either_order():
    devices = {device.name: {"vds": 1.0, "vdsat": 0.1} for device in OTA_FC}
    devices["M5"], devices["M7"] = {"vds": -0.25, "vdsat": -0.1}, {"vds": -0.26, "vdsat": -0.1}
    assert least_margin(devices) == (pytest.approx(150.0), "M5")
    devices["M5"], devices["M7"] = {"vds": -0.26, "vdsat": -0.1}, {"vds": -0.25, "vdsat": -0.1}
    assert least_margin(devices) == (pytest.approx(150.0), "M7")


def test_start_up_is_left_out():
    devices = {device.name: {"vds": 1.0, "vdsat": 0.1} for device in OTA_FC}
    devices["MST2"] = {"vds": 0.0, "vdsat": 0.5}
    assert least_margin(devices)[1] != "MST2"


# ------------------------------------------------------------------------------
# Margins and gain at code 111
# ------------------------------------------------------------------------------

def test_cases_cover_both_ss_corners_and_their_crossings():
    cases = slow_cases()
    assert sum(need == NAMED_MV for _, need in cases) == 4
    assert sum(need == CROSSED_MV for _, need in cases) == 8


def test_margin_at_code_111(code111):
    short = [(corner.name, corner.vcm, round(margin[0], 1), margin[1]) for corner, need, margin, _ in code111
             if margin[0] < need]
    assert not short


def test_gain_at_code_111(code111):
    short = [(corner.name, corner.vcm, round(gain, 2)) for corner, _, _, gain in code111 if gain < GAIN_DB]
    assert not short
