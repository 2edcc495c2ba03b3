"""The kickback bench: the net shift of the floating VX that each comparator cycle leaves behind.

The comparator judges VX against VR on the array with the 3 pF sensor and the
switches, after one sampling phase of a 500 kS/s frame, through two groups of
bit cycles with VX 16 LSB below VR and then 32 LSB above. VX, VR and VX against
VR are read in the reset half before and after each group, and their change over
the group gives the shift a cycle in LSB of the sensor at the comparator. At
ngspice's default tolerances most of that shift is the integration's own charge
error, far under the limit, so the deck keeps them for its run time.
"""

from .reader import BenchError
from .switches import pwl

NAME = "kickback"
CELLS = ("comparator", "switches", "cdac")

# sampling phase of a 500 kS/s frame on the 50 MHz master clock, in seconds
CLOCK = 20e-9
SAMPLE = 59 * CLOCK
CHARGE = 60 * CLOCK
EDGE = 1e-9

# bit cycles of a conversion, CLK high for 40 ns
BIT_CYCLE = 100e-9
CLOCK_RISE = 20e-9
CLOCK_FALL = 60e-9
CLOCK_EDGE = 0.2e-9

# Each group opens with a lead cycle ahead of its first reading, so that both
# readings come 40 ns after CLK falls and the pair's tail has the same history.
CYCLES = 16
LEAD = 1
DECISIONS = ("high", "low")

# Between the groups B4 rises alone, for the LSB, and B5 follows.
LSB_UNITS = 16
B4_RISE = 10e-9
B5_RISE = 60e-9
LSB_READ = 50e-9

VCM_STRING_OHM = 100e3
SENSOR_F = 3e-12

GROUP = (LEAD + CYCLES) * BIT_CYCLE
STARTS = {"high": CHARGE, "low": CHARGE + GROUP + BIT_CYCLE}
STOP = STARTS["low"] + GROUP


def names():
    """Every value the deck prints, in the order it prints them."""
    out = []
    for decision in DECISIONS:
        out += [f"{name}_{decision}" for name in ("vx", "vx_vr", "vr", "decision")]
    return (*out, "lsb")


def _levels(rises, falls):
    """PWL points of a level from 0 to 1 and back, each change over one clock edge."""
    points = [(0.0, 0.0)]
    for time, level in sorted([(t, 1.0) for t in rises] + [(t, 0.0) for t in falls]):
        points += [(time, points[-1][1]), (time + CLOCK_EDGE, level)]
    return " ".join(f"{time:.10g} {level:g}" for time, level in points)


def _clock():
    rises, falls = [], []
    for start in STARTS.values():
        for cycle in range(LEAD + CYCLES):
            rises.append(start + cycle * BIT_CYCLE + CLOCK_RISE)
            falls.append(start + cycle * BIT_CYCLE + CLOCK_FALL)
    return _levels(rises, falls)


def _plates(sizing):
    """Levels of every bottom plate: the pedestal high until CHARGE, B4 and B5 up between the groups."""
    between = STARTS["low"] - BIT_CYCLE
    rises = {"B4": between + B4_RISE, "B5": between + B5_RISE}
    plates = {}
    for bit in sizing.bits:
        if bit.name == sizing.pedestal:
            levels = [(0.0, 1), (CHARGE, 0)]
        elif bit.name in rises:
            levels = [(0.0, 0), (rises[bit.name], 1)]
        else:
            levels = [(0.0, 0)]
        plates[bit.name.lower()] = pwl(levels)
    return plates


def context(sizing):
    """Timing, plate levels and reading times of the deck."""
    for name in ("B4", "B5"):
        bit = next((b for b in sizing.bits if b.name == name), None)
        if bit is None or bit.node != "VX" or bit.units != 2 ** (int(name[1]) - 4):
            raise ValueError(f"the kickback bench needs {name} on VX in {2 ** (int(name[1]) - 4)} units")
    readings = {}
    for decision, start in STARTS.items():
        first = start + LEAD * BIT_CYCLE
        readings[decision] = {"first": first, "second": first + CYCLES * BIT_CYCLE,
                              "decided": start + CLOCK_FALL}
    between = STARTS["low"] - BIT_CYCLE
    return {
        "source": sizing.path,
        "bits": [b.name.lower() for b in sizing.bits],
        "plates": _plates(sizing),
        "clock": _clock(),
        "sample": SAMPLE, "charge": CHARGE, "edge": EDGE, "stop": STOP,
        "cycles": CYCLES, "bit_cycle": BIT_CYCLE,
        "readings": readings,
        "lsb_first": between, "lsb_second": between + LSB_READ,
        "vcm_ohm": VCM_STRING_OHM, "sensor": SENSOR_F,
    }


def figures(values):
    """Shifts a cycle in LSB of the 3 pF sensor at the comparator, and the largest of VX's and VX against VR's.

    A group counts only when OUTP stayed at least half the supply above OUTN
    through every decision of the high group, and below it through the low one.
    """
    lsb = abs(values["lsb"]) / LSB_UNITS
    if not lsb > 0:
        raise BenchError(f"B4 stepped VX by {values['lsb']:g} V, so there is no LSB")
    if not values["decision_high"] > 0.5:
        raise BenchError(f"OUTP fell to {values['decision_high']:g} of the supply above OUTN in the high group, "
                         "so not every decision there was high")
    if not values["decision_low"] < -0.5:
        raise BenchError(f"OUTP rose to {values['decision_low']:g} of the supply above OUTN in the low group, "
                         "so not every decision there was low")
    out = {}
    for name in ("vx", "vx_vr", "vr"):
        for decision in DECISIONS:
            out[f"{name}_{decision}_lsb"] = values[f"{name}_{decision}"] / CYCLES / lsb
    residual = max(abs(out[f"{name}_{decision}_lsb"]) for name in ("vx", "vx_vr") for decision in DECISIONS)
    return {"residual_lsb": residual, **out, "lsb_mv": lsb * 1e3}
