"""The switches bench: its deck's timing and plate codes, and its figures from what the deck prints.

Three copies of the switches on the array run the same five frames at 500 kS/s.
One copy's sensor is 1 pF for two frames and then alternates with 3 pF, one
holds a steady 3 pF and one has no sensor. The deck prints VX against VCM and
against VR at each release, the charge the opening switch leaves on VX, the
rise time of CXD, a one-unit step for the LSB and the on-resistance of the VX
and VR switches. We turn these into errors in LSB of the 3 pF sensor at the
comparator. Those resistances times the extracted nodes give the switches'
time constants, 22.2 ns at VX and 20.8 ns at VR at typical, and 43.0 ns and
42.7 ns at slow_hot, in `make calculations` on 196525f.
"""

import math

from .reader import BenchError

NAME = "switches"
CELLS = ("switches", "cdac")

# frame at 500 kS/s on the 50 MHz master clock, in seconds
CLOCK = 20e-9
FRAME = 100 * CLOCK
SAMPLE = 59 * CLOCK
CHARGE = 60 * CLOCK
EDGE = 1e-9
AFTER_RELEASE = 15e-9
FRAMES = 5

# The alternating copy starts from its settled 1 pF state and converts one
# more 1 pF frame, so frame 2 is the first change after a settled 1 pF frame.
SENSORS_PF = {"alternating": (1.0, 1.0, 3.0, 1.0, 3.0), "steady": (3.0,) * FRAMES, "empty": (0.0,) * FRAMES}
STEADY = ("steady", "empty")
MEASURED = (1, 2, 3, 4)
INJECTION_FRAME = 4
RISE_FRAME = 4
LSB_STEP = FRAMES * FRAME - 500e-9
LSB_UNITS = 16
STOP = FRAMES * FRAME

# the sensor's drive through the KREF string's Thevenin resistance, and the VCM string
KREF_OHM = 8.4e3
VCM_STRING_OHM = 100e3
PROBE_CURRENT = 10e-6

COPIES = tuple(SENSORS_PF)


def names():
    """Every value the deck prints, in the order it prints them."""
    out = []
    for copy in COPIES:
        for frame in MEASURED:
            out += [f"{name}_{copy}_{frame}" for name in ("settle", "track")]
        if copy in STEADY:
            out += [f"injection_{copy}", f"lsb_{copy}"]
    return (*out, "cxd_rise", "vx_on_ohm", "vr_on_ohm")


def _bits(code, width=8):
    return [(code >> (width - 1 - index)) & 1 for index in range(width)]


def pwl(levels):
    """A PWL source's points from (time, level) pairs, each change a ramp of one edge time."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    return " ".join(f"{time:.10g} {level}" for time, level in points)


def _plates(sizing, codes, lsb_bit):
    """Levels of every bottom plate: low while sampling but the pedestal, the frame's codes in conversion.

    The one-unit bit of VX turns over once near the end, whichever its level,
    to measure the LSB.
    """
    main = [b.name for b in sizing.bits if b.name.startswith("B")]
    ranging = [b.name for b in sizing.bits if b.name.startswith("R")]
    plates = {}
    for index, name in enumerate(main + ranging):
        sampled = 1 if name == sizing.pedestal else 0
        levels = [(0.0, sampled)]
        for frame, (code, offset) in enumerate(codes):
            start = frame * FRAME
            level = _bits(code)[index] if name in main else _bits(offset)[index - len(main)]
            levels += [(start + CHARGE, level), (start + FRAME, sampled)]
        levels = [(t, v) for t, v in levels if t < STOP]
        if name == lsb_bit:
            before = [v for t, v in levels if t <= LSB_STEP][-1]
            levels = [(t, v) for t, v in levels if t <= LSB_STEP] + [(LSB_STEP, 1 - before)]
        plates[name.lower()] = pwl(levels)
    return plates


def context(sizing):
    """Timing, plate codes and measurement times of the deck, from the array at typical."""
    # Import the model here alone, since a post script needs none of it and sympy takes it a third of a second.
    from ..model import capacitors, fast

    array = capacitors.array(sizing, "typ")
    lsb_bit = next(b.name for b in sizing.bits if b.name.startswith("B") and b.node == "VX" and b.units == 1)
    copies = {}
    for copy, sensors in SENSORS_PF.items():
        converted = [fast.convert(array, [pf * 1e-12], sizing.k, vdd=3.3) for pf in sensors]
        codes = [(int(c.main.code[0]), int(c.ranging.code)) for c in converted]
        switched = (max(sensors) - min(sensors)) * 1e-12
        extra = [(0.0, int(sensors[0] > min(sensors)))]
        extra += [(frame * FRAME - 3 * CLOCK, int(pf > min(sensors))) for frame, pf in enumerate(sensors) if frame]
        copies[copy] = {"plates": _plates(sizing, codes, lsb_bit), "codes": codes, "extra": pwl(extra),
                        "sensor": min(sensors) * 1e-12, "switched": switched, "steady": copy in STEADY}
    return {
        "source": sizing.path,
        "k": sizing.k,
        "copies": copies,
        "bits": [b.name.lower() for b in sizing.bits],
        "frame": FRAME, "sample": SAMPLE, "charge": CHARGE, "edge": EDGE, "stop": STOP,
        "releases": {frame: frame * FRAME + SAMPLE for frame in MEASURED},
        "after_release": AFTER_RELEASE,
        "injection_frame": INJECTION_FRAME,
        "lsb_step": LSB_STEP,
        "lsb_bit": lsb_bit.lower(),
        "lsb_units": LSB_UNITS,
        "rise_frame_start": RISE_FRAME * FRAME, "rise_share": 1 - math.exp(-1),
        "kref_ohm": KREF_OHM, "vcm_ohm": VCM_STRING_OHM, "probe_current": PROBE_CURRENT,
        "vx_comparator": sizing.load["vx_comparator_ff"] * 1e-15,
    }


def figures(values):
    """The bench's figures in LSB of the 3 pF sensor at the comparator, and CXD's time constants in SAMPLE.

    Settling is the largest over the steady copies and the measured frames,
    tracking and the change at VCM the largest over the alternating copy's.
    The LSB of the copy with the sensor is the smaller one, so it reads the
    errors of the empty copy a little high.
    """
    lsb = {copy: abs(values[f"lsb_{copy}"]) / LSB_UNITS for copy in STEADY}
    for copy, step in lsb.items():
        if not step > 0:
            raise BenchError(f"the {copy} copy's one-unit step is {step * LSB_UNITS:g} V, so there is no LSB")
    reference = lsb["steady"]
    if not values["cxd_rise"] > 0:
        raise BenchError(f"CXD rises in {values['cxd_rise']:g} s, so it has no time constant")

    def largest(name, copies):
        return max(abs(values[f"{name}_{copy}_{frame}"]) for copy in copies for frame in MEASURED) / reference

    injection = {copy: values[f"injection_{copy}"] / lsb[copy] for copy in STEADY}
    return {
        "vx_settle_lsb": largest("settle", STEADY),
        "vr_track_lsb": largest("track", ("alternating",)),
        "vx_vcm_change_lsb": largest("settle", ("alternating",)),
        "injection_change_lsb": abs(injection["steady"] - injection["empty"]),
        "injection_3pf_lsb": injection["steady"],
        "injection_0pf_lsb": injection["empty"],
        "cxd_time_constants": SAMPLE / values["cxd_rise"],
        "lsb_mv": reference * 1e3,
        "vx_on_ohm": values["vx_on_ohm"],
        "vr_on_ohm": values["vr_on_ohm"],
    }
