"""The drivers bench: its deck's edges, and its figures from what the deck prints.

The drivers hold the array's bottom plates with the 3 pF sensor and the
comparator's load on VX, which floats after a hold at VCM. B7 and R7 each step
up and back down, and the deck prints VX at fixed times after each edge
against its settled value, B7's step, and the times at which B7's plate makes
90 % and 99 % of its step. We give the largest error at 40 ns, the same at
20 ns for 1 MS/s, and the time constant of the MSB's rising and falling steps.
In signoff on 6ccd0a6 those were 1.49 ns rising and 0.54 ns falling at
typical, 2.51 ns rising at slow_hot and 0.34 ns falling at fast_cold.
"""

import math

from .reader import BenchError

NAME = "drivers"
CELLS = ("drivers", "cdac")

# Keep the input edges under the shortest of the MSB's time constants, its
# falling one at fast_cold, or the crossings that time them read the ramp.
HOLD = 50e-9
HOLD_EDGE = 1e-9
EDGE = 200e-12
STEP = 200e-12
EDGES = {"b7_up": 100e-9, "b7_down": 200e-9, "r7_up": 300e-9, "r7_down": 400e-9}
STOP = 500e-9
SETTLED = 90e-9
BEFORE = -EDGE
POINTS = {"at20": 20e-9, "at40": 40e-9}
# the MSB's time constant from the times at which its plate has made 90 % and 99 % of its step
CROSSINGS = {"t90": 0.9, "t99": 0.99}
TIMED = ("b7_up", "b7_down")
MSB_UNITS = 8
LSB_PER_UNIT = 16


def names():
    return (*[f"error_{edge}_{point}" for edge in EDGES for point in POINTS], "step_b7_up",
            *[f"{crossing}_{edge}" for edge in TIMED for crossing in CROSSINGS])


def _pwl(changes):
    points = [(0.0, changes[0][1])]
    for time, level in changes[1:]:
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return " ".join(f"{time:.10g} {level}" for time, level in points)


def context(sizing):
    """Input levels of every driver: every plate low but the pedestal, and the two MSBs stepped."""
    inputs = {}
    for bit in sizing.bits:
        high = 1 if bit.name == sizing.pedestal else 0
        changes = [(0.0, 1 - high)]
        name = bit.name.lower()
        if f"{name}_up" in EDGES:
            changes += [(EDGES[f"{name}_up"], 0), (EDGES[f"{name}_down"], 1)]
        inputs[bit.name] = _pwl(changes)
    return {
        "source": sizing.path,
        "sensor": sizing.load["sensor_pf"] * 1e-12,
        "vx_comparator": sizing.load["vx_comparator_ff"] * 1e-15,
        "bits": [b.name for b in sizing.bits],
        "inputs": inputs,
        "hold": HOLD, "hold_edge": HOLD_EDGE, "edge": EDGE, "step": STEP, "stop": STOP,
        "errors": {f"error_{edge}_{point}": (time + SETTLED, time + offset) for edge, time in EDGES.items()
                   for point, offset in POINTS.items()},
        "steps": {"step_b7_up": (EDGES["b7_up"] + BEFORE, EDGES["b7_up"] + SETTLED)},
        "crossings": {edge: EDGES[edge] for edge in TIMED},
        "edge_time": EDGE, "settled": SETTLED,
        "levels": CROSSINGS,
    }


def _tau(values, edge):
    """Time constant from the last decade of the step, where the output device is in its linear region."""
    early, late = values[f"t90_{edge}"], values[f"t99_{edge}"]
    if not EDGES[edge] < early < late:
        raise BenchError(f"the {edge} step reaches 90 % at {early:g} s and 99 % at {late:g} s, "
                         f"not in that order after its edge at {EDGES[edge]:g} s")
    return (late - early) / math.log((1 - CROSSINGS["t90"]) / (1 - CROSSINGS["t99"]))


def figures(values):
    """Largest error over the four edges at 40 ns and 20 ns, in LSB of B7's own step."""
    lsb = abs(values["step_b7_up"]) / (MSB_UNITS * LSB_PER_UNIT)
    if not lsb > 0:
        raise BenchError("B7 does not move VX, so there is no LSB")

    def largest(point):
        return max(abs(values[f"error_{edge}_{point}"]) for edge in EDGES) / lsb

    return {
        "settle_lsb": largest("at40"),
        "settle_20ns_lsb": largest("at20"),
        "msb_tau_up_ns": _tau(values, "b7_up") * 1e9,
        "msb_tau_down_ns": _tau(values, "b7_down") * 1e9,
        "lsb_mv": lsb * 1e3,
    }
