"""Linearity under mismatch: the mismatch header, the reduction of samples and a hand check of the spread."""

import csv
import math
import os
import re
import statistics
import sys
from pathlib import Path

import pytest

from kokon_tune import cli, mc, netlist, spice
from kokon_tune.benches import BENCHES
from kokon_tune import limits as limits_file
from kokon_tune import sizing as sizing_file

REPO = Path(__file__).resolve().parents[1]
SIZING = REPO / "design" / "cdc.toml"
UNITS = {"b7": 128, "b6": 64, "b5": 32, "b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1,
         "r7": 128, "r6": 64, "r5": 32, "r4": 16, "r3": 8, "r2": 4, "r1": 2, "r0": 1}

# Stand-in for ngspice: prints ideal weights with B3 moved by the seed, and
# spoils one figure for the seed that FAULT names.
FAKE_NGSPICE = """\
import os, re, sys
deck = open(sys.argv[2]).read()
seed = int(re.search(r"^\\.options seed=(\\d+)$", deck, re.M)[1])
units = {units!r}
fault, _, spoiled = os.environ.get("FAULT", "none:0").partition(":")
for bit, count in units.items():
    for direction in ("up", "down"):
        value = 0.004 * (count + (seed % 100) * 0.01 * (bit == "b3" and fault != "same"))
        line = f"weight_{{direction}}_{{bit}} = {{value:.12e}}"
        if seed == int(spoiled) and bit == "r0" and direction == "down":
            line = {{"garbled": "weight_down_r0 = 0.0x4", "missing": "weight_down_r0 missing"}}[fault]
        print(line)
"""


@pytest.fixture(scope="module")
def limits():
    return limits_file.load(REPO / "signoff" / "cdc.limits.toml")


@pytest.fixture(scope="module")
def sizing():
    return sizing_file.load(SIZING)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!{sys.executable}\n" + FAKE_NGSPICE.format(units=UNITS))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


# mismatch header

@pytest.mark.parametrize("name, sections", [("typical", ("mos_tt", "cap_typ", "res_typ")),
                                            ("slow_hot", ("mos_ss", "cap_wcs", "res_wcs")),
                                            ("fast_cold", ("mos_ff", "cap_bcs", "res_bcs"))])
def test_header_with_and_without_mismatch(limits, name, sections):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    plain = spice.corner_header(limits.corner(name), 7).splitlines()
    mismatch = spice.corner_header(limits.corner(name), 7, mismatch=True).splitlines()
    for library, section in zip(("cornerMOShv.lib", "cornerCAP.lib", "cornerRES.lib"), sections):
        assert f".lib {library} {section}" in plain and f".lib {library} {section}_mismatch" not in plain
        assert f".lib {library} {section}_mismatch" in mismatch and f".lib {library} {section}" not in mismatch
        assert re.search(rf"^\.LIB\s+{section}_mismatch\s*$", (models / library).read_text(), re.M | re.I)
    assert ".options seed=7" in mismatch


def test_mismatch_deck_without_a_corner_refused(sizing):
    with pytest.raises(ValueError, match="needs a corner"):
        BENCHES["linearity"].render(sizing, mismatch=True)


CELLS = {"cdac": "* cdac\n", "switches": "* switches\n"}


def test_extremes_are_the_corners_off_typical_capacitance(limits):
    assert [corner.name for corner in mc.extremes(limits)] == ["slow_hot", "fast_cold"]


# runs and their reduction

def test_one_folder_and_seed_a_sample(fake_ngspice, sizing, limits, tmp_path):
    corners = mc.extremes(limits)
    samples = mc.simulate(sizing, corners, CELLS, 3, 1001, tmp_path / "mc", workers=2)
    assert [s.seed for s in samples["fast_cold"]] == [1001, 1002, 1003]
    deck = (tmp_path / "mc" / "fast_cold" / "sample_002" / "deck.sp").read_text()
    assert ".options seed=1003" in deck and ".lib cornerCAP.lib cap_bcs_mismatch" in deck
    assert samples["slow_hot"][1].figures["weight_b3_lsb"] == pytest.approx(8.02)

    mc.write_csv(tmp_path / "mc.csv", samples)
    rows = list(csv.DictReader((tmp_path / "mc.csv").open()))
    assert len(rows) == 6 and rows[0]["corner"] == "slow_hot" and rows[0]["seed"] == "1001"


