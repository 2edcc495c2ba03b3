"""Screens that reject a candidate before any simulation.

Each screen works from the fast form or the derived charge equations and
returns its figures with a verdict, so that the optimiser can score a
candidate infeasible without ngspice and the designer can see why.
"""

from dataclasses import dataclass

import numpy as np

from . import capacitors, derivation, fast

# clean sensor of the binding rows
SENSOR_F = 3e-12

# KREF must settle in this many time constants of the sampling phase
KREF_TIME_CONSTANTS = 9

# supplies of the supply row's bench
SUPPLY_LOW_V = 3.0
SUPPLY_HIGH_V = 3.6


# comparator offsets on the grid, and the rounds that narrow each change of the
# ranging code, each to a 64th, which takes 100 uV below 0.1 pV in five
OFFSET_POINTS = 201
NARROWING = 64
ROUNDS = 5


@dataclass(frozen=True)
class SpanPoint:
    offset: float
    ranging_code: int
    ranging_fractional: float
    fractional: float


@dataclass(frozen=True)
class OffsetSpan:
    highest: SpanPoint
    lowest: SpanPoint
    ranging_floor: SpanPoint


def span_offsets(array, k, vdd, offset_limit, initial=0.0, points=OFFSET_POINTS):
    """Comparator offsets from -limit to +limit at which a conversion can take its highest or lowest code.

    Between two changes of the ranging code the conversion moves linearly with
    the offset, and at a change it jumps by about one LSB, the ranging residue.
    Its extremes therefore lie at the ends, at 0 mV or on either side of a
    change. We find every change on a grid and narrow it down to well under a
    nanovolt, so that both of its sides can be evaluated.
    """
    if not (np.isfinite(offset_limit) and offset_limit >= 0) or points < 2:
        raise ValueError(f"an offset span needs a finite limit of 0 or more and two points, "
                         f"not {offset_limit!r} and {points!r}")
    grid = np.union1d(np.linspace(-offset_limit, offset_limit, points), [0.0])
    codes = fast.ranging(array, initial, k, vdd, grid).code

    # both sides of every change of the ranging code
    change = np.flatnonzero(codes[1:] != codes[:-1])
    low, high = grid[change], grid[change + 1]
    fractions = np.linspace(0.0, 1.0, NARROWING + 1)
    for _ in range(ROUNDS if change.size else 0):
        inside = low[:, None] + (high - low)[:, None] * fractions[None, :]
        moved = fast.ranging(array, initial, k, vdd, inside).code != codes[change][:, None]
        moved[:, -1] = True
        first = np.argmax(moved, axis=1)
        rows = np.arange(change.size)
        low, high = inside[rows, first - 1], inside[rows, first]
    return np.concatenate([grid, low, high])


def spans(array, sensor, ks, vdd, offsets):
    """The sensor's offset span at each k of ks, over the offsets of span_offsets, with no initial capacitance.

    Every k shares the offsets, since the ranging frame does not see k when
    there is no initial capacitance to charge.
    """
    result = fast.convert(array, sensor, np.asarray(ks, dtype=float)[:, None], 0.0, vdd=vdd,
                          offset=offsets[None, :])
    return tuple(_span(offsets, result.ranging.code[row], result.ranging.fractional[row],
                       result.main.fractional[row]) for row in range(len(ks)))


def _span(offsets, ranging_code, ranging_fractional, fractional):
    def point(index):
        return SpanPoint(float(offsets[index]), int(ranging_code[index]), float(ranging_fractional[index]),
                         float(fractional[index]))

    return OffsetSpan(highest=point(int(np.argmax(fractional))), lowest=point(int(np.argmin(fractional))),
                      ranging_floor=point(int(np.argmin(ranging_fractional))))


def offset_span(array, sensor, k, vdd, offset_limit, initial=0.0, points=OFFSET_POINTS):
    """Highest and lowest conversion of a sensor over comparator offsets from -limit to +limit.

    Both sides of every change of the ranging code are evaluated, so the
    ranging residue is taken at its worst.
    """
    offsets = span_offsets(array, k, vdd, offset_limit, initial, points)
    result = fast.convert(array, sensor, k, initial, vdd=vdd, offset=offsets)
    return _span(offsets, result.ranging.code, result.ranging.fractional, result.main.fractional)


