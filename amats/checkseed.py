# ------------------------------------------------------------------------------
# checkseed.py           seed model against the ngspice operating point
# ------------------------------------------------------------------------------
import concurrent.futures
import hashlib
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from amats.errors import AmatsError
from amats.files import read_toml
from amats.process import load_constants
from amats.seed.folded_cascode import predict, read_vector
from amats.sizing import read_sizing
from amats.spice import OP_DECK, corners_from_limits, operating_point, run_bench
from amats.topology import OTA_FC, START_UP

BLOCK       = "ota_fc"
COMPARED    = tuple(device.name for device in OTA_FC if device not in START_UP)
RATIOS      = ("id", "gm", "vds", "vdsat")
DEVICE      = RATIOS + ("margin",)
FIGURES     = ("slew", "gain", "idd")
QUANTITIES  = DEVICE + FIGURES
FACTOR      = 2.0
FLOOR       = 0.1
HASH_DIGITS = 12
JOBS        = 2
MISS_ROW    = re.compile(r"^plan:miss:[a-z0-9_]+$")
MISS_KEYS   = ("corner", "device", "quantity", "row")
AC_DECK     = OP_DECK.parent / "ac.sp"
SLEW_DECK   = OP_DECK.parent / "slew.sp"


class CheckSeedError(AmatsError):
    pass


@dataclass(frozen=True)
class Comparison:
    corner: str
    device: str
    quantity: str
    predicted: float
    simulated: float

    @property
    def factor(self):
        return spread(self.predicted, self.simulated)

    @property
    def passes(self):
        return agrees(self.quantity, self.predicted, self.simulated)

    @property
    def key(self):
        return (self.corner, self.device, self.quantity)


@dataclass(frozen=True)
class Miss:
    corner: str
    device: str
    quantity: str
    row: str

    @property
    def key(self):
        return (self.corner, self.device, self.quantity)


@dataclass
class Outcome:
    corners: list
    comparisons: list
    misses: list
    unlisted: list
    stale: list
    predictions: dict
    simulated_iref: dict

    @property
    def largest(self):
        """Largest ratio of ID, gm, VDS or Vdsat over every device and corner."""
        ratios = [entry for entry in self.comparisons if entry.quantity in RATIOS]
        return max(ratios, key=lambda entry: entry.factor)

    def largest_of(self, quantity):
        return max((entry for entry in self.comparisons if entry.quantity == quantity),
                   key=lambda entry: entry.factor)


# ------------------------------------------------------------------------------
# Comparison rule
# ------------------------------------------------------------------------------

def spread(predicted, simulated):
    """Larger over smaller of two values; a value at or under zero has no ratio."""
    if predicted <= 0 or simulated <= 0:
        return math.inf
    return max(predicted, simulated) / min(predicted, simulated)


def agrees(quantity, predicted, simulated):
    # A ratio of two small margins means nothing, so under 100 mV the margins
    # are held to a difference instead.
    if quantity == "margin" and not (predicted > FLOOR and simulated > FLOOR):
        return abs(predicted - simulated) <= FLOOR
    return spread(predicted, simulated) <= FACTOR


def compare(corner, prediction, operating):
    """ID, gm, VDS, Vdsat and margin of every device but the start-up."""
    comparisons = []
    for name in COMPARED:
        if name not in prediction.devices:
            raise CheckSeedError(f"{name}: no prediction at {corner}")
        if name not in operating:
            raise CheckSeedError(f"{name}: not in the operating point at {corner}")
        device, simulated = prediction.devices[name], operating[name]
        try:
            vds, vdsat = abs(simulated["vds"]), abs(simulated["vdsat"])
            values = {
                "id":     (device.current, abs(simulated["id"])),
                "gm":     (device.gm, simulated["gm"]),
                "vds":    (device.vds, vds),
                "vdsat":  (device.vdsat, vdsat),
                "margin": (device.margin, vds - vdsat),
            }
        except KeyError as error:
            raise CheckSeedError(f"{name}: the operating point at {corner} lacks {error}") from error
        for quantity in DEVICE:
            comparisons.append(Comparison(corner, name, quantity, *values[quantity]))
    return comparisons


def figure(values, name, bench, corner):
    if name not in values:
        raise CheckSeedError(f"the {bench} bench printed no {name} at {corner}")
    return values[name]


