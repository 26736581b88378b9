# ------------------------------------------------------------------------------
# study.py               short simulation studies outside CI
# ------------------------------------------------------------------------------
import concurrent.futures
from pathlib import Path

from amats.limits import spec_row
from amats.spice import Corner, run_bench

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ota_fc.limits.toml"
AC     = ROOT / "benches" / "ac.sp"
TEMPERATURES = (-40, 27, 125)


def temperature_spread(netlist, temperatures=TEMPERATURES):
    """UGB at tt and 1.8 V at each temperature, at the power-up setting."""
    corners = [Corner(f"tt_{temp}", "tt", 1.80, temp, 0.95) for temp in temperatures]
    # Three ngspice runs at a time, the share of the machine that one job may take
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        figures = list(pool.map(lambda corner: run_bench(AC, corner, netlist), corners))
    return [(corner.temp, figure["ugb_mhz"]) for corner, figure in zip(corners, figures)]


def spread_ratio(spread):
    """Highest over lowest bandwidth of a temperature spread."""
    values = [ugb for _, ugb in spread]
    if not values or min(values) <= 0:
        raise ValueError("a temperature spread needs positive bandwidths")
    return max(values) / min(values)


def temperature(netlist):
    window = spec_row(LIMITS, "ugb_trimmed")
    spread = temperature_spread(netlist)
    print("UGB at tt, 1.8 V, power-up setting")
    for temp, ugb in spread:
        print(f"  {temp:>5} C  {ugb:7.2f} MHz")
    print(f"  ratio {spread_ratio(spread):.3f} against the window's {window.maximum / window.minimum:.3f}")
