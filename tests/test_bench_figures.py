# ------------------------------------------------------------------------------
# test_bench_figures.py  slew, rejection, noise, offset and area benches
# ------------------------------------------------------------------------------
import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from amats.area import AreaError, gate_area, main as area_main
from amats.optimize.problem import matching_constant
from amats.sizing import read_sizing
from amats.spice import (SimulationError, TT, bench_text, corner_header, operating_point,
                         printed_values, run_bench, run_ngspice)

ROOT    = Path(__file__).resolve().parent.parent
CASES   = Path(__file__).resolve().parent / "cases"
NETLIST = ROOT / "cells" / "ota_fc.spice"
BENCHES = ROOT / "benches"
CL      = 2e-12


@pytest.fixture(scope="module")
def operating():
    return operating_point(TT, NETLIST)


# ------------------------------------------------------------------------------
# Slew
# ------------------------------------------------------------------------------

def test_slew_tells_the_edges_apart():
    # The model clips at 20 uA up and 60 uA down into 2 pF, and its 10 mS keeps
    # the whole 20 % to 80 % band slewing, so the bench must read exactly these.
    values = run_bench(BENCHES / "slew.sp", TT, CASES / "slew_model.spice")
    assert values["sr_rise_vus"] == pytest.approx(10.0, rel=0.02)
    assert values["sr_fall_vus"] == pytest.approx(30.0, rel=0.02)


def test_slew_against_tail_current(operating):
    # Both edges move OUT by the tail current I3 into the load. The steepest
    # slope of each edge is slewing, less the current that the output node's
    # own junctions take (0.93 and 0.89 of I3 / CL at tt when written). Part
    # of each 20 % to 80 % band settles linearly, so the bench's figures read
    # lower, and no higher than the steepest slope.
    devices, _, _ = operating
    hand = abs(devices["M3"]["id"]) / CL / 1e6
    text = bench_text(BENCHES / "slew.sp", TT, NETLIST)
    text = text.replace("print sr_fall_vus", "print sr_fall_vus\nlet slope = deriv(v(out))/1e6\n"
                                             "meas tran peak_rise_vus max slope from=20n to=0.52u\n"
                                             "meas tran peak_fall_vus min slope from=0.52u to=1.02u\n"
                                             "print peak_rise_vus\nprint peak_fall_vus")
    values = printed_values(run_ngspice(text))
    assert 0.85 * hand < values["peak_rise_vus"] < hand
    assert 0.85 * hand < -values["peak_fall_vus"] < hand
    assert 0.7 * values["peak_rise_vus"] < values["sr_rise_vus"] <= values["peak_rise_vus"]
    assert 0.7 * -values["peak_fall_vus"] < values["sr_fall_vus"] <= -values["peak_fall_vus"]


# ------------------------------------------------------------------------------
# Supply and common-mode rejection
# ------------------------------------------------------------------------------

def test_rejection_against_open_loop_gains(operating):
    _, nodes, _ = operating
    psrr = run_bench(BENCHES / "psrr.sp", TT, NETLIST)
    cmrr = run_bench(BENCHES / "cmrr.sp", TT, NETLIST)
    gains = run_bench(CASES / "open_loop.sp", TT, NETLIST, params={"vinn": f"{nodes['out']:.9f}"})

    # the open-loop block sits at the buffer's bias
    assert gains["out_v"] == pytest.approx(nodes["out"], abs=0.01)

    assert psrr["psrr_vdd_db"] == pytest.approx(gains["adm_db"] - gains["avdd_db"], abs=1.0)
    assert psrr["psrr_vss_db"] == pytest.approx(gains["adm_db"] - gains["avss_db"], abs=1.0)
    assert cmrr["cmrr_db"] == pytest.approx(gains["adm_db"] - gains["acm_db"], abs=1.0)


def test_rejection_sees_mismatch():
    # Without mismatch the common-mode gain is a residue; one sample in a few
    # already brings CMRR and PSRR of VSS tens of dB down, as the _mc rows hold.
    nominal_cmrr = run_bench(BENCHES / "cmrr.sp", TT, NETLIST)["cmrr_db"]
    nominal_psrr = run_bench(BENCHES / "psrr.sp", TT, NETLIST)["psrr_vss_db"]
    cmrr = [run_bench(BENCHES / "cmrr.sp", TT, NETLIST, seed=seed)["cmrr_db"] for seed in (1, 2, 3, 4)]
    psrr = [run_bench(BENCHES / "psrr.sp", TT, NETLIST, seed=seed)["psrr_vss_db"] for seed in (1, 2, 3, 4)]
    assert min(cmrr) < nominal_cmrr - 10
    assert min(psrr) < nominal_psrr - 3


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise_spectrum():
    text = bench_text(BENCHES / "noise.sp", TT, NETLIST)
    text = text.replace("print vn_uvrms", "print vn_uvrms\nsetplot noise1\nset wr_singlescale\n"
                                          "wrdata spectrum.txt inoise_spectrum")
    assert "wrdata spectrum.txt" in text
    data = run_ngspice(text, read="spectrum.txt")
    table = np.array([[float(field) for field in line.split()] for line in data.splitlines() if line.strip()])
    return table[:, 0], table[:, 1]


