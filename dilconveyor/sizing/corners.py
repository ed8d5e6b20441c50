"""Corners of the CCII+ sign-off configuration."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# Root of the repository
ROOT = Path(__file__).resolve().parents[2]

# Configuration whose corners the sizing uses
DEFAULT = ROOT / "signoff" / "ccii.limits.toml"

# Process corners that the kit's model library holds
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Corners of the resistors and capacitors, nominal where an entry names none
PASSIVES = ("nom", "high", "low")


class UnknownCorner(ValueError):
    """A corner name that the configuration does not hold."""


class CornerFileError(ValueError):
    """A configuration whose corners cannot be read in full."""


@dataclass(frozen=True)
class Corner:
    """One corner: process, temperature in Celsius, supply in V and the corners of resistors and capacitors.

    The name alone tells two corners of one file apart, so equality leaves the passive corners out and
    a corner written without them still equals the one read.
    """

    name: str
    process: str
    temperature: float
    supply: float
    res: str = field(default="nom", compare=False)
    cap: str = field(default="nom", compare=False)


def shown(path):
    """Name a path from the repository root where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def number(entry, key, path, name):
    """Read a finite number of a corner entry."""
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerFileError(f"{shown(path)}: corner {name} has no numeric {key}, but {value!r}")
    return float(value)


def passive(entry, key, path, name):
    """Read the resistor or capacitor corner of a corner entry."""
    value = entry.get(key, "nom")
    if value not in PASSIVES:
        raise CornerFileError(f"{shown(path)}: corner {name} has {key} {value!r}, not one of {', '.join(PASSIVES)}")
    return value


def read_corners(path=DEFAULT):
    """Read every corner of a configuration, by name, in the file's order."""
    path = Path(path)
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerFileError(f"{shown(path)}: cannot read the corners ({error})") from None
    if not entries:
        raise CornerFileError(f"{shown(path)} has no [[corner]] entries")

    # Check each entry
    corners = {}
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise CornerFileError(f"{shown(path)}: a corner has no name")
        if name in corners:
            raise CornerFileError(f"{shown(path)}: corner {name} appears twice")
        process = entry.get("process")
        if process not in PROCESSES:
            raise CornerFileError(f"{shown(path)}: corner {name} has process {process!r}, "
                                  f"not one of {', '.join(PROCESSES)}")
        corners[name] = Corner(name, process, number(entry, "temp", path, name),
                               number(entry, "vdd", path, name), passive(entry, "res", path, name),
                               passive(entry, "cap", path, name))
    return corners


def read_bounds(path=DEFAULT):
    """Read the min and max of every specification row of a configuration, by row name."""
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerFileError(f"{shown(path)}: cannot read the rows ({error})") from None
    return {row["name"]: {key: float(row[key]) for key in ("min", "max") if key in row} for row in rows}


def corner(name, path=DEFAULT):
    """Return one corner of a configuration, or raise UnknownCorner."""
    corners = read_corners(path)
    if name not in corners:
        raise UnknownCorner(f"corner {name} is not in {shown(path)}")
    return corners[name]
