"""Trim of the bridges Cs and Csr on the extracted array, judged at every locked corner.

Each iteration builds the layout from the sizing file, extracts it with
`signoff extract`, runs the linearity bench at the three corners and takes the
sums of the VY and VYR bits. The wiring beside each bridge does not scale with
the capacitor corner, so the sums spread over the corners. We move each bridge
so that its worst corners err by equal amounts in opposite senses, on the
model's slope, and stop when the move rounds to nothing on the layout grid.
"""

import csv
import dataclasses
import re
import subprocess
from pathlib import Path

from . import spice
from .benches import BENCHES
from .model import capacitors, fast
from .optimise.records import commit

TARGET_SUM_LSB = 15.0
GRID_UM = 0.01
MAX_ITERATIONS = 6
SUMS = {"Cs": "vy_sum_lsb", "Csr": "vyr_sum_lsb"}
EXTRACTED = Path("build/extracted")
# the cells that the linearity bench holds, each extracted
CELLS = BENCHES["linearity"].cells


class TrimError(RuntimeError):
    pass


def measure(sizing, corners, extracted, folder, workers=None):
    """The linearity bench's figures at every corner, on the extracted netlists of its cells."""
    bench = BENCHES["linearity"]
    jobs = [bench.job(sizing, corner, Path(folder) / corner.name, extracted) for corner in corners]
    out = {}
    for corner, outcome in zip(corners, spice.run_jobs(jobs, workers, kit=sizing.kit)):
        if outcome.failed:
            raise outcome.error
        out[corner.name] = bench.figures(outcome.figures)
    return out


def slope(sizing, bridge, step_um=0.01):
    """Change of the bridge's low-bit sum in LSB for a micrometre more on its side, from the model."""
    node = "VY" if bridge == "Cs" else "VYR"

    def total(side):
        bridges = tuple(dataclasses.replace(b, w_um=side, l_um=side) if b.name == bridge else b
                        for b in sizing.bridges)
        array = capacitors.array(dataclasses.replace(sizing, bridges=bridges), "typ")
        return sum(w for name, w in fast.weights_lsb(array).items() if array.node[name] == node)

    side = next(b.w_um for b in sizing.bridges if b.name == bridge)
    return (total(side + step_um) - total(side - step_um)) / (2 * step_um)


def centred_side(side, errors, rate, grid=GRID_UM):
    """The side that puts the extremes of the errors symmetric about zero, on the layout grid."""
    if not errors:
        raise TrimError("no corner to trim on")
    if not rate > 0:
        raise TrimError(f"the model gives a slope of {rate} LSB/um, so the bridge cannot be trimmed")
    middle = (max(errors.values()) + min(errors.values())) / 2
    return round(round((side - middle / rate) / grid) * grid, 6)


def set_bridge(text, name, side):
    """The sizing file with a bridge's w_um and l_um set, and nothing else changed."""
    section = re.search(rf"^\[bridges\.{name}\]\s*$(.*?)(?=^\[|\Z)", text, re.M | re.S)
    if section is None:
        raise TrimError(f"the sizing file has no [bridges.{name}] table")
    body = section.group(1)
    for key in ("w_um", "l_um"):
        if len(re.findall(rf"^{key}\s*=", body, re.M)) != 1:
            raise TrimError(f"[bridges.{name}] must hold one {key} line")
        body = re.sub(rf"^{key}\s*=.*$", f"{key} = {side:g}", body, flags=re.M)
    return text[:section.start(1)] + body + text[section.end(1):]


def extract(config, sizing_path, cells=CELLS):
    """Build the netlists and layouts from the sizing file, and extract cells with signoff.

    Returns each cell's extracted netlist by name, the linearity bench's cells unless others are named.
    """
    for command in (["make", "netlists", "gds", f"SIZING={sizing_path}"], ["signoff", "extract", config, *cells]):
        run = subprocess.run(command, capture_output=True, text=True)
        if run.returncode != 0:
            raise TrimError(f"{' '.join(command)} failed: {(run.stdout + run.stderr).strip()[-400:]}")
    out = {}
    for cell in cells:
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            raise TrimError(f"signoff extract left no {path}")
        out[cell] = path.read_text()
    return out


@dataclasses.dataclass(frozen=True)
class Iteration:
    number: int
    sides: dict
    sums: dict
    worst_corner: str
    worst_error_lsb: float
    next_sides: dict

    @property
    def converged(self):
        return self.next_sides == self.sides


def iterate(number, sizing, corners, extracted, folder, workers=None):
    figures = measure(sizing, corners, extracted, folder, workers)
    sides = {b.name: b.w_um for b in sizing.bridges}
    sums = {(bridge, corner): figures[corner][key] for bridge, key in SUMS.items() for corner in figures}
    worst = max(sums, key=lambda pair: abs(sums[pair] - TARGET_SUM_LSB))
    next_sides = {}
    for bridge in SUMS:
        errors = {corner: sums[(bridge, corner)] - TARGET_SUM_LSB for corner in figures}
        next_sides[bridge] = centred_side(sides[bridge], errors, slope(sizing, bridge))
    return Iteration(number, sides, sums, worst[1], sums[worst] - TARGET_SUM_LSB, next_sides)


def record(path, iteration, corners):
    path = Path(path)
    fields = ["iteration", "cs_um", "csr_um",
              *[f"{key}_{c.name}" for key in ("vy_sum", "vyr_sum") for c in corners],
              "worst_corner", "worst_error_lsb", "commit"]
    new = not path.exists()
    with path.open("a", newline="") as handle:
        writer = csv.DictWriter(handle, fields)
        if new:
            writer.writeheader()
        row = {"iteration": iteration.number, "cs_um": f"{iteration.sides['Cs']:g}",
               "csr_um": f"{iteration.sides['Csr']:g}", "worst_corner": iteration.worst_corner,
               "worst_error_lsb": f"{iteration.worst_error_lsb:+.4f}", "commit": commit()}
        for bridge, key in (("Cs", "vy_sum"), ("Csr", "vyr_sum")):
            for corner in corners:
                row[f"{key}_{corner.name}"] = f"{iteration.sums[(bridge, corner.name)]:.4f}"
        writer.writerow(row)
