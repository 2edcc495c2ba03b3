"""Second calculations of the figures that the switches and drivers benches report.

The VX and VR switches' on-resistance from the bench is held against the two
devices of each transmission gate, simulated alone from the kit's model at the
bench's bias. Each switch's time constant, that resistance times its node's
capacitance in the extracted netlists, is held against the lag behind a ramp
of VCM simulated on the extracted cells. The MSB's settling time constants from the
drivers bench are held against the output device's resistance times the
capacitance that the B7 plate drives. All run at the typical corner and must
agree within 20 %.
"""

import math
from dataclasses import dataclass
from pathlib import Path

from . import blocks, extracted, netlist, spice
from .benches import BENCHES
from .model import capacitors

TOLERANCE = 0.20
# drain step for a device's resistance, small against its gate drive
PROBE_V = 10e-3
# VCM ramp for the switches' time constants, and its timing in seconds
RAMP_V = 30e-3
RAMP_START = 10e-9
RAMP_TIME = 300e-9
RAMP_STEP = 50e-12
# the ramp deck holds the cells that the switches bench holds
RAMP_CELLS = BENCHES["switches"].cells


class CalculationError(ValueError):
    pass


@dataclass(frozen=True)
class Comparison:
    name: str
    measured: float
    expected: float
    unit: str
    tolerance: float = TOLERANCE

    @property
    def ratio(self):
        return self.measured / self.expected

    @property
    def passed(self):
        return abs(self.ratio - 1) <= self.tolerance


