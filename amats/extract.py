# ------------------------------------------------------------------------------
# extract.py             square-law fit of the SKY130 devices
# ------------------------------------------------------------------------------
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from amats.errors import AmatsError
from amats.process import SLOPE_FACTOR_RANGE, thermal_voltage
from amats.spice import MODEL_FILE, SimulationError, corner_header, corners_from_limits, run_ngspice
from amats.topology import KINDS, RESISTOR_KINDS

# ------------------------------------------------------------------------------
# Extraction conditions
# ------------------------------------------------------------------------------
LIMITS       = Path(__file__).resolve().parent.parent / "signoff" / "ota_fc.limits.toml"
RUNS         = 2
LENGTHS_UM   = (0.5, 1.0, 2.0, 4.0)
WIDTH_UM     = 5.0
BODY_BIAS_V  = {
    "nfet_01v8":     (0.0, 0.3),
    "pfet_01v8":     (0.0,),
    "pfet_01v8_lvt": (0.0, 0.2),
}
VGS_SWEEP    = (-0.4, 1.8, 0.002)
VDS_SWEEP    = (0.6, 1.2, 0.1)
VDS_FIT      = 0.9
VOV_WINDOW   = (0.1, 0.3)
VOV_LAMBDA   = 0.2
LEAKAGE_A    = 1e-12
RESISTOR_LENGTHS_UM = (5.0, 10.0, 20.0, 40.0)
RESISTOR_V   = 0.5

# At ff_hot the lvt PMOS of L = 0.5 um carries 0.25 uA at VGS = 0 and VDS = 0.9 V,
# so its square-law VT falls to 0 V and the fit refuses it. The length is left
# out of that corner's table, and a fit that succeeds there fails the run, so
# that a stale entry is removed.
UNFITTED_UM = {("ff_hot", "pfet_01v8_lvt"): (0.5,)}


class FitError(AmatsError):
    pass


@dataclass(frozen=True)
class SquareLaw:
    kp: float
    vt: float
    lam: float


@dataclass(frozen=True)
class DeviceFit:
    laws: dict
    n: dict

    @property
    def lengths(self):
        return tuple(sorted(self.n))


# ------------------------------------------------------------------------------
# Simulator
# ------------------------------------------------------------------------------

def parse_wrdata(text, vectors):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SimulationError("simulator output is empty")

    header = [name.lower() for name in lines[0]]
    expected = [name.lower() for name in vectors]
    if header[1:] != expected:
        raise SimulationError(f"simulator output has columns {header[1:]}, expected {expected}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SimulationError(f"simulator output line {number} has {len(fields)} fields, "
                                  f"expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SimulationError(f"simulator output line {number}: {error}") from error
    if not rows:
        raise SimulationError("simulator output has a header and no data")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimulationError("simulator output holds a non-finite value")
    return {name: table[:, column + 1] for column, name in enumerate(expected)}


def run_sweep(netlist, analysis, vectors):
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        analysis,
        f"wrdata out.txt {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ]
    text = netlist.rstrip("\n") + "\n" + "\n".join(control)
    return parse_wrdata(run_ngspice(text, read="out.txt"), vectors)


# ------------------------------------------------------------------------------
# Square-law fit
# ------------------------------------------------------------------------------

def line_fit(x, y, what):
    if len(x) < 3:
        raise FitError(f"{what}: only {len(x)} points to fit")
    slope, intercept = np.polyfit(x, y, 1)
    if not (math.isfinite(slope) and math.isfinite(intercept)):
        raise FitError(f"{what}: non-finite line fit")
    return slope, intercept


def first_threshold(vgs, root):
    # Tangent of sqrt(ID) at its steepest point, fitted over 50 mV either side
    slope = np.gradient(root, vgs)
    steepest = vgs[int(np.argmax(slope))]
    window = np.abs(vgs - steepest) <= 0.05
    gain, offset = line_fit(vgs[window], root[window], "first threshold")
    if gain <= 0:
        raise FitError("sqrt(ID) does not rise with VGS")
    return -offset / gain


def fit_square_law(vgs, vds, current, width, length, vds_fit=VDS_FIT,
                   window=VOV_WINDOW, vov_lambda=VOV_LAMBDA):
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    current = np.asarray(current, dtype=float)
    if current.shape != (len(vds), len(vgs)):
        raise FitError(f"current has shape {current.shape}, expected {(len(vds), len(vgs))}")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(vgs)) and np.all(np.isfinite(vds))):
        raise FitError("sweep holds a non-finite value")
    if np.any(np.diff(vgs) <= 0):
        raise FitError("VGS sweep is not increasing")
    matches = np.flatnonzero(np.isclose(vds, vds_fit, atol=1e-6))
    if len(matches) != 1:
        raise FitError(f"VDS sweep lacks the fit point {vds_fit} V")
    fit_current = current[matches[0]]
    if np.max(fit_current) <= 0:
        raise FitError("drain current never turns positive")

    # Threshold from sqrt(ID), then refit inside the Vov window
    root = np.sqrt(np.clip(fit_current, 0.0, None))
    vt = first_threshold(vgs, root)
    for _ in range(50):
        inside = (vgs >= vt + window[0]) & (vgs <= vt + window[1])
        gain, offset = line_fit(vgs[inside], root[inside], "threshold window")
        if gain <= 0:
            raise FitError("sqrt(ID) falls with VGS in the fit window")
        previous, vt = vt, -offset / gain
        if abs(vt - previous) < 1e-6:
            break
    else:
        raise FitError(f"threshold did not settle (last step {vt - previous:.3g} V)")
    kp_at_fit = 2.0 * gain**2 * length / width

    # Output slope at the middle of the window
    vgs_lambda = vt + vov_lambda
    if not vgs[0] <= vgs_lambda <= vgs[-1]:
        raise FitError(f"VGS {vgs_lambda:.3f} V lies outside the sweep")
    current_lambda = np.array([np.interp(vgs_lambda, vgs, row) for row in current])
    slope, intercept = line_fit(vds, current_lambda, "output slope")
    if intercept <= 0:
        raise FitError("output line has a non-positive intercept")
    lam = slope / intercept
    kp = kp_at_fit / (1.0 + lam * vds_fit)

    result = SquareLaw(kp=float(kp), vt=float(vt), lam=float(lam))
    for name, value in vars(result).items():
        if not math.isfinite(value) or value <= 0:
            raise FitError(f"fitted {name} = {value!r} is not a positive finite number")
    return result


