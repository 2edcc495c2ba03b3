"""The comparator bench: trip points, memory, delay, current and decision noise of the comparator.

VX and VR are driven while CLK is low and float on their capacitors while it
evaluates, VX on 5.7 pF or 9.4 pF and VR on its 5 pF hold, as in a conversion.
A binary search moves VX after every decision to the trip point on each load.
At a corner each search runs twice, every step after a decision high and then
after one low, which shows how far the last decision moves the trip. Many
decisions at small differences about the trip, with random current sources on
the pair and the latch sized from `.noise`, give the rms noise from a Gaussian
fitted to the share of high decisions. A mismatch sample runs the sample form,
one search a load after a lead decision and no noise trials.
"""

import math

import numpy as np

from .reader import BenchError

NAME = "comparator"
CELLS = ("comparator",)

# loads of VX without and with the 3 pF sensor, and the VR hold
VX_SMALL_F = 5.7e-12
VX_LARGE_F = 9.4e-12
VR_HOLD_F = 5e-12

# Searches and delay trials on the bit cycle of a conversion at 500 kS/s, CLK
# high for 40 ns. VX and VR are driven again before each decision, so only what
# happens while CLK is high reaches it.
BIT_CYCLE = 100e-9
BIT_HOLD_END = 15e-9
BIT_CLOCK_RISE = 20e-9
BIT_CLOCK_FALL = 60e-9
BIT_UPDATE = (65e-9, 75e-9)
EDGE = 0.2e-9

# Binary searches, each step half the last. A corner's reach 32 mV either way
# and end within 8 uV. A sample's, which only the 10 mV offset row reads, end
# within 31 uV and reach 64 mV, so that a mis-sized pair's trips of 30 to
# 40 mV are found and not all cut at one bound.
FIRST_STEP = 16e-3
SEARCH_STEPS = 12
SAMPLE_FIRST_STEP = 32e-3
SAMPLE_STEPS = 11
LOADS = ("small", "large")

# Decisions before each search step at a corner, OUTP high with VX 20 mV below
# the search's level and low with it 20 mV above
PRESET = 20e-3
HISTORIES = {"high": -PRESET, "low": PRESET}

# delay trials, each after a decision the other way
DELAY_INPUT = 2e-3
DELAYS = ("above", "below")

# the comparator's share of a 500 kS/s frame, eight decisions in 2 us
FRAME = 2e-6
DECISIONS_PER_FRAME = 8

# Noise trials run first, on a short cycle and a transient of their own that
# steps at most NOISE_STEP, after a short search that centres their levels on
# the trip with the large VX load. The random currents live only from just
# before CLK rises until the decision has long been taken.
TRIAL = 25e-9
HOLD_END = 1.0e-9
CLOCK_RISE = 1.5e-9
CLOCK_FALL = 13.5e-9
READ = 13.4e-9
UPDATE = (13.8e-9, 14.5e-9)
NOISE_LEVELS = (-1e-3, -0.5e-3, -0.25e-3, 0.0, 0.25e-3, 0.5e-3, 1e-3)
NOISE_TRIALS = 56
NOISE_STEP = 50e-12
NOISE_WINDOW = (1.3e-9, 9.3e-9)
NOISE_FREQUENCY = 1e9
NOISE_FILE = "comparator_noise.txt"

# slowest decision at 2 mV, half the noise trials' time with CLK high
SLOWEST_FOR_NOISE = (CLOCK_FALL - CLOCK_RISE) / 2

# Random drain currents of the devices whose noise reaches the decision, each
# sized from .noise of a device of its class at mid-supply. The tail's noise is
# common to both sides, and the reset devices are off while the latch evaluates.
NOISY = (
    ("input_x", "input_n", "di_x", "tail"),
    ("input_r", "input_n", "di_r", "tail"),
    ("latch_n_x", "latch_n", "latch_x", "di_x"),
    ("latch_n_r", "latch_n", "latch_r", "di_r"),
    ("latch_p_x", "latch_p", "latch_x", "VDD"),
    ("latch_p_r", "latch_p", "latch_r", "VDD"),
)
CLASSES = ("input_n", "latch_n", "latch_p")