def compare_block(corner, prediction, idd_ua, ac, slew):
    """Slew rate, DC gain and supply current of the block against its benches."""
    # The 20 % to 80 % slope reads under I3 / CL because part of each edge
    # settles linearly.
    edge = min(figure(slew, "sr_rise_vus", "slew", corner), figure(slew, "sr_fall_vus", "slew", corner))
    gain = 10 ** (figure(ac, "dc_gain_db", "ac", corner) / 20)
    return [
        Comparison(corner, BLOCK, "slew", prediction.slew, edge * 1e6),
        Comparison(corner, BLOCK, "gain", prediction.gain, gain),
        Comparison(corner, BLOCK, "idd",  prediction.idd, idd_ua * 1e-6),
    ]


# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

def pending_rows(path):
    path = Path(path)
    if not path.is_file():
        raise CheckSeedError(f"{path}: no such pending file")
    rows = set()
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            rows.add(fields[0])
    return rows


def read_misses(path, pending_path, corners):
    data = read_toml(path, CheckSeedError, "misses")
    entries = data.get("miss", [])
    extra = set(data) - {"miss"}
    if extra or not isinstance(entries, list):
        raise CheckSeedError(f"{path}: expected only [[miss]] entries, found {sorted(extra) or 'miss'}")
    rows = pending_rows(pending_path)
    misses, seen = [], set()
    for number, entry in enumerate(entries, start=1):
        where = f"{path}: miss {number}"
        if not isinstance(entry, dict) or set(entry) != set(MISS_KEYS):
            raise CheckSeedError(f"{where}: needs exactly the keys {', '.join(MISS_KEYS)}")
        if not all(isinstance(entry[key], str) for key in MISS_KEYS):
            raise CheckSeedError(f"{where}: every value must be a string")
        miss = Miss(**{key: entry[key] for key in MISS_KEYS})
        if miss.corner not in corners:
            raise CheckSeedError(f"{where}: corner {miss.corner!r} is not one of {', '.join(corners)}")
        if miss.quantity not in QUANTITIES:
            raise CheckSeedError(f"{where}: quantity {miss.quantity!r} is not one of {', '.join(QUANTITIES)}")
        if miss.quantity in FIGURES and miss.device != BLOCK:
            raise CheckSeedError(f"{where}: {miss.quantity} is a figure of {BLOCK}, not of {miss.device!r}")
        if miss.quantity in DEVICE and miss.device not in COMPARED:
            raise CheckSeedError(f"{where}: device {miss.device!r} has no predicted current")
        if not MISS_ROW.match(miss.row):
            raise CheckSeedError(f"{where}: row {miss.row!r} is not a plan:miss:NAME key")
        if miss.row not in rows:
            raise CheckSeedError(f"{where}: row {miss.row} is not in {pending_path}")
        if miss.key in seen:
            raise CheckSeedError(f"{where}: {miss.quantity} of {miss.device} at {miss.corner} is listed twice")
        seen.add(miss.key)
        misses.append(miss)
    return misses


def judge(comparisons, misses):
    """Misses that are not listed, and listed misses that agree."""
    listed = {miss.key for miss in misses}
    by_key = {entry.key: entry for entry in comparisons}
    unlisted = [entry for entry in comparisons if not entry.passes and entry.key not in listed]
    stale = [miss for miss in misses if miss.key not in by_key or by_key[miss.key].passes]
    return unlisted, stale


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckSeedError(f"ngspice -v did not run: {error}") from error
    match = re.search(r"ngspice-\S+", result.stdout + result.stderr)
    if not match:
        raise CheckSeedError("ngspice -v printed no version")
    return match[0]


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:HASH_DIGITS]


def simulate(corner, netlist_path):
    devices, _, idd_ua = operating_point(corner, netlist_path)
    ac = run_bench(AC_DECK, corner, netlist_path)
    slew = run_bench(SLEW_DECK, corner, netlist_path)
    return devices, idd_ua, ac, slew


def check_seed(sizing_path, vector_path, netlist_path, constants_path, limits_path, misses_path, pending_path):
    sizing = read_sizing(sizing_path)
    vector = read_vector(vector_path)
    corners = corners_from_limits(limits_path)
    misses = read_misses(misses_path, pending_path, [corner.name for corner in corners])
    if not Path(netlist_path).is_file():
        raise CheckSeedError(f"{netlist_path}: no such netlist")

    predictions = {}
    for corner in corners:
        constants = load_constants(constants_path, corner=corner.name)
        predictions[corner.name] = predict(sizing, vector, constants, corner.vdd, corner.vcm)

    # Corners run two at a time, each with its op, ac and slew runs in turn
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda corner: simulate(corner, netlist_path), corners))

    comparisons, simulated_iref = [], {}
    for corner, (devices, idd_ua, ac, slew) in zip(corners, results):
        prediction = predictions[corner.name]
        comparisons += compare(corner.name, prediction, devices)
        comparisons += compare_block(corner.name, prediction, idd_ua, ac, slew)
        simulated_iref[corner.name] = abs(devices["MR2"]["id"])
    unlisted, stale = judge(comparisons, misses)
    return Outcome(corners, comparisons, misses, unlisted, stale, predictions, simulated_iref)


