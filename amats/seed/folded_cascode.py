# ------------------------------------------------------------------------------
# folded_cascode.py      seed sizing of ota_fc by the lead reference
# ------------------------------------------------------------------------------
# Steps 1 to 10 of the folded-cascode design procedure of the lead reference
# (Performance Analysis of new Swarm Intelligence based Algorithms in
# optimizing the design of CMOS Folded Cascode OPAMP and Comparator Circuits,
# Sec. 3, part II), with SKY130 square-law constants. Where the printed
# equations are garbled, the reading used is:
#   step 4  prints Kp for the NMOS devices M8 to M11; Kn is used.
#   step 5  the self-biased cascode resistors are replaced by a MOS-only
#           bias from IBIAS (MB1 to MB7), sized here.
#   step 7  the square root is closed before VT1.
#   step 8  is a lower bound on (W/L)4 and (W/L)5, so the larger of steps 3
#           and 8 is kept. Read as an assignment it overwrites step 3.
import math
from dataclasses import dataclass, field
from pathlib import Path

from amats.errors import AmatsError
from amats.files import read_toml
from amats.topology import GRID, MIN_W, OTA_FC

NFET, PFET, PLVT = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"

# Body bias of the devices whose source sits off their rail
NFET_LIFTED = 0.3
PLVT_LIFTED = 0.2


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
    iref_ua: float
    margin_p_v: float
    margin_n_v: float
    l_input: float
    l_source: float
    l_cascode: float
    max_finger_um: float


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
class Seed:
    vector: Vector
    devices: dict
    nodes: dict
    gain: float
    r9: float
    r_ii: float
    idd: float
    power: float
    notes: list = field(default_factory=list)

    @property
    def gain_db(self):
        return 20 * math.log10(self.gain)


def read_vector(path):
    data = read_toml(path, SeedError, "vector")
    try:
        spec, lengths = data["vector"], data["lengths"]
        vector = Vector(
            sr_vus=spec["sr_vus"], ugb_mhz=spec["ugb_mhz"],
            vic_min=spec["vic_min"], vic_max=spec["vic_max"],
            vout_min=spec["vout_min"], vout_max=spec["vout_max"],
            cl_pf=spec["cl_pf"], vdd=spec["vdd"], vcm=spec["vcm"],
            iref_ua=spec["iref_ua"], margin_p_v=spec["margin_p_v"], margin_n_v=spec["margin_n_v"],
            l_input=lengths["input"], l_source=lengths["source"], l_cascode=lengths["cascode"],
            max_finger_um=spec["max_finger_um"],
        )
    except (KeyError, TypeError) as error:
        raise SeedError(f"{path}: {error!r}") from error
    for name, value in vars(vector).items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SeedError(f"{path}: {name} must be a finite number, not negative")
        if value == 0 and not name.startswith("margin"):
            raise SeedError(f"{path}: {name} must be positive")
    if not vector.vout_min < vector.vout_max < vector.vdd:
        raise SeedError(f"{path}: the output range must lie inside the supply")
    return vector


def square_law_vov(current, kp, wl):
    return math.sqrt(2 * current / (kp * wl))


def gm_of(current, kp, wl):
    return math.sqrt(2 * kp * wl * current)


def finite(name, value):
    if not math.isfinite(value) or value <= 0:
        raise SeedError(f"{name}: the vector gives no positive finite size ({value})")
    return value


def snap(value):
    return round(value / GRID) * GRID


def fingers(device, max_finger, notes):
    """Split W into equal fingers no wider than max_finger."""
    width = device.wl * device.l
    if width < MIN_W:
        # Too narrow for a model: keep W/L and lengthen the device instead.
        device.l = snap(MIN_W / device.wl)
        notes.append(f"{device.name}: W held at {MIN_W} um, L raised to {device.l} um to keep W/L")
        width = MIN_W
    count = max(1, math.ceil(width / max_finger - 1e-9))
    device.nf, device.w = count, snap(width / count) * count


# ------------------------------------------------------------------------------
# Steps 1 to 10
# ------------------------------------------------------------------------------

