"""Reader of the locked corners and rows."""

from pathlib import Path

import pytest

from kokon_tune.limits import LimitsError, load

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "cdc.limits.toml"


def test_locked_corners_and_rows():
    limits = load(LIMITS)
    assert [(c.name, c.cap, c.vdd, c.temp_c) for c in limits.corners] == [
        ("typical", "typ", 3.3, 27.0), ("slow_hot", "wcs", 3.0, 85.0), ("fast_cold", "bcs", 3.6, -40.0)]
    assert (limits.row("supply_shift").limit, limits.row("supply_shift").sense) == (1.0, "max")
    assert limits.row("rate").sense == "min"
    assert limits.row("enob").stretch


def test_margin_sense():
    limits = load(LIMITS)
    assert limits.row("dnl").margin(0.5) == pytest.approx(1 / 3)
    assert limits.row("dnl").margin(1.0) == pytest.approx(-1 / 3)
    assert limits.row("rate").margin(750) == pytest.approx(0.5)
    assert limits.row("rate").margin(250) == pytest.approx(-0.5)


def test_unknown_row_and_corner():
    limits = load(LIMITS)
    with pytest.raises(LimitsError, match="no row"):
        limits.row("speed")
    with pytest.raises(LimitsError, match="no corner"):
        limits.corner("nominal")


def test_missing_and_garbled(tmp_path):
    with pytest.raises(LimitsError, match="cannot be read"):
        load(tmp_path / "absent.toml")
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\n")
    with pytest.raises(LimitsError, match="not valid TOML"):
        load(path)
    path.write_text('[[corner]]\nname = "typical"\nprocess = "tt"\nvdd = 3.3\n')
    with pytest.raises(LimitsError, match="temp: missing"):
        load(path)
    path.write_text('[[corner]]\nname = "t"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n'
                    '[[spec]]\nname = "dnl"\nfigure = "linearity.dnl_lsb"\nmax = 1\nmin = 0\n')
    with pytest.raises(LimitsError, match="exactly one of max and min"):
        load(path)