# unit capacitor charged from ground to VDD, which gives the LSB as a charge
UNIT_RAMP = (5e-9, 55e-9)
LSB_UNITS = 16

NOISE_COUNT = NOISE_TRIALS * len(NOISE_LEVELS)
NOISE_START = (1 + SEARCH_STEPS) * TRIAL
NOISE_STOP = NOISE_START + NOISE_COUNT * TRIAL


# The searches start after one lead decision. The first decision after the
# operating point went high whatever the input, and a search never returns past
# its first step, so it ended just above zero for any trip below it.
def search_start(trials=True):
    """Where the searches begin: after the noise trials' time, whose waveforms share the deck, or at once."""
    return NOISE_STOP if trials else 0.0


def first_search(trials=True):
    return search_start(trials) + BIT_CYCLE


def searches(trials=True):
    """The search parts as (load, history): each load after both histories at a corner, the large load in a sample.

    A sample's trip on the large load carries all of its mismatch, since the
    loads differ only in the pair's neutralised kick.
    """
    if trials:
        return tuple((load, history) for load in LOADS for history in HISTORIES)
    return (("large", None),)


def search_name(load, history):
    return load if history is None else f"{load}_{history}"


def steps(trials=True):
    return SEARCH_STEPS if trials else SAMPLE_STEPS


def first_step(trials=True):
    return FIRST_STEP if trials else SAMPLE_FIRST_STEP


def step_length(history):
    return BIT_CYCLE * (1 if history is None else 2)


def delay_start(trials=True):
    return first_search(trials) + sum(steps(trials) * step_length(history) for _, history in searches(trials))


def stop(trials=True):
    """The end of the searches, and at a corner of the three delay trials after them."""
    return delay_start(trials) + 3 * BIT_CYCLE * trials


def reach(trials=True):
    """The largest trip a search can find."""
    return 2 * first_step(trials) * (1 - 2 ** -steps(trials))


def names(trials=True):
    """Every value the deck prints, or the sample form's."""
    out = ("vdd_level", "unit_charge", *[f"trip_{search_name(*search)}" for search in searches(trials)])
    if trials:
        out += ("supply_charge", *[f"{output}_{delay}" for delay in DELAYS for output in ("outp_delay", "outn_delay")],
                *[f"noise_{kind}_a" for kind in CLASSES], *[f"high_{index}" for index in range(len(NOISE_LEVELS))])
    return out


def _pwl(points):
    return " ".join(f"{time:.10g} {value:.10g}" for time, value in points)


def _step(points, time, value, edge=EDGE):
    """A change of a PWL source's level at `time`, over one edge."""
    points += [(time, points[-1][1]), (time + edge, value)]


class _Waves:
    """PWL points of the clock, the input hold, the search's rate, the input level and the large load."""

    def __init__(self, hold, wide):
        self.points = {"clock": [(0.0, 0.0)], "hold": [(0.0, hold)], "rate": [(0.0, 0.0)], "level": [(0.0, 0.0)],
                       "wide": [(0.0, wide)]}

    def step(self, name, time, value):
        _step(self.points[name], time, value)

    def cycle(self, start, length, timing, last):
        hold_end, rise, fall = timing
        self.step("hold", start + hold_end, 0.0)
        self.step("clock", start + rise, 1.0)
        self.step("clock", start + fall, 0.0)
        if start + length < last:
            self.step("hold", start + length - EDGE, 1.0)

    def search(self, start, length, update, timing, last, count=SEARCH_STEPS, first=FIRST_STEP, history=None):
        """A binary search, each step a decision at the search's level, after one at `history` where given."""
        for step in range(count):
            trial = start + step * (length if history is None else 2 * length)
            if history is not None:
                self.step("level", trial, history)
                self.cycle(trial, length, timing, last)
                trial += length
                self.step("level", trial, 0.0)
            self.cycle(trial, length, timing, last)
            self.step("rate", trial + update[0], first / 2 ** step / (update[1] - update[0]))
            self.step("rate", trial + update[1], 0.0)

    def pwl(self):
        return {name: _pwl(points) for name, points in self.points.items()}


