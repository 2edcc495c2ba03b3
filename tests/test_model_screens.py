"""Screens that the optimiser runs before any simulation."""

import dataclasses
from pathlib import Path

import pytest

from kokon_tune import limits as limits_file
from kokon_tune import sizing as sizing_file
from kokon_tune.model import capacitors, fast, screens

REPO = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def sizing():
    return sizing_file.load(REPO / "design" / "cdc.toml")


@pytest.fixture(scope="module")
def limits():
    return limits_file.load(REPO / "signoff" / "cdc.limits.toml")


def point(corner, headroom, floor=10.0, span=3e-12):
    return screens.HeadroomPoint(corner, 0.01, 255 - headroom, headroom, floor, span)


# headroom and ranging range

def test_committed_sizing_fits_at_every_corner(sizing, limits):
    headroom = screens.headroom(sizing, limits.corners, 0.01)
    assert headroom.passed
    assert headroom.worst_code.corner == "fast_cold"
    assert headroom.worst_code.offset == -0.01
    assert 2e-12 < headroom.worst_range.ranging_range < 4e-12


def test_large_k_overflows_at_fast_cold(sizing, limits):
    headroom = screens.headroom(sizing, limits.corners, 0.01, k=0.8)
    assert not headroom.passed
    assert headroom.worst_code.corner == "fast_cold"
    assert headroom.worst_code.headroom_codes < 0


def test_headroom_just_past_full_scale():
    assert screens.Headroom((point("a", 0.001),), 255).passed
    assert not screens.Headroom((point("a", -0.001),), 255).passed
    assert not screens.Headroom((point("a", 0.0),), 255).passed


def test_ranging_floor_just_past_zero():
    assert screens.Headroom((point("a", 5, floor=0.001),), 255).passed
    assert not screens.Headroom((point("a", 5, floor=-0.001),), 255).passed


def test_offset_beyond_the_pedestal_empties_the_ranging_frame(sizing, limits):
    # with no sensor on VX the 16 LSB pedestal is about 100 mV at the comparator
    assert screens.headroom(sizing, limits.corners[:1], 0.08).passed
    headroom = screens.headroom(sizing, limits.corners[:1], 0.15)
    assert not headroom.passed
    assert headroom.worst_floor.offset == 0.15
    assert headroom.worst_floor.ranging_floor < 0


def test_worst_point_in_both_orders():
    low, high = point("a", 5.0, floor=2.0, span=1e-12), point("b", 20.0, floor=1.0, span=2e-12)
    for points in ((low, high), (high, low)):
        headroom = screens.Headroom(points, 255)
        assert headroom.worst_code.corner == "a"
        assert headroom.worst_floor.corner == "b"
        assert headroom.worst_range.corner == "a"


def test_ranging_range_by_hand(sizing, limits):
    # Unit bridges and no offset: the ranging code reaches 255 when k Cx_init
    # plus the 16 LSB pedestal reaches 255 LSB, so Cx_init = 239 LSB / k
    array = dataclasses.replace(capacitors.array(sizing, "typ"), cs=1, csr=1)
    array = dataclasses.replace(array, cs=array.unit, csr=array.unit)
    span = screens._ranging_range(array, 0.7, 3.3, 0.0, 255)
    assert span == pytest.approx(239 * array.lsb / 0.7, rel=1e-3)


# KREF settling

def test_kref_rule_just_past_nine_time_constants():
    assert screens.kref_settling(33e3, 3e-12, 1e-12, 9 * 33e3 * 4e-12).passed
    assert not screens.kref_settling(33e3, 3e-12, 1e-12, 9 * 33e3 * 4e-12 * 0.999).passed
    assert not screens.kref_settling(33e3 * 1.001, 3e-12, 1e-12, 9 * 33e3 * 4e-12).passed


def test_kref_rule_at_the_planned_sampling_phase():
    assert screens.kref_settling(33e3, 3e-12, 1e-12, 1.2e-6).time_constants == pytest.approx(1.2e-6 / (33e3 * 4e-12))


