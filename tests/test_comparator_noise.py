"""The comparator bench's random drain currents against .noise on one loaded input device."""

import math
from pathlib import Path

import pytest

from kokon_tune import blocks
from kokon_tune import comparator_calculations as second
from kokon_tune import limits as limits_file
from kokon_tune import sizing as sizing_file
from kokon_tune import spice
from kokon_tune.benches import comparator as bench

REPO = Path(__file__).resolve().parents[1]
SOURCE = "Bnoise_input_n drain 0 I = v(scale_input_n) * v(random_input_n)"


@pytest.fixture(scope="module")
def typical():
    return limits_file.load(REPO / "signoff" / "cdc.limits.toml").corner("typical")


@pytest.fixture(scope="module")
def deck(typical):
    return second.noise_check_deck(sizing_file.load(REPO / "design" / "cdc.toml"), typical)


def scaled(deck, factor):
    """The deck with the random current scaled by `factor`, as a wrongly sized source would be."""
    assert deck.count(SOURCE) == 1
    return deck.replace(SOURCE, SOURCE.replace("I = ", f"I = {factor:.10g} * "))


def test_the_deck_takes_the_bench_constants_and_its_source(deck):
    assert f"sqrt(2 * {spice.number(bench.NOISE_STEP)})" in deck
    assert f"lin 1 {spice.number(bench.NOISE_FREQUENCY)} {spice.number(bench.NOISE_FREQUENCY)}" in deck
    assert "timerelative=false amplstep=false" in deck
    assert "noisy=0" in deck
    device = bench.static_device(blocks.load_comparator(REPO / "design" / "cdc.toml"), second.NOISE_KIND)
    assert f"XMcheck drain static_bias 0 0 sg13_hv_nmos w={device.w} l={device.l} ng={device.ng}" in deck


def test_ngspice_leaves_a_resistor_of_noisy_0_out_of_noise(tmp_path):
    deck = ("* noisy=0\nVin in 0 dc 0 ac 1\nGquiet 0 quiet in 0 1m\nRquiet quiet 0 1k noisy=0\n"
            "Gloud 0 loud in 0 1m\nRloud loud 0 1k\n.control\n"
            "noise v(quiet) vin lin 1 1meg 1meg\nlet quiet_density = onoise_spectrum\nprint quiet_density\n"
            "noise v(loud) vin lin 1 1meg 1meg\nlet loud_density = onoise_spectrum\nprint loud_density\n"
            ".endc\n.end\n")
    figures = spice.run(deck, tmp_path, ["quiet_density", "loud_density"])
    thermal = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3)
    assert figures["loud_density"] == pytest.approx(thermal, rel=0.01)
    assert figures["quiet_density"] < 1e-3 * thermal


def test_the_bench_source_gives_the_rms_of_noise(deck, tmp_path):
    check = second.noise_check(deck, tmp_path)
    figures = check.figures
    print(f"noise {figures['noise_rms'] * 1e3:.4f} mV, transient {figures['tran_rms'] * 1e3:.4f} mV, "
          f"ratio {check.comparison.ratio:.4f}, node tau {figures['node_tau'] * 1e9:.3f} ns")
    assert figures["node_tau"] > 20 * bench.NOISE_STEP
    assert check.comparison.passed, check.comparison


@pytest.mark.parametrize("factor", [2.0, 0.5, math.sqrt(2), 1 / math.sqrt(2)])
def test_a_source_wrong_by_two_in_amplitude_or_power_fails(deck, tmp_path, factor):
    base = second.noise_check(deck, tmp_path / "base")
    check = second.noise_check(scaled(deck, factor), tmp_path / "scaled")
    assert not check.comparison.passed, check.comparison
    assert check.comparison.ratio == pytest.approx(factor * base.comparison.ratio, rel=0.05)


def test_a_node_too_fast_for_the_steps_fails(deck, tmp_path):
    fast = deck.replace(f"Cload drain 0 {spice.number(second.LOAD_F)}", "Cload drain 0 1e-16")
    fast = fast.replace(f"Rload drain static_bias {spice.number(second.LOAD_OHM)} noisy=0",
                        "Rload drain static_bias 1000 noisy=0")
    assert fast != deck
    with pytest.raises(second.CalculationError, match="time constant"):
        second.noise_check(fast, tmp_path)


def test_a_missing_kit_fails(deck, tmp_path):
    with pytest.raises(spice.SimulationError, match="unknown kit"):
        spice.run(deck, tmp_path, second.NOISE_FIGURES, kit="nokit")
