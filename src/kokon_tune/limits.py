"""Reader of the locked corners and rows in signoff/cdc.limits.toml."""

import math
from dataclasses import dataclass
from pathlib import Path

from .sizing import read_toml

DEFAULT = Path("signoff/cdc.limits.toml")
SECTIONS = ("typ", "bcs", "wcs")


class LimitsError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp_c: float
    res: str
    cap: str


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    limit: float
    sense: str
    unit: str
    stretch: bool
    samples: int

    def margin(self, value):
        """Margin of a figure against the limit, normalised by the limit; negative is a miss."""
        if self.sense == "max":
            return (self.limit - value) / abs(self.limit)
        return (value - self.limit) / abs(self.limit)


@dataclass(frozen=True)
class Limits:
    path: str
    corners: tuple
    rows: tuple

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise LimitsError(f"{self.path}: no corner {name!r}")

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise LimitsError(f"{self.path}: no row {name!r}")


def _fail(path, key, problem):
    raise LimitsError(f"{path}: {key}: {problem}")


def _finite(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(path, key, f"must be a finite number, not {value!r}")
    return float(value)


def load(path=DEFAULT):
    path = Path(path)
    data = read_toml(path, LimitsError)

    # corners
    corners = []
    for index, entry in enumerate(data.get("corner", [])):
        key = f"corner[{index}]"
        for name in ("name", "process", "vdd", "temp"):
            if name not in entry:
                _fail(path, f"{key}.{name}", "missing")
        sections = {name: entry.get(name, "typ") for name in ("res", "cap")}
        for name, section in sections.items():
            if section not in SECTIONS:
                _fail(path, f"{key}.{name}", f"must be one of {', '.join(SECTIONS)}, not {section!r}")
        corners.append(Corner(entry["name"], entry["process"], _finite(path, f"{key}.vdd", entry["vdd"]),
                              _finite(path, f"{key}.temp", entry["temp"]), sections["res"], sections["cap"]))
    if not corners:
        _fail(path, "corner", "holds no corner")

    return Limits(str(path), tuple(corners), _rows(path, data))


def own_rows(path, bench):
    """The project's own rows on a bench's figures, from a sign-off configuration that adds them."""
    path = Path(path)
    rows = [row for row in _rows(path, read_toml(path, LimitsError)) if row.figure.startswith(f"{bench}.")]
    if not rows:
        _fail(path, "spec", f"holds no row on a figure of the {bench} bench")
    return tuple(rows)


def _rows(path, data):
    rows = []
    for index, entry in enumerate(data.get("spec", [])):
        key = f"spec[{index}]"
        for name in ("name", "figure"):
            if name not in entry:
                _fail(path, f"{key}.{name}", "missing")
        senses = [sense for sense in ("max", "min") if sense in entry]
        if len(senses) != 1:
            _fail(path, key, "needs exactly one of max and min")
        rows.append(Row(entry["name"], entry["figure"], _finite(path, f"{key}.{senses[0]}", entry[senses[0]]),
                        senses[0], entry.get("unit", ""), bool(entry.get("stretch", False)),
                        int(entry.get("samples", 0))))
    return tuple(rows)