def waveforms(trials=True):
    """The noise trials' waveforms, and those of the searches and delay trials.

    With noise trials the searches idle until the trials' time has passed,
    since both transients run from zero on the same sources, and the search
    node is reset at the start of each search part.
    """
    short = (HOLD_END, CLOCK_RISE, CLOCK_FALL)
    noise = _Waves(hold=1.0, wide=1.0)
    noise.cycle(0.0, TRIAL, short, NOISE_STOP)
    noise.search(TRIAL, TRIAL, UPDATE, short, NOISE_STOP)
    for index in range(NOISE_COUNT):
        start = NOISE_START + index * TRIAL
        noise.step("level", start, NOISE_LEVELS[index % len(NOISE_LEVELS)])
        noise.cycle(start, TRIAL, short, NOISE_STOP)

    bit = (BIT_HOLD_END, BIT_CLOCK_RISE, BIT_CLOCK_FALL)
    last = stop(trials)
    search = _Waves(hold=1.0, wide=0.0)
    search.cycle(search_start(trials), BIT_CYCLE, bit, last)
    reset = [(0.0, 0.0)]
    start = first_search(trials)
    for load, history in searches(trials):
        search.step("wide", start, float(load == "large"))
        _step(reset, start, 1.0)
        _step(reset, start + BIT_HOLD_END / 2, 0.0)
        search.search(start, BIT_CYCLE, BIT_UPDATE, bit, last, steps(trials), first_step(trials),
                      None if history is None else HISTORIES[history])
        start += steps(trials) * step_length(history)
    for index, value in enumerate((-PRESET, DELAY_INPUT, -DELAY_INPUT) if trials else ()):
        start = delay_start(trials) + index * BIT_CYCLE
        search.step("level", start, value)
        search.cycle(start, BIT_CYCLE, bit, last)
    return {"noise": noise.pwl(), "search": {**search.pwl(), "reset": _pwl(reset)}}


def trip_times(trials=True):
    """When each search part's trip is read, just after its last step's update."""
    out, start = {}, first_search(trials)
    for load, history in searches(trials):
        start += steps(trials) * step_length(history)
        out[search_name(load, history)] = start - BIT_CYCLE + BIT_UPDATE[1] + 1e-9
    return out


def static_device(comparator, kind):
    """The instance attributes of one device of a class, as drawn."""
    from .. import netlist

    device = comparator[kind]
    return netlist.Attributes(w=f"{device.w_um:g}u", l=f"{device.l_um:g}u", ng=device.fingers,
                              model="sg13_hv_pmos" if kind.endswith("_p") else "sg13_hv_nmos")


def context(sizing, trials=True):
    """The deck's context, at a corner or, without trials, in the sample form that mismatch samples run."""
    from .. import blocks, netlist

    comparator = blocks.load_comparator(sizing.path)
    static = {kind: static_device(comparator, kind) for kind in CLASSES}

    def node(name):
        return "comparator_vdd" if name == "VDD" else f"xcomparator.{name}"

    return {
        "source": sizing.path,
        "waves": waveforms(trials),
        "vx_small": VX_SMALL_F, "vx_extra": VX_LARGE_F - VX_SMALL_F, "vr_hold": VR_HOLD_F,
        "unit": netlist.Attributes(w=f"{sizing.unit_w_um:g}u", l=f"{sizing.unit_l_um:g}u"),
        "unit_ramp": UNIT_RAMP,
        "static": static,
        "noisy": [netlist.Attributes(name=name, kind=kind, drain=node(drain), source=node(source))
                  for name, kind, drain, source in NOISY],
        "noise_step": NOISE_STEP, "noise_start": NOISE_START, "noise_stop": NOISE_STOP, "search_start": search_start(trials),
        "noise_frequency": NOISE_FREQUENCY, "noise_window": NOISE_WINDOW, "noise_file": NOISE_FILE,
        "noise_points": round((NOISE_WINDOW[1] - NOISE_WINDOW[0]) / NOISE_STEP) + 1,
        "trips": trip_times(trials),
        "delays": {delay: delay_start() + (index + 1) * BIT_CYCLE for index, delay in enumerate(DELAYS)},
        "supply_window": (delay_start() + BIT_CYCLE, delay_start() + 3 * BIT_CYCLE),
        "bit_cycle": BIT_CYCLE, "trial": TRIAL, "read": READ, "noise_count": NOISE_COUNT,
        "levels": len(NOISE_LEVELS),
        "trials": trials,
        "stop": stop(trials),
    }