@pytest.mark.parametrize("fault", ["garbled", "missing"])
def test_spoiled_figure_in_one_sample_fails_the_set(fake_ngspice, sizing, limits, tmp_path, monkeypatch, fault):
    monkeypatch.setenv("FAULT", f"{fault}:1002")
    with pytest.raises(mc.MonteCarloError, match=rf"1 of 3 .* seed 1002: .*weight_down_r0 is {fault}"):
        mc.simulate(sizing, [limits.corner("fast_cold")], CELLS, 3, 1001, tmp_path, workers=2)


def test_samples_that_all_agree_fail_the_set(fake_ngspice, sizing, limits, tmp_path, monkeypatch):
    monkeypatch.setenv("FAULT", "same:0")
    with pytest.raises(mc.MonteCarloError, match="did not act"):
        mc.simulate(sizing, [limits.corner("slow_hot")], CELLS, 2, 1001, tmp_path)


def test_worst_of_samples_in_both_orders():
    first = mc.Sample("slow_hot", 0, 1001, {"dnl_lsb": 0.30, "inl_lsb": 0.10})
    second = mc.Sample("slow_hot", 1, 1002, {"dnl_lsb": 0.20, "inl_lsb": 0.15})
    for order in ([first, second], [second, first]):
        summary = mc.summarise(order)
        dnl, inl = summary.spreads["dnl_lsb"], summary.spreads["inl_lsb"]
        assert (dnl.worst, dnl.worst_seed, inl.worst, inl.worst_seed) == (0.30, 1001, 0.15, 1002)
        assert dnl.mean == pytest.approx(0.25) and dnl.sigma == pytest.approx(0.1 / math.sqrt(2))
        assert summary.samples == 2


@pytest.mark.parametrize("option", ["--samples", "--workers"])
def test_zero_samples_or_workers_refused(option, capsys):
    argv = ["mc", "--samples", "4", "--seed", "1001", "--workers", "2"]
    argv[argv.index(option) + 1] = "0"
    assert cli.main(argv) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and f"{option[2:-1]} count must be 1 or more, not 0" in error


# second calculation

def test_b7_spread_against_the_cmim_model(sizing, limits, tmp_path):
    corner = limits.corner("typical")
    bench = BENCHES["linearity"]
    schematic = {cell: netlist.render(cell, sizing) for cell in bench.cells}
    jobs = [bench.job(sizing, corner, tmp_path / str(seed), schematic, seed=seed, mismatch=True)
            for seed in range(1, 31)]
    weights = []
    for outcome in spice.run_jobs(jobs):
        if outcome.failed:
            raise outcome.error
        weights.append((outcome.figures["weight_up_b7"] + outcome.figures["weight_down_b7"]) / 2)
    relative = statistics.stdev(weights) / statistics.fmean(weights)

    # cap_cmim draws agauss(1, 0.01, 1) / sqrt(W L) per unit, so 8 units give that over sqrt(8)
    unit = 0.01 / math.sqrt(sizing.unit_w_um * sizing.unit_l_um)
    # B7 moves VX by C_B7 / C_VX (about 0.16) of its step, so its own draw counts 0.84 and the other
    # VX units add a little back, which puts the spread 12 % under the bare figure and matters here,
    # since 30 samples already scatter the estimate by about 13 % of a 35 % tolerance.
    ratio = statistics.fmean(weights) / corner.vdd
    others = sum(bit.units for bit in sizing.bits if bit.node == "VX") - 8
    expected = unit * math.sqrt((1 - ratio) ** 2 / 8 + others * (ratio / 8) ** 2)
    assert relative == pytest.approx(expected, rel=0.35)


# the comparator's offset

# Stand-in for ngspice on the comparator's sample form: trips moved by the
# seed, and one figure spoiled for the seed that FAULT names.
FAKE_COMPARATOR = """\
import os, re, sys
deck = open(sys.argv[2]).read()
seed = int(re.search(r"^\\.options seed=(\\d+)$", deck, re.M)[1])
fault, _, spoiled = os.environ.get("FAULT", "none:0").partition(":")
values = {"vdd_level": 3.3, "unit_charge": 1e-13, "trip_large": -1e-3 * (seed % 5)}
for name, value in values.items():
    line = f"{name} = {value:.12e}"
    if seed == int(spoiled) and name == "trip_large":
        line = {"garbled": "trip_large = 0.0x4", "missing": "trip_large missing"}[fault]
    print(line)
"""


