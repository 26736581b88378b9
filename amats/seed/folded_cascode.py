# ------------------------------------------------------------------------------
# folded_cascode.py      seed sizing of ota_fc by the lead reference
# ------------------------------------------------------------------------------
# Steps 1 to 10 of the folded-cascode design procedure of the lead reference
# (Performance Analysis of new Swarm Intelligence based Algorithms in
# optimizing the design of CMOS Folded Cascode OPAMP and Comparator Circuits,
# Sec. 3, part II), with SKY130 square-law constants. Where the printed
# equations are garbled or the block departs from the reference, the reading
# used is:
#   step 4  prints Kp for the NMOS devices M8 to M11; Kn is used.
#   steps 3, 4 and 7 turn the output and input ranges into overdrives with
#           no margin. The square-law overdrive misses the BSIM Vdsat by
#           30 mV to 60 mV, so the vector gives each group's overdrive
#           directly, and these steps predict the margin that the ranges
#           leave on each device.
#   step 5  the self-biased cascode resistors are replaced by wide-swing
#           diodes fed from the core (MB0 to MB7). The VCP diode MB5 is a
#           pfet_01v8_lvt of the PMOS cascode's length and the VCN diode MB7
#           an nfet_01v8 of the NMOS cascode's length. Each is sized so that
#           the source under its cascode sits at its own Vdsat plus the
#           vector's margin, with the cascode's VT taken at its lifted body
#           bias. A plain diode of another length fixed |VGS5| - |VGS7| near
#           0.30 V at every corner.
#   step 7  the square root is closed before VT1.
#   step 8  is a lower bound on (W/L)4 and (W/L)5, so the larger of the
#           source overdrive's W/L and step 8 is kept.
#   step 9  gm of every device is the lesser of sqrt(2 K' W/L ID) and the
#           weak-inversion bound ID / (n Ut), because the input pair, MR1,
#           MR2 and the PMOS cascodes run in moderate or weak inversion.
#   step 10 IDD is the sum of every PMOS branch from VDD.
#
# The constant-gm core is sized from the gm that step 6 needs. MR1 sits at
# the length and current density of M1, so gm of MR1 is gm1 * Iref / I1,
# and the strong-inversion relation gm = 2 (1 - 1/sqrt(K)) / RS gives RS.
# In weak inversion the same core gives gm = ln(K) / RS, 39 % more at
# K = 4. The pair runs in moderate inversion and the load carries wiring and
# junction capacitance besides CL, so the simulated bandwidth lands near the
# vector's ugb_mhz (28.2 MHz at tt on the schematic against 29.4 MHz for v1).
# The core's current follows from RS and MR1 in the simulator, not from
# sr_vus, so the seed's currents are targets. predict() takes a committed
# sizing to a corner and gives Iref from RS, every current from Iref, the
# devices' operating points, the gain of step 9 and IDD, for comparison with
# ngspice.
import math
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from scipy.optimize import brentq

from amats.errors import AmatsError
from amats.files import read_toml
from amats.sizing import ResistorSize, Size
from amats.topology import DEVICES, GRID, MAX_L, MIN_W, OTA_FC

NFET, PFET, PLVT = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"
RESISTOR = "res_high_po_0p35"

# Body bias of the devices whose source sits off their rail
NFET_LIFTED = 0.3
PLVT_LIFTED = 0.2

I4_OVER_I3 = 1.2

# Bracket of the core current search, in A
IREF_LOW  = 1e-9
IREF_HIGH = 1e-3


class SeedError(AmatsError):
    pass


@dataclass(frozen=True)
class Vector:
    sr_vus: float
    ugb_mhz: float
    vic_min: float
    vic_max: float
    vout_min: float
    vout_max: float
    cl_pf: float
    vdd: float
    vcm: float
    max_finger_um: float
    lengths: dict
    overdrive: dict
    core: dict
    bias: dict
    run: dict = None


LENGTH_KEYS    = ("input", "tail", "source", "pcascode", "ncascode", "mirror", "unit", "startup")
OVERDRIVE_KEYS = ("input", "tail", "source", "pcascode", "ncascode", "mirror", "unit")
BIAS_KEYS      = ("source_margin", "mirror_margin")
CORE_KEYS      = ("k", "units", "pair_ratio", "vbn_units", "vcn_sources", "vbp_sinks", "vcp_sinks")


