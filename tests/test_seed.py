# ------------------------------------------------------------------------------
# test_seed.py           seed sizing by the lead reference's procedure
# ------------------------------------------------------------------------------
import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import pytest

from amats.process import load_constants
from amats.seed.folded_cascode import (NFET_LIFTED, PLVT_LIFTED, Device, SeedError, branch_currents, gm_of,
                                       read_vector, seed, sizing_text, source_fingers, voltage_gain)
from amats.topology import KINDS, MAX_L, MIN_W, OTA_FC

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CONSTANTS = ROOT / "data" / "sky130_square_law.toml"


@pytest.fixture(scope="module")
def constants():
    return load_constants(CONSTANTS)


def vector_text(**changes):
    text = (CASES / "vector_r8.toml").read_text()
    for key, value in changes.items():
        lines = [f"{key:<13s} = {value}" if line.split("=")[0].strip() == key else line
                 for line in text.splitlines()]
        text = "\n".join(lines) + "\n"
    return text


# ------------------------------------------------------------------------------
# Design-review case R8
# ------------------------------------------------------------------------------

def test_step8_does_not_overwrite_the_source_overdrive(constants):
    result = seed(read_vector(CASES / "vector_r8.toml"), constants)
    kp = constants.kp("pfet_01v8", 2.0)

    # Source overdrive, the reference's step 3: I5 = 1.2 * 20 V/us * 2 pF = 48 uA,
    # VSD5 = (1.8 - 1.35) / 2 = 0.225 V, (W/L)5 = 2 * 48 uA / (52.87 uA/V^2 * 0.225^2) = 35.9
    step3 = 2 * 48e-6 / (kp * 0.225 ** 2)
    # Step 8: 2 * 48 uA / (52.87 uA/V^2 * (1.8 - 1.2 + 0.653)^2) = 1.16
    vt1 = constants.vt("nfet_01v8", 0.5, 0.3)
    step8 = 2 * 48e-6 / (kp * (1.8 - 1.2 + vt1) ** 2)

    assert step8 < 2 < 30 < step3
    for name in ("M4", "M5"):
        assert result.devices[name].wl == pytest.approx(step3, abs=1.0)


@pytest.mark.xfail(strict=True, reason="listed miss plan:miss:r8_figure: the review's 38 +- 1 came from a K' near "
                                        "50.6 uA/V^2; the fitted pfet_01v8 K' of 52.9 uA/V^2 at L = 2 um gives 35.9")
def test_r8_review_figure(constants):
    result = seed(read_vector(CASES / "vector_r8.toml"), constants)
    assert result.devices["M5"].wl == pytest.approx(38, abs=1.0)


def test_step8_binds_when_it_is_larger(constants, tmp_path):
    # VIC(max) 50 mV under VDD with a 0.8 V source overdrive: step 8 gives 3.7, the overdrive 2.8
    path = tmp_path / "vector.toml"
    path.write_text(vector_text(vic_max=1.75).replace("source   = 0.225", "source   = 0.8"))
    result = seed(read_vector(path), constants)
    kp = constants.kp("pfet_01v8", 2.0)
    vt1 = constants.vt("nfet_01v8", 0.5, 0.3)
    step8 = 2 * 48e-6 / (kp * (1.8 - 1.75 + vt1) ** 2)
    assert step8 > 2 * 48e-6 / (kp * 0.8 ** 2)
    assert result.devices["M4"].wl == pytest.approx(step8, rel=1e-6)
    assert any("step 8" in note for note in result.notes)


# ------------------------------------------------------------------------------
# Steps and the core against hand calculations
# ------------------------------------------------------------------------------

def test_steps_against_hand_calculation(constants):
    result = seed(read_vector(CASES / "vector_r8.toml"), constants)
    devices = result.devices

    # Steps 1 and 2: I3 = 40 uA, I4 = I5 = 48 uA, cascode branch 28 uA
    assert devices["M3"].current == pytest.approx(40e-6)
    assert devices["M4"].current == pytest.approx(48e-6)
    assert devices["M7"].current == pytest.approx(28e-6)

    # Input pair from its overdrive: (W/L)1 = 2 * 20 uA / (Kn * 0.06^2)
    kn = constants.kp("nfet_01v8", 0.5)
    assert devices["M1"].wl == pytest.approx(2 * 20e-6 / (kn * 0.06 ** 2), rel=1e-6)

    # Mirror from its overdrive: (W/L)11 = 2 * 28 uA / (Kn(2 um) * 0.2^2)
    assert devices["M11"].wl == pytest.approx(2 * 28e-6 / (constants.kp("nfet_01v8", 2.0) * 0.04), rel=1e-6)

    # Step 10: IDD = I4 + I5 + 2 Iref + legs of 5, 10, 5 and 10 uA = 96 + 10 + 30 = 136 uA, the
    # VCN leg MB6 being five of MB3's five fingers
    assert result.idd == pytest.approx(136e-6)