# grid points of k evaluated together on either side of an estimate
K_WINDOW = 3


@dataclass(frozen=True)
class DerivedK:
    k: float
    spans: tuple


def derive_k(arrays, sensor, ks, limit, offset_limit):
    """The largest k of an ascending grid at which the sensor's highest code over the offset row stays within limit.

    arrays holds (array, vdd) for every corner, and the limit must hold at
    each. The highest code rises with k at about Cx / LSB. We evaluate both
    ends of the grid, then, in rounds, the grid points about the k where a line
    of that slope from the highest point that holds crosses the limit, until two
    neighbours straddle it. A badly bridged array climbs in plateaus and takes a
    round or two more. If the low end breaks the limit, k is the low end all the
    same. The spans at the chosen k come with it.
    """
    ks = np.asarray(ks, dtype=float)
    offsets = [span_offsets(array, ks[0], vdd, offset_limit) for array, vdd in arrays]
    known = {}

    def evaluate(indices):
        found = [spans(array, sensor, ks[indices], vdd, row) for (array, vdd), row in zip(arrays, offsets)]
        for place, index in enumerate(indices):
            known[index] = tuple(corner[place] for corner in found)

    def highest(index):
        return np.array([span.highest.fractional for span in known[index]])

    def holds(index):
        return bool(np.all(highest(index) <= limit))

    # ends of the grid
    low, high = 0, len(ks) - 1
    evaluate(sorted({low, high}))
    if not holds(low) or holds(high):
        index = high if holds(low) else low
        return DerivedK(float(ks[index]), known[index])

    # lines of slope Cx / LSB from the nearest point that holds
    slope = np.array([sensor / array.lsb for array, _ in arrays]) * (ks[1] - ks[0])
    while high - low > 1:
        crossing = low + np.min((limit - highest(low)) / slope)
        index = int(np.clip(np.floor(crossing), low, high - 1))
        evaluate([i for i in range(max(low + 1, index - K_WINDOW), min(high - 1, index + K_WINDOW) + 1)
                  if i not in known])
        low = max(i for i in known if low <= i < high and holds(i))
        high = min(i for i in known if low < i <= high and not holds(i))
    return DerivedK(float(ks[low]), known[low])


@dataclass(frozen=True)
class HeadroomPoint:
    corner: str
    span: OffsetSpan
    headroom_codes: float
    range_offset: float
    ranging_range: float

    @property
    def ranging_floor(self):
        return self.span.ranging_floor.ranging_fractional


@dataclass(frozen=True)
class Headroom:
    points: tuple
    full_scale: int

    @property
    def worst_code(self):
        """The corner with the least headroom, first in corner order on a tie."""
        return min(self.points, key=lambda p: p.headroom_codes)

    @property
    def worst_low(self):
        return min(self.points, key=lambda p: p.span.lowest.fractional)

    @property
    def worst_range(self):
        return min(self.points, key=lambda p: p.ranging_range)

    @property
    def worst_floor(self):
        return min(self.points, key=lambda p: p.ranging_floor)

    @property
    def passed(self):
        return (self.worst_code.headroom_codes > 0 and self.worst_low.span.lowest.fractional > 0
                and self.worst_floor.ranging_floor > 0)


def corner_array(sizing, corner):
    return capacitors.array(sizing, corner.cap, corner.temp_c)


def _ranging_range(array, k, vdd, offset, full_scale, high=100e-12, steps=60):
    """Largest initial capacitance whose ranging code stays below full scale, by bisection."""
    def fits(initial):
        result = fast.convert(array, 0.0, k, initial, vdd=vdd, offset=offset)
        return float(result.ranging.fractional) < full_scale

    if not fits(0.0):
        return 0.0
    if fits(high):
        raise ValueError(f"the ranging array still fits {high * 1e12:g} pF of initial capacitance")
    low = 0.0
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (middle, high) if fits(middle) else (low, middle)
    return low