@dataclass
class Device:
    name: str
    kind: str
    current: float
    wl: float
    l: float
    gm: float = 0.0
    vdsat: float = 0.0
    vds: float = 0.0
    w: float = 0.0
    nf: int = 1

    @property
    def margin(self):
        return self.vds - self.vdsat


@dataclass
class ResistorSeed:
    name: str
    ohms: float
    l: float
    bodies: int = 1


@dataclass(frozen=True)
class Levels:
    vdd: float
    vcm: float
    vin_low: float
    vout_low: float
    vout_high: float


@dataclass
class Prediction:
    iref: float
    rs: float
    i3: float
    slew: float
    gain: float
    r9: float
    r_ii: float
    idd: float
    devices: dict
    nodes: dict


@dataclass
class Seed:
    vector: Vector
    devices: dict
    resistor: ResistorSeed
    nodes: dict
    gain: float
    r9: float
    r_ii: float
    idd: float
    power: float
    iref: float
    prediction: Prediction = None
    notes: list = field(default_factory=list)

    @property
    def gain_db(self):
        return 20 * math.log10(self.gain)


# ------------------------------------------------------------------------------
# Vector file
# ------------------------------------------------------------------------------

def _numbers(path, table, keys, what, integer=False):
    if not isinstance(table, dict):
        raise SeedError(f"{path}: [{what}] is missing")
    values = {}
    for key in keys:
        if key not in table:
            raise SeedError(f"{path}: [{what}] lacks {key}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SeedError(f"{path}: [{what}] {key} must be a positive finite number")
        if integer and not isinstance(value, int):
            raise SeedError(f"{path}: [{what}] {key} must be a whole number")
        values[key] = value
    extra = set(table) - set(keys)
    if extra:
        raise SeedError(f"{path}: [{what}] has unknown keys {sorted(extra)}")
    return values


def _run_table(path, table):
    """The sizing run that made a vector: names and figures only, carried into the sizing."""
    if table is None:
        return None
    if not isinstance(table, dict) or not table:
        raise SeedError(f"{path}: [run] must be a table of names and figures")
    for key, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (str, int, float)):
            raise SeedError(f"{path}: [run] {key} must be a name or a number")
    return dict(table)


def read_vector(path):
    data = read_toml(path, SeedError, "vector")
    spec = _numbers(path, data.get("vector"), ("sr_vus", "ugb_mhz", "vic_min", "vic_max", "vout_min", "vout_max",
                                               "cl_pf", "vdd", "vcm", "max_finger_um"), "vector")
    vector = Vector(**spec,
                    lengths=_numbers(path, data.get("lengths"), LENGTH_KEYS, "lengths"),
                    overdrive=_numbers(path, data.get("overdrive"), OVERDRIVE_KEYS, "overdrive"),
                    core=_numbers(path, data.get("core"), CORE_KEYS, "core", integer=True),
                    bias=_numbers(path, data.get("bias"), BIAS_KEYS, "bias"),
                    run=_run_table(path, data.get("run")))
    if not vector.vout_min < vector.vout_max < vector.vdd:
        raise SeedError(f"{path}: the output range must lie inside the supply")
    if not vector.vic_min < vector.vic_max < vector.vdd:
        raise SeedError(f"{path}: the input range must lie inside the supply")
    if vector.core["k"] < 2:
        raise SeedError(f"{path}: [core] k must be 2 or more")
    if vector.core["vbn_units"] > 4 * vector.core["units"]:
        raise SeedError(f"{path}: [core] vbn_units is over four times the core mirror")
    return vector


# ------------------------------------------------------------------------------
# Square law and fingers
# ------------------------------------------------------------------------------

def square_law_vov(current, kp, wl):
    return math.sqrt(2 * current / (kp * wl))


def wl_of(current, kp, vov):
    return 2 * current / (kp * vov ** 2)


def gm_of(current, kp, wl, n, ut):
    # Square law in strong inversion, capped by the weak-inversion bound
    return min(math.sqrt(2 * kp * wl * current), current / (n * ut))


def device_gm(device, constants):
    kind, l = device.kind, device.l
    return gm_of(device.current, constants.kp(kind, l), device.wl, constants.n(kind, l), constants.ut)


