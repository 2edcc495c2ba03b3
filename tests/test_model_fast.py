"""Fast form of the model: capacitances, codes, weights and linearity."""

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from kokon_tune import sizing as sizing_file
from kokon_tune.model import capacitors, fast

REPO = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def sizing():
    return sizing_file.load(REPO / "design" / "cdc.toml")


def unit_bridges(array):
    return dataclasses.replace(array, cs=array.unit, csr=array.unit)


# kit capacitances

def test_unit_capacitor_from_the_kit(sizing):
    # 1.5 fF/um2 over 10.3 um squared, and 0.04 fF/um around it
    assert capacitors.array(sizing, "typ").unit == pytest.approx(1.5e-15 * 10.3 ** 2 + 0.04e-15 * 4 * 10.3, rel=1e-9)
    assert capacitors.array(sizing, "bcs").unit == pytest.approx(1.35e-15 * 10.3 ** 2 + 0.04e-15 * 4 * 10.3, rel=1e-9)
    assert capacitors.array(sizing, "wcs").unit == pytest.approx(1.65e-15 * 10.3 ** 2 + 0.04e-15 * 4 * 10.3, rel=1e-9)


def test_wrong_kit_and_corner_fail(sizing):
    with pytest.raises(capacitors.KitError, match="nokit"):
        capacitors.cmim("typ", "nokit")
    with pytest.raises(capacitors.KitError, match="tt"):
        capacitors.cmim("tt")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(capacitors.KitError, match="no such folder"):
        capacitors.cmim("typ")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(capacitors.KitError, match="PDK_ROOT"):
        capacitors.cmim("typ")


def test_garbled_corner_section_fails(monkeypatch, tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerCAP.lib").write_text(".LIB cap_typ\n.param cap_carea = banana\n.ENDL cap_typ\n")
    (models / "capacitors_mod.lib").write_text(".model cmim_core C (TC1=0 TC2=0 TNOM=27 CJ=cap_carea CJSW=40E-18)\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(capacitors.KitError, match="banana"):
        capacitors.cmim("typ")
    with pytest.raises(capacitors.KitError, match="no section cap_bcs"):
        capacitors.cmim("bcs")


# codes against a hand calculation

def test_three_picofarads_at_typical_by_hand(sizing):
    # LSB = Cu/16 = 160.783/16 fF, and k Cx = 2100 fF reads 208.98 LSB. With no
    # offset the R4 trial exactly undoes the pedestal and is dropped, and R3 to
    # R0 add 15 LSB, which leaves one LSB of ranging residue on top: 209.98.
    array = unit_bridges(capacitors.array(sizing, "typ"))
    lsb = (1.5e-15 * 10.3 ** 2 + 0.04e-15 * 41.2) / 16
    result = fast.convert(array, 3e-12, 0.7)
    assert int(result.ranging.code) == 15
    assert int(result.main.code) == 209
    assert float(result.main.fractional) == pytest.approx(0.7 * 3e-12 / lsb + 1, abs=0.002)


def test_vy_unit_weight_by_hand(sizing):
    array = capacitors.array(sizing, "typ")
    cu, cs = array.unit, array.cs
    weights = fast.weights_lsb(array)
    assert weights["B0"] == pytest.approx(16 * cs / (15 * cu + cs), rel=1e-12)
    assert weights["B7"] == pytest.approx(128, rel=1e-12)
    ideal = fast.weights_lsb(unit_bridges(array))
    assert [ideal[b] for b in array.main] == pytest.approx([128, 64, 32, 16, 8, 4, 2, 1], rel=1e-12)


def test_codes_follow_the_capacitor_corner(sizing):
    codes = {cap: int(fast.convert(unit_bridges(capacitors.array(sizing, cap)), 3e-12, 0.7).main.code)
             for cap in capacitors.CAP_CORNERS}
    assert codes == {"typ": 209, "bcs": 232, "wcs": 191}


def test_vector_of_cases_matches_single_cases(sizing):
    array = capacitors.array(sizing, "typ")
    sensors = np.array([0.5e-12, 3e-12, 1.5e-12])
    offsets = np.array([0.0, 0.01, -0.01])
    together = fast.convert(array, sensors, 0.7, offset=offsets)
    for index in range(3):
        alone = fast.convert(array, sensors[index], 0.7, offset=offsets[index])
        assert together.main.fractional[index] == pytest.approx(float(alone.main.fractional), abs=1e-12)


def test_positive_offset_keeps_fewer_bits(sizing):
    array = capacitors.array(sizing, "typ")
    plus = fast.convert(array, 3e-12, 0.7, offset=0.01)
    minus = fast.convert(array, 3e-12, 0.7, offset=-0.01)
    assert int(plus.ranging.code) < int(minus.ranging.code)


def test_non_finite_case_fails(sizing):
    array = capacitors.array(sizing, "typ")
    with pytest.raises(ValueError, match="not finite"):
        fast.convert(array, np.array([3e-12, np.nan]), 0.7)
    with pytest.raises(ValueError, match="not finite"):
        fast.convert(array, 3e-12, 0.7, offset=np.inf)


# linearity from weights

def test_unit_bridges_give_an_ideal_array(sizing):
    linearity = fast.linearity(unit_bridges(capacitors.array(sizing, "typ")))
    assert linearity.dnl_lsb == pytest.approx(0, abs=1e-9)
    assert linearity.inl_lsb == pytest.approx(0, abs=1e-9)


def test_small_bridge_shows_at_the_carries(sizing):
    # VY bits sum to 15 w0 against 16 LSB for B4, so the carry into B4 is wide
    array = capacitors.array(sizing, "typ")
    weights = fast.weights_lsb(array)
    linearity = fast.linearity(array)
    assert linearity.dnl_lsb > 1.0
    assert linearity.dnl_code % 16 == 15
    assert sum(weights[b] for b in ("B3", "B2", "B1", "B0")) == pytest.approx(15 * weights["B0"], rel=1e-12)
