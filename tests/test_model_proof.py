"""The equation model against ngspice on an ideal-switch array."""

import dataclasses
import re
from pathlib import Path

import pytest

from kokon_tune import sizing as sizing_file
from kokon_tune import spice
from kokon_tune.model import cases as case_files
from kokon_tune.model import proof

REPO = Path(__file__).resolve().parents[1]
PENDING = REPO / "signoff" / "pending"


@pytest.fixture(scope="module")
def sizing():
    return sizing_file.load(REPO / "design" / "cdc.toml")


@pytest.fixture(scope="module")
def cases(sizing):
    return case_files.load_folder(REPO / "tests" / "cases", sizing.k)


@pytest.fixture(scope="module")
def outcomes(sizing, cases, tmp_path_factory):
    return proof.prove(sizing, cases, tmp_path_factory.mktemp("proof"))


def test_every_case_agrees_or_is_a_listed_miss(outcomes):
    misses = proof.listed_misses(PENDING)
    for outcome in outcomes:
        if outcome.case.name in misses:
            assert not outcome.passed, f"{outcome.case.name} now agrees; take its miss off the list"
        else:
            assert outcome.passed, (f"{outcome.case.name}: model {outcome.model['fractional']:.4f}, "
                                    f"ngspice {outcome.ngspice['fractional']:.4f}")


def test_codes_agree_where_no_decision_is_close(outcomes):
    for outcome in outcomes:
        if outcome.difference_lsb < 0.01 and outcome.model["fractional"] % 1 > 0.01:
            assert outcome.model["code"] == outcome.ngspice["code"], outcome.case.name


def test_a_wrong_model_misses(sizing, cases, outcomes):
    case = next(c for c in cases if c.name == "sensor_3pf")
    figures = next(o.ngspice for o in outcomes if o.case.name == "sensor_3pf")
    wrong = proof.Outcome(case, proof.model(sizing, dataclasses.replace(case, k=0.71)), figures)
    assert not wrong.passed


def test_deck_holds_the_array_and_no_multiplier(sizing, cases):
    deck = proof.render(sizing, cases[0])
    assert ".include cdac.spice" in deck
    assert "Xarray vx vy vyr b7 b6 b5 b4 b3 b2 b1 b0 r7 r6 r5 r4 r3 r2 r1 r0 0 cdac" in deck
    assert not re.search(r"\bm\s*=", deck)
    assert len(re.findall(r"^tran ", deck, re.M)) == 2 * (8 + 2)


def test_signoff_form_leaves_models_and_cells_to_signoff(sizing, cases):
    runner = proof.render(sizing, cases[0])
    signoff = proof.render(sizing, cases[0], corner=False)
    assert signoff.splitlines()[0] == runner.splitlines()[0]
    for line in (".lib cornerCAP.lib", ".temp", ".include cdac.spice", ".param vdd", ".options seed"):
        assert line in runner
        assert line not in signoff
    assert "Vsupply vdd 0 dc {vdd}" in signoff


def test_broken_netlist_fails_the_run(sizing, cases, tmp_path, monkeypatch):
    monkeypatch.setattr(proof.netlist, "render", lambda cell, sizing: "* no array here\n")
    with pytest.raises(spice.SimulationError):
        proof.prove(sizing, cases[:1], tmp_path)
    assert (tmp_path / cases[0].name / "deck.log").exists()


def outcome(name, difference, model_codes=(15, 100), ngspice_codes=(15, 100), closest_v=1e-3, held=None):
    case = case_files.Case(name, 3e-12, 0, 0, 0, 0, 0.7, 3.3, 3.3, "typ", 27, 0, (0, 0, 0), 0, 0)
    model = {"ranging_code": model_codes[0], "code": model_codes[1], "fractional": 100.5,
             "ranging_closest_v": closest_v, "closest_v": closest_v}
    ngspice = {"ranging_code": ngspice_codes[0], "code": ngspice_codes[1], "fractional": 100.5 + difference}
    return proof.Outcome(case, model, ngspice, held)


def test_largest_difference_in_both_orders():
    small, large = outcome("small", 0.001), outcome("large", -0.01)
    assert proof.largest([small, large]).case.name == "large"
    assert proof.largest([large, small]).case.name == "large"


def test_largest_refuses_nothing_and_nan():
    with pytest.raises(ValueError):
        proof.largest([])
    with pytest.raises(ValueError):
        proof.largest([outcome("a", 0.001), outcome("b", float("nan"))])
    with pytest.raises(ValueError):
        proof.largest([outcome("b", float("nan")), outcome("a", 0.001)])


def test_listed_misses(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("kokon-tune:miss:proof_sensor_3pf   misses by 0.3 LSB\nkokon-tune:cell:switches  not built\n")
    assert proof.listed_misses(pending) == {"sensor_3pf"}
    with pytest.raises(ValueError, match="cannot be read"):
        proof.listed_misses(tmp_path / "absent")


def test_tolerance_just_past_a_quarter_lsb():
    assert outcome("a", 0.2499).passed
    assert not outcome("a", 0.2501).passed


# codes and ties

def test_a_code_that_differs_misses_even_when_the_fractions_agree():
    assert not outcome("code", 0.002, model_codes=(15, 100), ngspice_codes=(15, 101)).passed
    assert not outcome("ranging", 0.002, model_codes=(15, 100), ngspice_codes=(16, 100)).passed
    assert outcome("same", 0.002).verdict == "agrees"


def test_a_code_that_differs_at_an_exact_tie_is_named_a_tie():
    # the R4 trial with no offset restores the sampled charge, so the comparator sees zero
    held = {"code": 99, "fractional": 99.5}
    tie = outcome("tie", -1.0, model_codes=(15, 100), ngspice_codes=(16, 99), closest_v=0.0, held=held)
    assert tie.verdict == "tie" and tie.passed
    just_past = outcome("near", -1.0, model_codes=(15, 100), ngspice_codes=(16, 99),
                        closest_v=proof.TIE_V * 1.01, held=held)
    assert just_past.verdict == "miss" and not just_past.passed


def test_a_ranging_tie_must_explain_the_whole_difference():
    wrong = {"code": 98, "fractional": 98.5}
    assert outcome("held", -1.0, model_codes=(15, 100), ngspice_codes=(16, 99), closest_v=0.0,
                   held=wrong).verdict == "miss"
    assert outcome("unheld", -1.0, model_codes=(15, 100), ngspice_codes=(16, 99), closest_v=0.0).verdict == "miss"


def test_a_main_tie_keeps_the_fractional_code():
    assert outcome("main", 0.001, model_codes=(15, 100), ngspice_codes=(15, 101), closest_v=0.0).verdict == "tie"
    assert outcome("main", 0.3, model_codes=(15, 100), ngspice_codes=(15, 101), closest_v=0.0).verdict == "miss"


def test_held_offset_code_in_the_model(sizing, cases):
    # holding the code that the ranging frame finds changes nothing
    case = next(c for c in cases if c.name == "ranging_initial")
    free = proof.model(sizing, case)
    held = proof.model(sizing, case, offset_code=free["ranging_code"])
    assert (held["ranging_code"], held["code"]) == (free["ranging_code"], free["code"])
    assert held["fractional"] == pytest.approx(free["fractional"], abs=1e-9)
    lower = proof.model(sizing, case, offset_code=free["ranging_code"] - 1)
    assert lower["fractional"] == pytest.approx(free["fractional"] + 1, abs=0.1)