def finite(name, value):
    if not math.isfinite(value) or value <= 0:
        raise SeedError(f"{name}: the vector gives no positive finite size ({value})")
    return value


def snap(value):
    return round(value / GRID) * GRID


def whole_ratio(name, value, limit=12):
    ratio = Fraction(value).limit_denominator(limit)
    if abs(float(ratio) - value) > 1e-6 * value:
        raise SeedError(f"{name}: current ratio {value:.6g} is not a ratio of whole numbers up to {limit}")
    return ratio.numerator, ratio.denominator


def lengthen(device, notes):
    """Hold W at the minimum and raise L to keep W/L for a device too narrow for a model."""
    if device.wl * device.l >= MIN_W:
        return
    device.l = snap(MIN_W / device.wl)
    if device.l > MAX_L:
        raise SeedError(f"{device.name}: W/L {device.wl:.4f} needs L of {device.l} um, over the models' {MAX_L} um")
    notes.append(f"{device.name}: W held at {MIN_W} um, L raised to {device.l} um to keep W/L")


def group_fingers(devices, counts, max_finger, notes):
    """Give devices of one group equal fingers; counts are their whole-number current ratios.

    The first device sets the finger width. Every count is multiplied by the
    smallest whole number that keeps that finger at or under max_finger.
    """
    lead = devices[0]
    lengthen(lead, notes)
    for device in devices[1:]:
        device.l = lead.l
    width = lead.wl * lead.l
    scale = max(1, math.ceil(width / (counts[0] * max_finger) - 1e-9))
    finger = snap(width / (counts[0] * scale))
    if finger < MIN_W - 1e-9:
        scale = max(1, math.floor(width / (counts[0] * MIN_W)))
        finger = max(MIN_W, snap(width / (counts[0] * scale)))
    for device, count in zip(devices, counts):
        device.nf = count * scale
        device.w = round(finger * device.nf, 6)


def single_fingers(device, max_finger, notes):
    lengthen(device, notes)
    width = device.wl * device.l
    device.nf = max(1, math.ceil(width / max_finger - 1e-9))
    device.w = round(max(MIN_W, snap(width / device.nf)) * device.nf, 6)


# ------------------------------------------------------------------------------
# Currents and node voltages
# ------------------------------------------------------------------------------

def source_fingers(i5, i_vbp):
    """Fingers of M4 (and M5) and of the VBP diode MB3 for their current ratio."""
    return whole_ratio("M4 over MB3", i5 / i_vbp)


def branch_currents(iref, core):
    """Current of every device but the start-up from the core's Iref.

    MB6 is vcn_sources fingers of the VBP diode's finger, so the VCN leg
    follows the folding sources' current.
    """
    i3 = 2 * core["pair_ratio"] * iref
    i5 = I4_OVER_I3 * i3
    i7 = i5 - i3 / 2
    unit = iref / core["units"]
    i_vbn = unit * core["vbn_units"]
    i_vbp = i_vbn * core["vbp_sinks"]
    i_vcp = i_vbn * core["vcp_sinks"]
    i_vcn = i_vbp * core["vcn_sources"] / source_fingers(i5, i_vbp)[1]
    return {
        "M1": i3 / 2, "M2": i3 / 2, "M3": i3, "M4": i5, "M5": i5,
        "M6": i7, "M7": i7, "M8": i7, "M9": i7, "M10": i7, "M11": i7,
        "MR1": iref, "MR2": iref, "MRP1": iref, "MRP2": iref,
        "MB0": i_vbn, "MB1": i_vbn, "MB2": i_vbp, "MB3": i_vbp,
        "MB4": i_vcp, "MB5": i_vcp, "MB6": i_vcn, "MB7": i_vcn,
    }


