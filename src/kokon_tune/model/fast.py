"""Fast form of the converter: codes, weights and linearity with numpy.

Every VX voltage comes from the sympy solution of the converter's charge
equations, turned into a numpy function, so nothing here is retyped algebra. A
conversion is the ranging frame (pedestal held through sampling, SAR on the
ranging array) followed by the conversion frame (offset code on the ranging
array from the start, SAR on the main array), each evaluated for a whole vector
of sensor cases at once.
"""

from dataclasses import dataclass

import numpy as np

from .. import analysis
from . import derivation

# With no offset and no initial capacitance the R4 trial restores the sampled
# charge exactly, so the comparator needs a margin to decide that tie the same
# way every time. 1 uV is under 0.002 LSB even with 50 pF on VX.
RESOLUTION_V = 1e-6


@dataclass(frozen=True, eq=False)
class Frame:
    """One SAR frame for every case: its code, and the residue as a fraction of the last bit's step.

    closest_v is the least distance of the comparator's input from zero over the
    frame's decisions, so that a decision within the resolution shows as a tie.
    """
    code: np.ndarray
    fractional: np.ndarray
    residue_v: np.ndarray
    step_v: np.ndarray
    closest_v: np.ndarray


@dataclass(frozen=True, eq=False)
class Conversion:
    ranging: Frame
    main: Frame

    @property
    def code(self):
        return self.main.code

    @property
    def fractional(self):
        return self.main.fractional


def _vx(array, sensor, k, vdd, vx_parasitic, on, injection):
    """VX - VCM for one trial, on capacitances given per node."""
    return derivation.numeric()["vx"](
        sensor, k, vdd, vdd / 2,
        array.on_node("VX"), array.on_node("VY"), array.on_node("VYR"),
        array.cs, array.csr,
        array.parasitic_vx + vx_parasitic, array.parasitic_vy, array.parasitic_vyr,
        array.capacitance[array.pedestal],
        on["VX"], on["VY"], on["VYR"],
        *injection)


def _on(array, bits, kept):
    """Capacitance at VDD on each node, for bit arrays of 0 and 1."""
    on = {"VX": 0.0, "VY": 0.0, "VYR": 0.0}
    for name in bits:
        on[array.node[name]] = on[array.node[name]] + array.capacitance[name] * kept[name]
    return on


def _frame(array, bits, fixed, sensor, k, vdd, vx_parasitic, offset, injection, resolution, held=None):
    """SAR over bits, MSB first, with the bits of fixed held from the start of the frame.

    With held, a code for every case, the frame takes that code without deciding
    a bit, and its fractional code tells where the code lies against its input.
    """
    shape = np.broadcast(sensor, k, vdd, vx_parasitic, offset, *injection,
                         0 if held is None else held).shape
    kept = {name: np.broadcast_to(value, shape).astype(float) for name, value in fixed.items()}
    kept.update({name: np.zeros(shape) for name in bits})
    every = list(fixed) + list(bits)

    def vx(state):
        return _vx(array, sensor, k, vdd, vx_parasitic, _on(array, every, state), injection)

    # successive approximation, or the held code
    closest = np.full(shape, np.inf)
    if held is None:
        for name in bits:
            trial = dict(kept)
            trial[name] = np.ones(shape)
            input_v = vx(trial) + offset
            closest = np.minimum(closest, np.abs(input_v))
            kept[name] = (input_v < -resolution).astype(float)
    else:
        held = np.broadcast_to(np.asarray(held), shape).astype(int)
        if np.any(held < 0) or np.any(held >= 2 ** len(bits)):
            raise ValueError(f"a held code lies outside 0 to {2 ** len(bits) - 1}")
        for index, name in enumerate(bits):
            kept[name] = ((held >> (len(bits) - 1 - index)) & 1).astype(float)

    code = np.zeros(shape, dtype=int)
    for name in bits:
        code = 2 * code + kept[name].astype(int)

    # residue and the last bit's step at the comparator
    residue = vx(kept)
    toggled = dict(kept)
    toggled[bits[-1]] = 1.0 - kept[bits[-1]]
    step = np.abs(vx(toggled) - residue)
    fractional = code + (-offset - residue) / step
    return Frame(code=code, fractional=fractional, residue_v=residue, step_v=step, closest_v=closest), kept


def _inputs(values):
    if not all(np.all(np.isfinite(np.asarray(v, dtype=float))) for v in values):
        raise ValueError("a sensor case holds a value that is not finite")
    return [np.asarray(v, dtype=float) for v in values]


def ranging(array, initial, k, vdd=3.3, offset=0.0, vx_parasitic=0.0, injection=(0.0, 0.0, 0.0),
            resolution=RESOLUTION_V):
    """The ranging frame alone, at the initial capacitance."""
    initial, k, vdd, offset, vx_parasitic, *injection = _inputs([initial, k, vdd, offset, vx_parasitic, *injection])
    frame, _ = _frame(array, array.ranging, {}, initial, k, vdd, vx_parasitic, offset, tuple(injection), resolution)
    return frame


def convert(array, variable, k, initial=0.0, vx_parasitic=0.0, vdd=3.3, ranging_vdd=None,
            offset=0.0, injection=(0.0, 0.0, 0.0), resolution=RESOLUTION_V, offset_code=None):
    """Ranging frame at the initial capacitance, then the conversion frame.

    Capacitances in farads, supplies and the comparator offset in volts, the
    charges injected on VX, VY and VYR as the switches open in coulombs. The
    comparator keeps a bit when VX plus the offset lies more than `resolution`
    below VCM. An offset_code holds the ranging array at that code in place of
    the ranging decisions.
    """
    ranging_vdd = vdd if ranging_vdd is None else ranging_vdd
    values = _inputs([variable, k, initial, vx_parasitic, vdd, ranging_vdd, offset, *injection])
    variable, k, initial, vx_parasitic, vdd, ranging_vdd, offset = values[:7]
    injection = tuple(values[7:])

    ranging_frame, offset_bits = _frame(array, array.ranging, {}, initial, k, ranging_vdd, vx_parasitic,
                                        offset, injection, resolution, offset_code)
    main, _ = _frame(array, array.main, offset_bits, initial + variable, k, vdd, vx_parasitic,
                     offset, injection, resolution)
    return Conversion(ranging=ranging_frame, main=main)


def weights(array, bits=None):
    """Weight of each bit in VX capacitance: its own for VX bits, through the bridge for the others."""
    f = derivation.numeric()
    arguments = (0.0, 0.0, 1.0, 0.5,
                 array.on_node("VX"), array.on_node("VY"), array.on_node("VYR"),
                 array.cs, array.csr, array.parasitic_vx, array.parasitic_vy, array.parasitic_vyr,
                 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)
    factor = {"VX": 1.0, "VY": float(f["bridge"](*arguments)), "VYR": float(f["ranging_bridge"](*arguments))}
    bits = bits if bits is not None else array.main + array.ranging
    return {name: array.capacitance[name] * factor[array.node[name]] for name in bits}


def weights_lsb(array, bits=None):
    return {name: weight / array.lsb for name, weight in weights(array, bits).items()}


def linearity(array, bits=None):
    """DNL and INL of an array's SAR from its weights, most significant bit first."""
    bits = bits if bits is not None else array.main
    return analysis.linearity([weights(array, bits)[name] for name in bits])
