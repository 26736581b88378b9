# ------------------------------------------------------------------------------
# study.py               short simulation studies outside CI
# ------------------------------------------------------------------------------
import concurrent.futures
import dataclasses
from pathlib import Path

from amats.limits import spec_row
from amats.spice import Corner, corners_from_limits, run_bench

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ota_fc.limits.toml"
AC     = ROOT / "benches" / "ac.sp"

# The sizer's guard of architecture.md Sec. 2.5, tighter than the +-10 % row:
# at every sizing corner some code must bring UGB within 6 % of the window's
# centre.
GUARD = 0.06


def temperature_spread(netlist):
    """UGB at tt with IBIAS fixed at 10 uA, from -40 C to 125 C."""
    corners = [Corner(f"tt_{temp}", "tt", 1.80, temp, 10e-6, 0.95) for temp in (-40, 27, 125)]
    with concurrent.futures.ThreadPoolExecutor(len(corners)) as pool:
        figures = list(pool.map(lambda corner: run_bench(AC, corner, netlist), corners))
    return [(corner.temp, figure["ugb_mhz"]) for corner, figure in zip(corners, figures)]


def emulated_codes(netlist, n0=7, names=("tt", "ss_hot", "ff_cold"), codes=range(8)):
    """UGB at each trim code, with the DAC emulated by scaling IBIAS by (N0 + code) / (N0 + 4)."""
    corners = {corner.name: corner for corner in corners_from_limits(LIMITS)}
    jobs = [(name, code, dataclasses.replace(corners[name], ibias=corners[name].ibias * (n0 + code) / (n0 + 4)))
            for name in names for code in codes]
    # Three ngspice runs at a time, the share of the machine that one job may take
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        figures = list(pool.map(lambda job: run_bench(AC, job[2], netlist)["ugb_mhz"], jobs))
    return [(name, code, ugb) for (name, code, _), ugb in zip(jobs, figures)]


def review_cases(netlist):
    window = spec_row(LIMITS, "ugb_trimmed")
    centre = (window.minimum + window.maximum) / 2

    spread = temperature_spread(netlist)
    print("C1: UGB at tt, IBIAS 10 uA")
    for temp, ugb in spread:
        print(f"  {temp:>5} C  {ugb:7.2f} MHz")
    print(f"  spread {spread[0][1] / spread[-1][1]:.2f} against the window's {window.maximum / window.minimum:.2f}")

    print("C2: UGB at each code, DAC emulated by IBIAS x (7 + code) / 11")
    for name, code, ugb in emulated_codes(netlist):
        if abs(ugb - centre) <= GUARD * centre:
            mark = f"  in {centre:g} MHz +-{GUARD * 100:g} %"
        elif window.minimum <= ugb <= window.maximum:
            mark = "  in the window"
        else:
            mark = ""
        print(f"  {name:8s} {code:03b}  {ugb:7.2f} MHz{mark}")