def device_noise(kind, size, terminals, frequency):
    """Input-referred noise density of one device alone at its operating point, V/sqrt(Hz), and its gm."""
    model = f"msky130_fd_pr__{kind}"
    drain, gate, source, body = terminals
    text = "\n".join([
        "* one-device noise",
        corner_header(TT),
        f"Vg g 0 dc {gate} ac 1",
        f"Vs s 0 dc {source}",
        f"Vb b 0 dc {body}",
        f"Vd dd 0 dc {drain}",
        "Rd dd d 1 noisy=0",
        f"X1 d g s b sky130_fd_pr__{kind} {size}",
        ".control",
        "op",
        f"print @m.x1.{model}[gm]",
        f"noise v(d) Vg lin 2 {frequency * 0.999:g} {frequency:g}",
        "setplot noise1",
        "let spot = inoise_spectrum[1]",
        "print spot",
        ".endc",
        ".end",
        "",
    ])
    values = printed_values(run_ngspice(text))
    return values["spot"], values[f"@m.x1.{model}[gm]"]


@pytest.mark.parametrize("frequency", [1e3, 1e7])
def test_noise_against_device_sum(operating, frequency):
    # The input pair, the folding sources M4/M5 and the mirror M10/M11 are the
    # devices that dominate; the cascodes are degenerated and the bias lines
    # reach both halves alike. Each device's own input-referred density,
    # flicker and the kit's thermal excess included, is referred to the input
    # by its gm over gm1 and summed in power for both halves. At 1 kHz flicker
    # dominates; at 10 MHz the excess factor over 4 kT / gm is 1.8 for M1 and
    # 2.7 for M10 at tt, so a textbook gamma of 2/3 reads 1.46 times low.
    devices, nodes, _ = operating
    lines = {line.split()[0][1:]: line for line in NETLIST.read_text().splitlines() if line.startswith("X")}
    vdd, vcm = TT.vdd, TT.vcm
    terminals = {
        "M1":  (nodes["xdut.f1"], vcm, nodes["xdut.tail"], 0.0),
        "M4":  (nodes["xdut.f1"], nodes["xdut.vbp"], vdd, vdd),
        "M10": (nodes["xdut.s8"], nodes["xdut.mir"], 0.0, 0.0),
    }
    gm1 = devices["M1"]["gm"]
    power = 0.0
    for name, bias in terminals.items():
        fields = lines[name].split()
        density, gm = device_noise(fields[5].removeprefix("sky130_fd_pr__"), " ".join(fields[6:]), bias, frequency)
        assert gm == pytest.approx(devices[name]["gm"], rel=0.02), name
        power += 2 * (density * gm / gm1) ** 2
    hand = math.sqrt(power)

    spectrum_frequency, density = noise_spectrum()
    assert spectrum_frequency[0] == pytest.approx(1e3) and spectrum_frequency[-1] == pytest.approx(1e7)
    assert float(np.interp(frequency, spectrum_frequency, density)) == pytest.approx(hand, rel=0.05)


def test_noise_figure_integrates_its_spectrum():
    frequency, density = noise_spectrum()
    power = float(np.sum((density[1:] ** 2 + density[:-1] ** 2) / 2 * np.diff(frequency)))
    values = run_bench(BENCHES / "noise.sp", TT, NETLIST)
    assert values["vn_uvrms"] == pytest.approx(math.sqrt(power) * 1e6, rel=0.03)


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

SAMPLES = 40


def sigma_vt(line):
    fields = line.split()
    kind = fields[5].removeprefix("sky130_fd_pr__")
    sizes = dict(re.findall(r"(\w+)=([\d.]+)", line))
    return matching_constant(kind) / math.sqrt(float(sizes["W"]) * float(sizes["L"]) * float(sizes["mult"]))