def test_kref_rule_refuses_bad_input():
    for values in ((0, 3e-12, 1e-12, 1e-6), (33e3, float("nan"), 0, 1e-6), (33e3, 3e-12, -1e-12, 1e-6)):
        with pytest.raises(ValueError):
            screens.kref_settling(*values)


# offset gain error and supply shift

def test_gain_error_by_hand(sizing, limits):
    # -Vos Cx_val / VDD in LSB: -10 mV * 3 pF / 3.3 V / (160.783 fF / 16) = -0.905
    effects = screens.offset_effects(sizing, limits.corners[:1], 0.01, 1.0)
    lsb = (1.5e-15 * 10.3 ** 2 + 0.04e-15 * 41.2) / 16
    assert effects.points[0].gain_error_lsb == pytest.approx(-0.01 * 3e-12 / 3.3 / lsb, rel=1e-9)


def test_gain_error_against_the_conversion(sizing, limits):
    # With unit bridges the conversion reads k Cx_val plus the ranging residue plus the gain error
    array = dataclasses.replace(capacitors.array(sizing, "typ"), cs=0, csr=0)
    array = dataclasses.replace(array, cs=array.unit, csr=array.unit)
    result = fast.convert(array, 3e-12, 0.7, offset=0.01)
    residue = float(result.ranging.fractional - result.ranging.code)
    gain = float(result.main.fractional) - residue - 0.7 * 3e-12 / array.lsb
    total_sensor = screens.total_capacitance(array, 3e-12) - screens.total_capacitance(array, 0.0)
    assert gain == pytest.approx(-0.01 * total_sensor / 3.3 / array.lsb, abs=0.01)
    assert gain < 0


def test_supply_shift_by_hand(sizing, limits):
    array = capacitors.array(sizing, "typ")
    cu, cs, csr = array.unit, array.cs, array.csr
    total = 3e-12 + 30 * cu + cs * 15 * cu / (15 * cu + cs) + csr * 15 * cu / (15 * cu + csr)
    effects = screens.offset_effects(sizing, limits.corners[:1], 0.01, 1.0)
    assert effects.points[0].supply_shift_lsb == pytest.approx(0.01 * total * (1 / 3.0 - 1 / 3.6) / array.lsb, rel=1e-9)


def test_supply_shift_against_the_conversion(sizing, limits):
    # the fast form's codes, ranging at 3.3 V and converting at 3.0 and 3.6 V
    array = dataclasses.replace(capacitors.array(sizing, "typ"), cs=0, csr=0)
    array = dataclasses.replace(array, cs=array.unit, csr=array.unit)
    low = fast.convert(array, 3e-12, 0.7, vdd=3.0, ranging_vdd=3.3, offset=0.01)
    high = fast.convert(array, 3e-12, 0.7, vdd=3.6, ranging_vdd=3.3, offset=0.01)
    shift = float(high.main.fractional - low.main.fractional)
    total = screens.total_capacitance(array, 3e-12)
    assert shift == pytest.approx(0.01 * total * (1 / 3.0 - 1 / 3.6) / array.lsb, abs=0.01)
    assert shift > 0


def test_supply_shift_just_past_its_limit(sizing, limits):
    limit = limits.row("supply_shift").limit
    reference = screens.offset_effects(sizing, limits.corners, 0.01, limit).worst.supply_shift_lsb
    at_limit = 0.01 * limit / reference
    assert screens.offset_effects(sizing, limits.corners, at_limit * 0.999, limit).passed
    assert not screens.offset_effects(sizing, limits.corners, at_limit * 1.001, limit).passed


def test_worst_supply_shift_in_both_orders():
    small, large = screens.OffsetPoint("a", 0.9, 0.4), screens.OffsetPoint("b", 0.9, 0.6)
    assert screens.OffsetEffects((small, large), 1.0).worst.corner == "b"
    assert screens.OffsetEffects((large, small), 1.0).worst.corner == "b"
