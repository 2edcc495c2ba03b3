"""Derivation of equations 1 to 10 from charge conservation."""

import sympy

from kokon_tune.model import derivation as d


def test_every_equation_matches_its_printed_form():
    assert d.check_printed_forms() == []


def test_a_wrong_form_is_caught():
    derived = d.derived_forms()
    printed = d.printed_forms()
    assert not d.same(derived[5], -printed[5])
    assert not d.same(derived[6], printed[6].subs(d.Cs, 2 * d.Cs))


def test_vy_unit_weighs_a_sixteenth_with_a_unit_bridge():
    assert d.vy_unit_weight() == d.Cs * d.Cu / (d.C_all_vy + d.Cs)
    assert d.ideal_bridge() == [d.Cu]


def test_code_reads_k_times_cx():
    bridge = d.Cs / (d.C_all_vy + d.Cs)
    assert d.same(d.balance(), d.C_on_vx + bridge * d.C_on_vy)


def test_converter_reduces_to_equation_10():
    assert d.check_converter_against_paper()


def test_pedestal_injection_and_initial_capacitance_cancel():
    split, moving = d.check_pedestal_cancels()
    assert split
    assert moving == set()


def test_vdd_and_vcm_drop_out_of_the_decision():
    assert d.check_vdd_drops_out() == set()


def test_offset_leaves_a_gain_error_of_vos_cx_val_over_vdd():
    assert d.same(d.offset_gain_error(), d.Vos * d.Cx_val / d.VDD)


def test_supply_shift_grows_with_the_total_capacitance():
    shift = d.offset_supply_shift(sympy.Rational(3), sympy.Rational(18, 5))
    total = d.converter().total.subs(d.Cx, d.Cx_init + d.Cx_val)
    assert d.same(shift, d.Vos * total / 18)
