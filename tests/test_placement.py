"""Common-centroid rule on unit positions."""

import dataclasses
from pathlib import Path

import pytest

from kokon_tune import placement
from kokon_tune.sizing import load

REPO = Path(__file__).resolve().parents[1]
SIZING = REPO / "design" / "cdc.toml"
PITCH = 12.5
CENTRE = (61.4, 61.4)


def pair(dx=0.0, dy=0.0):
    cx, cy = CENTRE
    return [(cx - PITCH + dx, cy - PITCH / 2 + dy), (cx + PITCH + dx, cy + PITCH / 2 + dy)]


def single(dx, dy):
    return [(CENTRE[0] + dx, CENTRE[1] + dy)]


def problems(centres):
    return placement.centroid_problems(centres, CENTRE, PITCH)


def swapped(sizing, first, second):
    rows = [list(row) for row in sizing.placement]
    (r1, c1), (r2, c2) = first, second
    rows[r1][c1], rows[r2][c2] = rows[r2][c2], rows[r1][c1]
    return dataclasses.replace(sizing, placement=tuple(tuple(row) for row in rows))


def test_committed_placement_holds():
    assert placement.placement_problems(load(SIZING)) == []


# two-unit bits

@pytest.mark.parametrize("dx, dy, holds", [
    (0.0, 0.0, True),
    (0.09, 0.0, True),
    (0.11, 0.0, False),
    (-0.11, 0.0, False),
    (0.0, 0.09, True),
    (0.0, 0.11, False),
    (0.0, -0.11, False),
])
def test_pair_centroid(dx, dy, holds):
    found = problems({"B1": pair(dx, dy)})
    if holds:
        assert found == []
    else:
        assert len(found) == 1 and found[0].startswith("B1: centroid is")


# single-unit bits

@pytest.mark.parametrize("dx, dy, holds", [
    (PITCH / 2, -PITCH / 2, True),
    (-PITCH / 2, PITCH / 2, True),
    (PITCH / 2 + 0.09, -PITCH / 2, True),
    (PITCH / 2 + 0.11, -PITCH / 2, False),
    (PITCH / 2, -PITCH / 2 - 0.11, False),
    (0.0, 0.0, False),
])
def test_single_unit(dx, dy, holds):
    found = problems({"B0": single(dx, dy)})
    if holds:
        assert found == []
    else:
        assert len(found) == 1 and found[0].startswith("B0: single unit at")


def test_singles_on_one_position():
    spot = single(PITCH / 2, -PITCH / 2)
    expected = ["R0: shares its centre position with B0"]
    assert problems({"B0": spot, "R0": spot}) == expected
    assert problems({"R0": spot, "B0": spot}) == expected


def test_singles_on_distinct_positions():
    assert problems({"B0": single(PITCH / 2, -PITCH / 2), "R0": single(-PITCH / 2, -PITCH / 2)}) == []


# off bit, either order

def test_off_pair_named_in_either_order():
    good, off = pair(), pair(0.11, 0.0)
    first = problems({"B1": good, "B2": off})
    second = problems({"B2": off, "B1": good})
    assert first == second
    assert len(first) == 1 and first[0].startswith("B2:")


def test_off_single_named_in_either_order():
    good, off = single(PITCH / 2, -PITCH / 2), single(0.0, 0.0)
    first = problems({"B0": good, "R0": off})
    second = problems({"R0": off, "B0": good})
    assert first == second
    assert len(first) == 1 and first[0].startswith("R0:")


# grid edges

def test_bit_on_edge():
    names = {(row, column): "D" for row in range(3) for column in range(3)}
    names[(1, 1)] = "B0"
    assert placement.edge_problems(names, 3, 3) == []
    names[(0, 1)] = "B7"
    assert placement.edge_problems(names, 3, 3) == ["edge position (0, 1) holds B7, not a dummy"]


# changed maps

def test_swapped_bits_break_the_rule():
    sizing = load(SIZING)
    assert (sizing.placement[0][2], sizing.placement[1][3]) == ("B7", "B3")
    found = placement.placement_problems(swapped(sizing, (0, 2), (1, 3)))
    assert sorted(problem.split(":")[0] for problem in found) == ["B3", "B7"]


def test_moved_unit_breaks_the_rule():
    sizing = load(SIZING)
    assert (sizing.placement[3][2], sizing.placement[0][0]) == ("B5", "D")
    found = placement.placement_problems(swapped(sizing, (3, 2), (0, 0)))
    assert len(found) == 1 and found[0].startswith("B5: centroid is")
