"""Figures of the drivers bench from what its deck prints, and its post script."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from kokon_tune.benches import BENCHES, BenchError
from kokon_tune.benches import drivers
from kokon_tune.limits import own_rows

REPO = Path(__file__).resolve().parents[1]
LSB_V = 0.004
STEP = 128 * LSB_V
TAU = 3e-9


def values(errors=None, tau=TAU):
    """An exponential step on every edge, as the deck prints it against the settled VX, errors in LSB added."""
    out = {"step_b7_up": STEP}
    for edge, time in drivers.EDGES.items():
        sense = 1 if edge.endswith("up") else -1
        for point, offset in drivers.POINTS.items():
            out[f"error_{edge}_{point}"] = -sense * STEP * math.exp(-offset / tau)
        if edge in drivers.TIMED:
            for crossing, share in drivers.CROSSINGS.items():
                out[f"{crossing}_{edge}"] = time - tau * math.log(1 - share)
    for (edge, point), error in (errors or {}).items():
        out[f"error_{edge}_{point}"] += error * LSB_V
    return out


def log(numbers):
    return "ngspice chatter\n" + "".join(f"{k} = {v:.12e}\n" for k, v in numbers.items())


def limit(name):
    return next(row.limit for row in own_rows(REPO / "signoff" / "cdc.toml", "drivers") if row.name == name)


def test_time_constant_by_hand():
    result = drivers.figures(values())
    assert result["msb_tau_up_ns"] == pytest.approx(TAU * 1e9)
    assert result["msb_tau_down_ns"] == pytest.approx(TAU * 1e9)
    # 40 ns is 13.3 time constants, so 128 LSB leave 128 e^-13.3 LSB
    assert result["settle_lsb"] == pytest.approx(128 * math.exp(-40e-9 / TAU), rel=1e-3)
    assert result["settle_20ns_lsb"] == pytest.approx(128 * math.exp(-20e-9 / TAU), rel=1e-3)
    assert result["lsb_mv"] == pytest.approx(4.0)


def test_just_past_the_limits():
    for name, point, row in (("settle_lsb", "at40", "drivers_settle"),
                             ("settle_20ns_lsb", "at20", "drivers_settle_1msps")):
        bar = limit(row)
        past = drivers.figures(values({("r7_down", point): bar + 0.001}, tau=0.5e-9))[name]
        inside = drivers.figures(values({("r7_down", point): bar - 0.001}, tau=0.5e-9))[name]
        assert inside < bar < past


def test_largest_is_taken_in_both_orders():
    one = drivers.figures(values({("b7_up", "at40"): 0.2, ("r7_down", "at40"): -0.1}, tau=0.5e-9))
    other = drivers.figures(values({("b7_up", "at40"): 0.1, ("r7_down", "at40"): -0.2}, tau=0.5e-9))
    assert one["settle_lsb"] == pytest.approx(0.2, rel=1e-6)
    assert other["settle_lsb"] == pytest.approx(0.2, rel=1e-6)


def test_missing_garbled_and_degenerate_logs_fail():
    text = log(values())
    with pytest.raises(BenchError, match="no value for error_r7_up_at40"):
        BENCHES["drivers"].read(text.replace("error_r7_up_at40", "error_r7_up_at41"))
    with pytest.raises(BenchError, match="garbled"):
        BENCHES["drivers"].read(text.replace("t99_b7_up = ", "t99_b7_up = ?"))
    with pytest.raises(BenchError, match="not finite"):
        BENCHES["drivers"].read(text + "step_b7_up = inf\n")
    flat = values()
    flat["step_b7_up"] = 0.0
    with pytest.raises(BenchError, match="no LSB"):
        drivers.figures(flat)
    swapped = values()
    swapped["t90_b7_down"], swapped["t99_b7_down"] = swapped["t99_b7_down"], swapped["t90_b7_down"]
    with pytest.raises(BenchError, match="not in that order"):
        drivers.figures(swapped)


def test_post_script(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log(values()))
    run = subprocess.run([sys.executable, str(REPO / "benches" / "drivers.py"), str(path)],
                         capture_output=True, text=True, cwd=REPO)
    assert run.returncode == 0, run.stderr
    assert "msb_tau_up_ns = 3\n" in run.stdout
    path.write_text(log(values()).replace("t90_b7_up", "t90_b7_sideways"))
    run = subprocess.run([sys.executable, str(REPO / "benches" / "drivers.py"), str(path)],
                         capture_output=True, text=True, cwd=REPO)
    assert run.returncode == 1 and "no value for t90_b7_up" in run.stderr


def test_deck_measures_what_the_reader_wants():
    deck = (REPO / "benches" / "drivers.sp").read_text()
    for name in drivers.names():
        assert f"print {name}" in deck, name


def test_an_error_far_under_a_microvolt_still_resolves(tmp_path):
    # 40 ns after the edge VX is 5 nV from its settled value, 1.25e-6 LSB; two readings
    # of VX near 1.65 V would have printed the same number
    path = tmp_path / "run.log"
    path.write_text(log(values({("b7_down", "at40"): 5e-9 / LSB_V}, tau=0.5e-9)))
    run = subprocess.run([sys.executable, str(REPO / "benches" / "drivers.py"), str(path)],
                         capture_output=True, text=True, cwd=REPO)
    assert run.returncode == 0, run.stderr
    figure = float(next(line for line in run.stdout.splitlines() if line.startswith("settle_lsb")).split("=")[1])
    assert figure == pytest.approx(5e-9 / LSB_V, rel=1e-4)
