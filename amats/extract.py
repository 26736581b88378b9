# ------------------------------------------------------------------------------
# extract.py             square-law fit of the SKY130 devices
# ------------------------------------------------------------------------------
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from amats.errors import AmatsError
from amats.spice import MODEL_FILE, SimulationError, model_library, run_ngspice
from amats.topology import KINDS, RESISTOR_KINDS

# ------------------------------------------------------------------------------
# Extraction conditions
# ------------------------------------------------------------------------------
SECTION      = "tt"
TEMPERATURE  = 27
LENGTHS_UM   = (0.5, 1.0, 2.0, 4.0)
WIDTH_UM     = 5.0
BODY_BIAS_V  = {
    "nfet_01v8":     (0.0, 0.3),
    "pfet_01v8":     (0.0,),
    "pfet_01v8_lvt": (0.0, 0.2),
}
VGS_SWEEP    = (0.0, 1.8, 0.002)
VDS_SWEEP    = (0.6, 1.2, 0.1)
VDS_FIT      = 0.9
VOV_WINDOW   = (0.1, 0.3)
VOV_LAMBDA   = 0.2
RESISTOR_LENGTHS_UM = (5.0, 10.0, 20.0, 40.0)
RESISTOR_V   = 0.5


class FitError(AmatsError):
    pass


@dataclass(frozen=True)
class SquareLaw:
    kp: float
    vt: float
    lam: float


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


