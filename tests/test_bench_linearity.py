"""Post script of the linearity bench and its figures."""

import subprocess
import sys
from pathlib import Path

import pytest

from kokon_tune.benches import BENCHES, BenchError

REPO = Path(__file__).resolve().parents[1]
IDEAL = {"b7": 128, "b6": 64, "b5": 32, "b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1,
         "r7": 128, "r6": 64, "r5": 32, "r4": 16, "r3": 8, "r2": 4, "r1": 2, "r0": 1}


def log(values=IDEAL, scale=0.004, down=None):
    down = down or values
    lines = ["ngspice chatter", "low_b7 = 1.0e-08"]
    for bit in IDEAL:
        lines.append(f"weight_up_{bit} = {values[bit] * scale:.12e}")
        lines.append(f"weight_down_{bit} = {down[bit] * scale:.12e}")
    return "\n".join(lines) + "\n"


def figures(text):
    return BENCHES["linearity"].figures(BENCHES["linearity"].read(text))


def test_ideal_weights():
    result = figures(log())
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["full_scale_lsb"] == pytest.approx(255)
    assert result["vy_sum_lsb"] == pytest.approx(15)
    assert result["weight_b7_lsb"] == pytest.approx(128)
    # the widest ranging code is one LSB wide
    assert result["ranging_gap_lsb"] == pytest.approx(1.0)


def test_known_error_by_hand():
    # B3 at 8.5: the LSB stays 1/240 of B7 to B4, so B3 reads 8.5 LSB. The end-point
    # LSB is 254.5 / 254 from code 1 at 1 to code 255 at 255.5, code 8 starts at 8.5
    # and its INL is (8.5 - 1) / (254.5/254) - 7 = 0.4853.
    # Code 7 ends at 8.5, so its width is 8.5 - 7 = 1.5 and DNL is 1.5 / (254.5/254) - 1 = 0.4971,
    # while code 15 spans 16 - 15.5 = 0.5, DNL 0.5 / (254.5/254) - 1 = -0.5010.
    values = dict(IDEAL, b3=8.5)
    result = figures(log(values))
    step = 254.5 / 254
    assert result["weight_b3_lsb"] == pytest.approx(8.5)
    assert result["dnl_lsb"] == pytest.approx(abs(0.5 / step - 1), abs=1e-6)
    assert result["inl_lsb"] == pytest.approx(7.5 / step - 7, abs=1e-6)
    assert result["vy_sum_lsb"] == pytest.approx(15.5)


def test_worse_direction_is_taken_in_both_orders():
    bad = dict(IDEAL, b0=1.6)
    up_bad = figures(log(bad, down=IDEAL))
    down_bad = figures(log(IDEAL, down=bad))
    assert up_bad["dnl_lsb"] == pytest.approx(down_bad["dnl_lsb"])
    assert up_bad["dnl_lsb"] > 0.5
    assert up_bad["direction_error_lsb"] == pytest.approx(0.6)


def test_ranging_gap_follows_a_small_bridge():
    # R3 to R0 sum to 14 LSB under R4's 16, so a target just under 16 leaves 2 LSB
    values = dict(IDEAL, r3=7.0, r2=3.5, r1=2.0, r0=1.5)
    assert figures(log(values))["ranging_gap_lsb"] == pytest.approx(16 - 14, abs=1e-6)


def test_missing_garbled_and_non_finite_weights_fail():
    text = log()
    read = BENCHES["linearity"].read
    with pytest.raises(BenchError, match="no value for weight_down_b0"):
        read(text.replace("weight_down_b0", "weight_gone_b0"))
    with pytest.raises(BenchError, match="garbled"):
        read(text.replace("weight_up_b5 = ", "weight_up_b5 = x"))
    with pytest.raises(BenchError, match="not finite"):
        read(text + "weight_up_b7 = nan\n")
    with pytest.raises(BenchError, match="twice"):
        read(text + "weight_up_b7 = 1.0\n")


def run_post(tmp_path, text, env=None):
    path = tmp_path / "run.log"
    path.write_text(text)
    return subprocess.run([sys.executable, str(REPO / "benches" / "linearity.py"), str(path)],
                          capture_output=True, text=True, cwd=REPO)


def test_post_script_prints_figures(tmp_path):
    run = run_post(tmp_path, log())
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["dnl_lsb"]) == pytest.approx(0, abs=1e-9)
    assert float(printed["ranging_gap_lsb"]) == pytest.approx(1.0)


def test_post_script_fails_on_a_bad_log(tmp_path):
    run = run_post(tmp_path, log().replace("weight_up_r3", "weight_up_rx"))
    assert run.returncode == 1
    assert "no value for weight_up_r3" in run.stderr
    missing = subprocess.run([sys.executable, str(REPO / "benches" / "linearity.py"), str(tmp_path / "absent")],
                             capture_output=True, text=True, cwd=REPO)
    assert missing.returncode == 1 and "cannot be read" in missing.stderr
