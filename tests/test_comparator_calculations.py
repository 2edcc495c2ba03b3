"""Offset sigma of the comparator's pair from the kit's mismatch parameters, and the noise calculations."""

import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

from kokon_tune import blocks, netlist, spice
from kokon_tune import comparator_calculations as second
from kokon_tune import limits as limits_file
from kokon_tune import sizing as sizing_file
from kokon_tune.benches import BENCHES
from kokon_tune.benches import comparator as bench
from kokon_tune.calculations import CalculationError

REPO = Path(__file__).resolve().parents[1]

CORNER = """* corners
.LIB mos_tt
  .include plain.lib
.ENDL mos_tt
.LIB mos_tt_mismatch
  .param sg13g2_hv_nmos_vfbo = 1.0
  .include parameters.lib
  .include models.lib
.ENDL mos_tt_mismatch
"""
PARAMETERS = """* mismatch parameters
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_nmos_dw_mm      = 3e-9
.param sg13g2_hv_nmos_dl_mm      = 3e-9
"""
MODELS = """.param SWSOA = 0
.subckt sg13_hv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1
.if (as <= 1e-50)
    Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp
      + w='agauss(w, sg13g2_hv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
      + l='agauss(l, sg13g2_hv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
      + delvto='agauss(0, sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
      + factuo='agauss(1, sg13g2_hv_nmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.else
    Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp
      + delvto='agauss(0, sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.endif
.ends
"""


def kit(folder, corner=CORNER, parameters=PARAMETERS, models=MODELS):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cornerMOShv.lib").write_text(corner)
    (folder / "parameters.lib").write_text(parameters)
    (folder / "models.lib").write_text(models)
    return folder


def test_the_made_up_kit_reads_back(tmp_path):
    mismatch = second.read_mismatch(kit(tmp_path))
    assert (mismatch.threshold_v_um, mismatch.current_factor_um) == (0.007, 0.005)
    assert (mismatch.width_m, mismatch.length_m) == (3e-9, 3e-9)


def test_the_kit_gives_9_9_mv_over_root_area_for_a_matched_pair():
    mismatch = second.read_mismatch(second.models_folder())
    assert mismatch.threshold_v_um == pytest.approx(7e-3)
    device = blocks.Device("input_n", 10.0, 2.0, 4)
    assert math.sqrt(2) * mismatch.threshold_v(device) * math.sqrt(device.gate_area_um2) == pytest.approx(9.9e-3,
                                                                                                          rel=0.01)


def test_the_pair_as_drawn():
    mismatch = second.Mismatch("sg13_hv_nmos", 7e-3, 5e-3, 3e-9, 3e-9)
    pair = blocks.load_comparator(REPO / "design" / "cdc.toml")["input_n"]
    expected = second.pelgrom(mismatch, pair, 0.2)
    threshold = 7e-3 / math.sqrt(pair.w_um * pair.l_um)
    current = 0.2 * math.sqrt((5e-3 / math.sqrt(pair.w_um * pair.l_um)) ** 2 + (3e-9 / (pair.w_um * 1e-6)) ** 2
                              + (3e-9 / (pair.l_um * 1e-6)) ** 2)
    assert expected.sigma_v == pytest.approx(math.sqrt(2 * (threshold ** 2 + current ** 2)))
    # the kit scales by the whole W L, so the fingers do not enter
    split = second.pelgrom(mismatch, blocks.Device("input_n", pair.w_um, pair.l_um, 2 * pair.fingers), 0.2)
    assert split.sigma_v == expected.sigma_v
    with pytest.raises(CalculationError):
        second.pelgrom(mismatch, pair, 0.0)


def test_sample_sigma_about_the_mean():
    mean, sigma = second.sample_sigma([-3.0, -1.0, -2.0, -4.0, 0.0])
    assert mean == pytest.approx(-2.0)
    assert sigma == pytest.approx(math.sqrt(2.5))
    for garbled in ([1.0], [1.0, float("nan")], [1.0, None]):
        with pytest.raises(CalculationError):
            second.sample_sigma(garbled)


