"""Figures of the linearity bench from the weights it prints.

The deck prints every bit's step on VX, up to the supply and back down. We
take the LSB as a sixteenth of B4's unit, one 240th of the summed steps of B7
to B4, run the SAR over the weights for every code and give DNL and INL as the
worse of the two directions, the sums of the low bits and the ranging gap.
"""

import math
import re

from . import analysis

MAIN = ("b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0")
RANGING = ("r7", "r6", "r5", "r4", "r3", "r2", "r1", "r0")
DIRECTIONS = ("up", "down")
WEIGHT = re.compile(r"^\s*weight_(up|down)_([br][0-7])\s*=\s*(\S+)\s*$")
VX_UNITS = 15


# the deck's figures, each bit's step in both directions
STEPS = tuple(f"weight_{direction}_{bit}" for bit in MAIN + RANGING for direction in DIRECTIONS)


class WeightError(ValueError):
    pass


def steps(figures):
    """Weights by (direction, bit) from the runner's figures named in STEPS."""
    return {(name.split("_")[1], name.split("_")[2]): value for name, value in figures.items()}


def read_weights(text):
    """Every bit's weight in both directions, in volts, from the deck's log."""
    weights = {}
    for line in text.splitlines():
        match = WEIGHT.match(line)
        if match is None:
            continue
        direction, bit, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise WeightError(f"garbled weight line: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise WeightError(f"weight of {bit} {direction} is not finite: {line.strip()!r}")
        if weights.get((direction, bit), number) != number:
            raise WeightError(f"weight of {bit} {direction} printed twice with different values")
        weights[(direction, bit)] = number
    missing = [f"{bit} {direction}" for bit in MAIN + RANGING for direction in DIRECTIONS
               if (direction, bit) not in weights]
    if missing:
        raise WeightError(f"no weight for {', '.join(missing)}")
    return weights


def figures(weights):
    """The bench's figures; DNL and INL are the worse of the two directions."""
    lsb = sum(weights[("up", bit)] for bit in MAIN[:4]) / (VX_UNITS * 16)
    if not lsb > 0:
        raise WeightError(f"the VX bits sum to {lsb * VX_UNITS * 16:g} V, so there is no LSB")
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