def extraction_deck(kind, library):
    # PMOS nodes are mirrored through unity-gain inverting sources, so the swept
    # magnitudes and every fitted value come out positive for both polarities.
    pmos = KINDS[kind]["polarity"] == "p"
    gate, drain = ("gate_p", "drain_p") if pmos else ("gate", "drain")
    lines = [
        f"* square-law extraction of sky130_fd_pr__{kind}",
        f".lib {library} {SECTION}",
        f".temp {TEMPERATURE}",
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


def extract_kind(kind, library):
    netlist, analysis, vectors = extraction_deck(kind, library)
    columns = run_sweep(netlist, analysis, vectors)

    vgs = sweep_points(*VGS_SWEEP)
    vds = sweep_points(*VDS_SWEEP)
    shape = (len(vds), len(vgs))
    if len(columns["v(gate)"]) != vgs.size * vds.size:
        raise SimulationError(f"{kind}: {len(columns['v(gate)'])} rows, expected {vgs.size * vds.size}")
    if not np.allclose(columns["v(gate)"].reshape(shape), vgs[None, :], atol=1e-6):
        raise SimulationError(f"{kind}: gate sweep differs from the deck")
    if not np.allclose(columns["v(drain)"].reshape(shape), vds[:, None], atol=1e-6):
        raise SimulationError(f"{kind}: drain sweep differs from the deck")

    sign = -1.0 if KINDS[kind]["polarity"] == "p" else 1.0
    fits = {}
    for index, (length, body) in enumerate(instances(kind), start=1):
        current = sign * columns[f"i(vsense{index})"].reshape(shape)
        try:
            fits[length, body] = fit_square_law(vgs, vds, current, WIDTH_UM, length)
        except FitError as error:
            raise FitError(f"{kind} L={length} body={body}: {error}") from error
    return fits


def resistor_deck(kind, library):
    lines = [f"* body fit of sky130_fd_pr__{kind}", f".lib {library} {SECTION}", f".temp {TEMPERATURE}",
             f"vtop top 0 {format_volts(RESISTOR_V)}"]
    for index, length in enumerate(RESISTOR_LENGTHS_UM, start=1):
        lines.append(f"vsense{index} top r{index} 0")
        lines.append(f"x{index} r{index} 0 0 sky130_fd_pr__{kind} l={format_volts(length)}")
    vectors = [f"i(vsense{index})" for index in range(1, len(RESISTOR_LENGTHS_UM) + 1)]
    return "\n".join(lines), f"dc vtop {format_volts(RESISTOR_V)} {format_volts(RESISTOR_V)} 0.1", ["v(top)"] + vectors


def extract_resistor(kind, library):
    """(ohms per um, ohms of the heads) from a straight-line fit of R against l."""
    netlist, analysis, vectors = resistor_deck(kind, library)
    columns = run_sweep(netlist, analysis, vectors)
    ohms = np.array([RESISTOR_V / columns[name][0] for name in vectors[1:]])
    if not np.all(np.isfinite(ohms)) or np.any(ohms <= 0):
        raise FitError(f"{kind}: non-positive resistance {ohms}")
    slope, head = line_fit(np.array(RESISTOR_LENGTHS_UM), ohms, f"{kind} resistance")
    if slope <= 0 or head <= 0:
        raise FitError(f"{kind}: fitted {slope:.1f} Ohm/um and {head:.1f} Ohm of heads are not positive")
    return slope, head


def extract_all(library=None):
    library = library or model_library()
    with ThreadPoolExecutor(max_workers=len(BODY_BIAS_V)) as pool:
        jobs = {kind: pool.submit(extract_kind, kind, library) for kind in BODY_BIAS_V}
        resistors = {kind: pool.submit(extract_resistor, kind, library) for kind in RESISTOR_KINDS}
        fits = {kind: job.result() for kind, job in jobs.items()}
        fits.update({kind: job.result() for kind, job in resistors.items()})
        return fits


# ------------------------------------------------------------------------------
# Constants file
# ------------------------------------------------------------------------------

def body_key(kind, body):
    prefix = "vbs" if KINDS[kind]["polarity"] == "p" else "vsb"
    return f"{prefix}_{format_volts(body).replace('.', 'p')}"


def toml_list(values, digits):
    return "[" + ", ".join(f"{value:.{digits}f}" for value in values) + "]"


def constants_text(fits):
    lines = [
        "# ------------------------------------------------------------------------------",
        "# sky130_square_law.toml  square-law constants of the OTA devices",
        "# ------------------------------------------------------------------------------",
        f"# Generated by amats extract from $PDK_ROOT/{MODEL_FILE},",
        f"# section {SECTION}, {TEMPERATURE} C. Rerun make extract instead of editing.",
        "#",
        "# ID = kp/2 * W/L * (VGS - VT)^2 * (1 + lambda*VDS), fitted on W = 5 um, nf = 1",
        "# for VGS - VT from 0.1 V to 0.3 V at VDS = 0.9 V. Lambda is the output slope",
        "# from VDS = 0.6 V to 1.2 V at VGS - VT = 0.2 V. kp and lambda hold at zero",
        "# body bias. PMOS voltages are magnitudes, so their VT values are positive.",
    ]
    for kind, kind_fits in fits.items():
        if kind in RESISTOR_KINDS:
            slope, head = kind_fits
            lines += [
                "",
                f"# R = kohm_per_um * l + head_kohm, fitted at {format_volts(RESISTOR_V)} V on l of "
                f"{', '.join(format_volts(length) for length in RESISTOR_LENGTHS_UM)} um.",
                f"[{kind}]",
                f"kohm_per_um = {slope / 1e3:.5f}",
                f"head_kohm   = {head / 1e3:.4f}",
            ]
            continue
        zero_body = [kind_fits[length, 0.0] for length in LENGTHS_UM]
        lines += [
            "",
            f"[{kind}]",
            f"lengths_um   = {toml_list(LENGTHS_UM, 2)}",
            f"kp_ua_v2     = {toml_list([fit.kp * 1e6 for fit in zero_body], 2)}",
            f"lambda_per_v = {toml_list([fit.lam for fit in zero_body], 5)}",
            "",
            f"[{kind}.vt_v]",
        ]
        width = max(len(body_key(kind, body)) for body in BODY_BIAS_V[kind])
        for body in BODY_BIAS_V[kind]:
            thresholds = [kind_fits[length, body].vt for length in LENGTHS_UM]
            lines.append(f"{body_key(kind, body):<{width}} = {toml_list(thresholds, 4)}")
    return "\n".join(lines) + "\n"


def write_constants(out_path, library=None):
    library = library or model_library()
    fits = extract_all(library)
    text = constants_text(fits)
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(text)
    return fits
