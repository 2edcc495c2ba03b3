"""The table of benches: each bench's cells, template and reader."""

from pathlib import Path

import pytest

from kokon_tune import benches, netlist
from kokon_tune import limits as limits_file
from kokon_tune import sizing as sizing_file
from kokon_tune.benches import BENCHES

REPO = Path(__file__).resolve().parents[1]


def test_every_bench_has_its_template_and_known_cells():
    for name, bench in BENCHES.items():
        assert bench.name == name
        assert (netlist.TEMPLATES / "benches" / f"{name}.spice.j2").is_file()
        assert set(bench.cells) <= set(netlist.CELLS)
        assert len(set(bench.names)) == len(bench.names)


def test_unknown_bench_is_refused():
    with pytest.raises(ValueError, match="no bench 'nobench'"):
        benches.get("nobench")


def test_runner_deck_includes_the_cells_and_signoff_deck_does_not():
    sizing = sizing_file.load(REPO / "design" / "cdc.toml")
    corner = limits_file.load(REPO / "signoff" / "cdc.limits.toml").corner("typical")
    bench = BENCHES["drivers"]
    runner = bench.render(sizing, corner)
    assert ".include drivers.spice" in runner and ".include cdac.spice" in runner
    assert ".include" not in bench.render(sizing)
    job = bench.job(sizing, corner, "run", {"drivers": "* d\n", "cdac": "* c\n", "switches": "* s\n"})
    assert set(job.files) == {"drivers.spice", "cdac.spice"}
    with pytest.raises(KeyError):
        bench.job(sizing, corner, "run", {"cdac": "* c\n"})
