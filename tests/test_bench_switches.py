"""Figures of the switches bench from what its deck prints, and its post script."""

import subprocess
import sys
from pathlib import Path

import pytest

from kokon_tune.benches import BENCHES, BenchError
from kokon_tune.benches import switches
from kokon_tune.limits import own_rows

REPO = Path(__file__).resolve().parents[1]
LSB_V = 0.004


def values(**changes):
    out = {name: 0.0 for name in switches.names()}
    out.update(lsb_steady=16 * LSB_V, lsb_empty=16 * 2 * LSB_V, cxd_rise=30e-9, vx_on_ohm=1500.0, vr_on_ohm=1200.0)
    out.update(changes)
    return out


def log(numbers):
    return "ngspice chatter\nreleased_alternating = 1.65\n" + "".join(f"{k} = {v:.12e}\n" for k, v in numbers.items())


def limit(name):
    return next(row.limit for row in own_rows(REPO / "signoff" / "cdc.toml", "switches") if row.name == name)


def test_figures_by_hand():
    # 1 mV of lag is a quarter of the 4 mV LSB; the empty copy's LSB is 8 mV, so its
    # 0.4 mV of injection is 0.05 LSB against 0.5 mV / 4 mV = 0.125 LSB with the sensor
    result = switches.figures(values(settle_steady_2=-1e-3, track_alternating_3=0.6e-3,
                                     settle_alternating_2=0.9e-3, injection_steady=0.5e-3,
                                     injection_empty=0.4e-3))
    assert result["vx_settle_lsb"] == pytest.approx(0.25)
    assert result["vr_track_lsb"] == pytest.approx(0.15)
    assert result["vx_vcm_change_lsb"] == pytest.approx(0.225)
    assert result["injection_change_lsb"] == pytest.approx(0.125 - 0.05)
    assert result["lsb_mv"] == pytest.approx(4.0)
    assert (result["vx_on_ohm"], result["vr_on_ohm"]) == (1500.0, 1200.0)


def test_cxd_is_counted_in_sample_not_charge():
    # 1.18 us of SAMPLE over a 30 ns rise; CHARGE's 1.2 us would read 40
    result = switches.figures(values())
    assert result["cxd_time_constants"] == pytest.approx(1.18e-6 / 30e-9)
    assert switches.SAMPLE == pytest.approx(1.18e-6)


def test_each_figure_reads_its_own_copies():
    # VX against VCM after a change is no settling error, and the steady copies' VX
    # against VR is no tracking error
    changed = switches.figures(values(settle_alternating_2=2e-3, track_steady_1=2e-3, track_empty_4=2e-3))
    assert changed["vx_settle_lsb"] == 0 and changed["vr_track_lsb"] == 0
    assert changed["vx_vcm_change_lsb"] == pytest.approx(0.5)
    steady = switches.figures(values(settle_empty_4=0.4e-3))
    assert steady["vx_settle_lsb"] == pytest.approx(0.1) and steady["vx_vcm_change_lsb"] == 0


def test_first_change_comes_after_a_settled_frame():
    sensors = switches.SENSORS_PF["alternating"]
    first = next(frame for frame, pf in enumerate(sensors) if pf != sensors[0])
    assert sensors[0] == sensors[first - 1] == 1.0 and sensors[first] == 3.0
    assert first - 1 in switches.MEASURED and first in switches.MEASURED
    assert set(switches.SENSORS_PF["steady"]) == {3.0}


def test_just_past_each_limit():
    for row, name, key in (("switches_vx_settle", "vx_settle_lsb", "settle_steady_1"),
                           ("switches_vr_track", "vr_track_lsb", "track_alternating_3")):
        past = switches.figures(values(**{key: (limit(row) + 0.001) * LSB_V}))[name]
        inside = switches.figures(values(**{key: (limit(row) - 0.001) * LSB_V}))[name]
        assert inside < limit(row) < past
    change = limit("switches_injection_change")
    past = switches.figures(values(injection_steady=(change + 0.001) * LSB_V))["injection_change_lsb"]
    assert past > change


