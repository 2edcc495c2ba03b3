"""Problems of the transistor-level blocks: a cell's device sizes judged on its own bench at every corner.

A block's variables, their bounds and a guard band come from the [space.NAME]
table of the sizing file, its rows from the project's own rows on the bench's
figures, each binding one tightened by the guard. A
candidate renders the cell's netlist, runs the bench on it and the schematic
array at each judged corner, and is scored on its worst corner. There is no
model screen, so every candidate is simulated. The objective is the least
gate area, the sum of W L over the cell's devices.
"""

import dataclasses
import inspect
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import blocks, netlist, spice
from ..benches import BENCHES, BenchError
from ..limits import Row, own_rows
from ..sizing import SizingError, read_toml
from . import space as space_module
from . import writing
from .problem import corners_of

# a width's suggestion step, and a ratio's
WIDTH_STEP = 0.01
RATIO_STEP = 0.01

# bench runs, each a few seconds at one corner
TIMEOUT_S = 300


def _width(value):
    return blocks.on_finger_grid(value)


def _resized(device, w_um):
    return dataclasses.replace(device, w_um=_width(w_um))


# switches

SWITCH_VARIABLES = {"vx_n_um": WIDTH_STEP, "vx_p_um": WIDTH_STEP, "vr_ratio": RATIO_STEP, "vy_um": WIDTH_STEP,
                    "kref_n_um": WIDTH_STEP, "kref_p_um": WIDTH_STEP, "cxd_um": WIDTH_STEP,
                    "inverter_um": WIDTH_STEP}


def switch_candidate(switches, parameters):
    """The switches with a candidate's widths; the VR devices scale from the VX devices by one ratio."""
    devices = dict(switches.devices)
    widths = {"vx_n": parameters["vx_n_um"], "vx_p": parameters["vx_p_um"],
              "vr_n": parameters["vx_n_um"] * parameters["vr_ratio"],
              "vr_p": parameters["vx_p_um"] * parameters["vr_ratio"],
              "vy_n": parameters["vy_um"], "vyr_n": parameters["vy_um"],
              "kref_n": parameters["kref_n_um"], "kref_p": parameters["kref_p_um"], "cxd_n": parameters["cxd_um"],
              "inverter_n": parameters["inverter_um"], "inverter_p": 2 * parameters["inverter_um"]}
    for name, width in widths.items():
        devices[name] = _resized(devices[name], width)
    return dataclasses.replace(switches, devices=devices)


def switch_parameters(switches):
    return {"vx_n_um": switches["vx_n"].w_um, "vx_p_um": switches["vx_p"].w_um,
            "vr_ratio": switches["vr_n"].w_um / switches["vx_n"].w_um, "vy_um": switches["vy_n"].w_um,
            "kref_n_um": switches["kref_n"].w_um, "kref_p_um": switches["kref_p"].w_um,
            "cxd_um": switches["cxd_n"].w_um, "inverter_um": switches["inverter_n"].w_um}


# drivers

DRIVER_VARIABLES = {"unit_n_um": WIDTH_STEP, "unit_p_um": WIDTH_STEP}


def driver_candidate(drivers, parameters):
    devices = {"unit_n": _resized(drivers["unit_n"], parameters["unit_n_um"]),
               "unit_p": _resized(drivers["unit_p"], parameters["unit_p_um"])}
    return dataclasses.replace(drivers, devices=blocks.with_inverter(devices))


def driver_parameters(drivers):
    return {"unit_n_um": drivers["unit_n"].w_um, "unit_p_um": drivers["unit_p"].w_um}


# comparator

COMPARATOR_VARIABLES = {"input_w_um": WIDTH_STEP, "input_l_um": WIDTH_STEP, "neutral_ratio": RATIO_STEP,
                        "tail_um": WIDTH_STEP,
                        "latch_n_um": WIDTH_STEP, "latch_p_um": WIDTH_STEP, "latch_l_um": WIDTH_STEP,
                        "reset_um": WIDTH_STEP, "buffer_um": WIDTH_STEP, "nand_um": WIDTH_STEP}