def seed(vector, constants):
    kp, vt = constants.kp, constants.vt
    lam = constants.lam
    v = vector
    cl = v.cl_pf * 1e-12
    iref = v.iref_ua * 1e-6
    notes = []

    # 1. slew rate
    i3 = v.sr_vus * 1e6 * cl

    # 2. bias currents in the output cascodes
    i4 = i5 = 1.2 * i3
    i7 = i5 - i3 / 2

    # 3. maximum output voltage, shared equally by M5 and M7
    vsd5 = vsd7 = (v.vdd - v.vout_max) / 2
    wl5_step3 = 2 * i5 / (kp(PFET, v.l_source) * vsd5 ** 2)
    wl7 = 2 * i7 / (kp(PLVT, v.l_cascode) * vsd7 ** 2)

    # 4. minimum output voltage, shared equally by M9 and M11 (Kn for NMOS)
    vds9 = vds11 = v.vout_min / 2
    wl11 = 2 * i7 / (kp(NFET, v.l_source) * vds11 ** 2)
    wl9 = 2 * i7 / (kp(NFET, v.l_cascode) * vds9 ** 2)

    # 6. unity-gain bandwidth
    kn1 = kp(NFET, v.l_input)
    gm1 = 2 * math.pi * v.ugb_mhz * 1e6 * cl
    wl1 = gm1 ** 2 / (kn1 * i3)

    # 7. minimum input common mode, square root closed before VT1
    vt1 = vt(NFET, v.l_input, NFET_LIFTED)
    vds3 = v.vic_min - math.sqrt(i3 / (kn1 * wl1)) - vt1
    if vds3 <= 0:
        raise SeedError(f"step 7: VIC(min) = {v.vic_min} V leaves no headroom for M3 ({vds3:.3f} V)")
    wl3 = 2 * i3 / (kp(NFET, v.l_source) * vds3 ** 2)

    # 8. maximum input common mode, a lower bound on (W/L)4 and (W/L)5
    wl5_step8 = 2 * i4 / (kp(PFET, v.l_source) * (v.vdd - v.vic_max + vt1) ** 2)
    wl5 = max(wl5_step3, wl5_step8)
    if wl5_step8 > wl5_step3:
        notes.append(f"step 8 binds (W/L)4,5: {wl5_step8:.2f} over step 3's {wl5_step3:.2f}")

    devices = {
        "M1": Device("M1", NFET, i3 / 2, wl1, v.l_input),
        "M2": Device("M2", NFET, i3 / 2, wl1, v.l_input),
        "M3": Device("M3", NFET, i3, wl3, v.l_source),
        "M4": Device("M4", PFET, i4, wl5, v.l_source),
        "M5": Device("M5", PFET, i5, wl5, v.l_source),
        "M6": Device("M6", PLVT, i7, wl7, v.l_cascode),
        "M7": Device("M7", PLVT, i7, wl7, v.l_cascode),
        "M8": Device("M8", NFET, i7, wl9, v.l_cascode),
        "M9": Device("M9", NFET, i7, wl9, v.l_cascode),
        "M10": Device("M10", NFET, i7, wl11, v.l_source),
        "M11": Device("M11", NFET, i7, wl11, v.l_source),
    }

    # 5. MOS-only bias from IBIAS in place of the self-biased resistors
    # Mirrors copy the device they bias at equal L and current density.
    # The cascode diodes add the bias margin and the body-effect shift of
    # the lifted cascode to their overdrive, so the sources under the
    # cascodes sit at Vdsat plus the margin.
    vov5 = square_law_vov(i5, kp(PFET, v.l_source), wl5)
    vov7 = square_law_vov(i7, kp(PLVT, v.l_cascode), wl7)
    vov9 = square_law_vov(i7, kp(NFET, v.l_cascode), wl9)
    vov11 = square_law_vov(i7, kp(NFET, v.l_source), wl11)
    shift_p = vt(PLVT, v.l_cascode, PLVT_LIFTED) - vt(PLVT, v.l_cascode, 0.0)
    shift_n = vt(NFET, v.l_cascode, NFET_LIFTED) - vt(NFET, v.l_cascode, 0.0)
    vov_mb5 = vov7 + vov5 + v.margin_p_v + shift_p
    vov_mb7 = vov9 + vov11 + v.margin_n_v + shift_n
    devices.update({
        "MB1": Device("MB1", NFET, iref, wl3 * iref / i3, v.l_source),
        "MB2": Device("MB2", NFET, iref, wl3 * iref / i3, v.l_source),
        "MB3": Device("MB3", PFET, iref, wl5 * iref / i5, v.l_source),
        "MB4": Device("MB4", NFET, iref, wl3 * iref / i3, v.l_source),
        "MB5": Device("MB5", PLVT, iref, 2 * iref / (kp(PLVT, v.l_cascode) * vov_mb5 ** 2), v.l_cascode),
        "MB6": Device("MB6", PFET, iref, wl5 * iref / i5, v.l_source),
        "MB7": Device("MB7", NFET, iref, 2 * iref / (kp(NFET, v.l_cascode) * vov_mb7 ** 2), v.l_cascode),
    })
    for device in devices.values():
        finite(device.name, device.wl)
        device.vdsat = square_law_vov(device.current, kp(device.kind, device.l), device.wl)
        device.gm = gm_of(device.current, kp(device.kind, device.l), device.wl)

    # Node voltages of the buffer at VCM
    vtn0 = vt(NFET, v.l_source, 0.0)
    vtp0 = vt(PFET, v.l_source, 0.0)
    vsg_mb5 = vt(PLVT, v.l_cascode, 0.0) + vov_mb5
    vsg6 = vt(PLVT, v.l_cascode, PLVT_LIFTED) + vov7
    vgs_mb7 = vt(NFET, v.l_cascode, 0.0) + vov_mb7
    vgs8 = vt(NFET, v.l_cascode, NFET_LIFTED) + vov9
    nodes = {
        "tail": v.vcm - vt1 - devices["M1"].vdsat,
        "f1": v.vdd - (vsg_mb5 - vsg6),
        "vbp": v.vdd - (vtp0 + devices["MB3"].vdsat),
        "vcp": v.vdd - vsg_mb5,
        "vcn": vgs_mb7,
        "ibias": vtn0 + devices["MB1"].vdsat,
        "mir": vtn0 + vov11,
        "s8": vgs_mb7 - vgs8,
        "out": v.vcm,
    }
    nodes["f2"], nodes["s9"] = nodes["f1"], nodes["s8"]
    vds = {
        "M1": nodes["f1"] - nodes["tail"], "M2": nodes["f2"] - nodes["tail"], "M3": nodes["tail"],
        "M4": v.vdd - nodes["f1"], "M5": v.vdd - nodes["f2"],
        "M6": nodes["f1"] - nodes["mir"], "M7": nodes["f2"] - nodes["out"],
        "M8": nodes["mir"] - nodes["s8"], "M9": nodes["out"] - nodes["s9"],
        "M10": nodes["s8"], "M11": nodes["s9"],
        "MB1": nodes["ibias"], "MB2": nodes["vbp"], "MB3": v.vdd - nodes["vbp"],
        "MB4": nodes["vcp"], "MB5": v.vdd - nodes["vcp"],
        "MB6": v.vdd - nodes["vcn"], "MB7": nodes["vcn"],
    }
    for name, value in vds.items():
        devices[name].vds = value

    # 9. differential voltage gain
    rds = lambda name: 1 / (lam(devices[name].kind, devices[name].l) * devices[name].current)
    gds = lambda name: 1 / rds(name)
    r9 = devices["M9"].gm * rds("M9") * rds("M11")
    upper = devices["M7"].gm * rds("M7") * parallel(rds("M2"), rds("M5"))
    r_ii = parallel(r9, upper)
    k = r9 * (gds("M2") + gds("M4")) / (devices["M7"].gm * rds("M7"))
    gain = (2 + k) / (2 + 2 * k) * devices["M1"].gm * r_ii

    # 10. supply current and power; IBIAS comes from its own supply
    idd = i4 + i5 + 3 * iref
    power = v.vdd * idd

    for device in devices.values():
        fingers(device, v.max_finger_um, notes)
    return Seed(vector, devices, nodes, gain, r9, r_ii, idd, power, notes)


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

def sizing_text(result, vector_path, constants_path):
    lines = [
        "# ---------------------------------------------------------------------------",
        "# sizing.toml          seed sizing of ota_fc",
        "# ---------------------------------------------------------------------------",
        f"# Generated by amats seed from {vector_path} with {constants_path}.",
        "# Do not edit: change the vector and rerun make seed.",
        "",
        "[prediction]",
        f"gain_db   = {result.gain_db:.2f}",
        f"r9_mohm   = {result.r9 / 1e6:.3f}",
        f"r_ii_mohm = {result.r_ii / 1e6:.3f}",
        f"idd_ua    = {result.idd * 1e6:.2f}",
        f"power_uw  = {result.power * 1e6:.1f}",
        "",
    ]
    for name, value in result.nodes.items():
        lines.append(f"node_{name:<8s}= {value:.4f}")
    lines.append("")
    order = [device.name for device in OTA_FC]
    for name in order:
        device = result.devices[name]
        lines += [
            f"[device.{name}]",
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
