# ------------------------------------------------------------------------------
# files.py               reading of the project's input files
# ------------------------------------------------------------------------------
import math
import tomllib
from pathlib import Path


def read_toml(path, error, what):
    """Parse a TOML file, raising error for a missing or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such {what} file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: {problem}") from problem


def finite_number(text, error, where):
    """A finite float from a field of a table; error names where it stood."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {text!r} is not finite")
    return value