def test_pelgrom_a_finger_an_instance_by_hand():
    mismatch = second.Mismatch("sg13_hv_nmos", 7e-3, 5e-3, 3e-9, 3e-9)
    pair = blocks.Device("input_n", 19.44, 0.8, 6)
    # a finger is 3.24 um by 0.8 um, and a side averages six of them
    threshold = 7e-3 / math.sqrt(2.592) / math.sqrt(6)
    finger = math.sqrt((5e-3 / math.sqrt(2.592)) ** 2 + (3e-9 / 3.24e-6) ** 2 + (3e-9 / 0.8e-6) ** 2)
    current = 0.186 * finger / math.sqrt(6)
    fingers = second.pelgrom(mismatch, pair, 0.186, instances=6)
    assert fingers.threshold_v == pytest.approx(threshold) == pytest.approx(1.7750e-3, rel=1e-4)
    assert fingers.current_v == pytest.approx(current) == pytest.approx(0.37635e-3, rel=1e-4)
    assert fingers.sigma_v == pytest.approx(2.5661e-3, rel=1e-4)
    assert second.pelgrom(mismatch, pair, 0.186).sigma_v == pytest.approx(2.7180e-3, rel=1e-4)

    # the width term grows by the root of the finger count and the length term falls by it
    width = second.Mismatch("sg13_hv_nmos", 1e-12, 1e-12, 3e-9, 0.0)
    length = second.Mismatch("sg13_hv_nmos", 1e-12, 1e-12, 0.0, 3e-9)
    for only, factor in ((width, math.sqrt(6)), (length, 1 / math.sqrt(6))):
        ratio = second.pelgrom(only, pair, 0.186, 6).current_v / second.pelgrom(only, pair, 0.186).current_v
        assert ratio == pytest.approx(factor, rel=1e-6)
    for instances in (0, 1.5):
        with pytest.raises(CalculationError, match="instances"):
            second.pelgrom(mismatch, pair, 0.186, instances)


def test_just_inside_and_just_past_the_pair_tolerance_either_way():
    bar = second.PAIR_TOLERANCE
    offsets = [0.0, 2.0]
    for expected_mv in (2 ** 0.5 / (1 + bar - 0.001), 2 ** 0.5 / (1 - bar + 0.001)):
        assert second.pair_comparison("offset", offsets, expected_mv * 1e-3).passed
    for expected_mv in (2 ** 0.5 / (1 + bar + 0.001), 2 ** 0.5 / (1 - bar - 0.001), 2 * 2 ** 0.5, 2 ** 0.5 / 2):
        assert not second.pair_comparison("offset", offsets, expected_mv * 1e-3).passed


def outcome(figures=None, error=None):
    return spice.Outcome(spice.Job("", Path("run"), ()), figures=figures, error=error)


def test_pair_offsets_by_hand_and_a_bad_sample_fails():
    good = {"drain_x": 100e-6, "drain_r": 101e-6, "gm": 1e-3}
    assert second.pair_offsets([outcome(good), outcome({**good, "drain_r": 99e-6})], [1, 2]) == \
        pytest.approx([1.0, -1.0])
    failed = outcome(error=spice.SimulationError("run", "figure gm is garbled: 'gm = 1.0x'"))
    with pytest.raises(CalculationError, match="1 of 2 pair samples failed, the first with seed 7: .*garbled"):
        second.pair_offsets([outcome(good), failed], [6, 7])
    for spoiled in ({**good, "gm": 0.0}, {**good, "gm": float("nan")}, {"drain_x": 1e-4, "gm": 1e-3}):
        with pytest.raises(CalculationError, match="seed 2"):
            second.pair_offsets([outcome(good), outcome(spoiled)], [1, 2])
    with pytest.raises(CalculationError, match="did not act"):
        second.pair_offsets([outcome(good), outcome(good)], [1, 2])
    with pytest.raises(CalculationError, match="for 3 seeds"):
        second.pair_offsets([outcome(good)], [1, 2, 3])


