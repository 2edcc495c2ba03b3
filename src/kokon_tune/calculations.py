"""Second calculations of the figures that the switches and drivers benches report.

The VX switch's on-resistance from the bench is held against the two devices
of the transmission gate, each simulated alone from the kit's model at the
bench's bias. The MSB's settling time constants from the drivers bench are
held against the output device's resistance times the capacitance that the
B7 plate drives in the extracted netlists. Both run at the typical corner and
must agree within 20 %.
"""

import math
from dataclasses import dataclass
from pathlib import Path

from . import blocks, extracted, spice
from .benches import BENCHES
from .model import capacitors

TOLERANCE = 0.20
# drain step for a device's resistance, small against its gate drive
PROBE_V = 10e-3


class CalculationError(ValueError):
    pass


@dataclass(frozen=True)
class Comparison:
    name: str
    measured: float
    expected: float
    unit: str

    @property
    def ratio(self):
        return self.measured / self.expected

    @property
    def passed(self):
        return abs(self.ratio - 1) <= TOLERANCE


def compare(name, measured, expected, unit):
    for label, value in (("measured", measured), ("expected", expected)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CalculationError(f"{name}: the {label} figure is {value!r}, not a positive number")
    return Comparison(name, float(measured), float(expected), unit)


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


# the two checks

def _bench(name, sizing, corner, cells, folder):
    """A bench's figures at one corner on the given cells."""
    bench = BENCHES[name]
    job = bench.job(sizing, corner, Path(folder) / "bench", cells)
    return bench.figures(spice.run(job.deck, job.folder, job.figures, job.files))


def switch_resistance(sizing, corner, cells, folder):
    """The bench's VX switch resistance against its two devices alone at VCM."""
    measured = _bench("switches", sizing, corner, cells, folder)["vx_on_ohm"]
    switches = blocks.load_switches(sizing.path)
    vcm = corner.vdd / 2
    n = device_resistance(corner, "n", switches["vx_n"], corner.vdd, vcm, 0.0, Path(folder) / "n")
    p = device_resistance(corner, "p", switches["vx_p"], 0.0, vcm, corner.vdd, Path(folder) / "p")
    return compare("VX switch on-resistance", measured, 1 / (1 / n + 1 / p), "ohm")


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