def require_listed(outcome, misses_path):
    """Fail on a miss that is not listed and on a listed one that agrees."""
    problems = [f"unlisted miss: {entry.quantity} of {entry.device} at {entry.corner} "
                f"(predicted {entry.predicted:.4g}, simulated {entry.simulated:.4g})" for entry in outcome.unlisted]
    problems += [f"stale miss: {miss.quantity} of {miss.device} at {miss.corner} agrees ({miss.row})"
                 for miss in outcome.stale]
    if problems:
        raise CheckSeedError(f"{misses_path}: " + "; ".join(problems))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

UNITS = {"id": ("uA", 1e6, 2), "gm": ("uS", 1e6, 1), "vds": ("V", 1, 3), "vdsat": ("V", 1, 3), "margin": ("V", 1, 3),
         "slew": ("V/us", 1e-6, 2), "gain": ("dB", 1, 2), "idd": ("uA", 1e6, 1)}
TITLES = {"id": "ID", "gm": "gm", "vds": "VDS", "vdsat": "Vdsat", "margin": "Margin",
          "slew": "Slew rate", "gain": "DC gain", "idd": "IDD"}


def shown(quantity, value):
    """A value in the report's unit; a gain is shown in dB."""
    unit, scale, digits = UNITS[quantity]
    if quantity == "gain":
        return f"{20 * math.log10(value):.{digits}f}" if value > 0 else "none"
    return f"{value * scale:.{digits}f}"


def cell(entry, listed):
    text = f"{shown(entry.quantity, entry.predicted)} / {shown(entry.quantity, entry.simulated)} / "
    if entry.quantity == "margin" and not (entry.predicted > FLOOR and entry.simulated > FLOOR):
        text += f"{(entry.predicted - entry.simulated) * 1e3:+.0f} mV"
    elif entry.predicted <= 0 or entry.simulated <= 0:
        text += "none"
    else:
        text += f"{entry.predicted / entry.simulated:.2f}"
    if not entry.passes:
        text += " listed miss" if entry.key in listed else " unlisted miss"
    return text