# Steepest slope of the fit, a sigma of 1e-4 of the levels' span, and a slope
# that a fit still climbing past is taken as heading there. Counts that change
# at one level only fit best with no spread at all.
SHARPEST = 1e4
STEEP = 100


def fit_gaussian(levels, highs, trials):
    """Mean and sigma of the trip from the count of high decisions at each input level.

    A decision is high when the input lies below the trip, with probability
    Phi((mu - level) / sigma). We fit a = mu / sigma and b = 1 / sigma by
    Newton's method on the log-likelihood, which is concave in them.
    """
    levels = np.asarray(levels, dtype=float)
    highs = np.asarray(highs, dtype=float)
    if len(levels) < 2 or len(levels) != len(highs):
        raise BenchError("the fit needs a count of high decisions at each of two or more levels")
    if not trials > 0 or np.any(highs < 0) or np.any(highs > trials) or np.any(highs != np.round(highs)):
        raise BenchError(f"counts {highs.tolist()} are not whole numbers of high decisions out of {trials}")
    if not np.any((highs > 0) & (highs < trials)) and not (np.any(highs == 0) and np.any(highs == trials)):
        raise BenchError("every level gave the same decision, so the decisions fix no trip")
    scale = max(np.ptp(levels), 1e-12)
    x = levels / scale
    lows = trials - highs

    def log_likelihood(a, b):
        z = a - b * x
        return float(np.sum(highs * _log_phi(z) + lows * _log_phi(-z)))

    # start from a slope that spans the levels
    a, b = 0.0, 4.0
    converged = False
    for _ in range(200):
        z = a - b * x
        ratio_high = _mills(z)
        ratio_low = _mills(-z)
        gradient_z = highs * ratio_high - lows * ratio_low
        curvature = highs * ratio_high * (z + ratio_high) + lows * ratio_low * (-z + ratio_low)
        gradient = np.array([np.sum(gradient_z), np.sum(-x * gradient_z)])
        hessian = -np.array([[np.sum(curvature), np.sum(-x * curvature)],
                             [np.sum(-x * curvature), np.sum(x * x * curvature)]])
        try:
            move = -np.linalg.solve(hessian, gradient)
        except np.linalg.LinAlgError:
            raise BenchError("the decision counts give a singular fit") from None
        base = log_likelihood(a, b)
        length = 1.0
        while log_likelihood(a + length * move[0], b + length * move[1]) < base - 1e-12 and length > 1e-6:
            length /= 2
        a, b = a + length * move[0], b + length * move[1]
        if b > SHARPEST or b < 0:
            break
        if abs(length * move[0]) < 1e-10 and abs(length * move[1]) < 1e-10:
            converged = True
            break
    if not b > 0 or not math.isfinite(a):
        raise BenchError(f"the decisions fall the wrong way (slope {b:g}), so they give no sigma")
    if b > SHARPEST or (not converged and b > STEEP):
        raise BenchError(f"the decisions step with no spread (slope {b:g}), so they give no sigma")
    if not converged:
        raise BenchError("the Gaussian fit did not converge")
    return float(a / b * scale), float(scale / b)