# Stand-in for ngspice on the pair deck: currents moved by the seed, and one
# figure spoiled for the seed that FAULT names.
FAKE_PAIR = """\
import os, re, sys
deck = open(sys.argv[2]).read()
seed = int(re.search(r"^\\.options seed=(\\d+)$", deck, re.M)[1])
fault, _, spoiled = os.environ.get("FAULT", "none:0").partition(":")
lines = [f"drain_x = {1e-4 * (1 + seed * 1e-3):.12e}", "drain_r = 1.0e-04", "gm = 1.0e-03"]
if seed == int(spoiled):
    lines[2] = {"garbled": "gm = 1.0x-03", "missing": "gm missing"}[fault]
print("\\n".join(lines))
"""


@pytest.fixture
def sizing():
    return sizing_file.load(REPO / "design" / "cdc.toml")


@pytest.fixture
def typical():
    return limits_file.load(REPO / "signoff" / "cdc.limits.toml").corner("typical")


@pytest.mark.parametrize("fault", ["garbled", "missing"])
def test_a_garbled_or_missing_pair_sample_fails_the_set(tmp_path, monkeypatch, sizing, typical, fault):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(f"#!{sys.executable}\n" + FAKE_PAIR)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    offsets = second.pair_samples(sizing, typical, tmp_path / "good", samples=3, workers=2)
    assert offsets == pytest.approx([-0.1, -0.2, -0.3])
    monkeypatch.setenv("FAULT", f"{fault}:2")
    with pytest.raises(CalculationError, match=f"1 of 3 pair samples failed, the first with seed 2: .*gm is {fault}"):
        second.pair_samples(sizing, typical, tmp_path / fault, samples=3, workers=2)


def test_the_pair_deck_draws_the_pair_alone(sizing, typical):
    pair = blocks.load_comparator(sizing.path)["input_n"]
    tail = bench.static_device(blocks.load_comparator(sizing.path), "tail_n")
    schematic = second.pair_deck(typical, pair, tail, 5)
    extracted = second.pair_deck(typical, pair, tail, 5, instances=pair.fingers)
    assert ".lib cornerMOShv.lib mos_tt_mismatch" in schematic and ".options seed=5" in schematic
    assert f"XMx0 drain_x gate_x tail 0 sg13_hv_nmos w={pair.w_um:g}u l={pair.l_um:g}u ng={pair.fingers}" in schematic
    finger = f"w={pair.finger_um:g}u l={pair.l_um:g}u ng=1"
    assert sum(finger in line for line in extracted.splitlines() if line.startswith("XM")) == 2 * pair.fingers
    for deck in (schematic, extracted):
        assert [line for line in deck.splitlines() if "mm_ok" in line] == [
            f"XMtail tail vdd 0 0 {tail.model} w={tail.w} l={tail.l} ng={tail.ng} mm_ok=0"]


def test_the_offset_balances_the_drains_to_first_order(tmp_path, sizing, typical):
    comparator = blocks.load_comparator(sizing.path)
    deck = second.pair_deck(typical, comparator["input_n"], bench.static_device(comparator, "tail_n"), 3)
    figures = spice.run(deck, tmp_path / "sample", second.PAIR_FIGURES)
    offset_v = second.pair_offset_mv(figures) * 1e-3
    assert 0.1e-3 < abs(offset_v) < 10e-3
    moved = deck.replace("Vgate_x gate_x bias dc 0", f"Vgate_x gate_x bias dc {offset_v / 2:.9g}")
    moved = moved.replace("Vgate_r gate_r bias dc 0", f"Vgate_r gate_r bias dc {-offset_v / 2:.9g}")
    balanced = spice.run(moved, tmp_path / "balanced", second.PAIR_FIGURES)
    before = abs(figures["drain_x"] - figures["drain_r"])
    assert abs(balanced["drain_x"] - balanced["drain_r"]) < 0.01 * before


