"""The check of the comparator outputs' coupling on small extracted netlists."""

import pytest

from kokon_tune import cli, coupling

DEVICES = """\
X0 di_x VX tail VSS sg13_hv_nmos w=3.24u l=0.8u
X1 di_r VR tail VSS sg13_hv_nmos w=3.24u l=0.8u
X2 latch_x latch_r di_x VSS sg13_hv_nmos w=3.69u l=0.54u
X3 latch_r latch_x di_r VSS sg13_hv_nmos w=3.69u l=0.54u
X4 OUTP set_r VDD VDD sg13_hv_pmos w=0.56u l=0.45u
X5 OUTN set_x VDD VDD sg13_hv_pmos w=0.56u l=0.45u
"""

BALANCED = {(output, node): 1.0 for output in ("OUTN", "OUTP") for node in ("latch_x", "latch_r", "di_x", "di_r")}


def netlist(folder, femtofarads, devices=DEVICES, extra=""):
    """A flat netlist with one capacitor for each (net, net): fF, as signoff extract writes it."""
    lines = ["* comparator, extracted by Magic", ".subckt comparator VX VR CLK OUTP OUTN VDD VSS", devices.rstrip()]
    for number, ((first, second), value) in enumerate(femtofarads.items()):
        lines.append(f"Cw{number} {first} {second} {value * 1e-15:.6g}")
    lines += [extra, ".ends comparator", ""]
    path = folder / "comparator.spice"
    path.write_text("\n".join(lines))
    return path


def result(results, output, first):
    return next(item for item in results if item.output == output and item.first == first)


def test_balanced_outputs_pass(tmp_path):
    results = coupling.couplings(netlist(tmp_path, BALANCED))
    assert len(results) == 4 and all(item.met for item in results)


def test_a_difference_just_inside_the_tolerance_passes_and_just_past_it_fails(tmp_path):
    inside = coupling.couplings(netlist(tmp_path, {**BALANCED, ("OUTN", "latch_r"): 0.905}))
    assert result(inside, "OUTN", "latch_x").difference == pytest.approx(0.095)
    assert all(item.met for item in inside)
    past = coupling.couplings(netlist(tmp_path, {**BALANCED, ("OUTN", "latch_r"): 0.895}))
    assert result(past, "OUTN", "latch_x").difference == pytest.approx(0.105)
    assert [(item.output, item.first) for item in past if not item.met] == [("OUTN", "latch_x")]


@pytest.mark.parametrize("larger", ["latch_x", "latch_r"])
def test_an_output_nearer_either_latch_node_fails(tmp_path, larger):
    results = coupling.couplings(netlist(tmp_path, {**BALANCED, ("OUTP", larger): 2.24}))
    miss = result(results, "OUTP", "latch_x")
    assert not miss.met and miss.difference == pytest.approx(1 - 1.0 / 2.24)
    assert all(item.met for item in results if item is not miss)


@pytest.mark.parametrize("larger", ["di_x", "di_r"])
def test_an_output_nearer_either_pair_drain_fails(tmp_path, larger):
    results = coupling.couplings(netlist(tmp_path, {**BALANCED, ("OUTN", larger): 1.2}))
    assert not result(results, "OUTN", "di_x").met


def test_both_sides_under_the_floor_count_as_equal_and_one_just_over_it_does_not(tmp_path):
    under = {**BALANCED, ("OUTN", "di_x"): 0.0095, ("OUTN", "di_r"): 0.0001}
    item = result(coupling.couplings(netlist(tmp_path, under)), "OUTN", "di_x")
    assert item.floored and item.met
    over = {**BALANCED, ("OUTN", "di_x"): 0.0105, ("OUTN", "di_r"): 0.0001}
    item = result(coupling.couplings(netlist(tmp_path, over)), "OUTN", "di_x")
    assert not item.floored and not item.met