def _log_phi(z):
    from math import erfc, log, sqrt

    return np.array([log(max(0.5 * erfc(-value / sqrt(2)), 1e-300)) for value in np.atleast_1d(z)])


def _mills(z):
    """The normal density over the normal distribution at z, its inverse Mills ratio."""
    from math import erfc, exp, pi, sqrt

    out = []
    for value in np.atleast_1d(z):
        tail = 0.5 * erfc(-value / sqrt(2))
        if tail > 1e-12:
            out.append(exp(-value * value / 2) / sqrt(2 * pi) / tail)
        else:
            # asymptote of the ratio far down the lower tail
            out.append(-value + 1 / -value if value < 0 else 0.0)
    return np.array(out)


def figures(values, trials=True):
    """Offset, trip change, memory, delay, current and noise of the comparator at a corner, or a sample's offset.

    The trip change is the code error that the two trip points make between no
    sensor and 3 pF, each trip times its VX load against the LSB's charge of
    one sixteenth of a unit charged to VDD. Each load has a trip after either
    history, and the trip change is the worse of the four pairings. The memory
    is the band between the trips after a high and after a low decision on the
    large load, as a charge in LSB.
    """
    lsb_charge = values["unit_charge"] / LSB_UNITS
    if not lsb_charge > 0:
        raise BenchError(f"the unit capacitor took {values['unit_charge']:g} C, so there is no LSB")
    trips = {load: [values[f"trip_{search_name(part, history)}"] for part, history in searches(trials) if part == load]
             for load in LOADS}
    every = trips["small"] + trips["large"]
    out = {
        "offset_abs_mv": max(abs(trip) for trip in every) * 1e3,
        "trip_large_mv": float(np.mean(trips["large"])) * 1e3,
        "search_at_reach": float(any(abs(trip) >= reach(trials) - first_step(trials) / 2 ** (steps(trials) - 1)
                                     for trip in every)),
        "lsb_mv": lsb_charge / VX_LARGE_F * 1e3,
    }
    if not trials:
        return out

    delays = [values[f"{output}_{delay}"] for delay in DELAYS for output in ("outp_delay", "outn_delay")]
    if not all(delay > 0 for delay in delays):
        raise BenchError(f"an output moved before the clock: delays {delays}")
    supply_charge = values["supply_charge"]
    if not supply_charge > 0:
        raise BenchError(f"the comparator drew {supply_charge:g} C over two decisions")
    band = values["trip_large_high"] - values["trip_large_low"]
    out.update({
        "trip_small_mv": float(np.mean(trips["small"])) * 1e3,
        "trip_change_lsb": max(abs(large * VX_LARGE_F - small * VX_SMALL_F)
                               for large in trips["large"] for small in trips["small"]) / lsb_charge,
        "memory_mv": band * 1e3,
        "memory_lsb": abs(band) * VX_LARGE_F / lsb_charge,
        "delay_ns": max(delays) * 1e9,
        "current_ua": supply_charge / len(DELAYS) * DECISIONS_PER_FRAME / FRAME * 1e6,
        **{f"trip_{load}_{history}_mv": values[f"trip_{load}_{history}"] * 1e3
           for load in LOADS for history in HISTORIES},
    })

    # A decision that has not settled when CLK falls leaves the last one in
    # the set-reset latch, so a slow comparator's trials say nothing.
    if max(delays) > SLOWEST_FOR_NOISE:
        raise BenchError(f"the comparator takes {max(delays) * 1e9:.2f} ns to decide 2 mV, over the "
                         f"{SLOWEST_FOR_NOISE * 1e9:g} ns that the noise trials allow")
    mean, sigma = fit_gaussian(NOISE_LEVELS, [values[f"high_{index}"] for index in range(len(NOISE_LEVELS))],
                               NOISE_TRIALS)
    out.update(noise_uv=sigma * 1e6, noise_mean_uv=mean * 1e6)
    return out


def sample_figures(values):
    return figures(values, trials=False)