@pytest.mark.parametrize("name", ["delvto", "factuo", "dw", "dl"])
def test_a_missing_mismatch_parameter_fails(tmp_path, name):
    parameters = "\n".join(line for line in PARAMETERS.splitlines() if f"_{name}_mm" not in line)
    with pytest.raises(CalculationError, match=f"sg13g2_hv_nmos_{name}_mm is set nowhere"):
        second.read_mismatch(kit(tmp_path, parameters=parameters))


@pytest.mark.parametrize("parameters, models, corner, problem", [
    (PARAMETERS.replace("= 0.007", "= 7m V"), MODELS, CORNER, "is not a number"),
    (PARAMETERS.replace("= 0.007", "= -0.007"), MODELS, CORNER, "not a positive number"),
    (PARAMETERS, MODELS.replace("/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'\n      + factuo",
                                "/sqrt(l*w), (mm_ok != 1 ? 0 : 1))'\n      + factuo"), CORNER, "not as agauss"),
    (PARAMETERS, MODELS.replace("delvto=", "vth0="), CORNER, "draws vth0"),
    (PARAMETERS, MODELS.replace("sg13_hv_nmos d g s b\n", "sg13_hv_nmos_lv d g s b\n"), CORNER, "no subcircuit"),
    (PARAMETERS, MODELS, CORNER.replace(".ENDL mos_tt_mismatch", ""), "no complete section"),
    (PARAMETERS, MODELS, CORNER.replace("mos_tt_mismatch", "mos_typ_mismatch"), "no complete section"),
])
def test_a_garbled_kit_fails(tmp_path, parameters, models, corner, problem):
    with pytest.raises(CalculationError, match=problem):
        second.read_mismatch(kit(tmp_path, corner, parameters, models))


def test_a_model_drawing_no_threshold_mismatch_fails(tmp_path):
    models = "\n".join(line for line in MODELS.splitlines() if "delvto" not in line)
    with pytest.raises(CalculationError, match="no threshold mismatch"):
        second.read_mismatch(kit(tmp_path, models=models))


def test_a_missing_kit_or_file_fails(tmp_path, monkeypatch):
    with pytest.raises(CalculationError, match="unknown kit 'nokit'"):
        second.models_folder("nokit")
    (tmp_path / "cornerMOShv.lib").write_text(CORNER)
    with pytest.raises(CalculationError, match="parameters.lib is missing"):
        second.read_mismatch(tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CalculationError, match="PDK_ROOT"):
        second.models_folder()


def test_the_pair_only_netlist_holds_every_other_device_at_nominal():
    from kokon_tune import sizing as sizing_file

    sizing = sizing_file.load(REPO / "design" / "cdc.toml")
    lines = [line for line in second.offset_cell(sizing, True).splitlines() if line.startswith("XM")]
    assert len(lines) == 29
    for line in lines:
        assert line.endswith("mm_ok=0") == (line.split()[0] not in second.PAIR), line
    assert "mm_ok" not in second.offset_cell(sizing, False)


def test_static_noise_by_hand():
    bias = second.Bias(drain_current_a=100e-6, gm_s=1e-3, current_density=2e-12)
    noise = second.StaticNoise(bias, node_f=10e-15, swing_v=1.0)
    assert noise.integration_s == pytest.approx(100e-12)
    assert noise.bandwidth_hz == pytest.approx(5e9)
    assert noise.rms_v == pytest.approx(math.sqrt(2) * 2e-9 * math.sqrt(5e9))


# fitted noise over seeds and with known input noise

def test_root_sum_of_squares_and_just_past_20_percent_either_way():
    assert second.root_sum_square(600.0, 800.0) == pytest.approx(1000.0)
    bar = second.KNOWN_TOLERANCE
    for raised in (1000.0 * (1 + bar - 0.001), 1000.0 * (1 - bar + 0.001)):
        assert second.known_noise_comparison(600.0, raised, 800.0).passed
    for raised in (1000.0 * (1 + bar + 0.001), 1000.0 * (1 - bar - 0.001)):
        assert not second.known_noise_comparison(600.0, raised, 800.0).passed


