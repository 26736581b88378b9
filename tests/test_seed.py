# ------------------------------------------------------------------------------
# test_seed.py           seed sizing by the lead reference's procedure
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from amats.process import load_constants
from amats.seed.folded_cascode import Device, SeedError, gm_of, read_vector, seed, sizing_text, voltage_gain
from amats.topology import KINDS, MIN_W, OTA_FC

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

    # Step 10: IDD = I4 + I5 + 2 Iref + legs of 5, 10, 5 and 5 uA = 96 + 10 + 25 = 131 uA
    assert result.idd == pytest.approx(131e-6)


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
    assert devices["MR1"].wl / devices["M1"].wl == pytest.approx(1 / 4, rel=1e-6)
    assert devices["MR2"].wl / devices["MR1"].wl == pytest.approx(4, rel=1e-6)


def test_fingers_keep_whole_number_ratios(constants):
    devices = seed(read_vector(CASES / "vector_r8.toml"), constants).devices
    # M3 : MB1 : MB2 : MB4 = 8 : 1 : 2 : 1 and M4 : MB3 = 24 : 5, each on one finger width
    tail = [devices[name] for name in ("M3", "MB1", "MB2", "MB4")]
    assert {round(device.w / device.nf, 6) for device in tail} == {round(tail[0].w / tail[0].nf, 6)}
    assert [device.nf // tail[1].nf for device in tail] == [8, 1, 2, 1]
    assert devices["M4"].nf * 5 == devices["MB3"].nf * 24
    assert devices["MB0"].nf == devices["MRP1"].nf == devices["MB6"].nf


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
    result = seed(read_vector(ROOT / "designs" / "ota_fc" / "vector.toml"), constants)
    mb7 = result.devices["MB7"]
    assert mb7.w / mb7.nf >= MIN_W
    assert mb7.w / mb7.l == pytest.approx(mb7.wl, rel=0.02)


def test_committed_sizing_is_the_seed_output(constants):
    vector = ROOT / "designs" / "ota_fc" / "vector.toml"
    result = seed(read_vector(vector), constants)
    text = sizing_text(result, "designs/ota_fc/vector.toml", "data/sky130_square_law.toml")
    assert text == (ROOT / "designs" / "ota_fc" / "sizing.toml").read_text()
    assert [name for name in result.devices] == [device.name for device in OTA_FC]
    assert result.resistor.name == "RS"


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