def comparator_candidate(comparator, parameters):
    """The comparator with a candidate's sizes; each side of the pair keeps an even count of fingers.

    The latch's n and p devices share one length, since each pair of them
    shares its gate poly, and the neutralisers take the pair's length.
    """
    devices = dict(comparator.devices)
    pair = parameters["input_w_um"]
    count = blocks.paired_fingers(pair)
    length = _length(parameters["input_l_um"])
    devices["input_n"] = dataclasses.replace(devices["input_n"], w_um=blocks.on_finger_grid(pair, count),
                                             l_um=length, count=count)
    devices["neutral_n"] = dataclasses.replace(devices["neutral_n"], w_um=_width(pair * parameters["neutral_ratio"]),
                                               l_um=length)
    widths = {"tail_n": parameters["tail_um"], "latch_n": parameters["latch_n_um"],
              "latch_p": parameters["latch_p_um"], "reset_p": parameters["reset_um"],
              "buffer_n": parameters["buffer_um"], "buffer_p": parameters["buffer_um"],
              "nand_n": parameters["nand_um"], "nand_p": parameters["nand_um"]}
    for name, width in widths.items():
        devices[name] = _resized(devices[name], width)
    for name in ("latch_n", "latch_p"):
        devices[name] = dataclasses.replace(devices[name], l_um=_length(parameters["latch_l_um"]))
    return dataclasses.replace(comparator, devices=devices)


def _length(value):
    return max(blocks.LEAST_LENGTH_UM, round(value, 2))


def comparator_parameters(comparator):
    return {"input_w_um": comparator["input_n"].w_um, "input_l_um": comparator["input_n"].l_um,
            "neutral_ratio": comparator["neutral_n"].w_um / comparator["input_n"].w_um,
            "tail_um": comparator["tail_n"].w_um, "latch_n_um": comparator["latch_n"].w_um,
            "latch_p_um": comparator["latch_p"].w_um, "latch_l_um": comparator["latch_n"].l_um,
            "reset_um": comparator["reset_p"].w_um,
            "buffer_um": comparator["buffer_n"].w_um, "nand_um": comparator["nand_n"].w_um}


@dataclass(frozen=True)
class Kind:
    """What differs between the blocks: variables and how a candidate maps onto the cell.

    Each block is judged on the bench of its own name.
    """
    name: str
    variables: dict
    load: object
    candidate: object
    parameters: object
    extra_rows: tuple
    devices: tuple


# CXD must rise in at most a ninth of SAMPLE, the rule of the KREF string on the whole drive path
CXD_ROW = Row("cxd", "switches.cxd_time_constants", 9.0, "min", "", False, 0)

KINDS = {
    "switches": Kind("switches", SWITCH_VARIABLES,
                     lambda sizing: blocks.load_switches(sizing.path), switch_candidate, switch_parameters,
                     (CXD_ROW,), blocks.SWITCH_DEVICES),
    "drivers": Kind("drivers", DRIVER_VARIABLES,
                    lambda sizing: blocks.load_drivers(sizing.path, sizing), driver_candidate, driver_parameters,
                    (), blocks.DRIVER_DEVICES),
    "comparator": Kind("comparator", COMPARATOR_VARIABLES,
                       lambda sizing: blocks.load_comparator(sizing.path), comparator_candidate,
                       comparator_parameters, (), blocks.COMPARATOR_DEVICES),
}


@dataclass(frozen=True)
class Space:
    """A block's bounds, its guard band and the rows that take a guard of their own."""
    bounds: dict
    guard: float
    guards: dict = dataclasses.field(default_factory=dict)

    def guard_of(self, row):
        return self.guards.get(row, self.guard)