def fit_slope_factor(vgs, current, vt, temperature, floor=LEAKAGE_A):
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.ndim != 1 or current.shape != vgs.shape:
        raise FitError(f"current has shape {current.shape}, expected {vgs.shape}")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current)) and math.isfinite(vt)):
        raise FitError("subthreshold sweep holds a non-finite value")
    if np.any(np.diff(vgs) <= 0):
        raise FitError("VGS sweep is not increasing")

    # Steepest step of ln(ID) between neighbouring points below VT and above the floor
    below = (current > floor) & (vgs < vt)
    pairs = np.flatnonzero(below[:-1] & below[1:])
    if len(pairs) < 2:
        raise FitError(f"fewer than three points lie below VT {vt:.3f} V with ID above {floor:g} A")
    steps = np.diff(np.log(np.where(below, current, 1.0))) / np.diff(vgs)
    steepest_pair = pairs[int(np.argmax(steps[pairs]))]
    steepest = float(steps[steepest_pair])
    if steepest <= 0:
        raise FitError(f"ln(ID) does not rise with VGS below VT (steepest {steepest:.3g} per V)")
    if steepest_pair == 0:
        raise FitError(f"ln(ID) is steepest at the start of the sweep, {vgs[0]:.3f} V")

    n = 1.0 / (thermal_voltage(temperature) * steepest)
    low, high = SLOPE_FACTOR_RANGE
    if not (math.isfinite(n) and low <= n <= high):
        raise FitError(f"slope factor n = {n:.4g} lies outside {low} to {high}")
    return n


# ------------------------------------------------------------------------------
# Extraction decks
# ------------------------------------------------------------------------------

def format_volts(value):
    return f"{value:.6g}"