def headroom(sizing, corners, offset_limit, k=None, sensor=SENSOR_F):
    """The sensor's highest and lowest code and the ranging range at every corner, over the offset row.

    A corner passes when the sensor's highest fractional code stays below full
    scale and its lowest above zero, and the ranging frame with no initial
    capacitance keeps a positive code, which the pedestal gives for offsets of
    either sign. The ranging range is taken at both ends of the row and at 0 mV.
    """
    k = sizing.k if k is None else k
    points = []
    for corner in corners:
        array = corner_array(sizing, corner)
        full_scale = 2 ** len(array.main) - 1
        span = offset_span(array, sensor, k, corner.vdd, offset_limit)
        ranges = {offset: _ranging_range(array, k, corner.vdd, offset, full_scale)
                  for offset in (-offset_limit, 0.0, offset_limit)}
        range_offset = min(ranges, key=lambda offset: ranges[offset])
        points.append(HeadroomPoint(corner=corner.name, span=span,
                                    headroom_codes=full_scale - span.highest.fractional,
                                    range_offset=range_offset, ranging_range=ranges[range_offset]))
    return Headroom(points=tuple(points), full_scale=full_scale)


@dataclass(frozen=True)
class KrefSettling:
    time_constants: float
    required: float

    @property
    def passed(self):
        return self.time_constants >= self.required


def kref_settling(r_kref, cx_max, c_cxd, t_sample):
    """R_K (Cx,max + C_CXD) against T_sample / 9."""
    values = np.array([r_kref, cx_max, c_cxd, t_sample], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values[[0, 1, 3]] <= 0) or c_cxd < 0:
        raise ValueError("KREF settling needs a positive resistance, sensor and sampling time, "
                         "and a drive parasitic of zero or more")
    return KrefSettling(time_constants=t_sample / (r_kref * (cx_max + c_cxd)), required=KREF_TIME_CONSTANTS)


@dataclass(frozen=True)
class OffsetPoint:
    corner: str
    gain_error_lsb: float
    supply_shift_lsb: float


@dataclass(frozen=True)
class OffsetEffects:
    points: tuple
    limit_lsb: float

    @property
    def worst(self):
        """The point with the largest supply shift, first in corner order on a tie."""
        return max(self.points, key=lambda p: abs(p.supply_shift_lsb))

    @property
    def passed(self):
        return abs(self.worst.supply_shift_lsb) <= self.limit_lsb


def total_capacitance(array, sensor, vx_parasitic=0.0):
    """Everything VX sees, 1/m of equation 4 for the converter."""
    return float(derivation.numeric()["total"](
        sensor, 0.0, 1.0, 0.5, array.on_node("VX"), array.on_node("VY"), array.on_node("VYR"),
        array.cs, array.csr, array.parasitic_vx + vx_parasitic, array.parasitic_vy, array.parasitic_vyr,
        0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0))


def offset_effects(sizing, corners, offset, limit_lsb, k=None, sensor=SENSOR_F, initial=0.0):
    """The offset's gain error and the code shift it gives between 3.0 V and 3.6 V.

    Ranging cancels Vos times the total capacitance at the initial sensor. The
    conversion frame carries Cx_val more, which takes Vos Cx_val / VDD off the
    code, and the part left over scales with 1 / VDD. Both figures are signed
    code changes: with the offset against without, and at 3.6 V against 3.0 V.
    """
    points = []
    for corner in corners:
        array = corner_array(sizing, corner)
        ranging_total = total_capacitance(array, initial)
        total = total_capacitance(array, initial + sensor)
        gain = -offset * (total - ranging_total) / corner.vdd / array.lsb
        shift = offset * total * (1 / SUPPLY_LOW_V - 1 / SUPPLY_HIGH_V) / array.lsb
        points.append(OffsetPoint(corner=corner.name, gain_error_lsb=gain, supply_shift_lsb=shift))
    return OffsetEffects(points=tuple(points), limit_lsb=limit_lsb)
