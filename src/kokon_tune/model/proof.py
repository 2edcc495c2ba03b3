"""Proof of the equation model against ngspice on an ideal-switch array.

Each sensor case renders one deck that holds the cdac netlist with the kit's
cmim models, ideal switches, ideal sources and a comparator made of the control
script's own comparison. The script runs the ranging frame and the conversion
frame one trial at a time and prints both fractional codes, which we hold
against the fast form for the same case.
"""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from .. import netlist, spice
from . import capacitors, fast

TEMPLATES = Path(__file__).resolve().parents[1] / "templates"
FIGURES = ("ranging_code", "ranging_fractional", "code", "fractional")

RESOLUTION_V = fast.RESOLUTION_V

# agreement of the fractional codes, in LSB
TOLERANCE_LSB = 0.25

# a proof deck takes about a second; a hung one fails
TIMEOUT_S = 120

TIMING = {
    "open": 1.2e-6, "edge": 1e-9, "inject": 1.203e-6, "pulse": 1e-9, "drive": 1.21e-6,
    "bits": 1.22e-6, "read": 1.27e-6, "toggle": 1.28e-6, "read_toggled": 1.33e-6,
    "stop": 1.35e-6, "step": 1e-9,
}


@dataclass(frozen=True)
class Outcome:
    case: object
    model: dict
    ngspice: dict

    @property
    def difference_lsb(self):
        return abs(self.model["fractional"] - self.ngspice["fractional"])

    @property
    def ranging_difference_lsb(self):
        return abs(self.model["ranging_fractional"] - self.ngspice["ranging_fractional"])

    @property
    def passed(self):
        return self.difference_lsb <= TOLERANCE_LSB


class _Timing(dict):
    __getattr__ = dict.__getitem__


def case_array(sizing, case):
    return capacitors.array(sizing, case.cap, case.temp_c, parasitic_vy=case.vy_parasitic,
                            parasitic_vyr=case.vyr_parasitic)


def model(sizing, case):
    """The fast form's figures for one case, with the proof deck's comparator."""
    result = fast.convert(case_array(sizing, case), case.variable, case.k, case.initial,
                          case.vx_parasitic, case.vdd, case.ranging_vdd, case.offset,
                          case.injection, resolution=RESOLUTION_V)
    return {
        "ranging_code": int(result.ranging.code),
        "ranging_fractional": float(result.ranging.fractional),
        "code": int(result.main.code),
        "fractional": float(result.main.fractional),
    }


def render(sizing, case):
    array = case_array(sizing, case)
    timing = _Timing(TIMING)
    charge_time = timing.pulse + timing.edge
    injection = [(node, charge / charge_time) for node, charge in zip(("vx", "vy", "vyr"), case.injection)
                 if charge != 0]
    frames = [
        {"title": "ranging frame, main array grounded", "prefix": "ranging_",
         "bits": array.ranging, "supply": case.ranging_vdd, "sensor": case.initial},
        {"title": "conversion frame, offset code held", "prefix": "",
         "bits": array.main, "supply": case.vdd, "sensor": case.initial + case.variable},
    ]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    environment.filters["number"] = lambda value: format(value, ".10g")
    parasitics = [(node, value) for node, value in (("vx", case.vx_parasitic), ("vy", case.vy_parasitic),
                                                    ("vyr", case.vyr_parasitic)) if value > 0]
    return environment.get_template("proof.spice.j2").render(
        case=case,
        t=timing,
        bits=netlist.cdac_ports(sizing)[3:-1],
        last=(array.main[-1], array.ranging[-1]),
        pedestal=sizing.pedestal,
        parasitics=parasitics,
        injection=injection,
        frames=frames,
        resolution=RESOLUTION_V,
    )


def simulate(sizing, case, folder):
    figures = spice.run(render(sizing, case), folder, FIGURES, files={"cdac.spice": netlist.render("cdac", sizing)},
                        kit=sizing.kit, timeout_s=TIMEOUT_S)
    for name in ("ranging_code", "code"):
        if figures[name] != round(figures[name]):
            raise spice.SimulationError(folder, f"{name} = {figures[name]} is not a whole code")
        figures[name] = int(figures[name])
    return figures


def prove(sizing, cases, folder, workers=None):
    """Model and ngspice for every case, one run folder a case, in case order."""
    folder = Path(folder)
    workers = workers or os.cpu_count() or 1

    def one(case):
        return Outcome(case=case, model=model(sizing, case), ngspice=simulate(sizing, case, folder / case.name))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, cases))


def listed_misses(pending):
    """Cases whose miss is listed as a kokon-tune:miss:proof_NAME row."""
    try:
        text = Path(pending).read_text()
    except OSError as error:
        raise ValueError(f"{pending}: cannot be read: {error.strerror}") from None
    return set(re.findall(r"^kokon-tune:miss:proof_(\S+)", text, re.M))


def largest(outcomes):
    """The outcome with the largest difference, first in case order on a tie."""
    if not outcomes:
        raise ValueError("no outcome to compare")
    differences = np.array([o.difference_lsb for o in outcomes])
    if not np.all(np.isfinite(differences)):
        raise ValueError("an outcome's difference is not finite")
    return outcomes[int(np.argmax(differences))]