def test_core_against_hand_calculation(constants):
    result = seed(read_vector(CASES / "vector_r8.toml"), constants)

    # gm1 = 2 pi 25 MHz 2 pF = 314.2 uS; MR1 carries a quarter of I1, so gm = 78.5 uS
    # RS = 2 (1 - 1/sqrt(4)) / 78.5 uS = 12.73 kOhm; Iref = 40 uA / 2 / 4 = 5 uA
    assert result.resistor.ohms == pytest.approx(1 / (2 * math.pi * 25e6 * 2e-12 / 4), rel=1e-6)
    assert result.iref == pytest.approx(5e-6)

    # l = (12.73 kOhm - heads) / (kOhm per um), within one grid step
    per_um, head = constants.resistor("res_high_po_0p35")
    assert result.resistor.l == pytest.approx((result.resistor.ohms - head) / per_um, abs=0.005)


# ------------------------------------------------------------------------------
# gm and gain
# ------------------------------------------------------------------------------

KP, WL, N, UT = 200e-6, 8.0, 1.4, 0.025852

# Square law and weak-inversion bound meet at I = 2 K' W/L (n Ut)^2, 4.19 uA here
CROSSOVER = 2 * KP * WL * (N * UT) ** 2


@pytest.mark.parametrize("scale", [1.01, 0.99])
def test_gm_either_side_of_the_crossover(scale):
    # Square law 1 % over the bound, then 1 % under it
    current = CROSSOVER / scale ** 2
    square_law = math.sqrt(2 * KP * WL * current)
    assert square_law == pytest.approx(scale * current / (N * UT))
    expected = square_law if scale < 1 else current / (N * UT)
    assert gm_of(current, KP, WL, N, UT) == pytest.approx(expected, rel=1e-12)


class Lambda:
    def lam(self, kind, l):
        return 0.05


def test_gain_against_hand_calculation():
    # rds = 1 / (0.05 * 10 uA) = 2 MOhm for every device, gm1 100 uS and gm7 = gm9 = 50 uS
    devices = {name: Device(name, "nfet_01v8", 10e-6, 1.0, 1.0, gm=50e-6) for name in ("M2", "M5", "M7", "M9", "M11")}
    devices["M1"] = Device("M1", "nfet_01v8", 10e-6, 1.0, 1.0, gm=100e-6)
    gain, r9, r_ii = voltage_gain(devices, Lambda())

    # R9 = 50 uS 2 MOhm 2 MOhm = 200 MOhm; upper = 100 (2 MOhm || 2 MOhm) = 100 MOhm; R_II = 66.7 MOhm
    # k = 200 MOhm 1 uS / 100 = 2, so gain = (2 + 2) / (2 + 4) 100 uS 66.7 MOhm = 4444
    assert r9 == pytest.approx(200e6)
    assert r_ii == pytest.approx(200e6 / 3)
    assert gain == pytest.approx(4 / 6 * 100e-6 * 200e6 / 3)


def test_mirrors_copy_current_density(constants):
    result = seed(read_vector(CASES / "vector_r8.toml"), constants)
    devices = result.devices
    assert devices["MB1"].wl / devices["M3"].wl == pytest.approx(5 / 40, rel=1e-6)
    assert devices["MB3"].wl / devices["M4"].wl == pytest.approx(10 / 48, rel=1e-6)
    assert devices["MB6"].wl / devices["M4"].wl == pytest.approx(10 / 48, rel=1e-6)
    assert devices["MR1"].wl / devices["M1"].wl == pytest.approx(1 / 4, rel=1e-6)
    assert devices["MR2"].wl / devices["MR1"].wl == pytest.approx(4, rel=1e-6)