def test_a_factor_of_2_in_the_added_noise_shows():
    own, added = 610.0, second.ADDED_NOISE_V * 1e6
    for wrong in (2 * added, added / 2):
        raised = second.root_sum_square(own, wrong)
        assert not second.known_noise_comparison(own, raised, added).passed


def test_relative_spread_and_just_past_the_aim():
    mean, relative = second.spread([90.0, 110.0])
    assert mean == pytest.approx(100.0) and relative == pytest.approx(math.sqrt(200) / 100)
    aim = second.SPREAD_AIM
    for margin, under in ((-0.001, True), (0.001, False)):
        step = (aim + margin) * 100 / math.sqrt(2)
        assert (second.spread([100 - step, 100 + step])[1] < aim) is under
    for garbled in ([100.0], [100.0, float("nan")], [-1.0, 1.0]):
        with pytest.raises(CalculationError):
            second.spread(garbled)


@pytest.fixture
def deck(sizing, typical):
    return BENCHES["comparator"].job(sizing, typical, Path("run"), {"comparator": "*"}, seed=3).deck


def levels(deck):
    values = [float(value) for value in second.LEVEL.search(deck)[2].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_known_noise_moves_each_trial_level_alone(deck):
    raised = second.with_input_noise(deck, 600e-6, 3)
    changed = [(a, b) for a, b in zip(deck.splitlines(), raised.splitlines()) if a != b]
    assert len(changed) == 1 and changed[0][0].startswith("Vnoise_level ")
    times, before = levels(deck)
    assert np.array_equal(times, levels(raised)[0])
    added = levels(raised)[1] - before
    inside = times >= bench.NOISE_START + bench.EDGE / 2
    assert not np.any(added[~inside])

    # held from each trial's step to the next
    trials = np.floor((times[inside] - bench.NOISE_START - bench.EDGE / 2) / bench.TRIAL).astype(int)
    per_trial = {}
    for trial, value in zip(trials, added[inside]):
        assert per_trial.setdefault(trial, value) == value
    assert sorted(per_trial) == list(range(bench.NOISE_COUNT))
    values = np.array([per_trial[trial] for trial in range(bench.NOISE_COUNT)])
    assert values == pytest.approx(np.random.default_rng(3).normal(0.0, 600e-6, bench.NOISE_COUNT), abs=1e-12)
    assert second.with_input_noise(deck, 600e-6, 3) == raised


def test_a_deck_without_the_noise_level_or_with_its_steps_moved_fails(deck):
    with pytest.raises(CalculationError, match="0 noise level sources"):
        second.with_input_noise(deck.replace("Vnoise_level ", "Vnoise_other "), 600e-6, 1)
    line = second.LEVEL.search(deck)
    late = f"{line[1]}{line[2]} {bench.NOISE_START + (bench.NOISE_COUNT + 1) * bench.TRIAL:.10g} 0{line[3]}"
    with pytest.raises(CalculationError, match="after the last noise trial"):
        second.with_input_noise(deck.replace(line[0], late), 600e-6, 1)
    times, values = levels(deck)
    shifted = " ".join(f"{t + 0.1e-9 * (t > bench.NOISE_START):.10g} {v:.10g}" for t, v in zip(times, values))
    with pytest.raises(CalculationError, match="noise trials"):
        second.with_input_noise(deck.replace(line[2], shifted), 600e-6, 1)
    with pytest.raises(CalculationError, match="not numbers"):
        second.with_input_noise(deck.replace(line[2], line[2] + " 1x"), 600e-6, 1)


def test_the_netlist_without_neutralisers_loses_exactly_their_two_lines():
    cell = netlist.render("comparator", sizing_file.load(REPO / "design" / "cdc.toml"))
    stripped = second.without_neutralisers(cell)
    assert len(cell.splitlines()) - len(stripped.splitlines()) == 2
    assert "XMneutral" not in stripped and "XMinput_x" in stripped


def test_a_netlist_without_neutralisers_to_take_out_fails():
    with pytest.raises(CalculationError, match="neutralisers"):
        second.without_neutralisers("XMinput_x di_x VX tail VSS sg13_hv_nmos w=1u l=1u ng=1\n")