def node_voltages(devices, constants, levels, v_rs):
    """Bias nodes and VDS magnitudes from VT and each device's square-law Vdsat.

    M3 is taken at the lowest input, M7 at the highest output and M9 at the
    lowest; levels gives those and the supply.
    """
    vt = constants.vt

    def threshold(name, body=0.0):
        return vt(devices[name].kind, devices[name].l, body)

    vdd = levels.vdd
    vsg_mb5 = threshold("MB5") + devices["MB5"].vdsat
    vsg7 = threshold("M7", PLVT_LIFTED) + devices["M7"].vdsat
    vgs_mb7 = threshold("MB7") + devices["MB7"].vdsat
    vgs9 = threshold("M9", NFET_LIFTED) + devices["M9"].vdsat
    vgs1 = threshold("M1", NFET_LIFTED) + devices["M1"].vdsat
    nodes = {
        "tail": levels.vcm - vgs1,
        "f1": vdd - (vsg_mb5 - vsg7),
        "vbp": vdd - (threshold("MB3") + devices["MB3"].vdsat),
        "vcp": vdd - vsg_mb5,
        "vcn": vgs_mb7,
        "vbn": threshold("MB1") + devices["MB1"].vdsat,
        "vgn": threshold("MR1") + devices["MR1"].vdsat,
        "mir": threshold("M10") + devices["M10"].vdsat,
        "s8": vgs_mb7 - vgs9,
        "out": levels.vcm,
    }
    nodes["f2"], nodes["s9"] = nodes["f1"], nodes["s8"]
    nodes["vgp"] = vdd - (threshold("MRP2") + devices["MRP2"].vdsat)
    nodes["rs"] = v_rs

    vds = {
        "M1": nodes["f1"] - nodes["tail"], "M2": nodes["f2"] - nodes["tail"],
        "M3": levels.vin_low - vgs1,
        "M4": vdd - nodes["f1"], "M5": vdd - nodes["f2"],
        "M6": nodes["f1"] - nodes["mir"], "M7": nodes["f2"] - levels.vout_high,
        "M8": nodes["mir"] - nodes["s8"], "M9": levels.vout_low - nodes["s9"],
        "M10": nodes["s8"], "M11": nodes["s9"],
        "MR1": nodes["vgn"], "MR2": nodes["vgp"] - nodes["rs"],
        "MRP1": vdd - nodes["vgn"], "MRP2": vdd - nodes["vgp"],
        "MB0": vdd - nodes["vbn"], "MB1": nodes["vbn"], "MB2": nodes["vbp"],
        "MB3": vdd - nodes["vbp"], "MB4": nodes["vcp"], "MB5": vdd - nodes["vcp"],
        "MB6": vdd - nodes["vcn"], "MB7": nodes["vcn"],
    }
    return nodes, vds


def cascode_bias_wl(current, kind, l, cascode_vgs, source_vds, constants, name):
    """W/L of a diode of the cascode's kind and length whose VGS is the cascode's plus the source's VDS.

    The cascode's VGS carries its lifted VT, and the diode sits at zero body
    bias, so the body effect is part of the diode's overdrive.
    """
    overdrive = cascode_vgs + source_vds - constants.vt(kind, l, 0.0)
    if overdrive <= 0:
        raise SeedError(f"{name}: the cascode bias leaves the diode no overdrive ({overdrive:.3f} V)")
    return wl_of(current, constants.kp(kind, l), overdrive)


# ------------------------------------------------------------------------------
# Steps 1 to 10 and the core
# ------------------------------------------------------------------------------

