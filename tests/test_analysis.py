"""Linearity of the SAR from its bit weights."""

import numpy as np
import pytest

from kokon_tune.analysis import linearity, sar_code, transitions

IDEAL = [128, 64, 32, 16, 8, 4, 2, 1]


def with_weight(bit, weight):
    weights = list(IDEAL)
    weights[7 - bit] = weight
    return weights


# ideal array

def test_ideal_weights():
    result = linearity(IDEAL)
    assert np.all(result.dnl == 0) and np.all(result.inl == 0)
    assert result.missing_codes == ()
    assert sar_code(IDEAL, np.array([100.5, 255.5])).tolist() == [100, 255]


# hand calculations

def test_bit3_large():
    # Bit 3 at 8.5 puts every code with bit 3 set 0.5 high, so T(c) = c + 0.5 * bit3(c).
    # T(1) = 1 and T(255) = 255.5, so the LSB is 254.5 / 254.
    # Carry into bit 3 (code 7) is 1.5 wide, DNL = 1.5 * 254 / 254.5 - 1 = 253 / 509.
    # Carry out of bit 3 (code 15) is 0.5 wide, DNL = 0.5 * 254 / 254.5 - 1 = -255 / 509.
    # INL = (254 * bit3(c) - (c - 1)) / 509, largest at code 8 (247 / 509), code 247 gives -246 / 509.
    result = linearity(with_weight(3, 8.5))
    assert result.dnl[7 - 1] == pytest.approx(253 / 509, abs=1e-9)
    assert result.dnl[15 - 1] == pytest.approx(-255 / 509, abs=1e-9)
    assert (result.dnl_code, result.dnl_lsb) == (15, pytest.approx(255 / 509, abs=1e-9))
    assert result.inl[247 - 1] == pytest.approx(-246 / 509, abs=1e-9)
    assert (result.inl_code, result.inl_lsb) == (8, pytest.approx(247 / 509, abs=1e-9))
    assert result.missing_codes == ()


def test_bit4_short_misses_codes():
    # Bit 4 at 15 equals the 15 below it, so x = 32k + 15 already keeps bit 4 and
    # code 32k + 15 never appears. Code 32k + 31 is 2 wide and the LSB is 253 / 254.
    result = linearity(with_weight(4, 15.0))
    missing = [32 * k + 15 for k in range(8)]
    assert list(result.missing_codes) == missing
    assert result.dnl[np.array(missing) - 1].tolist() == [-1.0] * 8
    assert result.dnl[31 - 1] == pytest.approx(2 * 254 / 253 - 1, abs=1e-9)


def test_edges_match_the_sar():
    weights = with_weight(4, 15.0)
    edges = transitions(weights)
    codes = np.arange(1, 256)
    shown = np.diff(np.append(edges, np.inf)) > 0
    assert np.array_equal(sar_code(weights, edges[shown]), codes[shown])
    assert np.all(sar_code(weights, np.nextafter(edges[shown], -np.inf)) < codes[shown])


# worst code

@pytest.mark.parametrize("weights, dnl_code, inl_code", [
    # MSB at 127.5: one narrow step at 127 (DNL -253/507), INL -127/507 at 128
    (with_weight(7, 127.5), 127, 128),
    # bit 1 at 2.25: every code 4k + 3 ties at DNL -255/1017, INL 253/1017 at code 2
    (with_weight(1, 2.25), 3, 2),
], ids=["high-bit-short", "low-bit-long"])
def test_worst_code(weights, dnl_code, inl_code):
    result = linearity(weights)
    assert (result.dnl_code, result.inl_code) == (dnl_code, inl_code)


# validation

@pytest.mark.parametrize("weights, problem", [
    (with_weight(0, 0.0), "zero or negative"),
    (with_weight(0, -1e-18), "zero or negative"),
    (with_weight(7, float("nan")), "weight 0 is NaN"),
    (with_weight(0, float("nan")), "weight 7 is NaN"),
    (with_weight(5, float("inf")), "infinite"),
    ([1.0], "at least 2"),
    ([], "empty"),
    (np.ones((2, 4)), "1-D"),
    ([1e308, 1e308], "overflow"),
], ids=["zero", "negative", "nan-first", "nan-last", "inf", "single", "empty", "2-d", "overflow"])
def test_bad_weights(weights, problem):
    for check in (linearity, transitions, lambda w: sar_code(w, [1.0])):
        with pytest.raises(ValueError, match=problem):
            check(weights)


def test_nan_input():
    with pytest.raises(ValueError, match="finite"):
        sar_code(IDEAL, [1.0, float("nan")])
