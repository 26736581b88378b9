# ------------------------------------------------------------------------------
# test_satmargin.py      smallest saturation margin of an op run
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from amats.satmargin import MarginError, read_netlist, read_show, schematic_name, smallest_margin
from amats.spice import TT, operating_point
from amats.topology import START_UP

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """* extracted
.subckt ota_fc VDD VSS INP INN OUT
X0 OUT vcp f2 VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=5 l=1
X1 f2__3 vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=1 ps=2 w=5 l=2
X2 st vgn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
X3 f2 f2 f2 VDD sky130_fd_pr__pfet_01v8 w=5 l=2
X4 rs VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
R0 f2 f2__3 1.5
.ends
"""


def show(margins):
    """A show table for X0, X1, X2 and X3 with the given |vds| - |vdsat| of X0 and X1."""
    return f"""
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.x0.msky130_fd m.xdut.x1.msky130_fd
      model xdut.x0:plowvt_mode xdut.x1:pshort_mode
        vds              {0.2 + margins[0]:.4f}          {0.3 + margins[1]:.4f}
      vdsat              0.2000          -0.3000

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.x2.msky130_fd m.xdut.x3.msky130_fd
      model xdut.x2:nshort_mode xdut.x3:pshort_mode
        vds              0.0010            0.0000
      vdsat              0.0700            0.0900
"""


# ------------------------------------------------------------------------------
# Least margin and naming
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("margins, instance", [((0.120, 0.080), "x1"), ((0.080, 0.120), "x0")])
def test_least_margin_in_both_orders(margins, instance):
    margin, name, _ = smallest_margin(NETLIST, show(margins))
    assert name == instance
    assert margin == pytest.approx(0.080, abs=1e-6)


def test_start_up_and_dummies_are_left_out():
    # X2 drives the start-up net and X3 has drain, gate and source on f2; both sit near zero margin
    margin, name, _ = smallest_margin(NETLIST, show((0.3, 0.3)))
    assert name in ("x0", "x1") and margin == pytest.approx(0.3, abs=1e-6)


def test_device_shorted_drain_to_source_is_judged():
    # Drain on source with the gate elsewhere is no dummy: its margin counts
    netlist = NETLIST.replace("X3 f2 f2 f2 VDD", "X3 f2 vbp f2 VDD")
    margin, name, _ = smallest_margin(netlist, show((0.3, 0.3)))
    assert name == "x3" and margin == pytest.approx(-0.09, abs=1e-6)


def test_device_outside_the_cell_fails():
    # A device that show lists but the cell does not hold, as in a child subcircuit
    netlist = NETLIST.replace("X3 f2 f2 f2 VDD sky130_fd_pr__pfet_01v8 w=5 l=2\n", "")
    with pytest.raises(MarginError):
        smallest_margin(netlist, show((0.3, 0.3)))


def test_device_named_by_terminal_nets():
    devices = read_netlist(NETLIST)
    assert schematic_name(devices["x0"]) == "M7"
    assert schematic_name(devices["x1"]) == "M5"
    assert devices["x1"].drain == "f2"
    assert "x4" not in devices


def test_start_up_nets_cover_every_start_up_device():
    from amats.topology import START_UP_NETS
    for device in START_UP:
        assert {device.drain, device.gate, device.source} & set(START_UP_NETS)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_no_show_table_fails():
    with pytest.raises(MarginError):
        smallest_margin(NETLIST, "no table here\n")


def test_device_missing_from_the_table_fails():
    text = show((0.1, 0.1)).replace("m.xdut.x3.msky130_fd", "m.xdut.x9.msky130_fd")
    with pytest.raises(MarginError):
        smallest_margin(NETLIST, text)


def test_garbled_value_fails():
    text = show((0.1, 0.1)).replace("0.0900", "nine")
    with pytest.raises(MarginError):
        read_show(text)


def test_row_of_wrong_length_fails():
    text = show((0.1, 0.1)).replace("vdsat              0.0700            0.0900", "vdsat   0.0700")
    with pytest.raises(MarginError):
        read_show(text)


def test_device_with_three_nodes_fails():
    with pytest.raises(MarginError):
        read_netlist(NETLIST.replace("X2 st vgn VSS VSS", "X2 st vgn VSS"))


def test_no_mos_in_the_cell_fails():
    with pytest.raises(MarginError):
        read_netlist(".subckt ota_fc A B\nR1 A B 1k\n.ends\n")


def test_script_without_run_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "amats.satmargin"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    result = subprocess.run([sys.executable, "-m", "amats.satmargin"], cwd=ROOT,
                            env=environment | {"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0 and "sat_margin:" in result.stderr


# ------------------------------------------------------------------------------
# Second calculation
# ------------------------------------------------------------------------------

def test_margin_against_the_operating_point():
    # The post script's figure at tt against vds - vdsat printed device by device
    netlist = ROOT / "cells" / "ota_fc.spice"
    devices, _, _ = operating_point(TT, netlist)
    by_hand = min(abs(entry["vds"]) - abs(entry["vdsat"])
                  for name, entry in devices.items() if not name.startswith("MST"))
    from amats.spice import bench_text, run_ngspice
    log = run_ngspice(bench_text(ROOT / "benches" / "op.sp", TT, netlist))
    margin, _, _ = smallest_margin(netlist.read_text(), log)
    assert margin == pytest.approx(by_hand, abs=1e-4)


def test_script_prints_the_figure_and_the_schematic_device(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "run.log").write_text(show((0.120, 0.080)))
    result = subprocess.run([sys.executable, "-m", "amats.satmargin"], cwd=ROOT,
                            env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["sat_margin_mv = 80.00",
                                          "sat_margin_device M5 (drain f2, gate vbp, source VDD)"]