def test_fingers_keep_whole_number_ratios(constants):
    devices = seed(read_vector(CASES / "vector_r8.toml"), constants).devices
    # M3 : MB1 : MB2 : MB4 = 8 : 1 : 2 : 1 and M4 : MB3 = 24 : 5, each on one finger width
    tail = [devices[name] for name in ("M3", "MB1", "MB2", "MB4")]
    assert {round(device.w / device.nf, 6) for device in tail} == {round(tail[0].w / tail[0].nf, 6)}
    assert [device.nf // tail[1].nf for device in tail] == [8, 1, 2, 1]
    # M4 : MB3 : MB6 = 24 : 5 : 5 and MRP1 : MB0 = 4 : 4, each group on one finger width
    sources = [devices[name] for name in ("M4", "M5", "MB3", "MB6")]
    assert {round(device.w / device.nf, 6) for device in sources} == {round(sources[0].w / sources[0].nf, 6)}
    assert {device.l for device in sources} == {sources[0].l}
    assert devices["M4"].nf * 5 == devices["MB3"].nf * 24
    assert devices["MB6"].nf == devices["MB3"].nf
    assert devices["MB0"].nf == devices["MRP1"].nf


def test_gain_rises_with_cascode_length(constants, tmp_path):
    short, long = tmp_path / "short.toml", tmp_path / "long.toml"
    short.write_text(vector_text().replace("pcascode = 1.5", "pcascode = 0.5"))
    long.write_text(vector_text().replace("pcascode = 1.5", "pcascode = 4.0"))
    assert seed(read_vector(long), constants).gain > seed(read_vector(short), constants).gain


# ------------------------------------------------------------------------------
# Size floors and the committed sizing
# ------------------------------------------------------------------------------

def test_every_size_keeps_its_floor(constants):
    result = seed(read_vector(ROOT / "designs" / "ota_fc" / "vector.toml"), constants)
    for device in result.devices.values():
        assert device.w / device.nf >= MIN_W - 1e-9
        assert device.l >= KINDS[device.kind]["min_l"] - 1e-9


def test_narrow_device_is_lengthened(constants):
    # At v1's lengths the VCN diode's W/L of 0.41 needs W = 0.41 um at the NMOS cascode's 1 um, under 0.42 um
    result = seed(read_vector(ROOT / "designs" / "ota_fc" / "base_vector.toml"), constants)
    mb7 = result.devices["MB7"]
    assert mb7.wl * 1.0 < MIN_W
    assert mb7.w == pytest.approx(MIN_W) and mb7.nf == 1
    assert mb7.l > 1.0
    assert mb7.w / mb7.l == pytest.approx(mb7.wl, rel=0.02)
    assert any(note.startswith("MB7: W held") for note in result.notes)


def test_committed_sizing_is_the_seed_output(constants):
    vector = ROOT / "designs" / "ota_fc" / "vector.toml"
    result = seed(read_vector(vector), constants)
    text = sizing_text(result, "designs/ota_fc/vector.toml", "data/sky130_square_law.toml")
    assert text == (ROOT / "designs" / "ota_fc" / "sizing.toml").read_text()
    assert [name for name in result.devices] == [device.name for device in OTA_FC]
    assert result.resistor.name == "RS"


# ------------------------------------------------------------------------------
# Cascode biases
# ------------------------------------------------------------------------------

VECTORS = {"r8": CASES / "vector_r8.toml", "committed": ROOT / "designs" / "ota_fc" / "vector.toml"}


def with_bias(vector, **margins):
    return dataclasses.replace(vector, bias=dict(vector.bias, **margins))


def diode_overdrives(vector, constants):
    """Overdrives of MB5 and MB7 by hand: the cascode's VGS at its lifted VT plus the source's VDS, less VT."""
    vt, lengths, vov, bias = constants.vt, vector.lengths, vector.overdrive, vector.bias
    lp, ln = lengths["pcascode"], lengths["ncascode"]
    i5 = 1.2 * vector.sr_vus * 1e6 * vector.cl_pf * 1e-12
    wl5 = 2 * i5 / (constants.kp("pfet_01v8", lengths["source"]) * vov["source"] ** 2)
    vdsat5 = math.sqrt(2 * i5 / (constants.kp("pfet_01v8", lengths["source"]) * wl5))
    vcp = vt("pfet_01v8_lvt", lp, PLVT_LIFTED) + vov["pcascode"] + vdsat5 + bias["source_margin"] \
        - vt("pfet_01v8_lvt", lp, 0.0)
    vcn = vt("nfet_01v8", ln, NFET_LIFTED) + vov["ncascode"] + vov["mirror"] + bias["mirror_margin"] \
        - vt("nfet_01v8", ln, 0.0)
    return vcp, vcn


@pytest.mark.parametrize("name", VECTORS)
def test_bias_diodes_take_their_cascodes_kind_and_length(constants, name):
    vector = read_vector(VECTORS[name])
    devices = seed(vector, constants).devices
    assert devices["MB5"].kind == devices["M7"].kind == "pfet_01v8_lvt"
    assert devices["MB5"].l == devices["M7"].l == vector.lengths["pcascode"]
    assert devices["MB7"].kind == devices["M9"].kind == "nfet_01v8"
    assert devices["MB7"].l == devices["M9"].l == vector.lengths["ncascode"]


def test_bias_diodes_against_hand_calculation(constants):
    # R8: I(MB5) = Iref = 5 uA, I(MB7) = I(MB6) = 10 uA; M5 sits at its own overdrive of 0.225 V
    vector = read_vector(CASES / "vector_r8.toml")
    devices = seed(vector, constants).devices
    vcp, vcn = diode_overdrives(vector, constants)
    assert 0 < vcp and 0 < vcn
    assert devices["MB5"].wl == pytest.approx(2 * 5e-6 / (constants.kp("pfet_01v8_lvt", 1.5) * vcp ** 2), rel=1e-9)
    assert devices["MB7"].wl == pytest.approx(2 * 10e-6 / (constants.kp("nfet_01v8", 1.5) * vcn ** 2), rel=1e-9)
    assert devices["MB5"].vdsat == pytest.approx(vcp, rel=1e-9)
    assert devices["MB7"].vdsat == pytest.approx(vcn, rel=1e-9)


@pytest.mark.parametrize("key, diode, other, margin", [
    ("source_margin", "MB5", "MB7", 0.08), ("source_margin", "MB5", "MB7", 0.20),
    ("mirror_margin", "MB7", "MB5", 0.05), ("mirror_margin", "MB7", "MB5", 0.15),
])
def test_margin_sizes_its_own_diode_alone(constants, key, diode, other, margin):
    # Less margin than the vector's widens the diode, more narrows it; the other diode stays
    vector = read_vector(CASES / "vector_r8.toml")
    base, changed = seed(vector, constants).devices, seed(with_bias(vector, **{key: margin}), constants).devices
    if margin < vector.bias[key]:
        assert changed[diode].wl > base[diode].wl and changed[diode].w > base[diode].w
    else:
        assert changed[diode].wl < base[diode].wl and changed[diode].w < base[diode].w
    assert changed[diode].l == base[diode].l
    assert changed[other].wl == base[other].wl and changed[other].w == base[other].w


@pytest.mark.parametrize("diode, key", [("MB5", "source_margin"), ("MB7", "mirror_margin")])
def test_bias_diode_without_overdrive_fails(constants, diode, key):
    # The reader refuses a margin at or under zero, so the vector is built in
    # code with the margin that leaves the diode exactly 1 mV either side of
    # zero overdrive
    vector = read_vector(CASES / "vector_r8.toml")
    overdrive = diode_overdrives(vector, constants)[0 if diode == "MB5" else 1]
    zero = vector.bias[key] - overdrive
    assert seed(with_bias(vector, **{key: zero + 1e-3}), constants).devices[diode].vdsat == pytest.approx(1e-3)
    with pytest.raises(SeedError, match=f"{diode}: the cascode bias leaves the diode no overdrive"):
        seed(with_bias(vector, **{key: zero - 1e-3}), constants)


@pytest.mark.parametrize("key", ["source_margin", "mirror_margin"])
def test_bias_margin_too_large_for_the_models_fails(constants, key):
    # 5 V of margin asks for a diode narrower than the kit's 0.42 um at MAX_L
    vector = with_bias(read_vector(CASES / "vector_r8.toml"), **{key: 5.0})
    with pytest.raises(SeedError, match=f"over the models' {MAX_L} um"):
        seed(vector, constants)


@pytest.mark.parametrize("name", VECTORS)
@pytest.mark.parametrize("sources", [None, 3])
def test_vcn_leg_is_a_share_of_the_vbp_diode(constants, name, sources):
    vector = read_vector(VECTORS[name])
    if sources:
        vector = dataclasses.replace(vector, core=dict(vector.core, vcn_sources=sources))
    result = seed(vector, constants)
    devices = result.devices
    mb3, mb6 = devices["MB3"], devices["MB6"]
    assert (mb6.kind, mb6.l) == (mb3.kind, mb3.l)
    assert mb6.w / mb6.nf == pytest.approx(mb3.w / mb3.nf, abs=1e-9)

    # M4 : MB3 is 24 : 5 in both vectors, so MB6 has vcn_sources fingers for MB3's five
    sink = source_fingers(devices["M4"].current, mb3.current)[1]
    assert sink == 5
    assert mb6.nf * sink == mb3.nf * vector.core["vcn_sources"]
    currents = branch_currents(result.iref, vector.core)
    assert mb6.current == pytest.approx(currents["MB6"], rel=1e-12)
    assert currents["MB6"] == pytest.approx(currents["MB3"] * mb6.nf / mb3.nf, rel=1e-12)
    assert currents["MB7"] == currents["MB6"]


# ------------------------------------------------------------------------------
# Bad vectors
# ------------------------------------------------------------------------------

def test_missing_vector_fails(tmp_path):
    with pytest.raises(SeedError):
        read_vector(tmp_path / "absent.toml")


def test_garbled_vector_fails(tmp_path):
    path = tmp_path / "vector.toml"
    path.write_text("[vector\nsr_vus = ")
    with pytest.raises(SeedError):
        read_vector(path)


def test_vector_missing_a_key_fails(tmp_path):
    path = tmp_path / "vector.toml"
    path.write_text(vector_text().replace("ugb_mhz       = 25.0\n", ""))
    with pytest.raises(SeedError):
        read_vector(path)


@pytest.mark.parametrize("key, value", [("sr_vus", -20.0), ("cl_pf", 0.0), ("vout_max", 1.85), ("vic_max", 1.80)])
def test_vector_out_of_range_fails(tmp_path, key, value):
    path = tmp_path / "vector.toml"
    path.write_text(vector_text(**{key: value}))
    with pytest.raises(SeedError):
        read_vector(path)


def test_no_headroom_for_the_tail_fails(constants, tmp_path):
    # VIC(min) of 0.7 V is below VT1 plus the pair's overdrive
    path = tmp_path / "vector.toml"
    path.write_text(vector_text(vic_min=0.7))
    with pytest.raises(SeedError):
        seed(read_vector(path), constants)


def test_output_range_at_the_supply(tmp_path):
    path = tmp_path / "vector.toml"
    path.write_text(vector_text(vout_max=1.80))
    with pytest.raises(SeedError):
        read_vector(path)
    path.write_text(vector_text(vout_max=1.795))
    assert read_vector(path).vout_max == 1.795


def test_margin_at_zero_fails_on_reading(tmp_path):
    path = tmp_path / "vector.toml"
    path.write_text(vector_text(source_margin=0.0))
    with pytest.raises(SeedError, match="source_margin must be a positive finite number"):
        read_vector(path)


@pytest.mark.parametrize("case, message", [
    ("no bias", r"\[bias\] is missing"),
    ("bias lacks a margin", r"\[bias\] lacks mirror_margin"),
    ("vcp length", r"\[lengths\] has unknown keys \['vcp'\]"),
    ("vcn overdrive", r"\[overdrive\] has unknown keys \['vcn'\]"),
    ("vcn_units", r"\[core\] lacks vcn_sources"),
])
def test_vector_of_the_old_bias_fails_on_reading(tmp_path, case, message):
    text = vector_text()
    edits = {
        "no bias": ("[bias]\nsource_margin = 0.137\nmirror_margin = 0.1\n", ""),
        "bias lacks a margin": ("mirror_margin = 0.1\n", ""),
        "vcp length": ("startup  = 20.0\n", "startup  = 20.0\nvcp      = 2.0\n"),
        "vcn overdrive": ("unit     = 0.30\n", "unit     = 0.30\nvcn      = 0.50\n"),
        "vcn_units": ("vcn_sources = 5\n", "vcn_units   = 4\n"),
    }
    old, new = edits[case]
    assert old in text
    path = tmp_path / "vector.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(SeedError, match=message) as error:
        read_vector(path)
    assert "\n" not in str(error.value)

    # The command prints it as one line naming the file and writes nothing
    out = tmp_path / "sizing.toml"
    result = subprocess.run([sys.executable, "-m", "amats.cli", "seed", str(path), str(out)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 1
    assert result.stderr == f"amats: {error.value}\n"
    assert result.stderr.startswith(f"amats: {path}: ")
    assert not out.exists()
