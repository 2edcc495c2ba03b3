"""Static linearity of the SAR converter, worked out from its bit weights.

Every decision level of the SAR is a partial sum of the weights, so the output
code only changes at one of those sums. We evaluate the SAR once at each distinct
partial sum to get the exact lower edge of every code, then DNL and INL against
the end-point LSB.
"""

from dataclasses import dataclass

import numpy as np

# 2**n partial sums are held in memory at once
MAX_BITS = 24


@dataclass(frozen=True, eq=False)
class Linearity:
    dnl: np.ndarray
    inl: np.ndarray
    dnl_lsb: float
    dnl_code: int
    inl_lsb: float
    inl_code: int
    missing_codes: tuple


def _validated(weights):
    try:
        weights = np.asarray(weights, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("weights must be numbers") from None
    if weights.ndim != 1:
        raise ValueError(f"weights must be a 1-D sequence, not an array of shape {weights.shape}")
    if weights.size == 0:
        raise ValueError("weights are empty")
    if weights.size < 2:
        raise ValueError(f"a converter needs at least 2 weights, got {weights.size}")
    if weights.size > MAX_BITS:
        raise ValueError(f"{weights.size} weights exceed the {MAX_BITS} bits we enumerate")

    for index, weight in enumerate(weights):
        if np.isnan(weight):
            raise ValueError(f"weight {index} is NaN")
        if np.isinf(weight):
            raise ValueError(f"weight {index} is infinite")
        if weight <= 0:
            raise ValueError(f"weight {index} is zero or negative ({float(weight)!r})")
    with np.errstate(over="ignore"):
        total = weights.sum()
    if not np.isfinite(total):
        raise ValueError("weights overflow when summed")
    return weights


def _partial_sums(weights):
    # Add MSB first, exactly as the SAR accumulates, so every sum equals a SAR
    # decision level to the last bit and no edge is lost to rounding.
    sums = np.zeros(1)
    for weight in weights:
        sums = (sums[:, None] + np.array([0.0, weight])).ravel()
    return sums


def _codes(weights, x):
    kept = np.zeros(x.shape)
    code = np.zeros(x.shape, dtype=np.int64)
    for weight in weights:
        trial = kept + weight
        keep = x >= trial
        kept = np.where(keep, trial, kept)
        code = 2 * code + keep
    return code


def _edges(weights):
    levels = np.unique(_partial_sums(weights))
    codes = _codes(weights, levels)

    # lowest level reaching each code, the SAR being monotone
    wanted = np.arange(1, 2 ** weights.size)
    return levels[np.searchsorted(codes, wanted, side="left")]


def sar_code(weights, x):
    """Output code of the SAR for each input in x, with the weights given MSB first."""
    weights = _validated(weights)
    x = np.asarray(x, dtype=float)
    if not np.all(np.isfinite(x)):
        raise ValueError("inputs must be finite")
    return _codes(weights, x)


def transitions(weights):
    """Lower edge of codes 1 to 2**n - 1; a missing code shares the edge of the next code."""
    return _edges(_validated(weights))


def linearity(weights):
    """DNL and INL in LSB against the end-point line, with the worst codes and missing codes."""
    edges = _edges(_validated(weights))
    steps = len(edges) - 1

    lsb = (edges[-1] - edges[0]) / steps
    if not (np.isfinite(lsb) and lsb > 0):
        raise ValueError(f"end-point LSB is {lsb!r}, so DNL and INL are undefined")

    # per code, index 0 is code 1
    widths = np.diff(edges)
    dnl = widths / lsb - 1
    inl = (edges - edges[0]) / lsb - np.arange(steps + 1)
    dnl.setflags(write=False)
    inl.setflags(write=False)

    # argmax takes the first of equal values, so ties report the lowest code
    dnl_index = int(np.argmax(np.abs(dnl)))
    inl_index = int(np.argmax(np.abs(inl)))
    missing = tuple(int(index) + 1 for index in np.flatnonzero(widths == 0))
    return Linearity(
        dnl=dnl,
        inl=inl,
        dnl_lsb=float(abs(dnl[dnl_index])),
        dnl_code=dnl_index + 1,
        inl_lsb=float(abs(inl[inl_index])),
        inl_code=inl_index + 1,
        missing_codes=missing,
    )


def largest_residual(weights):
    """Largest input a SAR over these weights leaves unconverted, for any input from 0 to their sum.

    An input just under the next code's edge leaves the whole width of its code,
    so this is the widest code below full scale, in the unit of the weights.
    """
    weights = _validated(weights)
    edges = np.concatenate(([0.0], _edges(weights)))
    return float(np.max(np.diff(edges)))