def sweep_points(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return start + step * np.arange(count)


def instances(kind):
    return [(length, body) for length in LENGTHS_UM for body in BODY_BIAS_V[kind]]


def extraction_deck(kind, corner):
    # PMOS nodes are mirrored through unity-gain inverting sources, so the swept
    # magnitudes and every fitted value come out positive for both polarities.
    pmos = KINDS[kind]["polarity"] == "p"
    gate, drain = ("gate_p", "drain_p") if pmos else ("gate", "drain")
    lines = [
        f"* square-law extraction of sky130_fd_pr__{kind}",
        corner_header(corner),
        "vgate gate 0 0",
        f"vdrain drain 0 {format_volts(VDS_FIT)}",
    ]
    if pmos:
        lines += ["egate gate_p 0 gate 0 -1", "edrain drain_p 0 drain 0 -1"]

    bodies = sorted({body for _, body in instances(kind) if body != 0.0})
    for index, body in enumerate(bodies, start=1):
        lines.append(f"vbody{index} body{index} 0 {format_volts(body if pmos else -body)}")

    vectors = ["v(gate)", "v(drain)"]
    for index, (length, body) in enumerate(instances(kind), start=1):
        body_node = f"body{bodies.index(body) + 1}" if body else "0"
        lines.append(f"vsense{index} {drain} d{index} 0")
        lines.append(f"x{index} d{index} {gate} 0 {body_node} sky130_fd_pr__{kind} "
                     f"w={format_volts(WIDTH_UM)} l={format_volts(length)} nf=1")
        vectors.append(f"i(vsense{index})")

    inner = " ".join(format_volts(value) for value in VGS_SWEEP)
    outer = " ".join(format_volts(value) for value in VDS_SWEEP)
    analysis = f"dc vgate {inner} vdrain {outer}"
    return "\n".join(lines), analysis, vectors


def corner_sweep(corner, kind, deck):
    try:
        return run_sweep(*deck)
    except SimulationError as error:
        raise SimulationError(f"{corner.name} {kind}: {error}") from error


def extract_kind(kind, corner):
    columns = corner_sweep(corner, kind, extraction_deck(kind, corner))

    vgs = sweep_points(*VGS_SWEEP)
    vds = sweep_points(*VDS_SWEEP)
    shape = (len(vds), len(vgs))
    if len(columns["v(gate)"]) != vgs.size * vds.size:
        raise SimulationError(f"{corner.name} {kind}: {len(columns['v(gate)'])} rows, "
                              f"expected {vgs.size * vds.size}")
    if not np.allclose(columns["v(gate)"].reshape(shape), vgs[None, :], atol=1e-6):
        raise SimulationError(f"{corner.name} {kind}: gate sweep differs from the deck")
    if not np.allclose(columns["v(drain)"].reshape(shape), vds[:, None], atol=1e-6):
        raise SimulationError(f"{corner.name} {kind}: drain sweep differs from the deck")

    sign = -1.0 if KINDS[kind]["polarity"] == "p" else 1.0
    fit_row = int(np.flatnonzero(np.isclose(vds, VDS_FIT, atol=1e-6))[0])
    unfitted = UNFITTED_UM.get((corner.name, kind), ())
    laws, slopes = {}, {}
    for index, (length, body) in enumerate(instances(kind), start=1):
        current = sign * columns[f"i(vsense{index})"].reshape(shape)
        where = f"{corner.name} {kind} L={length} body={body}"
        try:
            law = fit_square_law(vgs, vds, current, WIDTH_UM, length)
            if body == 0.0:
                slope = fit_slope_factor(vgs, current[fit_row], law.vt, corner.temp)
        except FitError as error:
            if length in unfitted:
                continue
            raise FitError(f"{where}: {error}") from error
        if length in unfitted:
            if body == 0.0:
                raise FitError(f"{where}: fits, yet UNFITTED_UM leaves it out")
            continue
        laws[length, body] = law
        if body == 0.0:
            slopes[length] = slope
    return DeviceFit(laws=laws, n=slopes)


def resistor_deck(kind, corner):
    lines = [f"* body fit of sky130_fd_pr__{kind}", corner_header(corner),
             f"vtop top 0 {format_volts(RESISTOR_V)}"]
    for index, length in enumerate(RESISTOR_LENGTHS_UM, start=1):
        lines.append(f"vsense{index} top r{index} 0")
        lines.append(f"x{index} r{index} 0 0 sky130_fd_pr__{kind} l={format_volts(length)}")
    vectors = [f"i(vsense{index})" for index in range(1, len(RESISTOR_LENGTHS_UM) + 1)]
    return "\n".join(lines), f"dc vtop {format_volts(RESISTOR_V)} {format_volts(RESISTOR_V)} 0.1", ["v(top)"] + vectors


def extract_resistor(kind, corner):
    """(ohms per um, ohms of the heads) from a straight-line fit of R against l."""
    deck = resistor_deck(kind, corner)
    columns = corner_sweep(corner, kind, deck)
    vectors = deck[2]
    ohms = np.array([RESISTOR_V / columns[name][0] for name in vectors[1:]])
    where = f"{corner.name} {kind}"
    if not np.all(np.isfinite(ohms)) or np.any(ohms <= 0):
        raise FitError(f"{where}: non-positive resistance {ohms}")
    slope, head = line_fit(np.array(RESISTOR_LENGTHS_UM), ohms, f"{where} resistance")
    if slope <= 0 or head <= 0:
        raise FitError(f"{where}: fitted {slope:.1f} Ohm/um and {head:.1f} Ohm of heads are not positive")
    return slope, head


def extract_corners(corners, runs=RUNS):
    """Fits of every kind at every corner, one single-threaded ngspice run per job."""
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 1:
        raise AmatsError(f"runs must be a whole number of 1 or more, not {runs!r}")
    names = [corner.name for corner in corners]
    if not names or len(set(names)) != len(names):
        raise AmatsError(f"corners {names} must be one or more distinct names")
    jobs = {}
    pool = ThreadPoolExecutor(max_workers=runs)
    try:
        for corner in corners:
            for kind in BODY_BIAS_V:
                jobs[corner.name, kind] = pool.submit(extract_kind, kind, corner)
            for kind in RESISTOR_KINDS:
                jobs[corner.name, kind] = pool.submit(extract_resistor, kind, corner)
        fits = {corner.name: {} for corner in corners}
        for (name, kind), job in jobs.items():
            fits[name][kind] = job.result()
    finally:
        # A failed job drops the runs that have not started yet
        pool.shutdown(cancel_futures=True)
    return fits


# ------------------------------------------------------------------------------
# Constants file
# ------------------------------------------------------------------------------

def body_key(kind, body):
    prefix = "vbs" if KINDS[kind]["polarity"] == "p" else "vsb"
    return f"{prefix}_{format_volts(body).replace('.', 'p')}"


def toml_list(values, digits):
    return "[" + ", ".join(f"{value:.{digits}f}" for value in values) + "]"


def corner_text(corner, fits):
    lines = [
        "",
        "# ------------------------------------------------------------------------------",
        f"# Corner {corner.name}",
        "# ------------------------------------------------------------------------------",
        "",
        f"[{corner.name}]",
        f'process = "{corner.process}"',
        f"temp_c  = {format_volts(corner.temp)}",
        f'res     = "{corner.res}"',
    ]
    for kind, fit in fits.items():
        table = f"{corner.name}.{kind}"
        if kind in RESISTOR_KINDS:
            slope, head = fit
            lines += [
                "",
                f"[{table}]",
                f"kohm_per_um = {slope / 1e3:.5f}",
                f"head_kohm   = {head / 1e3:.4f}",
            ]
            continue
        zero_body = [fit.laws[length, 0.0] for length in fit.lengths]
        lines += [
            "",
            f"[{table}]",
            f"lengths_um   = {toml_list(fit.lengths, 2)}",
            f"kp_ua_v2     = {toml_list([law.kp * 1e6 for law in zero_body], 2)}",
            f"lambda_per_v = {toml_list([law.lam for law in zero_body], 5)}",
            f"n            = {toml_list([fit.n[length] for length in fit.lengths], 4)}",
            "",
            f"[{table}.vt_v]",
        ]
        width = max(len(body_key(kind, body)) for body in BODY_BIAS_V[kind])
        for body in BODY_BIAS_V[kind]:
            thresholds = [fit.laws[length, body].vt for length in fit.lengths]
            lines.append(f"{body_key(kind, body):<{width}} = {toml_list(thresholds, 4)}")
    return "\n".join(lines) + "\n"


def constants_text(corners, fits):
    names = ", ".join(f'"{corner.name}"' for corner in corners)
    lines = [
        "# ------------------------------------------------------------------------------",
        "# sky130_square_law.toml  square-law constants of the OTA devices",
        "# ------------------------------------------------------------------------------",
        "# Generated by amats extract from the section files of",
        f"# $PDK_ROOT/{MODEL_FILE},",
        "# at the corners of signoff/ota_fc.limits.toml. Rerun make extract instead of",
        "# editing.",
        "#",
        "# ID = kp/2 * W/L * (VGS - VT)^2 * (1 + lambda*VDS), fitted on W = 5 um, nf = 1",
        "# for VGS - VT from 0.1 V to 0.3 V at VDS = 0.9 V. Lambda is the output slope",
        "# from VDS = 0.6 V to 1.2 V at VGS - VT = 0.2 V. kp and lambda hold at zero",
        "# body bias. PMOS voltages are magnitudes, so their VT values are positive.",
        "#",
        "# The subthreshold slope factor n is 1 / (Ut * d ln(ID)/dVGS) at the steepest",
        "# step below VT with ID above 1 pA, at VDS = 0.9 V and zero body bias, where",
        "# Ut = kT/q at the corner's temperature.",
        "#",
        f"# R = kohm_per_um * l + head_kohm, fitted at {format_volts(RESISTOR_V)} V on l of "
        f"{', '.join(format_volts(length) for length in RESISTOR_LENGTHS_UM)} um.",
    ]
    for (name, kind), lengths in UNFITTED_UM.items():
        if name not in fits:
            continue
        shown = ", ".join(format_volts(length) for length in lengths)
        lines += ["#", f"# The fit refuses {kind} of L = {shown} um at {name}, which is left out of",
                  "# that table."]
    lines += ["", f"corners = [{names}]"]
    return "\n".join(lines) + "\n" + "".join(corner_text(corner, fits[corner.name]) for corner in corners)


def write_constants(out_path, runs=RUNS):
    corners = corners_from_limits(LIMITS)
    fits = extract_corners(corners, runs)
    text = constants_text(corners, fits)
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(text)
    return corners
