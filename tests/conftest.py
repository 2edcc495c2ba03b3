"""Fixtures that several test files share."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def draw_cell():
    """A function that runs a cell's layout generator in KLayout on a sizing file and returns the drawn cell."""
    import klayout.db as db

    def draw(cell, sizing, folder):
        klayout = shutil.which("klayout")
        pdk_root = os.environ.get("PDK_ROOT")
        if klayout is None or not pdk_root:
            pytest.fail(f"drawing the {cell} needs klayout on PATH and PDK_ROOT set")
        output = Path(folder) / f"{cell}.gds"
        env = dict(os.environ, KLAYOUT_PATH=str(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"),
                   TMPDIR=str(folder))
        run = subprocess.run(
            [klayout, "-zz", "-r", f"src/kokon_tune/layout/{cell}.py", "-rd", f"sizing={sizing}",
             "-rd", f"output={output}"],
            cwd=REPO, env=env, capture_output=True, text=True, timeout=120)
        assert run.returncode == 0 and output.is_file(), run.stdout + run.stderr
        layout = db.Layout()
        layout.read(str(output))
        return layout, layout.cell(cell)

    return draw