def test_pieces_of_a_split_net_add_up_and_either_terminal_order_counts(tmp_path):
    pieces = {**BALANCED, ("OUTN", "latch_x"): 0.4, ("latch_x.n1", "OUTN"): 0.6, ("OUTP_2", "di_r"): 0.5,
              ("OUTP", "di_r"): 0.5}
    results = coupling.couplings(netlist(tmp_path, pieces))
    assert result(results, "OUTN", "latch_x").first_f == pytest.approx(1.0e-15)
    assert result(results, "OUTP", "di_x").second_f == pytest.approx(1.0e-15)
    assert all(item.met for item in results)


def test_values_with_a_scale_suffix_are_read(tmp_path):
    path = netlist(tmp_path, BALANCED, extra="Cx1 OUTN latch_r 0.5f\nCx2 OUTN latch_x 500a")
    item = result(coupling.couplings(path), "OUTN", "latch_x")
    assert item.first_f == pytest.approx(1.5e-15) and item.second_f == pytest.approx(1.5e-15)


def test_the_other_nets_are_left_out(tmp_path):
    path = netlist(tmp_path, {**BALANCED, ("OUTN", "set_x"): 5.0, ("OUTN", "OUTP"): 5.0, ("latch_x", "di_x"): 3.0})
    assert all(item.met for item in coupling.couplings(path))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(coupling.CouplingError, match="no such netlist"):
        coupling.couplings(tmp_path / "comparator.spice")


@pytest.mark.parametrize("line", ["Cw99 OUTN latch_x", "Cw99 OUTN latch_x 1.2q", "Cw99 OUTN latch_x 1e-15 m=2",
                                  "Cw99 OUTN latch_x fF"])
def test_a_garbled_capacitor_line_fails(tmp_path, line):
    with pytest.raises(coupling.CouplingError, match="not a capacitor"):
        coupling.couplings(netlist(tmp_path, BALANCED, extra=line))


def test_a_netlist_without_an_output_fails(tmp_path):
    without = {key: value for key, value in BALANCED.items() if key[0] != "OUTP"}
    devices = "\n".join(line for line in DEVICES.splitlines() if "OUTP" not in line)
    path = netlist(tmp_path, without, devices=devices)
    path.write_text(path.read_text().replace(" OUTP ", " "))
    with pytest.raises(coupling.CouplingError, match="no net OUTP"):
        coupling.couplings(path)


def test_a_netlist_without_a_pair_drain_fails(tmp_path):
    without = {key: value for key, value in BALANCED.items() if key[1] != "di_r"}
    devices = "\n".join(line for line in DEVICES.splitlines() if "di_r" not in line)
    with pytest.raises(coupling.CouplingError, match="no net di_r"):
        coupling.couplings(netlist(tmp_path, without, devices=devices))


def test_a_netlist_without_capacitors_fails(tmp_path):
    with pytest.raises(coupling.CouplingError, match="no capacitor"):
        coupling.couplings(netlist(tmp_path, {}))


def test_the_command_prints_the_table_and_exits_by_the_verdict(tmp_path, capsys):
    assert cli.main(["check-coupling", str(netlist(tmp_path, BALANCED))]) == 0
    out = capsys.readouterr().out
    assert "OUTN    latch_x / latch_r" in out and "coupling check: pass" in out
    assert cli.main(["check-coupling", str(netlist(tmp_path, {**BALANCED, ("OUTN", "latch_x"): 2.24}))]) == 1
    out = capsys.readouterr().out
    assert "FAIL OUTN to latch_x and to latch_r" in out and "coupling check: fail" in out


@pytest.mark.parametrize("broken", ["missing", "garbled"])
def test_the_command_fails_on_a_netlist_it_cannot_read(tmp_path, capsys, broken):
    path = tmp_path / "comparator.spice"
    if broken == "garbled":
        netlist(tmp_path, BALANCED, extra="Cw99 OUTN")
    assert cli.main(["check-coupling", str(path)]) == 2
    assert "kokon-tune:" in capsys.readouterr().err
