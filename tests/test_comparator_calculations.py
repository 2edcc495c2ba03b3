"""Offset sigma of the comparator's pair from the kit's mismatch parameters, and the static noise estimate."""

import math
from pathlib import Path

import pytest

from kokon_tune import blocks
from kokon_tune import comparator_calculations as second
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


def test_just_inside_and_just_past_30_percent_either_way():
    bar = second.OFFSET_TOLERANCE
    for offsets, expected_v in ((second.Offsets([0.0, 2.0], []), 2 ** 0.5 / (1 + bar - 0.001) * 1e-3),
                                (second.Offsets([0.0, 2.0], []), 2 ** 0.5 / (1 - bar + 0.001) * 1e-3)):
        assert second.offset_comparison("offset", offsets, expected_v).passed
    for offsets, expected_v in ((second.Offsets([0.0, 2.0], []), 2 ** 0.5 / (1 + bar + 0.001) * 1e-3),
                                (second.Offsets([0.0, 2.0], []), 2 ** 0.5 / (1 - bar - 0.001) * 1e-3)):
        assert not second.offset_comparison("offset", offsets, expected_v).passed
    # a factor of two either way
    assert not second.offset_comparison("offset", second.Offsets([0.0, 2.0], []), 2 * 2 ** 0.5 * 1e-3).passed
    assert not second.offset_comparison("offset", second.Offsets([0.0, 2.0], []), 2 ** 0.5 / 2 * 1e-3).passed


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
