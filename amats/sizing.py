# ------------------------------------------------------------------------------
# sizing.py              reader of a committed sizing file
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

from amats.errors import AmatsError
from amats.files import read_toml
from amats.topology import GRID, KINDS, MAX_L, MIN_W, OTA_FC, RESISTOR_KINDS, RESISTORS


class SizingError(AmatsError):
    pass


@dataclass(frozen=True)
class Size:
    name: str
    kind: str
    w: float
    l: float
    nf: int

    @property
    def finger_w(self):
        return self.w / self.nf


@dataclass(frozen=True)
class ResistorSize:
    name: str
    kind: str
    l: float
    bodies: int

    @property
    def w(self):
        return RESISTOR_KINDS[self.kind]["w"]

    @property
    def body_l(self):
        return self.l / self.bodies


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def check_size(size, path):
    if size.kind not in KINDS:
        raise SizingError(f"{path}: {size.name}: unknown device kind {size.kind!r}")
    for key in ("w", "l"):
        value = getattr(size, key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{path}: {size.name}: {key} is not a finite number")
    if not isinstance(size.nf, int) or size.nf < 1:
        raise SizingError(f"{path}: {size.name}: nf must be a positive integer")
    if size.finger_w < MIN_W - 1e-9:
        raise SizingError(f"{path}: {size.name}: finger width {size.finger_w:.3f} um is under {MIN_W} um")
    if size.l < KINDS[size.kind]["min_l"] - 1e-9:
        raise SizingError(f"{path}: {size.name}: L {size.l} um is under {KINDS[size.kind]['min_l']} um")
    if size.l > MAX_L + 1e-9:
        raise SizingError(f"{path}: {size.name}: L {size.l} um is over the models' {MAX_L} um")
    if not on_grid(size.finger_w) or not on_grid(size.l):
        raise SizingError(f"{path}: {size.name}: finger width or L is off the {GRID} um grid")


def check_resistor(size, path):
    if size.kind not in RESISTOR_KINDS:
        raise SizingError(f"{path}: {size.name}: unknown resistor kind {size.kind!r}")
    if not isinstance(size.l, (int, float)) or not math.isfinite(size.l):
        raise SizingError(f"{path}: {size.name}: l is not a finite number")
    if not isinstance(size.bodies, int) or size.bodies < 1:
        raise SizingError(f"{path}: {size.name}: bodies must be a positive integer")
    if size.body_l < RESISTOR_KINDS[size.kind]["min_l"] - 1e-9:
        raise SizingError(f"{path}: {size.name}: a body of {size.body_l:.3f} um is under {RESISTOR_KINDS[size.kind]['min_l']} um")
    if not on_grid(size.body_l):
        raise SizingError(f"{path}: {size.name}: body length is off the {GRID} um grid")


def _entry(path, table, device, build, check):
    entry = table.get(device.name)
    if not isinstance(entry, dict):
        raise SizingError(f"{path}: device {device.name} is missing")
    try:
        size = build(entry)
    except KeyError as error:
        raise SizingError(f"{path}: {device.name} lacks {error}") from error
    if size.kind != device.kind:
        raise SizingError(f"{path}: {device.name} is {size.kind}, the topology has {device.kind}")
    check(size, path)
    return size


def read_sizing(path):
    data = read_toml(path, SizingError, "sizing")
    table = data.get("device")
    if not isinstance(table, dict):
        raise SizingError(f"{path}: no [device.*] tables")
    sizes = {}
    for device in OTA_FC:
        sizes[device.name] = _entry(path, table, device, lambda entry, name=device.name: Size(
            name, entry["kind"], entry["w"], entry["l"], entry["nf"]), check_size)
    for resistor in RESISTORS:
        sizes[resistor.name] = _entry(path, table, resistor, lambda entry, name=resistor.name: ResistorSize(
            name, entry["kind"], entry["l"], entry.get("bodies", 1)), check_resistor)
    extra = set(table) - set(sizes)
    if extra:
        raise SizingError(f"{path}: devices not in the topology: {sorted(extra)}")
    return sizes
