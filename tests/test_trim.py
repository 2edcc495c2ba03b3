"""Trim of the bridges and the second calculation of the extracted weights."""

import csv
from pathlib import Path

import pytest

from kokon_tune import limits as limits_file
from kokon_tune import netlist
from kokon_tune import sizing as sizing_file
from kokon_tune import extracted, trim
from kokon_tune.model import capacitors

REPO = Path(__file__).resolve().parents[1]
SIZING = REPO / "design" / "cdc.toml"


# centring on the worst corners

def test_centred_side_moves_against_the_middle_error():
    # errors -0.16 and +0.10 centre on -0.03; at 2.6 LSB/um that is 0.0115 um more, 0.01 on the grid
    errors = {"typical": -0.04, "slow_hot": -0.16, "fast_cold": 0.10}
    assert trim.centred_side(9.78, errors, 2.6) == pytest.approx(9.79)
    mirrored = {"typical": 0.04, "slow_hot": 0.16, "fast_cold": -0.10}
    assert trim.centred_side(9.78, mirrored, 2.6) == pytest.approx(9.77)


def test_order_of_corners_does_not_matter():
    one = {"a": -0.2, "b": 0.1, "c": 0.05}
    other = {"c": 0.05, "b": 0.1, "a": -0.2}
    assert trim.centred_side(10.0, one, 2.6) == trim.centred_side(10.0, other, 2.6)


def test_move_just_past_half_a_grid_step():
    # a move of 0.0049 um rounds to nothing and one of 0.0051 um to a whole 0.01 um step
    assert trim.centred_side(10.0, {"a": -0.0049 * 2.0, "b": -0.0049 * 2.0}, 2.0) == 10.0
    assert trim.centred_side(10.0, {"a": -0.0051 * 2.0, "b": -0.0051 * 2.0}, 2.0) == 10.01


def test_no_slope_or_corner_refused():
    with pytest.raises(trim.TrimError, match="slope"):
        trim.centred_side(10.0, {"a": 0.1}, 0.0)
    with pytest.raises(trim.TrimError, match="no corner"):
        trim.centred_side(10.0, {}, 2.0)


def test_model_slope_is_positive_and_near_a_hand_figure():
    # 15 units on VY see Cs as 16 Cs / (15 Cu + Cs) of a unit each; one um more on a
    # 9.79 um side adds 2 * 1.5 * 9.79 fF, which is about 2.7 LSB on the sum
    sizing = sizing_file.load(SIZING)
    rate = trim.slope(sizing, "Cs")
    assert 2.2 < rate < 3.2
    assert trim.slope(sizing, "Csr") > 0


# the sizing file

def test_set_bridge_changes_only_its_table():
    text = SIZING.read_text()
    changed = trim.set_bridge(text, "Cs", 9.87)
    assert "[bridges.Cs]\ntop = \"VY\"\nbottom = \"VX\"\nw_um = 9.87\nl_um = 9.87" in changed
    assert changed.count("9.87") == 2
    csr = next(b for b in sizing_file.load(SIZING).bridges if b.name == "Csr")
    assert f"w_um = {csr.w_um:g}" in changed
    with pytest.raises(trim.TrimError, match="no \\[bridges.Cx\\]"):
        trim.set_bridge(text, "Cx", 9.8)
    with pytest.raises(trim.TrimError, match="one w_um"):
        trim.set_bridge(text.replace("[bridges.Cs]\n", "[bridges.Cs]\nw_um = 1\n"), "Cs", 9.8)


def test_record_appends_one_line_an_iteration(tmp_path):
    corners = limits_file.load(REPO / "signoff" / "cdc.limits.toml").corners
    sums = {(bridge, c.name): 15.0 for bridge in ("Cs", "Csr") for c in corners}
    iteration = trim.Iteration(0, {"Cs": 9.79, "Csr": 10.105}, sums, "slow_hot", -0.134,
                               {"Cs": 9.79, "Csr": 10.105})
    assert iteration.converged
    trim.record(tmp_path / "trim.csv", iteration, corners)
    trim.record(tmp_path / "trim.csv", iteration, corners)
    rows = list(csv.DictReader((tmp_path / "trim.csv").open()))
    assert len(rows) == 2 and rows[0]["vy_sum_slow_hot"] == "15.0000"


# second calculation

def test_extracted_netlist_parsing_fails_loudly():
    cmim = capacitors.cmim("typ")
    with pytest.raises(extracted.ExtractedError, match="neither"):
        extracted.capacitors("R1 VX VY 1k\n", cmim)
    with pytest.raises(extracted.ExtractedError, match="without w and l"):
        extracted.capacitors("X1 VX B0 cap_cmim m=1\n", cmim)
    with pytest.raises(extracted.ExtractedError, match="no capacitor"):
        extracted.capacitors("* empty\n", cmim)


def test_nodal_weights_of_a_hand_ladder():
    # one unit from B0 to VY, Cs from VY to VX and 15 units of VX to ground: VX moves
    # by Cs / (Cs + 1) of VY, and VY by 1 / (1 + Cs * 15 / (Cs + 15)) of the step
    elements = [("VY", "B0", 1.0), ("VY", "VX", 1.0), ("VX", "VSS", 15.0), ("VYR", "VX", 1.0)]
    weights = extracted.weights(elements, ["B0"], loads=[("VYR", 1.0)])
    vyr = 1.0 * 1.0 / 2.0
    vx_load = 15.0 + vyr
    vy = 1.0 / (1.0 + 1.0 * vx_load / (1.0 + vx_load))
    assert weights["B0"] == pytest.approx(vy * 1.0 / (1.0 + vx_load), rel=1e-12)


def switch_wiring(text):
    """The extracted switches' wiring capacitors from VX, VY or VYR to held nets, as loads to ground."""
    loads = []
    for line in text.splitlines():
        match = extracted.CAPACITOR.match(line.strip())
        if match is None:
            continue
        ends = [net for net in match.group(1, 2) if net in extracted.FLOATING]
        if len(ends) == 1:
            loads.append((ends[0], float(match.group(3))))
    return loads


def test_bench_weights_against_nodal_charge(tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    sizing = sizing_file.load(SIZING)
    cells = trim.extract("signoff/cdc.toml", "design/cdc.toml")
    typical = limits_file.load("signoff/cdc.limits.toml").corner("typical")
    bench = trim.measure(sizing, [typical], cells, tmp_path)["typical"]

    # The switches' wiring counts, their devices' junctions do not: a few femtofarads
    # on VY and VYR, which move B3, the largest bit there, by under 0.01 LSB.
    load = sizing.load
    loads = [("VX", load["sensor_pf"] * 1e-12), ("VX", load["vx_comparator_ff"] * 1e-15),
             *switch_wiring(cells["switches"])]
    bits = netlist.cdac_ports(sizing)[3:-1]
    weights = extracted.weights(extracted.capacitors(cells["cdac"], capacitors.cmim("typ")), bits, loads)
    lsb = sum(weights[bit] for bit in bits[:4]) / 240
    for bit in bits:
        assert weights[bit] / lsb == pytest.approx(bench[f"weight_{bit.lower()}_lsb"], abs=0.05), bit