def _share(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < 1:
        raise SizingError(f"{path}: {key}: must be a share from 0 up to 1, not {value!r}")
    return float(value)


def load_space(path, kind):
    """The [space.NAME] bounds of a block's variables, as [low, high] pairs, its guard band and any row's own."""
    data = read_toml(path)
    table = data.get("space", {}).get(kind.name) if isinstance(data.get("space"), dict) else None
    if not isinstance(table, dict):
        raise SizingError(f"{path}: space.{kind.name}: missing")
    guard = _share(path, f"space.{kind.name}.guard", table.get("guard"))
    guards = table.get("guards", {})
    if not isinstance(guards, dict):
        raise SizingError(f"{path}: space.{kind.name}.guards: must be a table of row names and shares")
    guards = {row: _share(path, f"space.{kind.name}.guards.{row}", share) for row, share in guards.items()}
    unknown = sorted(set(table) - set(kind.variables) - {"guard", "guards"})
    if unknown:
        raise SizingError(f"{path}: space.{kind.name}.{unknown[0]}: not a variable of the {kind.name} problem")
    bounds = {}
    for name in kind.variables:
        pair = table.get(name)
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
                           for v in pair)):
            raise SizingError(f"{path}: space.{kind.name}.{name}: must be a pair of finite numbers [low, high], "
                              f"not {pair!r}")
        if not 0 < pair[0] < pair[1]:
            raise SizingError(f"{path}: space.{kind.name}.{name}: needs 0 < low < high, not {pair!r}")
        if name.endswith("_um") and pair[0] < blocks.LEAST_FINGER_UM:
            raise SizingError(f"{path}: space.{kind.name}.{name}: {pair[0]} is under the least finger of "
                              f"{blocks.LEAST_FINGER_UM} um")
        bounds[name] = (float(pair[0]), float(pair[1]))
    return Space(bounds, guard, guards)


def guarded(row, guard):
    """A binding row with its limit tightened by the guard band; a stretch row as it is."""
    if row.stretch or not guard:
        return row
    factor = 1 - guard if row.sense == "max" else 1 + guard
    return dataclasses.replace(row, limit=row.limit * factor)


class BlockProblem:
    """One block's problem, judged with the same worst-corner ranking as the array's."""

    objective_label = "gate area"

    def __init__(self, name, sizing, limits, config):
        if name not in KINDS:
            raise ValueError(f"no block problem {name!r}; blocks are {', '.join(KINDS)}")
        self.kind = KINDS[name]
        self.bench = BENCHES[name]
        self.name = name
        self.sizing = sizing
        self.limits = limits
        self.block = self.kind.load(sizing)
        self.space = load_space(sizing.path, self.kind)
        self.variables = self.kind.variables
        self.own_rows = own_rows(config, name)
        self.figure_names = {row.name: row.figure.split(".", 1)[1] for row in self.rows()}

        # The array and the bench are the same for every candidate, and the
        # switches bench runs the equation model to set its plate codes.
        self.cdac = netlist.render("cdac", sizing)
        self.decks = {}

    def rows(self):
        """The own rows and the problem's extra rows, each binding one tightened by the guard band.

        The search runs on the schematic array, so the guard keeps room for
        the extracted wiring of both cells, which signoff judges on.
        """
        return self._guarded((*self.own_rows, *self.kind.extra_rows))

    def _guarded(self, rows):
        unknown = sorted(set(self.space.guards) - {row.name for row in rows})
        if unknown:
            raise SizingError(f"{self.sizing.path}: space.{self.name}.guards.{unknown[0]}: not a row of the problem")
        return [guarded(row, self.space.guard_of(row.name)) for row in rows]

    def corners(self, which):
        return corners_of(self.limits, which)

    def start(self):
        return space_module.on_grid(self.space, self.kind.parameters(self.block), self.variables)

    def candidate(self, parameters):
        missing = sorted(set(self.variables) - set(parameters))
        if missing:
            raise ValueError(f"a candidate needs {', '.join(missing)}")
        return self.kind.candidate(self.block, parameters)

    def shown(self, parameters, block):
        return dict(parameters)

    def screen(self, block, corners):
        return None, None, None

    def bench_text(self):
        """The bench's decks at every corner and the code that reads their figures."""
        decks = "".join(self.deck(corner, 1) for corner in self.corners("all"))
        return decks + inspect.getsource(sys.modules[self.bench.figures.__module__])

    def deck(self, corner, seed):
        if (corner.name, seed) not in self.decks:
            self.decks[(corner.name, seed)] = self.bench.render(self.sizing, corner, seed=seed)
        return self.decks[(corner.name, seed)]

    def jobs(self, block, corners, context, folder, seed):
        cells = {"cdac.spice": self.cdac,
                 f"{self.name}.spice": netlist.render(self.name, self.sizing, **{self.name: block})}
        return [spice.Job(self.deck(corner, seed), Path(folder) / corner.name, self.bench.names, cells,
                          TIMEOUT_S) for corner in corners]

    def simulated(self, block, corners, outcomes):
        """Figures of the simulated corners; a failed run or an unreadable bench leaves its corner's out."""
        figures, objective = {}, {}
        area = {"area": block.gate_area_um2}
        for corner, outcome in zip(corners, outcomes):
            figures[corner.name] = dict(area)
            if outcome.failed:
                continue
            try:
                bench = self.bench.figures(outcome.figures)
            except BenchError:
                continue
            for row, figure in self.figure_names.items():
                figures[corner.name][row] = bench[figure]
            objective[corner.name] = -area["area"]
        return figures, objective

    def write(self, text, parameters, note, flag="--write"):
        """The sizing file's text with the candidate's device widths, marked with the run that found it."""
        block = self.candidate(parameters)
        table = f"{self.name}.devices"
        values = {name: f"{{ w_um = {writing.number(device.w_um)}, l_um = {writing.number(device.l_um)} }}"
                  for name, device in block.devices.items() if name in self.kind.devices}
        return writing.mark(writing.set_keys(text, table, values), table, note, flag)


