# ------------------------------------------------------------------------------
# process.py             square-law constants of the SKY130 devices
# ------------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from amats.errors import AmatsError
from amats.files import read_toml
from amats.topology import KINDS, RESISTOR_KINDS

MAX_L_UM           = 4.0
BODY_KEY           = re.compile(r"^(vsb|vbs)_(\d+)(?:p(\d+))?$")
SLOPE_FACTOR_RANGE = (1.0, 2.5)

# SI values
BOLTZMANN    = 1.380649e-23
CHARGE       = 1.602176634e-19
ZERO_CELSIUS = 273.15


class ConstantsError(AmatsError):
    pass


@dataclass(frozen=True)
class DeviceConstants:
    lengths: tuple
    kp: tuple
    vt: dict
    lam: tuple
    n: tuple


def thermal_voltage(temperature):
    """kT/q in V at a temperature in C."""
    return BOLTZMANN * (temperature + ZERO_CELSIUS) / CHARGE


# ------------------------------------------------------------------------------
# Validation
# ------------------------------------------------------------------------------

def positive_list(where, value, count=None):
    if not isinstance(value, list) or not value:
        raise ConstantsError(f"{where} must be a non-empty list")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)):
            raise ConstantsError(f"{where} holds {item!r}, which is not a number")
        if not math.isfinite(item) or item <= 0:
            raise ConstantsError(f"{where} holds {item!r}, which is not positive and finite")
    if count is not None and len(value) != count:
        raise ConstantsError(f"{where} has {len(value)} values, lengths_um has {count}")
    return tuple(float(item) for item in value)


def body_bias(where, key, polarity):
    match = BODY_KEY.match(key)
    prefix = "vbs" if polarity == "p" else "vsb"
    if not match or match.group(1) != prefix:
        raise ConstantsError(f"{where}.{key}: expected a key such as {prefix}_0 or {prefix}_0p3")
    return float(f"{match.group(2)}.{match.group(3) or 0}")


def device_constants(where, table, kind):
    if not isinstance(table, dict):
        raise ConstantsError(f"{where}: table is missing")
    for key in ("lengths_um", "kp_ua_v2", "vt_v", "lambda_per_v", "n"):
        if key not in table:
            raise ConstantsError(f"{where}: {key} is missing")

    lengths = positive_list(f"{where}.lengths_um", table["lengths_um"])
    if len(lengths) < 2 or any(b <= a for a, b in zip(lengths, lengths[1:])):
        raise ConstantsError(f"{where}.lengths_um must hold two or more rising values")
    if lengths[0] < KINDS[kind]["min_l"] - 1e-9 or lengths[-1] > MAX_L_UM + 1e-9:
        raise ConstantsError(f"{where}.lengths_um must lie within "
                             f"{KINDS[kind]['min_l']}..{MAX_L_UM} um")
    count = len(lengths)

    kp = positive_list(f"{where}.kp_ua_v2", table["kp_ua_v2"], count)
    lam = positive_list(f"{where}.lambda_per_v", table["lambda_per_v"], count)
    n = positive_list(f"{where}.n", table["n"], count)
    low, high = SLOPE_FACTOR_RANGE
    if not all(low <= value <= high for value in n):
        raise ConstantsError(f"{where}.n holds a value outside {low} to {high}")

    thresholds = table["vt_v"]
    if not isinstance(thresholds, dict) or not thresholds:
        raise ConstantsError(f"{where}.vt_v must be a table of body biases")
    vt = {}
    for key, values in thresholds.items():
        bias = body_bias(f"{where}.vt_v", key, KINDS[kind]["polarity"])
        vt[bias] = positive_list(f"{where}.vt_v.{key}", values, count)
    if 0.0 not in vt:
        raise ConstantsError(f"{where}.vt_v lacks the zero body bias")

    return DeviceConstants(lengths=lengths, kp=tuple(value * 1e-6 for value in kp), vt=vt, lam=lam, n=n)


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

def resistor_constants(where, table):
    if not isinstance(table, dict):
        raise ConstantsError(f"{where}: table is missing")
    values = []
    for key in ("kohm_per_um", "head_kohm"):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ConstantsError(f"{where}.{key} must be a positive finite number")
        values.append(value * 1e3)
    return tuple(values)