def table(first, quantities, rows, entries, listed):
    """Markdown lines of a table; each row is (label, corner, device)."""
    lines = ["| " + first + " | " + " | ".join(f"{TITLES[q]} ({UNITS[q][0]})" for q in quantities) + " |",
             "|---|" + "---|" * len(quantities)]
    for label, corner, device in rows:
        cells = [cell(entries[(corner, device, quantity)], listed) for quantity in quantities]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def report(outcome, inputs, version):
    listed = {miss.key for miss in outcome.misses}
    entries = {entry.key: entry for entry in outcome.comparisons}
    corners = outcome.corners
    names = ", ".join(corner.name for corner in corners[:-1]) + f" and {corners[-1].name}"
    lines = [
        "# Seed model against the ngspice benches",
        "",
        f"Generated by `amats check-seed` at {names} with {version}. Rerun `make check-seed` instead of "
        "editing this file.",
        "",
        "The inputs are listed below with the first 12 hex digits of their sha256.",
        "",
        "| Input | File | sha256 |",
        "|---|---|---|",
    ]
    lines += [f"| {role} | {name} | {digest(path)} |" for role, name, path in inputs]
    lines += [
        "",
        "## 1. Comparison",
        "",
        "At each corner of the limits file the seed model takes the committed sizes with the corner's",
        "constants, supply and input common mode. Every bench runs on the schematic netlist. The op bench",
        "is a unity-gain buffer, so the output sits at the common mode too. Iref comes from RS through the",
        "EKV core and every other current from Iref by the seed's ratios. Vdsat and the node voltages come",
        "from the square law, and gm is the lesser of the square law and the weak-inversion bound ID / (n Ut).",
        "",
        "ID, gm, |VDS| and |Vdsat| must agree with the operating point within a factor of 2. The margin",
        "|VDS| - |Vdsat| is held to a factor of 2 where both values exceed 100 mV and to 100 mV of",
        "difference otherwise. The start-up devices MST1 to MST4 carry no predicted current and are not",
        "compared.",
        "",
        "Three figures of the block are held to the same factor of 2. The slew rate I3 / CL is compared",
        "with the lesser of sr_rise_vus and sr_fall_vus of the slew bench. The gain of step 9, taken with",
        "the predicted currents, gm and lambda, is compared with dc_gain_db of the ac bench as a ratio of",
        "linear gains. IDD, the sum of every PMOS branch from VDD, is compared with idd_ua of the op bench.",
        "",
        "A value outside the rule is marked as a listed or an unlisted miss. The check fails on an",
        "unlisted miss and on a listed one that agrees.",
        "",
        "## 2. Block figures",
        "",
        "The table below gives the predicted and simulated figures of the block at each corner with their",
        "ratio. The gain is shown in dB, and its ratio is that of the linear gains.",
        "",
    ]
    lines += table("Corner", FIGURES, [(corner.name, corner.name, BLOCK) for corner in corners], entries, listed)

    section = 3
    for corner in corners:
        prediction = outcome.predictions[corner.name]
        simulated = outcome.simulated_iref[corner.name]
        lines += [
            "",
            f"## {section}. {corner.name}",
            "",
            f"At {corner.name} (process {corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C, res {corner.res}) "
            f"RS is {prediction.rs / 1e3:.3f} kOhm and Iref is predicted at {prediction.iref * 1e6:.3f} uA against "
            f"{simulated * 1e6:.3f} uA in MR2. The predicted I3 is {prediction.i3 * 1e6:.2f} uA.",
            "",
            "The table below gives each device's predicted and simulated values and their ratio, or for a "
            "margin held to 100 mV their difference.",
            "",
        ]
        lines += table("Device", DEVICE, [(name, corner.name, name) for name in COMPARED], entries, listed)
        section += 1

    largest = outcome.largest
    unit = UNITS[largest.quantity][0]
    lines += [
        "",
        f"## {section}. Summary",
        "",
        f"The largest ratio of ID, gm, VDS or Vdsat is {largest.factor:.2f}, for {TITLES[largest.quantity]} of "
        f"{largest.device} at {largest.corner} ({shown(largest.quantity, largest.predicted)} {unit} predicted "
        f"against {shown(largest.quantity, largest.simulated)} {unit} simulated).",
        "",
        "The largest ratio of each quantity over the devices and corners is given below, for the gain as a "
        "ratio of linear gains.",
        "",
        "| Quantity | Device | Corner | Predicted | Simulated | Ratio |",
        "|---|---|---|---|---|---|",
    ]
    for quantity in RATIOS + FIGURES:
        entry = outcome.largest_of(quantity)
        unit = UNITS[quantity][0]
        lines.append(f"| {TITLES[quantity]} | {entry.device} | {entry.corner} | {shown(quantity, entry.predicted)} "
                     f"{unit} | {shown(quantity, entry.simulated)} {unit} | {entry.factor:.2f} |")
    lines.append("")
    if outcome.misses:
        lines += [
            "The listed misses are given below with their rows in signoff/pending.",
            "",
            "| Corner | Device | Quantity | Predicted | Simulated | Row |",
            "|---|---|---|---|---|---|",
        ]
        for miss in outcome.misses:
            entry = entries[miss.key]
            unit = UNITS[miss.quantity][0]
            lines.append(f"| {miss.corner} | {miss.device} | {TITLES[miss.quantity]} | "
                         f"{shown(miss.quantity, entry.predicted)} {unit} | "
                         f"{shown(miss.quantity, entry.simulated)} {unit} | {miss.row} |")
    else:
        lines.append("No miss is listed.")
    if outcome.unlisted or outcome.stale:
        lines += ["", f"The check fails with {len(outcome.unlisted)} unlisted and {len(outcome.stale)} stale misses."]
    return "\n".join(lines) + "\n"


def write_report(args):
    """Compare, write the report whatever the verdict, and give the outcome."""
    inputs = [(role, path, path) for role, path in (("sizing", args.sizing), ("netlist", args.netlist),
                                                   ("constants", args.constants), ("limits", args.limits))]
    inputs += [(f"{deck.stem} bench", f"benches/{deck.name}", deck) for deck in (OP_DECK, AC_DECK, SLEW_DECK)]
    outcome = check_seed(args.sizing, args.vector, args.netlist, args.constants, args.limits, args.misses,
                         args.pending)
    text = report(outcome, inputs, ngspice_version())
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return outcome