class ComparatorProblem(BlockProblem):
    """The comparator's problem: its own rows and the locked offset and noise rows on its bench.

    Each candidate runs the whole bench at every judged corner, and the bench
    without its noise trials on one mismatch sample for each seed of the offset
    row, at the typical corner as signoff draws them. The offset row takes the
    largest of the samples there and each corner's own figure elsewhere.
    """

    def __init__(self, sizing, limits, config):
        super().__init__("comparator", sizing, limits, config)
        self.offset_row = limits.row("comparator_offset")
        self.samples = self.offset_row.samples
        if self.samples < 1:
            raise ValueError("the comparator_offset row draws no mismatch samples")

    def rows(self):
        locked = (self.limits.row("comparator_offset"), self.limits.row("comparator_noise"))
        return self._guarded((*locked, *self.own_rows))

    def bench_text(self):
        return super().bench_text() + self.sample_deck(1)

    def sample_deck(self, seed):
        from ..benches import comparator

        key = ("sample", seed)
        if key not in self.decks:
            self.decks[key] = spice.render("benches/comparator.spice.j2", comparator.context(self.sizing, trials=False),
                                           self.corners("typical")[0], seed=seed, cells=self.bench.cells,
                                           mismatch=True)
        return self.decks[key]

    def jobs(self, block, corners, context, folder, seed):
        from ..benches import comparator

        cells = {"comparator.spice": netlist.render("comparator", self.sizing, comparator=block)}
        out = [spice.Job(self.deck(corner, seed), Path(folder) / corner.name, self.bench.names, cells, TIMEOUT_S)
               for corner in corners]
        out += [spice.Job(self.sample_deck(sample), Path(folder) / f"sample_{sample}", comparator.names(False), cells,
                          TIMEOUT_S) for sample in range(1, self.samples + 1)]
        return out

    def simulated(self, block, corners, outcomes):
        """Each corner's figures, with the offset row at typical the largest over the samples.

        A failed or unreadable sample leaves the offset row out, which makes the
        candidate infeasible.
        """
        from ..benches import comparator

        figures, objective = super().simulated(block, corners, outcomes[:len(corners)])
        typical = self.corners("typical")[0].name
        if typical in figures:
            offsets = []
            for outcome in outcomes[len(corners):]:
                try:
                    offsets.append(None if outcome.failed else
                                   comparator.figures(outcome.figures, trials=False)["offset_abs_mv"])
                except BenchError:
                    offsets.append(None)
            figures[typical].pop(self.offset_row.name, None)
            if offsets and None not in offsets:
                figures[typical][self.offset_row.name] = max(offsets)
        return figures, objective
