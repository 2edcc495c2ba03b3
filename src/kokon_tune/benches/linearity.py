"""The linearity bench: its deck's slots, and its figures from the weights the deck prints.

The deck prints every bit's step on VX, up to the supply and back down. We
take the LSB as a sixteenth of B4's unit, one 240th of the summed steps of B7
to B4, run the SAR over the weights for every code and give DNL and INL as the
worse of the two directions, the sums of the low bits and the ranging gap.
"""

from .. import analysis
from .reader import BenchError

NAME = "linearity"
CELLS = ("cdac", "switches")

MAIN = ("b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0")
RANGING = ("r7", "r6", "r5", "r4", "r3", "r2", "r1", "r0")
DIRECTIONS = ("up", "down")
VX_UNITS = 15

# slot timing, in seconds
TIMING = {"open": 100e-9, "edge": 1e-9, "first": 200e-9, "slot": 60e-9, "settle": 5e-9, "step": 5e-9}


def names():
    """Every bit's step in both directions, as the deck prints them."""
    return tuple(f"weight_{direction}_{bit}" for bit in MAIN + RANGING for direction in DIRECTIONS)


def context(sizing):
    """Slots for every bit, and the loads of the sizing file."""
    from .. import netlist

    timing = netlist.Attributes(TIMING)
    bits = netlist.cdac_ports(sizing)[3:-1]
    slots = {}
    for index, bit in enumerate(bits):
        up = timing.first + index * timing.slot
        slots[bit] = netlist.Attributes(up=up, down=up + timing.slot / 2)
    timing["stop"] = timing.first + len(bits) * timing.slot
    load = sizing.load
    return {
        "source": sizing.path,
        "bits": bits,
        "slots": slots,
        "t": timing,
        "k": sizing.k,
        "load": netlist.Attributes(sensor=load["sensor_pf"] * 1e-12, vx_comparator=load["vx_comparator_ff"] * 1e-15),
    }


def figures(values):
    """The bench's figures from the deck's weights in volts; DNL and INL are the worse of the two directions."""
    weights = {(direction, bit): values[f"weight_{direction}_{bit}"] for bit in MAIN + RANGING
               for direction in DIRECTIONS}
    lsb = sum(weights[("up", bit)] for bit in MAIN[:4]) / (VX_UNITS * 16)
    if not lsb > 0:
        raise BenchError(f"the VX bits sum to {lsb * VX_UNITS * 16:g} V, so there is no LSB")
    out = {}
    dnl, inl = [], []
    for direction in DIRECTIONS:
        linearity = analysis.linearity([weights[(direction, bit)] for bit in MAIN])
        dnl.append(linearity.dnl_lsb)
        inl.append(linearity.inl_lsb)
    out["dnl_lsb"] = max(dnl)
    out["inl_lsb"] = max(inl)
    mean = {bit: (weights[("up", bit)] + weights[("down", bit)]) / 2 / lsb for bit in MAIN + RANGING}
    out["full_scale_lsb"] = sum(mean[bit] for bit in MAIN)
    for bit in MAIN + RANGING:
        out[f"weight_{bit}_lsb"] = mean[bit]
    out["vy_sum_lsb"] = sum(mean[bit] for bit in MAIN[4:])
    out["vyr_sum_lsb"] = sum(mean[bit] for bit in RANGING[4:])
    out["direction_error_lsb"] = max(abs(weights[("up", b)] - weights[("down", b)]) / lsb for b in MAIN + RANGING)
    out["ranging_gap_lsb"] = analysis.largest_residual([mean[bit] for bit in RANGING])
    return out
