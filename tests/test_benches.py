"""The table of benches: each bench's cells, template and reader."""

import subprocess
import sys
from pathlib import Path

import jinja2
import pytest

from kokon_tune import benches, netlist, spice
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


# differences inside the deck

DIFFERENCE_DECK = """* two levels 0.3 uV apart near 1.65 V
{% import "benches/difference.j2" as measure %}
Vlevel level 0 pwl(0 1.65 1u 1.65 1.001u 1.6500003 2u 1.6500003)
Rload level 0 1k
.control
set numdgt = 12
tran 10n 2u
{{ measure.difference("rise", "v(level)", 0.5e-6, 1.5e-6) }}
meas tran plain_first find v(level) at=0.5u
meas tran plain_second find v(level) at=1.5u
let plain = plain_second - plain_first
print plain
.endc
.end
"""


def test_difference_inside_the_deck_resolves_under_a_microvolt(tmp_path):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(spice.TEMPLATES),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    environment.filters["number"] = spice.number
    figures = spice.run(environment.from_string(DIFFERENCE_DECK).render(), tmp_path, ["rise", "plain"])
    assert figures["rise"] == pytest.approx(3e-7, rel=1e-5)
    # two plain readings keep seven digits each and lose the step
    assert abs(figures["plain"] - 3e-7) > 1e-7


def test_post_scripts_do_without_the_model():
    # each mismatch sample runs a post script, and sympy would cost it a third of a second
    run = subprocess.run([sys.executable, "-c", "import sys, kokon_tune.benches; print('sympy' in sys.modules)"],
                         capture_output=True, text=True, cwd=REPO)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "False"
