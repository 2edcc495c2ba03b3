"""Screens that the optimiser runs before any simulation."""

import dataclasses
import math
from pathlib import Path

import pytest

from kokon_tune import limits as limits_file
from kokon_tune import sizing as sizing_file
from kokon_tune.model import capacitors, fast, screens
from kokon_tune.optimise import space

REPO = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def sizing():
    return sizing_file.load(REPO / "design" / "cdc.toml")


@pytest.fixture(scope="module")
def limits():
    return limits_file.load(REPO / "signoff" / "cdc.limits.toml")


def point(corner, headroom, floor=10.0, span=3e-12, lowest=200.0):
    def at(fractional, ranging_fractional=16.5):
        return screens.SpanPoint(0.0, 16, ranging_fractional, fractional)

    offsets = screens.OffsetSpan(highest=at(255 - headroom), lowest=at(lowest), ranging_floor=at(lowest, floor))
    return screens.HeadroomPoint(corner, offsets, headroom, 0.01, span)


# headroom and ranging range

def test_committed_sizing_fits_at_every_corner(sizing, limits):
    headroom = screens.headroom(sizing, limits.corners, 0.01)
    assert headroom.passed
    assert headroom.worst_code.corner == "fast_cold"
    assert headroom.worst_low.corner == "slow_hot"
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


def test_ranging_floor_and_lowest_code_just_past_zero():
    assert screens.Headroom((point("a", 5, floor=0.001),), 255).passed
    assert not screens.Headroom((point("a", 5, floor=-0.001),), 255).passed
    assert screens.Headroom((point("a", 5, lowest=0.001),), 255).passed
    assert not screens.Headroom((point("a", 5, lowest=-0.001),), 255).passed


def test_offset_beyond_the_pedestal_empties_the_ranging_frame(sizing, limits):
    # with no sensor on VX the 16 LSB pedestal is about 100 mV at the comparator
    assert screens.headroom(sizing, limits.corners[:1], 0.08).passed
    headroom = screens.headroom(sizing, limits.corners[:1], 0.15)
    assert not headroom.passed
    assert headroom.worst_floor.span.ranging_floor.offset == 0.15
    assert headroom.worst_floor.ranging_floor < 0


def test_worst_point_in_both_orders():
    low = point("a", 5.0, floor=2.0, span=1e-12, lowest=190.0)
    high = point("b", 20.0, floor=1.0, span=2e-12, lowest=180.0)
    for points in ((low, high), (high, low)):
        headroom = screens.Headroom(points, 255)
        assert headroom.worst_code.corner == "a"
        assert headroom.worst_low.corner == "b"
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


# whole offset interval

SEED_41_BEST = {"unit_um": 9.57, "k": 0.66, "cs_um": 9.54, "csr_um": 9.07}
SEED_3_BEST = {"unit_um": 8.81, "k": 0.555, "cs_um": 8.65, "csr_um": 7.56}


def test_overflow_at_zero_offset_fails_the_screen(sizing, limits):
    # At 0 mV the R4 ranging trial is an exact tie, the ranging code rests at 15
    # with a whole LSB of residue, and the 3 pF sensor reads 255.676 at fast_cold
    for parameters, highest in ((SEED_41_BEST, 255.676), (SEED_3_BEST, 256.217)):
        headroom = screens.headroom(space.sized(sizing, parameters), limits.corners, 0.01)
        assert not headroom.passed
        assert headroom.worst_code.corner == "fast_cold"
        assert 255 - headroom.worst_code.headroom_codes == pytest.approx(highest, abs=0.002)


def test_offset_span_by_hand(sizing):
    # Unit bridges at typical: the ranging fractional code is 16 at -1 uV and falls by
    # one for every ranging step at the comparator. Its changes lie at -1 uV + n steps,
    # the main code reads k Cx_val plus the ranging residue plus the gain error
    # -Vos Cx_val / VDD, and the residue is 1 just right of a change and 0 just left of it.
    array = dataclasses.replace(capacitors.array(sizing, "typ"), cs=0, csr=0)
    array = dataclasses.replace(array, cs=array.unit, csr=array.unit)
    span = screens.offset_span(array, 3e-12, 0.7, 3.3, 0.01)
    step = array.lsb * 3.3 / screens.total_capacitance(array, 0.0)
    sensor = screens.total_capacitance(array, 3e-12) - screens.total_capacitance(array, 0.0)

    def main(offset, residue):
        return 0.7 * 3e-12 / array.lsb + residue - offset * sensor / 3.3 / array.lsb

    def residue(offset):
        return (16 - (offset + 1e-6) / step) % 1

    first = -1e-6 + math.ceil((-0.01 + 1e-6) / step) * step
    last = -1e-6 + math.floor((0.01 + 1e-6) / step) * step
    assert span.highest.fractional == pytest.approx(max(main(first, 1.0), main(-0.01, residue(-0.01))), abs=0.002)
    assert span.lowest.fractional == pytest.approx(min(main(last, 0.0), main(0.01, residue(0.01))), abs=0.002)
    assert span.highest.ranging_fractional - span.highest.ranging_code == pytest.approx(1.0, abs=0.001)


def test_offset_span_of_no_offset_is_the_plain_conversion(sizing):
    array = capacitors.array(sizing, "typ")
    span = screens.offset_span(array, 3e-12, 0.7, 3.3, 0.0)
    plain = float(fast.convert(array, 3e-12, 0.7).main.fractional)
    assert span.highest.fractional == span.lowest.fractional == pytest.approx(plain, abs=1e-9)


def test_offset_span_refuses_a_bad_limit(sizing):
    array = capacitors.array(sizing, "typ")
    for limit in (math.nan, -0.01):
        with pytest.raises(ValueError, match="offset span"):
            screens.offset_span(array, 3e-12, 0.7, 3.3, limit)
