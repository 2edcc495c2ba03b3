"""Layout rule of the capacitor array on the drawn GDS."""

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kokon_tune import cli, placement
from kokon_tune.layout import rule
from kokon_tune.sizing import load

REPO = Path(__file__).resolve().parents[1]
SIZING = REPO / "design" / "cdc.toml"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    klayout = shutil.which("klayout")
    pdk_root = os.environ.get("PDK_ROOT")
    if klayout is None or not pdk_root:
        pytest.fail("drawing the array needs klayout on PATH and PDK_ROOT set")
    output = tmp_path_factory.mktemp("gds") / "cdac.gds"
    env = dict(os.environ, KLAYOUT_PATH=str(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"),
               TMPDIR=str(tmp_path_factory.mktemp("klayout")))
    run = subprocess.run(
        [klayout, "-zz", "-r", "src/kokon_tune/layout/cdac.py",
         "-rd", "sizing=design/cdc.toml", "-rd", f"output={output}"],
        cwd=REPO, env=env, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and output.is_file(), run.stdout + run.stderr
    return output


def edited(gds, output, change):
    layout = db.Layout()
    layout.read(str(gds))
    change(layout.cell("cdac"))
    layout.write(str(output))
    return output


def unit_at(top, grid_row, grid_column):
    x, y = placement.unit_origin(load(SIZING), grid_row, grid_column)
    for instance in top.each_inst():
        origin = instance.dcplx_trans.disp
        if instance.cell.name == "cmim" and abs(origin.x - x) < 1e-6 and abs(origin.y - y) < 1e-6:
            return instance
    raise AssertionError(f"no cmim instance at grid position ({grid_row}, {grid_column})")


@pytest.fixture(scope="module")
def moved(gds, tmp_path_factory):
    # B7 unit off the grid
    def move(top):
        instance = unit_at(top, 1, 3)
        instance.dcplx_trans = db.DCplxTrans(db.DVector(0.5, 0)) * instance.dcplx_trans

    return edited(gds, tmp_path_factory.mktemp("moved") / "cdac.gds", move)


def test_drawn_array_holds(gds):
    assert rule.check(gds, SIZING) == []


def test_moved_unit(moved):
    problems = rule.check(moved, SIZING)
    assert "grid position (1, 3) holds 0 units, not one" in problems
    assert "B7 is wired to 7 units, not 8" in problems


# unusable input

def test_missing_gds(tmp_path):
    with pytest.raises(rule.LayoutRuleError, match="no such layout"):
        rule.check(tmp_path / "absent.gds", SIZING)


def test_gds_without_cdac(tmp_path):
    layout = db.Layout()
    layout.create_cell("other")
    path = tmp_path / "other.gds"
    layout.write(str(path))
    with pytest.raises(rule.LayoutRuleError, match="no cell named cdac"):
        rule.check(path, SIZING)


def test_guard_ring_gap(gds, tmp_path):
    def open_ring(top):
        bar = next(instance for instance in top.each_inst() if instance.cell.name.startswith("ptap1"))
        bar.delete()

    problems = rule.check(edited(gds, tmp_path / "cdac.gds", open_ring), SIZING)
    assert problems == ["the p-tap guard ring is not closed around the array"]


# command line

def test_cli_passes_drawn_array(gds, monkeypatch, capsys):
    monkeypatch.chdir(REPO)
    assert cli.main(["--sizing", "design/cdc.toml", "check-layout", str(gds)]) == 0
    assert "layout rule: pass" in capsys.readouterr().out


def test_cli_fails_moved_unit(moved, monkeypatch, capsys):
    monkeypatch.chdir(REPO)
    assert cli.main(["--sizing", "design/cdc.toml", "check-layout", str(moved)]) == 1
    assert "FAIL grid position (1, 3) holds 0 units, not one" in capsys.readouterr().out


def test_cli_missing_gds(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPO)
    assert cli.main(["--sizing", "design/cdc.toml", "check-layout", str(tmp_path / "absent.gds")]) == 2
    assert "no such layout" in capsys.readouterr().err


def test_area_estimate_is_the_drawn_bounding_box(gds):
    from kokon_tune.optimise.problem import array_area_um2

    layout = db.Layout()
    layout.read(str(gds))
    box = layout.cell("cdac").dbbox()
    assert array_area_um2(load(SIZING)) == pytest.approx(box.width() * box.height(), abs=0.5)