def compare(name, measured, expected, unit, tolerance=TOLERANCE):
    for label, value in (("measured", measured), ("expected", expected)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CalculationError(f"{name}: the {label} figure is {value!r}, not a positive number")
    return Comparison(name, float(measured), float(expected), unit, tolerance)


# one device alone

def device_deck(corner, polarity, device, gate_v, source_v, bulk_v):
    """A deck that biases one hv device with its drain PROBE_V above its source and prints its current."""
    model = "sg13_hv_nmos" if polarity == "n" else "sg13_hv_pmos"
    header = spice.corner_header(corner, 1)
    return (f"* one {model} at its switch bias\n{header}"
            f"Vgate g 0 dc {gate_v:.6g}\nVsource s 0 dc {source_v:.6g}\nVbulk b 0 dc {bulk_v:.6g}\n"
            f"Vdrain d 0 dc {source_v + PROBE_V:.6g}\n"
            f"XM d g s b {model} w={device.w_um:g}u l={device.l_um:g}u ng={device.fingers}\n"
            ".control\nop\nlet drain_current = -i(Vdrain)\nprint drain_current\n.endc\n.end\n")


def device_resistance(corner, polarity, device, gate_v, source_v, bulk_v, folder):
    figures = spice.run(device_deck(corner, polarity, device, gate_v, source_v, bulk_v), folder,
                        ["drain_current"])
    current = figures["drain_current"]
    if not current > 0:
        raise CalculationError(f"the {polarity} device draws {current:g} A with its drain above its source")
    return PROBE_V / current


# capacitance that a plate drives

def drive_capacitance(elements, plate, floating, loads=()):
    """Charge per volt drawn by a step on `plate`, with the floating nets moving as their capacitance sets.

    Each capacitor from the plate to a held net takes its full value, one to a
    floating net its value times one less that net's share of the step.
    """
    try:
        share = extracted.shares(elements, [plate], loads, floating)[plate]
    except extracted.ExtractedError as error:
        raise CalculationError(str(error)) from None
    total = 0.0
    for a, b, value in elements:
        if plate not in (a, b) or a == b:
            continue
        other = b if a == plate else a
        total += value * (1 - share[other]) if other in share else value
    if not total > 0:
        raise CalculationError(f"no capacitance on {plate}")
    return total


# the benches' figures

def _bench(name, sizing, corner, cells, folder):
    """A bench's figures at one corner on the given cells."""
    bench = BENCHES[name]
    job = bench.job(sizing, corner, Path(folder) / "bench", cells)
    return bench.figures(spice.run(job.deck, job.folder, job.figures, job.files))


def bench_resistances(sizing, corners, cells, folder):
    """The switches bench's VX and VR on-resistance at each corner, by corner name."""
    bench = BENCHES["switches"]
    jobs = [bench.job(sizing, corner, Path(folder) / corner.name, cells) for corner in corners]
    out = {}
    for corner, outcome in zip(corners, spice.run_jobs(jobs, kit=sizing.kit)):
        if outcome.failed:
            raise outcome.error
        figures = bench.figures(outcome.figures)
        out[corner.name] = {"VX": figures["vx_on_ohm"], "VR": figures["vr_on_ohm"]}
    return out


def switch_resistances(sizing, corner, resistances, folder):
    """The bench's VX and VR switch resistances against each switch's two devices alone at VCM."""
    switches = blocks.load_switches(sizing.path)
    vcm = corner.vdd / 2
    out = []
    for node, measured in resistances.items():
        name = node.lower()
        n = device_resistance(corner, "n", switches[f"{name}_n"], corner.vdd, vcm, 0.0, Path(folder) / f"{name}_n")
        p = device_resistance(corner, "p", switches[f"{name}_p"], 0.0, vcm, corner.vdd, Path(folder) / f"{name}_p")
        out.append(compare(f"{node} switch on-resistance", measured, 1 / (1 / n + 1 / p), "ohm"))
    return out


# the switches' time constants

@dataclass(frozen=True)
class TimeConstant:
    node: str
    resistance_ohm: float
    capacitance_f: float

    @property
    def tau_s(self):
        return self.resistance_ohm * self.capacitance_f


def node_capacitance(elements, node):
    """Capacitance on a node with every other net held, the sum of each capacitor that touches it."""
    total = sum(value for a, b, value in elements if node in (a, b) and a != b)
    if not total > 0:
        raise CalculationError(f"no capacitance on {node}")
    return total


def passives(text, cmim, temp_c):
    """The capacitors and cap_cmim devices of an extracted netlist, its transistors left out."""
    lines = [line for line in text.splitlines()
             if extracted.CMIM.match(line.strip()) or extracted.CAPACITOR.match(line.strip())]
    try:
        return extracted.capacitors("\n".join(lines), cmim, temp_c)
    except extracted.ExtractedError as error:
        raise CalculationError(str(error)) from None


def time_constants(sizing, corner, cells, resistances):
    """Each switch's resistance times its node's capacitance in the extracted cells at the corner.

    VX carries the sensor and the comparator's estimate as the benches put
    them. While sampling every bottom plate, VY, VYR and CXD are held, so each
    capacitor on the node counts in full.
    """
    cmim = capacitors.cmim(corner.cap)
    elements = extracted.capacitors(cells["cdac"], cmim, corner.temp_c)
    elements += passives(cells["switches"], cmim, corner.temp_c)
    elements += [("VX", "CXD", sizing.load["sensor_pf"] * 1e-12),
                 ("VX", "VSS", sizing.load["vx_comparator_ff"] * 1e-15)]
    return [TimeConstant(node, resistances[node], node_capacitance(elements, node)) for node in ("VX", "VR")]


def ramp_deck(sizing, corner):
    """A deck that ramps VCM with SAMPLE and CHARGE high and prints how far VX and VR lag behind it, in time.

    A node on one switch lags a ramp by its time constant once the ramp has
    run a few of them, with the sensor's far plate held through the KREF gate
    counting in full, as it does while VCM recovers at the end of SAMPLE.
    """
    bits = netlist.cdac_ports(sizing)[3:-1]
    vcm = corner.vdd / 2
    slope = RAMP_V / RAMP_TIME
    end = RAMP_START + RAMP_TIME
    lines = [f"* VX and VR behind a {RAMP_V * 1e3:g} mV ramp of VCM, both switches closed",
             spice.corner_header(corner, 1, cells=RAMP_CELLS).rstrip(),
             "Vsupply vdd 0 dc {vdd}", "Vsample sample 0 dc {vdd}", "Vcharge charge 0 dc {vdd}",
             f"Vkref kref 0 dc {sizing.k * corner.vdd:.6g}",
             f"Vvcm vcm 0 pwl(0 {vcm:.6g} {RAMP_START:.6g} {vcm:.6g} {end:.6g} {vcm + RAMP_V:.6g})",
             f"Cx cxd vx {sizing.load['sensor_pf'] * 1e-12:.6g}",
             f"Cvx_comparator_estimate vx 0 {sizing.load['vx_comparator_ff'] * 1e-15:.6g}",
             "Xswitches vx vr vcm vy vyr cxd kref sample charge vdd 0 switches",
             f"Xcdac vx vy vyr {' '.join(bit.lower() for bit in bits)} 0 cdac"]
    lines += [f"V{bit.lower()} {bit.lower()} 0 dc {corner.vdd if bit == sizing.pedestal else 0:.6g}" for bit in bits]
    lines += [".control", "set numdgt = 12", f"tran {RAMP_STEP:.6g} {end:.6g}"]
    for node in ("vx", "vr"):
        lines += [f"let {node}_behind = v(vcm) - v({node})",
                  f"meas tran {node}_lag find {node}_behind at={end:.6g}",
                  f"let {node}_tau = {node}_lag / {slope:.10g}",
                  f"print {node}_tau"]
    return "\n".join([*lines, ".endc", ".end", ""])


def ramp_time_constants(sizing, corner, cells, folder, calculated):
    """The calculated time constants against the simulated lag behind a ramp of VCM."""
    files = {f"{cell}.spice": cells[cell] for cell in RAMP_CELLS}
    simulated = spice.run(ramp_deck(sizing, corner), Path(folder), ["vx_tau", "vr_tau"], files)
    return [compare(f"{c.node} switch time constant", c.tau_s * 1e9, simulated[f"{c.node.lower()}_tau"] * 1e9, "ns")
            for c in calculated]


def msb_time_constants(sizing, corner, cells, folder):
    """The bench's B7 time constants against the B7 driver's devices times the plate's capacitance."""
    figures = _bench("drivers", sizing, corner, cells, folder)

    # B7's capacitance with VX, VY and VYR floating and the sensor on VX
    elements = extracted.capacitors(cells["cdac"], capacitors.cmim("typ"), corner.temp_c)
    elements += [(a.upper(), b.upper(), value) for a, b, value in wiring(cells["drivers"])]
    load = drive_capacitance(elements, "B7", extracted.FLOATING, [("VX", sizing.load["sensor_pf"] * 1e-12)])

    drivers = {d.bit: d for d in blocks.load_drivers(sizing.path, sizing).drivers()}
    vdd = corner.vdd
    up = device_resistance(corner, "p", drivers["B7"].p, 0.0, vdd, vdd, Path(folder) / "p")
    down = device_resistance(corner, "n", drivers["B7"].n, vdd, 0.0, 0.0, Path(folder) / "n")
    return [compare("B7 rising time constant", figures["msb_tau_up_ns"], up * load * 1e9, "ns"),
            compare("B7 falling time constant", figures["msb_tau_down_ns"], down * load * 1e9, "ns")]


def wiring(text):
    """The plain capacitors of an extracted netlist, its devices left out."""
    out = []
    for line in text.splitlines():
        match = extracted.CAPACITOR.match(line.strip())
        if match:
            out.append((match.group(1), match.group(2), float(match.group(3))))
    return out