def seed(vector, constants):
    kp, vt = constants.kp, constants.vt
    v, lengths, vov, core = vector, vector.lengths, vector.overdrive, vector.core
    cl = v.cl_pf * 1e-12
    notes = []

    # 1. slew rate
    i3 = v.sr_vus * 1e6 * cl

    # 2. bias currents in the output cascodes, and the core's legs
    iref = i3 / 2 / core["pair_ratio"]
    current = branch_currents(iref, core)
    i4, i5, i7 = current["M4"], current["M5"], current["M7"]
    i_vbn, i_vcn, i_vbp, i_vcp = current["MB1"], current["MB7"], current["MB2"], current["MB4"]

    # 6. unity-gain bandwidth; the pair runs near weak inversion, where
    # square law asks too small a W/L for gm1, so W/L1 comes from the input
    # overdrive and gm1 sizes the core
    kn1 = kp(NFET, lengths["input"])
    gm1 = 2 * math.pi * v.ugb_mhz * 1e6 * cl
    wl1 = wl_of(i3 / 2, kn1, vov["input"])

    # core: MR1 at M1's length and density, RS from the gm that MR1 needs
    k = core["k"]
    gm_core = gm1 / core["pair_ratio"]
    rs = 2 * (1 - 1 / math.sqrt(k)) / gm_core
    unit_current = iref / core["units"]
    notes.append(f"core: gm of MR1 {gm_core * 1e6:.1f} uS, Iref {iref * 1e6:.2f} uA, "
                 f"RS = 2 (1 - 1/sqrt({k})) / gm = {rs / 1e3:.2f} kOhm")

    # 7. minimum input common mode, square root closed before VT1
    vt1 = vt(NFET, lengths["input"], NFET_LIFTED)
    vds3 = v.vic_min - math.sqrt(i3 / (kn1 * wl1)) - vt1
    if vds3 <= 0:
        raise SeedError(f"step 7: VIC(min) = {v.vic_min} V leaves no headroom for M3 ({vds3:.3f} V)")

    # 8. maximum input common mode, a lower bound on (W/L)4 and (W/L)5
    wl5_source = wl_of(i5, kp(PFET, lengths["source"]), vov["source"])
    wl5_step8 = 2 * i4 / (kp(PFET, lengths["source"]) * (v.vdd - v.vic_max + vt1) ** 2)
    wl5 = max(wl5_source, wl5_step8)
    if wl5_step8 > wl5_source:
        notes.append(f"step 8 binds (W/L)4,5: {wl5_step8:.2f} over the source overdrive's {wl5_source:.2f}")

    kpl = kp(PLVT, lengths["unit"])
    wl_unit = wl_of(unit_current, kpl, vov["unit"])
    wl3 = wl_of(i3, kp(NFET, lengths["tail"]), vov["tail"])

    # 5. wide-swing cascode biases
    bias = v.bias
    vdsat5 = square_law_vov(i5, kp(PFET, lengths["source"]), wl5)
    vsg7 = vt(PLVT, lengths["pcascode"], PLVT_LIFTED) + vov["pcascode"]
    wl_mb5 = cascode_bias_wl(i_vcp, PLVT, lengths["pcascode"], vsg7, vdsat5 + bias["source_margin"], constants, "MB5")
    vgs9 = vt(NFET, lengths["ncascode"], NFET_LIFTED) + vov["ncascode"]
    wl_mb7 = cascode_bias_wl(i_vcn, NFET, lengths["ncascode"], vgs9, vov["mirror"] + bias["mirror_margin"],
                             constants, "MB7")
    devices = {
        "M1":   Device("M1", NFET, i3 / 2, wl1, lengths["input"]),
        "M2":   Device("M2", NFET, i3 / 2, wl1, lengths["input"]),
        "M3":   Device("M3", NFET, i3, wl3, lengths["tail"]),
        "M4":   Device("M4", PFET, i4, wl5, lengths["source"]),
        "M5":   Device("M5", PFET, i5, wl5, lengths["source"]),
        "M6":   Device("M6", PLVT, i7, wl_of(i7, kp(PLVT, lengths["pcascode"]), vov["pcascode"]), lengths["pcascode"]),
        "M7":   Device("M7", PLVT, i7, wl_of(i7, kp(PLVT, lengths["pcascode"]), vov["pcascode"]), lengths["pcascode"]),
        "M8":   Device("M8", NFET, i7, wl_of(i7, kp(NFET, lengths["ncascode"]), vov["ncascode"]), lengths["ncascode"]),
        "M9":   Device("M9", NFET, i7, wl_of(i7, kp(NFET, lengths["ncascode"]), vov["ncascode"]), lengths["ncascode"]),
        "M10":  Device("M10", NFET, i7, wl_of(i7, kp(NFET, lengths["mirror"]), vov["mirror"]), lengths["mirror"]),
        "M11":  Device("M11", NFET, i7, wl_of(i7, kp(NFET, lengths["mirror"]), vov["mirror"]), lengths["mirror"]),
        "MR1":  Device("MR1", NFET, iref, wl1 / core["pair_ratio"], lengths["input"]),
        "MR2":  Device("MR2", NFET, iref, k * wl1 / core["pair_ratio"], lengths["input"]),
        "MRP1": Device("MRP1", PLVT, iref, wl_unit * core["units"], lengths["unit"]),
        "MRP2": Device("MRP2", PLVT, iref, wl_unit * core["units"], lengths["unit"]),
        "MST1": Device("MST1", NFET, 0.0, MIN_W / lengths["input"], lengths["input"]),
        "MST2": Device("MST2", PFET, 0.0, MIN_W / lengths["startup"], lengths["startup"]),
        "MST3": Device("MST3", PFET, 0.0, MIN_W / lengths["startup"], lengths["startup"]),
        "MST4": Device("MST4", NFET, 0.0, wl1 / core["pair_ratio"], lengths["input"]),
        "MB0":  Device("MB0", PLVT, i_vbn, wl_unit * core["vbn_units"], lengths["unit"]),
        "MB1":  Device("MB1", NFET, i_vbn, wl3 * i_vbn / i3, lengths["tail"]),
        "MB2":  Device("MB2", NFET, i_vbp, wl3 * i_vbp / i3, lengths["tail"]),
        "MB3":  Device("MB3", PFET, i_vbp, wl5 * i_vbp / i5, lengths["source"]),
        "MB4":  Device("MB4", NFET, i_vcp, wl3 * i_vcp / i3, lengths["tail"]),
        "MB5":  Device("MB5", PLVT, i_vcp, wl_mb5, lengths["pcascode"]),
        "MB6":  Device("MB6", PFET, i_vcn, wl5 * i_vcn / i5, lengths["source"]),
        "MB7":  Device("MB7", NFET, i_vcn, wl_mb7, lengths["ncascode"]),
    }
    for device in devices.values():
        finite(device.name, device.wl)
        if device.current > 0:
            device.vdsat = square_law_vov(device.current, kp(device.kind, device.l), device.wl)
            device.gm = device_gm(device, constants)

    # 3, 4 and 7. margins that the ranges leave, at the output's and the inputs' limits
    levels = Levels(v.vdd, v.vcm, v.vic_min, v.vout_min, v.vout_max)
    nodes, vds = node_voltages(devices, constants, levels, iref * rs)
    for name, value in vds.items():
        devices[name].vds = value

    # 9. differential voltage gain
    gain, r9, r_ii = voltage_gain(devices, constants)

    # 10. supply current and power
    idd = supply_current(devices)
    power = v.vdd * idd

    # fingers: whole-number current ratios inside each group
    max_finger = v.max_finger_um
    pair = core["pair_ratio"]
    group_fingers([devices[name] for name in ("M1", "M2", "MR1", "MR2", "MST4")], [pair, pair, 1, k, 1],
                  max_finger, notes)
    tail_ratio = whole_ratio("M3 over MB1", i3 / i_vbn, limit=1)[0]
    group_fingers([devices[name] for name in ("M3", "MB1", "MB2", "MB4")],
                  [tail_ratio, 1, core["vbp_sinks"], core["vcp_sinks"]], max_finger, notes)
    source, sink = source_fingers(i4, i_vbp)
    group_fingers([devices[name] for name in ("M4", "M5", "MB3", "MB6")], [source, source, sink, core["vcn_sources"]],
                  max_finger, notes)
    group_fingers([devices[name] for name in ("MRP1", "MRP2", "MB0")],
                  [core["units"], core["units"], core["vbn_units"]], max_finger, notes)
    for name in ("M6", "M7", "M8", "M9", "M10", "M11", "MB5", "MB7", "MST1", "MST2", "MST3"):
        single_fingers(devices[name], max_finger, notes)
    for pair_names in (("M6", "M7"), ("M8", "M9"), ("M10", "M11")):
        first, second = (devices[name] for name in pair_names)
        second.w, second.nf, second.l = first.w, first.nf, first.l

    resistor = resistor_seed(rs, constants, notes)
    result = Seed(vector, devices, resistor, nodes, gain, r9, r_ii, idd, power, iref, notes=notes)
    result.prediction = predict(sizes_of(result), vector, constants, v.vdd, v.vcm)
    return result


