"""Design space of the array problem, read from the [space] and [kref] tables of the sizing file."""

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

from ..sizing import METAL5_ENCLOSURE_UM, WIDE_METAL5_SPACE_UM, SizingError, read_toml

# variables, their suggestion step and the sizing field each moves
VARIABLES = {
    "unit_um": 0.01,
    "k": 0.005,
    "cs_um": 0.01,
    "csr_um": 0.01,
}


@dataclass(frozen=True)
class Space:
    bounds: dict
    array_area_um2: float


@dataclass(frozen=True)
class Kref:
    string_ohm: float
    sensor_max_f: float
    drive_parasitic_f: float
    sample_s: float

    def resistance(self, k):
        """Thevenin resistance of the KREF tap on its string."""
        return k * (1 - k) * self.string_ohm


def _fail(path, key, problem):
    raise SizingError(f"{path}: {key}: {problem}")


def _positive(path, table, prefix, name):
    value = table.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        _fail(path, f"{prefix}.{name}", f"must be a finite number above 0, not {value!r}")
    return float(value)


def load(path):
    path = Path(path)
    data = read_toml(path)

    # design space
    table = data.get("space")
    if not isinstance(table, dict):
        _fail(path, "space", "missing")
    # a sub-table is a block's own space
    unknown = sorted(name for name in set(table) - set(VARIABLES) - {"array_area_um2"}
                     if not isinstance(table[name], dict))
    if unknown:
        _fail(path, f"space.{unknown[0]}", "not a variable of the array problem")
    bounds = {}
    for name in VARIABLES:
        pair = table.get(name)
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in pair)):
            _fail(path, f"space.{name}", f"must be a pair of finite numbers [low, high], not {pair!r}")
        if not 0 < pair[0] < pair[1]:
            _fail(path, f"space.{name}", f"needs 0 < low < high, not {pair!r}")
        bounds[name] = (float(pair[0]), float(pair[1]))
    if bounds["k"][1] >= 1:
        _fail(path, "space.k", "k is a tap of VDD, so its bounds lie below 1")
    space = Space(bounds=bounds, array_area_um2=_positive(path, table, "space", "array_area_um2"))

    # KREF estimate
    kref = data.get("kref")
    if not isinstance(kref, dict):
        _fail(path, "kref", "missing")
    return space, Kref(
        string_ohm=_positive(path, kref, "kref", "string_ohm"),
        sensor_max_f=_positive(path, kref, "kref", "sensor_max_pf") * 1e-12,
        drive_parasitic_f=_positive(path, kref, "kref", "drive_parasitic_pf") * 1e-12,
        sample_s=_positive(path, kref, "kref", "sample_ns") * 1e-9,
    )


def candidate(sizing, parameters):
    """The sizing with a candidate's unit, k and bridges, at the least pitch its unit allows."""
    missing = sorted(set(VARIABLES) - set(parameters))
    if missing:
        raise ValueError(f"a candidate needs {', '.join(missing)}")
    unit = round(parameters["unit_um"], 3)
    bridges = tuple(dataclasses.replace(bridge, w_um=round(parameters[f"{bridge.name.lower()}_um"], 3),
                                        l_um=round(parameters[f"{bridge.name.lower()}_um"], 3))
                    for bridge in sizing.bridges)
    return dataclasses.replace(
        sizing,
        unit_w_um=unit,
        unit_l_um=unit,
        pitch_um=round(unit + 2 * METAL5_ENCLOSURE_UM + WIDE_METAL5_SPACE_UM, 3),
        bridges=bridges,
        k=round(parameters["k"], 4),
    )


def parameters_of(sizing):
    """The committed sizing as a point of the space."""
    bridges = {bridge.name: bridge.w_um for bridge in sizing.bridges}
    return {"unit_um": sizing.unit_w_um, "k": sizing.k, "cs_um": bridges["Cs"], "csr_um": bridges["Csr"]}


def on_grid(space, parameters, variables=VARIABLES):
    """The point of the space nearest to parameters, on the suggestion steps counted from each low bound."""
    point = {}
    for name, step in variables.items():
        low, high = space.bounds[name]
        value = low + round((float(parameters[name]) - low) / step) * step
        point[name] = round(min(max(value, low), high), 6)
    return point


def start(space, sizing):
    """Every search's first trial: the committed sizing, or the nearest point of the space."""
    return on_grid(space, parameters_of(sizing))


def write(text, sizing, note):
    """The sizing file's text with the array candidate `sizing` in it, marked with the run that found it."""
    from . import writing

    unit = writing.number(sizing.unit_w_um)
    text = writing.set_keys(text, "unit", {"w_um": unit, "l_um": unit})
    text = writing.set_keys(text, "array", {"pitch_um": writing.number(sizing.pitch_um)})
    text = writing.set_keys(text, "converter", {"k": writing.number(sizing.k)})
    for bridge in sizing.bridges:
        side = writing.number(bridge.w_um)
        text = writing.set_keys(text, f"bridges.{bridge.name}", {"w_um": side, "l_um": side})
    return writing.mark(text, "unit", note)
