"""The runner's corners, its pool and a hand check of a corner's figure."""

import dataclasses
from pathlib import Path

import pytest

from kokon_tune import limits as limits_file
from kokon_tune import netlist, spice
from kokon_tune import sizing as sizing_file
from kokon_tune.model import proof

REPO = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def limits():
    return limits_file.load(REPO / "signoff" / "cdc.limits.toml")


def test_corner_header_comes_from_the_locked_list(limits):
    header = spice.corner_header(limits.corner("fast_cold"), 5, cells=("cdac",))
    for line in (".lib cornerMOShv.lib mos_ff", ".lib cornerCAP.lib cap_bcs", ".lib cornerRES.lib res_bcs",
                 ".temp -40", ".param vdd=3.6", ".options seed=5", ".include cdac.spice"):
        assert line in header.splitlines()
    header = spice.corner_header(limits.corner("slow_hot"), 5)
    assert ".lib cornerCAP.lib cap_wcs" in header and ".temp 85" in header and ".param vdd=3" in header


def test_unknown_process_or_section_refused(limits):
    with pytest.raises(ValueError, match="process"):
        spice.corner_header(dataclasses.replace(limits.corner("typical"), process="nokit"), 1)
    with pytest.raises(ValueError, match="cap"):
        spice.corner_header(dataclasses.replace(limits.corner("typical"), cap="tt"), 1)


def divider(out):
    return f"* divider\nV1 a 0 3.3\nR1 a b 1k\nR2 b 0 2k\n.control\nop\nprint v(b)\nlet {out} = v(b)\nprint {out}\nquit 0\n.endc\n.end\n"


def test_pool_keeps_failures_in_job_order(tmp_path):
    jobs = [spice.Job(divider("vout"), tmp_path / "good", ("vout",)),
            spice.Job(divider("other"), tmp_path / "missing", ("vout",)),
            spice.Job(divider("vout"), tmp_path / "again", ("vout",))]
    outcomes = spice.run_jobs(jobs, workers=2)
    assert [o.failed for o in outcomes] == [False, True, False]
    assert outcomes[0].figures["vout"] == pytest.approx(2.2, abs=1e-6)
    assert "vout is missing" in str(outcomes[1].error)
    assert (tmp_path / "missing" / "deck.log").exists()


def test_pool_refuses_a_shared_folder(tmp_path):
    job = spice.Job(divider("vout"), tmp_path / "same", ("vout",))
    with pytest.raises(ValueError, match="share a run folder"):
        spice.run_jobs([job, job])


def test_pool_refuses_a_wrong_kit(tmp_path):
    outcome = spice.run_jobs([spice.Job(divider("vout"), tmp_path / "kit", ("vout",))], kit="nokit")[0]
    assert outcome.failed and "nokit" in str(outcome.error)


def test_three_picofarads_at_fast_cold_by_hand(tmp_path, limits):
    # Unit bridges at cap bcs: Cu = 1.35 fF/um2 * 10.3^2 + 0.04 fF/um * 41.2 = 144.87 fF,
    # k Cx = 2100 fF reads 2100 / (144.87 / 16) = 231.93 LSB, and the ranging frame
    # leaves one LSB on top, so the code is 232 with a fraction of about 0.93.
    sizing = sizing_file.load(REPO / "design" / "cdc.toml")
    sizing = dataclasses.replace(sizing, bridges=tuple(
        dataclasses.replace(b, w_um=sizing.unit_w_um, l_um=sizing.unit_l_um) for b in sizing.bridges))
    values = proof.context(sizing, "a hand check", 0.7, {"initial": 0.0, "cxd_parasitic": 0.0, "series": 100.0},
                           [proof.conversion(sizing, 0.0, 3e-12, 0.0)])
    deck = spice.render("array.spice.j2", values, limits.corner("fast_cold"), cells=("cdac",))
    figures = spice.run(deck, tmp_path / "fast_cold", ("code", "fractional"),
                        {"cdac.spice": netlist.render("cdac", sizing)})
    lsb = (1.35e-15 * 10.3 ** 2 + 0.04e-15 * 41.2) / 16
    assert figures["code"] == 232
    assert figures["fractional"] == pytest.approx(0.7 * 3e-12 / lsb + 1, abs=0.1)


def test_pool_refuses_zero_workers(tmp_path):
    with pytest.raises(ValueError, match="workers"):
        spice.run_jobs([spice.Job(divider("vout"), tmp_path / "none", ("vout",))], workers=0)