def test_largest_is_taken_in_both_orders():
    one = switches.figures(values(settle_steady_1=2e-4, settle_empty_3=-5e-4))
    other = switches.figures(values(settle_steady_1=-5e-4, settle_empty_3=2e-4))
    assert one["vx_settle_lsb"] == other["vx_settle_lsb"] == pytest.approx(5e-4 / LSB_V)
    one = switches.figures(values(track_alternating_2=3e-4, track_alternating_4=-1e-4))
    other = switches.figures(values(track_alternating_2=1e-4, track_alternating_4=-3e-4))
    assert one["vr_track_lsb"] == other["vr_track_lsb"] == pytest.approx(3e-4 / LSB_V)


def test_injection_change_has_no_sense():
    forward = switches.figures(values(injection_steady=0.8e-3, injection_empty=0.2e-3))
    backward = switches.figures(values(injection_steady=0.2e-3, injection_empty=3.2e-3))
    assert forward["injection_change_lsb"] == pytest.approx(0.2 - 0.025)
    assert backward["injection_change_lsb"] == pytest.approx(0.4 - 0.05)


def test_missing_garbled_and_degenerate_logs_fail():
    text = log(values())
    with pytest.raises(BenchError, match="no value for track_empty_2"):
        BENCHES["switches"].read(text.replace("track_empty_2 =", "track_lost_2 ="))
    with pytest.raises(BenchError, match="garbled"):
        BENCHES["switches"].read(text.replace("lsb_empty = ", "lsb_empty = x"))
    with pytest.raises(BenchError, match="not finite"):
        BENCHES["switches"].read(text + "injection_empty = nan\n")
    with pytest.raises(BenchError, match="twice"):
        BENCHES["switches"].read(text + "vx_on_ohm = 1.0\n")
    with pytest.raises(BenchError, match="no LSB"):
        switches.figures(values(lsb_steady=0.0))
    with pytest.raises(BenchError, match="no time constant"):
        switches.figures(values(cxd_rise=-1e-9))
    assert BENCHES["switches"].read(text) == values()


def run_post(path):
    return subprocess.run([sys.executable, str(REPO / "benches" / "switches.py"), str(path)],
                          capture_output=True, text=True, cwd=REPO)


def test_post_script(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log(values(settle_empty_2=1e-3)))
    run = run_post(path)
    assert run.returncode == 0, run.stderr
    assert "vx_settle_lsb = 0.25\n" in run.stdout
    path.write_text(log(values()).replace("settle_empty_2", "settle_gone_2"))
    run = run_post(path)
    assert run.returncode == 1 and "no value for settle_empty_2" in run.stderr
    run = run_post(tmp_path / "absent.log")
    assert run.returncode == 1 and "cannot be read" in run.stderr


def test_deck_measures_what_the_reader_wants():
    deck = (REPO / "benches" / "switches.sp").read_text()
    for name in switches.names():
        assert f"print {name}" in deck or f"meas tran {name} " in deck, name


def test_sub_microvolt_injection_still_resolves(tmp_path):
    # the deck prints the difference, so 0.3 uV of injection is 0.3 uV, not a 1 uV step
    path = tmp_path / "run.log"
    path.write_text(log(values(injection_steady=3.1e-7, injection_empty=2.0e-7)))
    run = run_post(path)
    assert run.returncode == 0, run.stderr
    expected = 3.1e-7 / LSB_V - 2.0e-7 / (2 * LSB_V)
    figure = float(next(line for line in run.stdout.splitlines() if line.startswith("injection_change_lsb"))
                   .split("=")[1])
    assert figure == pytest.approx(expected, rel=1e-5)


def test_switched_plate_starts_at_ground_and_comes_in_before_the_first_change():
    deck = (REPO / "benches" / "switches.sp").read_text()
    assert ".ic v(cxd_switched_alternating)=0" in deck
    # in at 3 clocks before frame 2, while CXD is at ground, and no switched part on the steady copies
    source = next(line for line in deck.splitlines() if line.startswith("Vswitched_alternating"))
    assert source.split("pwl(")[1].startswith("0 0 3.94e-06 0 3.941e-06 1 ")
    assert "Vswitched_steady" not in deck and "Vswitched_empty" not in deck