def voltage_gain(devices, constants):
    """Gain, R9 and R_II of step 9 from each device's current, gm and lambda."""
    def rds(name):
        device = devices[name]
        return 1 / (constants.lam(device.kind, device.l) * device.current)

    r9 = devices["M9"].gm * rds("M9") * rds("M11")
    upper = devices["M7"].gm * rds("M7") * parallel(rds("M2"), rds("M5"))
    r_ii = parallel(r9, upper)
    k9 = r9 * (1 / rds("M2") + 1 / rds("M5")) / (devices["M7"].gm * rds("M7"))
    gain = (2 + k9) / (2 + 2 * k9) * devices["M1"].gm * r_ii
    return gain, r9, r_ii


def supply_current(devices):
    return sum(devices[entry.name].current for entry in OTA_FC
               if entry.source == "VDD" and entry.name in devices)


def resistor_seed(ohms, constants, notes):
    per_um, head = constants.resistor(RESISTOR)
    length = snap((ohms - head) / per_um)
    bodies = max(1, math.ceil(length / MAX_BODY_UM))
    length = snap(length / bodies) * bodies
    if length <= 0:
        raise SeedError(f"RS: {ohms / 1e3:.2f} kOhm is under the head resistance of {RESISTOR}")
    notes.append(f"RS: {length:.3f} um of {RESISTOR} in {bodies} body, "
                 f"{per_um / 1e3:.3f} kOhm/um plus {head / 1e3:.2f} kOhm of heads")
    return ResistorSeed("RS", ohms, length, bodies)


