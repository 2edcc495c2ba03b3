"""Sensor cases of tests/cases, one TOML file a sensor."""

import math
from dataclasses import dataclass
from pathlib import Path

from ..sizing import read_toml
from .capacitors import CAP_CORNERS, NOMINAL_TEMP_C

SENSOR_KEYS = ("variable_pf", "initial_pf", "vx_parasitic_pf", "cxd_parasitic_pf", "series_ohm")
CONDITION_KEYS = ("k", "vdd", "ranging_vdd", "cap", "temp_c", "offset_mv",
                  "injection_vx_fc", "injection_vy_fc", "injection_vyr_fc")
ARRAY_KEYS = ("vy_parasitic_ff", "vyr_parasitic_ff")


class CaseError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    """One sensor and the conditions it is converted under, in SI units."""
    name: str
    variable: float
    initial: float
    vx_parasitic: float
    cxd_parasitic: float
    series: float
    k: float
    vdd: float
    ranging_vdd: float
    cap: str
    temp_c: float
    offset: float
    injection: tuple
    vy_parasitic: float
    vyr_parasitic: float


def _fail(path, key, problem):
    raise CaseError(f"{path}: {key}: {problem}")


def _number(path, table, prefix, key, default=None, low=None, high=None, low_open=False):
    name = f"{prefix}.{key}"
    if key not in table:
        if default is None:
            _fail(path, name, "missing")
        return default
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(path, name, f"must be a finite number, not {value!r}")
    if low is not None and (value < low or (low_open and value == low)):
        _fail(path, name, f"must be {'above' if low_open else 'at least'} {low}, not {value!r}")
    if high is not None and value >= high:
        _fail(path, name, f"must lie below {high}, not {value!r}")
    return float(value)


def _table(path, data, key, keys, required):
    if key not in data:
        if required:
            _fail(path, key, "missing")
        return {}
    table = data[key]
    if not isinstance(table, dict):
        _fail(path, key, "must be a table")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        _fail(path, f"{key}.{unknown[0]}", "unknown key")
    return table


def load(path, default_k):
    path = Path(path)
    data = read_toml(path, CaseError)
    unknown = sorted(set(data) - {"sensor", "conditions", "array"})
    if unknown:
        _fail(path, unknown[0], "unknown table")

    # sensor
    sensor = _table(path, data, "sensor", SENSOR_KEYS, required=True)
    values = {key: _number(path, sensor, "sensor", key, low=0.0) for key in SENSOR_KEYS}
    if values["variable_pf"] == 0 and values["initial_pf"] == 0:
        _fail(path, "sensor", "holds no capacitance")

    # conditions
    conditions = _table(path, data, "conditions", CONDITION_KEYS, required=False)
    k = _number(path, conditions, "conditions", "k", default=default_k, low=0.0, high=1.0, low_open=True)
    vdd = _number(path, conditions, "conditions", "vdd", default=3.3, low=0.0, low_open=True)
    cap = conditions.get("cap", "typ")
    if cap not in CAP_CORNERS:
        _fail(path, "conditions.cap", f"must be one of {', '.join(CAP_CORNERS)}, not {cap!r}")
    injection = tuple(
        _number(path, conditions, "conditions", f"injection_{node}_fc", default=0.0) * 1e-15
        for node in ("vx", "vy", "vyr"))

    # array parasitics
    array = _table(path, data, "array", ARRAY_KEYS, required=False)
    return Case(
        name=path.stem,
        variable=values["variable_pf"] * 1e-12,
        initial=values["initial_pf"] * 1e-12,
        vx_parasitic=values["vx_parasitic_pf"] * 1e-12,
        cxd_parasitic=values["cxd_parasitic_pf"] * 1e-12,
        series=values["series_ohm"],
        k=k,
        vdd=vdd,
        ranging_vdd=_number(path, conditions, "conditions", "ranging_vdd", default=vdd, low=0.0, low_open=True),
        cap=cap,
        temp_c=_number(path, conditions, "conditions", "temp_c", default=NOMINAL_TEMP_C),
        offset=_number(path, conditions, "conditions", "offset_mv", default=0.0) * 1e-3,
        injection=injection,
        vy_parasitic=_number(path, array, "array", "vy_parasitic_ff", default=0.0, low=0.0) * 1e-15,
        vyr_parasitic=_number(path, array, "array", "vyr_parasitic_ff", default=0.0, low=0.0) * 1e-15,
    )


def load_folder(folder, default_k):
    folder = Path(folder)
    paths = sorted(folder.glob("*.toml"))
    if not paths:
        raise CaseError(f"{folder}: holds no case file")
    return [load(path, default_k) for path in paths]
