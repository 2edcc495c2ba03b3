"""The model and prove commands."""

from pathlib import Path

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