def test_offset_sigma_against_pelgrom(operating):
    # Input-referred, each matched pair adds sqrt(2) sigma_VT times its gm over
    # gm1. The kit varies VT alone; its small width and length corrections are
    # left out.
    devices, _, _ = operating
    lines = {line.split()[0][1:]: line for line in NETLIST.read_text().splitlines() if line.startswith("X")}
    gm1 = devices["M1"]["gm"]
    terms = [math.sqrt(2) * sigma_vt(lines[name]) * devices[name]["gm"] / gm1 for name in ("M1", "M4", "M10")]
    hand = math.sqrt(sum(term ** 2 for term in terms)) * 1e3

    with ThreadPoolExecutor(max_workers=2) as pool:
        offsets = list(pool.map(lambda seed: run_bench(BENCHES / "offset.sp", TT, NETLIST, seed=seed)["vos_mv"],
                                range(1, SAMPLES + 1)))
    # The sigma of 40 samples is known to about 11 %
    assert statistics.stdev(offsets) == pytest.approx(hand, rel=0.3)


def test_mismatch_seed_must_be_a_count():
    for seed in (0, -1, 1.5, True):
        with pytest.raises(SimulationError):
            corner_header(TT, seed)
    assert ".option seed=3" in corner_header(TT, 3)
    assert ".param MC_MM_SWITCH=1" in corner_header(TT, 3)
    assert ".param MC_MM_SWITCH=0" in corner_header(TT)


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

def test_area_against_the_sizing_file():
    sizes = read_sizing(ROOT / "designs" / "ota_fc" / "sizing.toml")
    hand = sum(size.w * size.l for name, size in sizes.items() if name != "RS")
    total, count, dummies = gate_area(NETLIST.read_text())
    assert total == pytest.approx(hand, abs=0.05)
    assert (count, dummies) == (len(sizes) - 1, 0)


CELL = """\
.subckt ota_fc VDD VSS INP INN OUT
X1 OUT INP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 mult=3 m=3
X2 VDD__1 VDD__2 VDD__3 VDD sky130_fd_pr__pfet_01v8 w=4 l=1
X3 a b VSS sky130_fd_pr__res_high_po_0p35 l=10
C1 OUT VSS 1f
R1 VDD__1 VDD 0.1
.ends ota_fc
"""


def test_area_leaves_out_dummies_resistors_and_wiring():
    assert gate_area(CELL) == (3.0, 1, 1)


def test_area_counts_mult_alone():
    text = ".subckt ota_fc A\nX1 a b c d sky130_fd_pr__nfet_01v8 W=7.22 L=1 mult=8\n.ends\n"
    assert gate_area(text)[0] == pytest.approx(57.76)


@pytest.mark.parametrize("text, message", [
    ("X1 a b c d sky130_fd_pr__nfet_01v8 W=2 L=0.5\n", "no .subckt"),
    (".subckt ota_fc A\n.ends\n", "holds no transistor"),
    (".subckt ota_fc A\nX1 a b c d sky130_fd_pr__nfet_01v8 L=0.5\n.ends\n", "lacks W or L"),
    (".subckt ota_fc A\nX1 a b c d sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=1.5\n.ends\n", "multiplier of 1.5"),
    (".subckt ota_fc A\nX1 a b c d sky130_fd_pr__nfet_01v8 W=2 L=0.5 mult=8 m=2\n.ends\n", "m and mult apart"),
    (".subckt ota_fc A\nX1 a b c d sky130_fd_pr__nfet_01v8 W=2e-6 L=0.5e-6\n.ends\n", "not in um"),
    (".subckt ota_fc A\nX1 a b c d sky130_fd_pr__nfet_01v8 W=2 L=0.5 junk\n.ends\n", "not a parameter"),
    (".subckt ota_fc A\nX1 a b c sky130_fd_pr__nfet_01v8 W=2 L=0.5\n.ends\n", "four terminals"),
    (".subckt ota_fc A\nM1 a b c d nmos W=2 L=0.5\n.ends\n", "not a kit device"),
    (".subckt ota_fc A\nX1 a b c d own_cell\n.ends\n", "names no kit device"),
    (".subckt ota_fc A\nX1 a b c d sky130_fd_pr__nfet_01v8 W=2\n+ L=0.5\n.ends\n", "continuation"),
])
def test_area_refuses_garbled_netlists(text, message):
    with pytest.raises(AreaError, match=re.escape(message)):
        gate_area(text)


def test_area_command_fails_without_a_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert area_main([]) == 1
    assert area_main([str(tmp_path / "missing.spice")]) == 1
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    assert area_main([]) == 0
    sizes = read_sizing(ROOT / "designs" / "ota_fc" / "sizing.toml")
    area = sum(size.w * size.l for name, size in sizes.items() if name != "RS")
    printed = re.search(r"^wl_um2 = ([\d.]+)$", capsys.readouterr().out, re.M)
    assert printed and float(printed[1]) == pytest.approx(area, abs=0.01)
