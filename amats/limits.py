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
    unit: str = ""
    about: str = ""
    stretch: bool = False
    samples: int = 0
    statistic: str = "worst"
    conditions: tuple = ()
    corners: tuple = ()

    def margin(self, value):
        """How far value lies inside the nearer bound; negative outside."""
        return min(sign * (value - bar) for sign, bar in ((1, self.minimum), (-1, self.maximum)) if bar is not None)

    def worst(self, values):
        # The worst value has the least margin. That is the least one for a
        # min row and the greatest for a max row. For a row with both bounds
        # it is the one farthest outside, or the one nearest a bound when all
        # are inside. Of equal margins the first is taken.
        return min(values, key=self.margin)


def bound(path, name, entry, key):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LimitsError(f"{path}: {key} of row {name} is not a finite number")
    return float(value)


def setting(path, name, entry, key, kind, default):
    value = entry.get(key, default)
    if not isinstance(value, kind) or (kind is int and isinstance(value, bool)):
        raise LimitsError(f"{path}: {key} of row {name} is not a {kind.__name__}")
    return value


def row_of(path, entry):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise LimitsError(f"{path}: a [[spec]] row has no name")

    minimum = bound(path, name, entry, "min")
    maximum = bound(path, name, entry, "max")
    if minimum is None and maximum is None:
        raise LimitsError(f"{path}: row {name} has neither min nor max")
    if minimum is not None and maximum is not None and minimum > maximum:
        raise LimitsError(f"{path}: row {name} has min {minimum} above max {maximum}")

    conditions = setting(path, name, entry, "at", dict, {})
    corners = setting(path, name, entry, "corners", list, [])
    if not all(isinstance(corner, str) and corner for corner in corners):
        raise LimitsError(f"{path}: corners of row {name} is not a list of corner names")
    return Row(name, minimum, maximum,
               unit=setting(path, name, entry, "unit", str, ""),
               about=setting(path, name, entry, "about", str, ""),
               stretch=setting(path, name, entry, "stretch", bool, False),
               samples=setting(path, name, entry, "samples", int, 0),
               statistic=setting(path, name, entry, "statistic", str, "worst"),
               conditions=tuple(sorted(key.lower() for key in conditions)),
               corners=tuple(corners))


def spec_rows(path, data):
    """Every [[spec]] row of one parsed file, in order; none if it has no rows."""
    rows = data.get("spec", [])
    if not isinstance(rows, list) or not all(isinstance(entry, dict) for entry in rows):
        raise LimitsError(f"{path}: spec is not a list of [[spec]] tables")
    return [row_of(path, entry) for entry in rows]


def spec_row(path, name):
    """Bounds of the [[spec]] row called name; a side that the row leaves open is None."""
    rows = read_toml(path, LimitsError, "limits").get("spec")
    if not isinstance(rows, list):
        raise LimitsError(f"{path}: no [[spec]] rows")
    matches = [entry for entry in rows if isinstance(entry, dict) and entry.get("name") == name]
    if len(matches) != 1:
        raise LimitsError(f"{path}: {len(matches)} rows named {name}, expected one")
    return row_of(path, matches[0])
