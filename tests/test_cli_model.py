"""The model and prove commands."""

from pathlib import Path

from kokon_tune import trim
from kokon_tune.cli import main

REPO = Path(__file__).resolve().parents[1]


def test_model_prints_codes_and_screens(capsys, monkeypatch):
    monkeypatch.chdir(REPO)
    assert main(["model"]) == 0
    out = capsys.readouterr().out
    for text in ("typical", "slow_hot", "fast_cold", "3 pF headroom", "ranging range", "LSB at VX",
                 "screens: pass"):
        assert text in out


def test_prove_refuses_a_garbled_case(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(REPO)
    (tmp_path / "broken.toml").write_text("[sensor]\nvariable_pf = \n")
    assert main(["prove", "--cases", str(tmp_path), "--runs", str(tmp_path / "runs")]) == 2
    assert "not valid TOML" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_model_refuses_a_missing_limits_file(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(REPO)
    assert main(["model", "--limits", str(tmp_path / "absent.toml")]) == 2
    assert "cannot be read" in capsys.readouterr().err


def test_model_fails_the_seed_41_candidate_on_its_zero_offset_overflow(tmp_path, capsys, monkeypatch):
    # unit 9.57 um, k 0.66, Cs 9.54 um, Csr 9.07 um reads 255.68 at fast_cold with 0 mV
    monkeypatch.chdir(REPO)
    text = (REPO / "design" / "cdc.toml").read_text()
    for old, new in (("w_um = 10.3\nl_um = 10.3", "w_um = 9.57\nl_um = 9.57"),
                     ("k = 0.70", "k = 0.66"), ("pitch_um = 12.1", "pitch_um = 11.37")):
        assert old in text
        text = text.replace(old, new)
    text = trim.set_bridge(trim.set_bridge(text, "Cs", 9.54), "Csr", 9.07)
    sizing = tmp_path / "seed_41.toml"
    sizing.write_text(text)
    assert main(["--sizing", str(sizing), "model"]) == 1
    out = capsys.readouterr().out
    assert "3 pF highest code  255.68 at fast_cold" in out
    assert "screens: FAIL" in out