@pytest.fixture
def fake_comparator(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!{sys.executable}\n" + FAKE_COMPARATOR)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_comparator_samples_run_the_sample_form(fake_comparator, sizing, limits, tmp_path):
    samples = mc.simulate_comparator(sizing, limits.corner("typical"), "* extracted\n", 3, 1001, tmp_path / "mc",
                                     workers=2)
    assert [s.seed for s in samples] == [1001, 1002, 1003]
    assert [s.figures["offset_abs_mv"] for s in samples] == pytest.approx([1.0, 2.0, 3.0])
    assert [s.figures["trip_large_mv"] for s in samples] == pytest.approx([-1.0, -2.0, -3.0])
    deck = (tmp_path / "mc" / "sample_002" / "deck.sp").read_text()
    assert ".options seed=1003" in deck and ".lib cornerMOShv.lib mos_tt_mismatch" in deck
    assert "Vnoise_on" not in deck and "meas tran trip_large find" in deck and "trip_small" not in deck
    assert (tmp_path / "mc" / "sample_002" / "comparator.spice").read_text() == "* extracted\n"

    mc.write_csv(tmp_path / "mc_comparator.csv", {"typical": samples}, mc.COMPARATOR_FIGURES)
    rows = list(csv.DictReader((tmp_path / "mc_comparator.csv").open()))
    assert len(rows) == 3 and rows[2]["seed"] == "1003" and rows[2]["trip_large_mv"] == "-3.000000"
    assert list(rows[0]) == ["corner", "sample", "seed", *mc.COMPARATOR_FIGURES, "commit"]


@pytest.mark.parametrize("fault", ["garbled", "missing"])
def test_a_spoiled_comparator_sample_fails_the_set(fake_comparator, sizing, limits, tmp_path, monkeypatch, fault):
    monkeypatch.setenv("FAULT", f"{fault}:1002")
    with pytest.raises(mc.MonteCarloError, match=rf"1 of 3 comparator runs .* seed 1002: .*trip_large is {fault}"):
        mc.simulate_comparator(sizing, limits.corner("typical"), "*\n", 3, 1001, tmp_path, workers=2)


def offset_sample(index, seed, large):
    return mc.Sample("typical", index, seed, {"offset_abs_mv": abs(large), "trip_large_mv": large})


def test_largest_offset_by_magnitude_in_both_orders():
    first, second = offset_sample(0, 1001, -6.0), offset_sample(1, 1002, 4.0)
    for order in ([first, second], [second, first]):
        signed = mc.largest(order, "trip_large_mv")
        magnitude = mc.largest(order, "offset_abs_mv")
        assert (signed.worst, signed.worst_seed, magnitude.worst, magnitude.worst_seed) == (-6.0, 1001, 6.0, 1001)
        assert signed.mean == pytest.approx(-1.0) and signed.sigma == pytest.approx(10 / math.sqrt(2))
    tie = [offset_sample(0, 1001, 3.0), offset_sample(1, 1002, -3.0)]
    assert mc.largest(tie, "trip_large_mv").worst_seed == 1001
    assert mc.largest(tie[::-1], "trip_large_mv").worst_seed == 1002
    with pytest.raises(mc.MonteCarloError):
        mc.largest([], "trip_large_mv")


def test_offset_table_just_inside_and_just_past_the_row(limits):
    row = limits.row("comparator_offset")
    inside = [offset_sample(0, 1001, row.limit - 0.001), offset_sample(1, 1002, -2.0)]
    text, met = mc.offset_table(inside, row)
    assert met and "every sample lies inside 10 mV" in text
    past = [offset_sample(0, 1001, 1.0), offset_sample(1, 1002, -(row.limit + 0.001))]
    text, met = mc.offset_table(past, row)
    assert not met and "FAIL comparator_offset: 1 of 2 samples" in text and "with seed 1002" in text