MAX_BODY_UM = 40.0


# ------------------------------------------------------------------------------
# Prediction at a corner
# ------------------------------------------------------------------------------
# The core runs near weak inversion, where the square law misses Iref by
# about 5x (1.0 uA against 5.0 uA in ngspice at tt), so the core alone uses
# the EKV interpolation. Its weak-inversion limit is Iref = n Ut ln(K) / RS.
# The other devices keep the seed's square-law Vdsat and its gm.
#
# K' is a square-law fit, and EKV's strong-inversion limit is
# ID = beta / (2n) (VGS - VT)^2, so beta = n K' W/L and the specific current
# is 2 n^2 K' (W/L) Ut^2.

def resistance(size, constants):
    per_um, head = constants.resistor(size.kind)
    return per_um * size.l + head * size.bodies


def ekv_vgs(current, size, constants, vt):
    n, ut = constants.n(size.kind, size.l), constants.ut
    specific = 2 * n ** 2 * constants.kp(size.kind, size.l) * (size.w / size.l) * ut ** 2
    inversion = current / specific
    return vt + 2 * n * ut * math.log(math.expm1(math.sqrt(inversion)))


def lifted_vt(size, constants, vsb):
    """NMOS VT at a source bias, on the line through the fitted zero and lifted values."""
    low = constants.vt(size.kind, size.l, 0.0)
    high = constants.vt(size.kind, size.l, NFET_LIFTED)
    return low + (high - low) * vsb / NFET_LIFTED


def core_current(mr1, mr2, rs, constants):
    """Iref at which RS drops VGS of MR1 less VGS of MR2."""
    def balance(current):
        vgs1 = ekv_vgs(current, mr1, constants, constants.vt(mr1.kind, mr1.l, 0.0))
        vgs2 = ekv_vgs(current, mr2, constants, lifted_vt(mr2, constants, current * rs))
        return vgs1 - vgs2 - current * rs

    try:
        iref = brentq(balance, IREF_LOW, IREF_HIGH, xtol=1e-15, rtol=1e-12)
    except ValueError as error:
        raise SeedError(f"core: no Iref between {IREF_LOW * 1e9:.0f} nA and {IREF_HIGH * 1e3:.0f} mA "
                        f"with RS of {rs / 1e3:.2f} kOhm") from error
    if iref * rs > NFET_LIFTED:
        raise SeedError(f"core: MR2's source at {iref * rs:.3f} V is above the fitted body bias of {NFET_LIFTED} V")
    return iref


