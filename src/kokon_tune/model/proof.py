"""Proof of the equation model against ngspice on an ideal-switch array.

Each sensor case renders one deck that holds the cdac netlist with the kit's
cmim models, ideal switches, ideal sources and a comparator made of the control
script's own comparison. The script runs the ranging frame and the conversion
frame one trial at a time and prints both fractional codes, which we hold
against the fast form for the same case.
"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import netlist, spice
from ..limits import Corner
from . import capacitors, fast

FIGURES = ("ranging_code", "ranging_fractional", "code", "fractional")
RESOLUTION_V = fast.RESOLUTION_V

# agreement of the fractional codes, in LSB
TOLERANCE_LSB = 0.25

# A decision whose comparator input lies this close to zero is a tie that
# either side may take, such as the R4 trial with no offset.
TIE_V = 2 * RESOLUTION_V

# a deck takes well under a second; a hung one fails
TIMEOUT_S = 120

TIMING = {
    "open": 1.2e-6, "edge": 1e-9, "inject": 1.203e-6, "pulse": 1e-9, "drive": 1.21e-6,
    "bits": 1.22e-6, "stop": 1.27e-6, "step": 1e-8,
}


@dataclass(frozen=True)
class Outcome:
    case: object
    model: dict
    ngspice: dict
    held: dict = None

    @property
    def difference_lsb(self):
        return abs(self.model["fractional"] - self.ngspice["fractional"])

    @property
    def ranging_difference_lsb(self):
        return abs(self.model["ranging_fractional"] - self.ngspice["ranging_fractional"])

    @property
    def verdict(self):
        """agrees, tie or miss.

        A tie is a code that differs at a decision within TIE_V of zero and
        nowhere else. At a ranging tie the model, with the offset code held
        at ngspice's, must then give ngspice's code and fractional code.
        """
        if self.model["ranging_code"] != self.ngspice["ranging_code"]:
            held = self.held
            if (self.model["ranging_closest_v"] <= TIE_V and held is not None
                    and held["code"] == self.ngspice["code"]
                    and abs(held["fractional"] - self.ngspice["fractional"]) <= TOLERANCE_LSB):
                return "tie"
            return "miss"
        if self.difference_lsb > TOLERANCE_LSB:
            return "miss"
        if self.model["code"] != self.ngspice["code"]:
            return "tie" if self.model["closest_v"] <= TIE_V else "miss"
        return "agrees"

    @property
    def passed(self):
        return self.verdict != "miss"


class _Timing(dict):
    __getattr__ = dict.__getitem__


def case_corner(case):
    """The case's own conditions as a corner: its capacitor section and temperature, its ranging supply."""
    return Corner(name=case.name, process="tt", vdd=case.ranging_vdd, temp_c=case.temp_c, res="typ", cap=case.cap)


def case_array(sizing, case):
    return capacitors.array(sizing, case.cap, case.temp_c, parasitic_vy=case.vy_parasitic,
                            parasitic_vyr=case.vyr_parasitic)


def model(sizing, case, offset_code=None):
    """The fast form's figures for one case, with the deck's comparator, or with the offset code held."""
    result = fast.convert(case_array(sizing, case), case.variable, case.k, case.initial,
                          case.vx_parasitic, case.vdd, case.ranging_vdd, case.offset,
                          case.injection, resolution=RESOLUTION_V, offset_code=offset_code)
    return {
        "ranging_code": int(result.ranging.code),
        "ranging_fractional": float(result.ranging.fractional),
        "ranging_closest_v": float(result.ranging.closest_v),
        "code": int(result.main.code),
        "fractional": float(result.main.fractional),
        "closest_v": float(result.main.closest_v),
    }


def conversion(sizing, initial, variable, offset, prefix="", supply=None, offset_code=None):
    """Ranging frame at the initial capacitance, then the conversion frame with the offset code held.

    With offset_code the ranging frame takes that code in place of its
    decisions and only reads its residue.
    """
    bits = netlist.cdac_ports(sizing)[3:-1]
    ranging = [b for b in bits if b.startswith("R")]
    if offset_code is None:
        held, title = None, f"{prefix}ranging frame, main array grounded"
    else:
        if not 0 <= offset_code < 2 ** len(ranging):
            raise ValueError(f"offset code {offset_code} lies outside 0 to {2 ** len(ranging) - 1}")
        held = {bit: (offset_code >> (len(ranging) - 1 - index)) & 1 for index, bit in enumerate(ranging)}
        title = f"{prefix}ranging frame held at code {offset_code}, main array grounded"
    return {
        "offset": offset,
        "frames": [
            {"title": title, "prefix": f"{prefix}ranging_", "bits": ranging, "supply": None, "sensor": initial,
             "held": held},
            {"title": f"{prefix}conversion frame, offset code held", "prefix": prefix,
             "bits": [b for b in bits if b.startswith("B")], "supply": supply, "sensor": initial + variable,
             "held": None},
        ],
    }


def context(sizing, title, k, sensor, conversions, weights=None, parasitics=(), injection=(0.0, 0.0, 0.0)):
    """Everything the array template needs besides the corner."""
    timing = _Timing(TIMING)
    bits = netlist.cdac_ports(sizing)[3:-1]
    charge_time = timing.pulse + timing.edge
    main = [b for b in bits if b.startswith("B")]
    ranging = [b for b in bits if b.startswith("R")]
    return {
        "title": title,
        "t": timing,
        "k": k,
        "sensor": sensor,
        "parasitics": [(node, value) for node, value in zip(("vx", "vy", "vyr"), parasitics) if value > 0],
        "injection": [(node, charge / charge_time) for node, charge in zip(("vx", "vy", "vyr"), injection)
                      if charge != 0],
        "bits": bits,
        "last": (main[-1], ranging[-1]),
        "pedestal": sizing.pedestal,
        "conversions": conversions,
        "weights": weights,
        "resolution": RESOLUTION_V,
    }


def render(sizing, case, corner=True):
    """The proof deck of one case, for the runner, or for signoff with corner=False."""
    supply = case.vdd if case.vdd != case.ranging_vdd else None
    values = context(
        sizing, f"the case {case.name}", case.k,
        {"initial": case.initial, "cxd_parasitic": case.cxd_parasitic, "series": case.series},
        [conversion(sizing, case.initial, case.variable, case.offset, supply=supply)],
        parasitics=(case.vx_parasitic, case.vy_parasitic, case.vyr_parasitic),
        injection=case.injection)
    return spice.render("array.spice.j2", values, case_corner(case) if corner else None, cells=("cdac",))


def prove(sizing, cases, folder, workers=None):
    """Model and ngspice for every case, one run folder a case, in case order."""
    folder = Path(folder)
    cell = netlist.render("cdac", sizing)
    jobs = [spice.Job(render(sizing, case), folder / case.name, FIGURES, {"cdac.spice": cell}, TIMEOUT_S)
            for case in cases]
    outcomes = spice.run_jobs(jobs, workers, kit=sizing.kit)
    results = []
    for case, outcome in zip(cases, outcomes):
        if outcome.failed:
            raise outcome.error
        figures = dict(outcome.figures)
        for name in ("ranging_code", "code"):
            if figures[name] != round(figures[name]):
                raise spice.SimulationError(outcome.job.folder, f"{name} = {figures[name]} is not a whole code")
            figures[name] = int(figures[name])
        predicted = model(sizing, case)
        held = None
        if predicted["ranging_code"] != figures["ranging_code"]:
            held = model(sizing, case, offset_code=figures["ranging_code"])
        results.append(Outcome(case=case, model=predicted, ngspice=figures, held=held))
    return results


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
