# ------------------------------------------------------------------------------
# test_slew_estimate.py  stage one's slew estimate against the slew bench
# ------------------------------------------------------------------------------
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from amats.optimize import batch
from amats.optimize import problem as P
from amats.process import load_constants
from amats.seed.folded_cascode import read_vector
from amats.sizing import read_sizing
from amats.spice import corners_from_limits, run_bench

ROOT       = Path(__file__).resolve().parent.parent
CANDIDATES = ROOT / "tests" / "cases" / "slew_candidates.toml"

# The estimate may read at most 5 % over the bench; under half of it would
# mean a lost factor, such as the load counted twice.
HIGHEST = 1.05
LOWEST  = 0.5


def candidates():
    base = read_vector(ROOT / "designs" / "ota_fc" / "base_vector.toml")
    constants = load_constants(ROOT / "data" / "sky130_square_law.toml")
    entries = tomllib.loads(CANDIDATES.read_text())["candidate"]
    return [P.candidate_of([entry[name] for name in P.NAMES], base, constants) for entry in entries]


def estimate_and_bench(sizes, netlist):
    """Stage one's estimate and the slew bench's rise and fall at ss_cold, in V/us."""
    corner = next(corner for corner in corners_from_limits(ROOT / "signoff" / "ota_fc.limits.toml")
                  if corner.name == "ss_cold")
    caps = {net: value * 1e-15 for net, value in P.WIRING_FF.items()}
    point = batch.evaluate([sizes], corner, "op", caps=caps)[0]
    assert not isinstance(point, batch.Failed), point
    estimate = P.slew_estimate(point["devices"], P.output_load_pf(sizes))
    netlist.write_text(batch.literal_netlist(sizes, caps))
    bench = run_bench(ROOT / "benches" / "slew.sp", corner, netlist)
    return estimate, (bench["sr_rise_vus"], bench["sr_fall_vus"])


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slew")

    def one(indexed):
        index, candidate = indexed
        assert not candidate.rejected, candidate.rejected
        return estimate_and_bench(candidate.sizes, folder / f"candidate_{index}.spice")

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, enumerate(candidates())))


def test_estimate_reads_at_most_5_percent_over_the_bench(readings):
    for estimate, bench in readings:
        for edge, (guess, measured) in enumerate(zip(estimate, bench)):
            assert guess <= HIGHEST * measured, f"edge {edge}: estimate {guess:.2f} against bench {measured:.2f} V/us"


def test_estimate_keeps_the_bench_order_of_magnitude(readings):
    for estimate, bench in readings:
        for guess, measured in zip(estimate, bench):
            assert guess >= LOWEST * measured


# ------------------------------------------------------------------------------
# Stage one must not rule out what stage two would pass
# ------------------------------------------------------------------------------
# The estimate rows hold the specification's 10 V/us with no guard, and the
# bench rows 10 V/us with 10 % of guard. A sizing that meets the bench rows
# should therefore read at least 10 V/us on the estimate; the v2 sizing with
# a 5 % wider tail (tests/cases/sizing_wider_tail.toml) does not.
WIDER_TAIL = ROOT / "tests" / "cases" / "sizing_wider_tail.toml"
ROWS       = {row.name: row for row in P.CONSTRAINTS}


@pytest.fixture(scope="module")
def wider_tail(tmp_path_factory):
    return estimate_and_bench(read_sizing(WIDER_TAIL), tmp_path_factory.mktemp("wider_tail") / "ota_fc.spice")


def test_wider_tail_meets_the_guarded_bench_rows(wider_tail):
    _, (rise, fall) = wider_tail
    assert ROWS["slew_rise"].shortfall(rise) == 0.0, f"rising {rise:.2f} V/us"
    assert ROWS["slew_fall"].shortfall(fall) == 0.0, f"falling {fall:.2f} V/us"


@pytest.mark.xfail(strict=True, reason="listed miss plan:miss:slew_estimate_rejects: the estimate reads 9.48 V/us "
                                       "against the bench's 11.63 and 11.42 V/us")
def test_stage_one_passes_what_the_bench_rows_pass(wider_tail):
    (rise, fall), _ = wider_tail
    assert ROWS["slew_estimate_rise"].shortfall(rise) == 0.0, f"rising estimate {rise:.2f} V/us"
    assert ROWS["slew_estimate_fall"].shortfall(fall) == 0.0, f"falling estimate {fall:.2f} V/us"