class ProcessConstants:
    # Values are interpolated linearly in log(L). An L outside the fitted
    # lengths is refused, because the short-channel trend below the smallest
    # fitted L is too steep to extrapolate.

    def __init__(self, devices, source, resistors=None, corner="tt", temperature=27.0):
        self.devices = devices
        self.source = source
        self.resistors = resistors or {}
        self.corner = corner
        self.temperature = temperature

    @property
    def ut(self):
        """Thermal voltage kT/q in V at the corner's temperature."""
        return thermal_voltage(self.temperature)

    def resistor(self, kind):
        """(ohms per um of body, ohms of both heads) of a resistor kind."""
        if kind not in self.resistors:
            raise ConstantsError(f"{self.source}: no constants for resistor kind {kind!r}")
        return self.resistors[kind]

    def device(self, kind):
        if kind not in self.devices:
            raise ConstantsError(f"{self.source}: no constants for device kind {kind!r}")
        return self.devices[kind]

    def interpolate(self, kind, l, values):
        device = self.device(kind)
        if isinstance(l, bool) or not isinstance(l, (int, float)) or not math.isfinite(l):
            raise ConstantsError(f"{kind}: L {l!r} is not a finite number")
        low, high = device.lengths[0], device.lengths[-1]
        if not low - 1e-9 <= l <= high + 1e-9:
            raise ConstantsError(f"{kind}: L {l} um is outside the fitted range {low}..{high} um")
        return float(np.interp(math.log(l), np.log(device.lengths), values))

    def kp(self, kind, l):
        """K' = u*Cox in A/V^2."""
        return self.interpolate(kind, l, self.device(kind).kp)

    def vt(self, kind, l, body=0.0):
        """VT magnitude in V at a reverse body bias in V (VSB for NMOS, VBS for PMOS)."""
        device = self.device(kind)
        for bias, values in device.vt.items():
            if math.isclose(bias, body, abs_tol=1e-6):
                return self.interpolate(kind, l, values)
        raise ConstantsError(f"{kind}: no VT at body bias {body} V, "
                             f"fitted at {sorted(device.vt)} V")

    def lam(self, kind, l):
        """Channel-length modulation in 1/V."""
        return self.interpolate(kind, l, self.device(kind).lam)

    def n(self, kind, l):
        """Subthreshold slope factor at zero body bias."""
        return self.interpolate(kind, l, self.device(kind).n)


# ------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------

def listed_corners(path, data):
    names = data.get("corners")
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise ConstantsError(f"{path}: corners must be a non-empty list of names")
    if len(set(names)) != len(names):
        raise ConstantsError(f"{path}: corners lists a name twice")
    return names


def corners_in(path):
    data = read_toml(path, ConstantsError, "constants")
    names = listed_corners(path, data)
    for name in names:
        if not isinstance(data.get(name), dict):
            raise ConstantsError(f"{path}: [{name}] table is missing")
    return names


def load_constants(path, corner="tt"):
    data = read_toml(path, ConstantsError, "constants")
    names = listed_corners(path, data)
    if corner not in names:
        raise ConstantsError(f"{path}: no corner {corner!r}, the file holds {', '.join(names)}")
    table = data.get(corner)
    if not isinstance(table, dict):
        raise ConstantsError(f"{path}: [{corner}] table is missing")
    for key in ("process", "res"):
        if not isinstance(table.get(key), str):
            raise ConstantsError(f"{path}: [{corner}].{key} must be a name")
    temperature = table.get("temp_c")
    if (isinstance(temperature, bool) or not isinstance(temperature, (int, float))
            or not math.isfinite(temperature) or temperature <= -ZERO_CELSIUS):
        raise ConstantsError(f"{path}: [{corner}].temp_c must be a temperature in C")

    devices = {}
    for kind in KINDS:
        devices[kind] = device_constants(f"{path}: [{corner}.{kind}]", table.get(kind), kind)
    resistors = {kind: resistor_constants(f"{path}: [{corner}.{kind}]", table.get(kind)) for kind in RESISTOR_KINDS}
    return ProcessConstants(devices, Path(path).as_posix(), resistors, corner, float(temperature))
