"""Sensor case files."""

from pathlib import Path

import pytest

from kokon_tune.model.cases import CaseError, load, load_folder

CASES = Path(__file__).resolve().parent / "cases"
CLEAN = """\
[sensor]
variable_pf = 3.0
initial_pf = 0.0
vx_parasitic_pf = 0.0
cxd_parasitic_pf = 0.0
series_ohm = 100.0
"""


def write(tmp_path, text):
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


def fails(path, key):
    with pytest.raises(CaseError) as error:
        load(path, 0.7)
    assert str(error.value).startswith(f"{path}: {key}")


def test_committed_cases_hold_every_required_case():
    cases = {case.name: case for case in load_folder(CASES, 0.7)}
    for name in ("sensor_0p5pf", "sensor_1p5pf", "sensor_3pf", "ranging_initial", "offset_plus_10mv",
                 "offset_minus_10mv", "vx_parasitic_50pf"):
        assert name in cases
    assert cases["sensor_3pf"].variable == pytest.approx(3e-12)
    assert cases["ranging_initial"].initial > 0
    assert cases["offset_plus_10mv"].offset == pytest.approx(0.01)
    assert cases["offset_minus_10mv"].offset == pytest.approx(-0.01)
    assert cases["vx_parasitic_50pf"].vx_parasitic == pytest.approx(50e-12)
    assert all(case.k == 0.7 for case in cases.values())


def test_defaults(tmp_path):
    case = load(write(tmp_path, CLEAN), 0.65)
    assert (case.k, case.vdd, case.ranging_vdd, case.cap, case.temp_c, case.offset) == (0.65, 3.3, 3.3, "typ", 27.0, 0.0)


def test_missing_file(tmp_path):
    with pytest.raises(CaseError, match="cannot be read"):
        load(tmp_path / "absent.toml", 0.7)


def test_empty_folder(tmp_path):
    with pytest.raises(CaseError, match="holds no case file"):
        load_folder(tmp_path, 0.7)


def test_garbled_file(tmp_path):
    with pytest.raises(CaseError, match="not valid TOML"):
        load(write(tmp_path, "[sensor\nvariable_pf = "), 0.7)


def test_missing_key(tmp_path):
    fails(write(tmp_path, CLEAN.replace("series_ohm = 100.0\n", "")), "sensor.series_ohm: missing")


def test_unknown_key_and_table(tmp_path):
    fails(write(tmp_path, CLEAN + "variable = 2\n"), "sensor.variable: unknown key")
    fails(write(tmp_path, CLEAN + "[sensors]\n"), "sensors: unknown table")


def test_text_for_a_number(tmp_path):
    fails(write(tmp_path, CLEAN.replace("3.0", '"3.0"')), "sensor.variable_pf: must be a finite number")


def test_negative_capacitance(tmp_path):
    fails(write(tmp_path, CLEAN.replace("initial_pf = 0.0", "initial_pf = -1e-6")), "sensor.initial_pf")


def test_no_capacitance(tmp_path):
    fails(write(tmp_path, CLEAN.replace("3.0", "0.0")), "sensor: holds no capacitance")


def test_k_just_past_its_limits(tmp_path):
    load(write(tmp_path, CLEAN + "[conditions]\nk = 0.999\n"), 0.7)
    fails(write(tmp_path, CLEAN + "[conditions]\nk = 1.0\n"), "conditions.k")
    fails(write(tmp_path, CLEAN + "[conditions]\nk = 0.0\n"), "conditions.k")


def test_unknown_corner(tmp_path):
    fails(write(tmp_path, CLEAN + '[conditions]\ncap = "tt"\n'), "conditions.cap")