def predict(sizing, vector, constants, vdd, vcm):
    """Iref from RS, every current from Iref, the operating points, gain and IDD of a sizing.

    The op bench is a unity-gain buffer, so the inputs and the output sit at vcm.
    """
    rs = resistance(sizing["RS"], constants)
    iref = core_current(sizing["MR1"], sizing["MR2"], rs, constants)

    devices = {}
    for name, current in branch_currents(iref, vector.core).items():
        size = sizing[name]
        device = Device(name, size.kind, current, size.w / size.l, size.l, w=size.w, nf=size.nf)
        device.vdsat = square_law_vov(current, constants.kp(size.kind, size.l), device.wl)
        device.gm = device_gm(device, constants)
        devices[name] = device

    nodes, vds = node_voltages(devices, constants, Levels(vdd, vcm, vcm, vcm, vcm), iref * rs)
    for name, value in vds.items():
        devices[name].vds = value

    gain, r9, r_ii = voltage_gain(devices, constants)
    i3 = devices["M3"].current
    return Prediction(iref, rs, i3, i3 / (vector.cl_pf * 1e-12), gain, r9, r_ii, supply_current(devices),
                      devices, nodes)


def sizes_of(result):
    """The seed's drawn sizes in the form that the sizing reader gives."""
    sizes = {name: Size(name, device.kind, device.w, device.l, device.nf) for name, device in result.devices.items()}
    resistor = result.resistor
    sizes[resistor.name] = ResistorSize(resistor.name, RESISTOR, resistor.l, resistor.bodies)
    return sizes


def write_sizing(vector_path, constants_path, out_path):
    from amats.process import ConstantsError, load_constants
    vector, constants = read_vector(vector_path), load_constants(constants_path)
    try:
        result = seed(vector, constants)
    except (SeedError, ConstantsError) as error:
        raise SeedError(f"{vector_path}: {error}") from error
    Path(out_path).write_text(sizing_text(result, Path(vector_path).as_posix(), Path(constants_path).as_posix()))
    return result


def parallel(a, b):
    return a * b / (a + b)


# ------------------------------------------------------------------------------
# Sizing file
# ------------------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    return repr(value)


def sizing_text(result, vector_path, constants_path):
    lines = [
        "# ---------------------------------------------------------------------------",
        "# sizing.toml          seed sizing of ota_fc",
        "# ---------------------------------------------------------------------------",
        f"# Generated by amats seed from {vector_path} with {constants_path}.",
        "# Do not edit: change the vector and rerun make seed.",
        "#",
        "# The currents of the devices are the sizing's targets, taken from sr_vus.",
        "# iref_ua, i3_ua and sr_pred_vus of [prediction] come from RS and the",
        "# drawn sizes at tt, so they are what the core sets. The gain, IDD and",
        "# power follow the targets.",
        "",
        "[prediction]",
        f"gain_db     = {result.gain_db:.2f}",
        f"r9_mohm     = {result.r9 / 1e6:.3f}",
        f"r_ii_mohm   = {result.r_ii / 1e6:.3f}",
        f"idd_ua      = {result.idd * 1e6:.2f}",
        f"power_uw    = {result.power * 1e6:.1f}",
        f"rs_kohm     = {result.resistor.ohms / 1e3:.3f}",
        f"iref_ua     = {result.prediction.iref * 1e6:.3f}",
        f"i3_ua       = {result.prediction.i3 * 1e6:.2f}",
        f"sr_pred_vus = {result.prediction.slew / 1e6:.2f}",
        "",
    ]
    for name, value in result.nodes.items():
        lines.append(f"node_{name:<8s}= {value:.4f}")
    lines.append("")
    if result.vector.run:
        lines.append("[run]")
        lines += [f"{key:<15s}= {toml_value(value)}" for key, value in result.vector.run.items()]
        lines.append("")
    for entry in DEVICES:
        if entry.name == result.resistor.name:
            lines += [
                f"[device.{entry.name}]",
                f'kind   = "{RESISTOR}"',
                f"l      = {result.resistor.l:.3f}",
                f"bodies = {result.resistor.bodies}",
                "",
            ]
            continue
        device = result.devices[entry.name]
        lines += [
            f"[device.{entry.name}]",
            f'kind   = "{device.kind}"',
            f"w      = {device.w:.3f}",
            f"l      = {device.l:.3f}",
            f"nf     = {device.nf}",
            f"wl     = {device.wl:.3f}",
            f"id_ua  = {device.current * 1e6:.3f}",
            f"gm_us  = {device.gm * 1e6:.2f}",
            f"vdsat  = {device.vdsat:.4f}",
            f"vds    = {device.vds:.4f}",
            f"margin = {device.margin:.4f}",
            "",
        ]
    return "\n".join(lines)
