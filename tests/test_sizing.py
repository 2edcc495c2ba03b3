"""Reader of the sizing file."""

from pathlib import Path

import pytest

from kokon_tune.sizing import SizingError, load

REPO = Path(__file__).resolve().parents[1]
SIZING = REPO / "design" / "cdc.toml"
LEAST_PITCH_UM = 10.3 + 2 * 0.6 + 0.6


def variant(tmp_path, *edits):
    text = SIZING.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "cdc.toml"
    path.write_text(text)
    return path


def fails(path, key):
    with pytest.raises(SizingError) as error:
        load(path)
    assert str(error.value).startswith(f"{path}: {key}: ")


def test_committed_file_loads():
    sizing = load(SIZING)
    assert sizing.kit == "ihp-sg13g2"
    assert {bit.name: (bit.node, bit.units) for bit in sizing.bits} == {
        "B7": ("VX", 8), "B6": ("VX", 4), "B5": ("VX", 2), "B4": ("VX", 1),
        "B3": ("VY", 8), "B2": ("VY", 4), "B1": ("VY", 2), "B0": ("VY", 1),
        "R7": ("VX", 8), "R6": ("VX", 4), "R5": ("VX", 2), "R4": ("VX", 1),
        "R3": ("VYR", 8), "R2": ("VYR", 4), "R1": ("VYR", 2), "R0": ("VYR", 1),
    }
    assert [(b.name, b.top, b.bottom) for b in sizing.bridges] == [("Cs", "VY", "VX"), ("Csr", "VYR", "VX")]
    assert (sizing.unit_w_um, sizing.unit_l_um, sizing.pitch_um) == (10.3, 10.3, 12.1)
    assert (sizing.rows, sizing.columns, sizing.dummy_rings) == (8, 8, 1)


# unreadable files

def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(SizingError, match="cannot be read") as error:
        load(path)
    assert str(path) in str(error.value)


def test_garbled_file(tmp_path):
    path = tmp_path / "cdc.toml"
    path.write_text("kit = \n[unit\n")
    with pytest.raises(SizingError, match="not valid TOML") as error:
        load(path)
    assert str(path) in str(error.value)


# bad keys and values

@pytest.mark.parametrize("old, new, key", [
    ('B7 = { node = "VX", units = 8 }', 'B7 = { node = "VX" }', "bits.B7.units"),
    ("w_um = 10.3\n", "", "unit.w_um"),
    ("placement = [", "layout = [", "array.placement"),
    ("units = 8", 'units = "8"', "bits.B7.units"),
    ("units = 8", "units = 0", "bits.B7.units"),
    ("w_um = 10.3", "w_um = -1", "unit.w_um"),
    ("w_um = 10.3", "w_um = inf", "unit.w_um"),
    ("w_um = 10.3", "w_um = nan", "unit.w_um"),
    ('"D  D  B7', '"D  X9 B7', "array.placement[0]"),
    ('"D  D  B7', '"D  D  D ', "array.placement"),
    ('B6 R6 B7 D  D "', 'B6 R6 B7 D "', "array.placement"),
    ('B7 = { node = "VX"', 'B7 = { node = "VSS"', "bits.B7.node"),
    ('top = "VY"', 'top = "VX"', "bridges.Cs"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit"),
    ('B4 = { node = "VX", units = 1 }', 'D = { node = "VX", units = 1 }', "bits.D"),
    ('R0 = { node = "VYR", units = 1 }', 'X0 = { node = "VYR", units = 1 }', "bits.X0"),
    ('B3 = { node = "VY"', 'B3 = { node = "VYR"', "bits.B3.node"),
    ('R3 = { node = "VYR"', 'R3 = { node = "VY"', "bits.R3.node"),
], ids=[
    "no-units", "no-w", "no-placement", "units-string", "units-zero", "w-negative", "w-inf", "w-nan",
    "unknown-bit", "count-mismatch", "unequal-rows", "bad-node", "bridge-to-itself", "unknown-kit",
    "bit-named-dummy", "bit-outside-ports", "main-bit-on-vyr", "ranging-bit-on-vy",
])
def test_bad_sizing(tmp_path, old, new, key):
    fails(variant(tmp_path, (old, new)), key)


# least pitch

def test_pitch_just_below_least_fails(tmp_path):
    fails(variant(tmp_path, ("pitch_um = 12.1", f"pitch_um = {LEAST_PITCH_UM - 0.01:.2f}")), "array.pitch_um")


def test_least_pitch_loads(tmp_path):
    sizing = load(variant(tmp_path, ("pitch_um = 12.1", f"pitch_um = {LEAST_PITCH_UM:.2f}")))
    assert sizing.pitch_um == pytest.approx(LEAST_PITCH_UM)


# dummy units

def test_dummy_units_of_committed_map():
    assert load(SIZING).dummy_units == 36 + 4


def test_dummy_units_follow_the_map(tmp_path):
    path = tmp_path / "cdc.toml"
    path.write_text(SIZING.read_text().replace('",\n', ' D",\n'))
    sizing = load(path)
    assert (sizing.rows, sizing.columns) == (8, 9)
    assert sizing.dummy_units == (10 * 11 - 8 * 9) + (4 + 8)


def test_dummy_units_follow_the_rings(tmp_path):
    sizing = load(variant(tmp_path, ("rings = 1", "rings = 2")))
    assert sizing.dummy_units == (12 * 12 - 8 * 8) + 4


# reference tap and pedestal

def test_converter_table(tmp_path):
    sizing = load(SIZING)
    assert (sizing.k, sizing.pedestal) == (0.7, "R4")
    fails(variant(tmp_path, ("[converter]\nk = 0.70\npedestal = \"R4\"\n", "")), "converter")


def test_k_just_past_its_limits(tmp_path):
    assert load(variant(tmp_path, ("k = 0.70", "k = 0.999"))).k == 0.999
    fails(variant(tmp_path, ("k = 0.70", "k = 1.0")), "converter.k")
    fails(variant(tmp_path, ("k = 0.70", "k = 0.0")), "converter.k")


def test_pedestal_must_be_a_ranging_bit_on_vx(tmp_path):
    fails(variant(tmp_path, ('pedestal = "R4"', 'pedestal = "B4"')), "converter.pedestal")
    fails(variant(tmp_path, ('pedestal = "R4"', 'pedestal = "R3"')), "converter.pedestal")
    fails(variant(tmp_path, ('pedestal = "R4"', 'pedestal = "R9"')), "converter.pedestal")


# bench loads

def test_loads_of_the_benches(tmp_path):
    assert load(SIZING).load["vx_comparator_ff"] == 20
    fails(variant(tmp_path, ("vx_comparator_ff = 20\n", "")), "load.vx_comparator_ff")
    fails(variant(tmp_path, ("vx_comparator_ff = 20", "vx_comparator_ff = 0")), "load.vx_comparator_ff")


def test_sides_keep_to_the_ten_nanometre_grid(tmp_path):
    side = next(bridge.w_um for bridge in load(SIZING).bridges if bridge.name == "Cs")
    fails(variant(tmp_path, (f"w_um = {side:g}\nl_um", f"w_um = {side + 0.005:g}\nl_um")), "bridges.Cs.w_um")
    fails(variant(tmp_path, ("w_um = 10.3", "w_um = 10.305")), "unit.w_um")
