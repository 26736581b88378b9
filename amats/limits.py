# ------------------------------------------------------------------------------
# limits.py              bounds of a row of the limits file
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

from amats.errors import AmatsError
from amats.files import read_toml


class LimitsError(AmatsError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    minimum: float | None
    maximum: float | None


def bound(path, name, entry, key):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LimitsError(f"{path}: {key} of row {name} is not a finite number")
    return float(value)


def spec_row(path, name):
    """Bounds of the [[spec]] row called name; a side that the row leaves open is None."""
    rows = read_toml(path, LimitsError, "limits").get("spec")
    if not isinstance(rows, list):
        raise LimitsError(f"{path}: no [[spec]] rows")
    matches = [entry for entry in rows if isinstance(entry, dict) and entry.get("name") == name]
    if len(matches) != 1:
        raise LimitsError(f"{path}: {len(matches)} rows named {name}, expected one")

    minimum = bound(path, name, matches[0], "min")
    maximum = bound(path, name, matches[0], "max")
    if minimum is None and maximum is None:
        raise LimitsError(f"{path}: row {name} has neither min nor max")
    if minimum is not None and maximum is not None and minimum > maximum:
        raise LimitsError(f"{path}: row {name} has min {minimum} above max {maximum}")
    return Row(name, minimum, maximum)
