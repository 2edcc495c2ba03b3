"""Equations 1 to 10 of the converter, derived from charge conservation.

We write the charge on each floating node at the end of sampling and during
conversion, solve the conservation equations with sympy and hold every result
against the form printed in Sections II.B and II.C of the paper on the
0.026 mm² CDC. The converter's own circuit (ranging bridge, pedestal,
parasitics, injected charge) is solved the same way, and its solution is what
the numpy fast form evaluates.
"""

from dataclasses import dataclass
from functools import cache

import sympy

positive = {"positive": True}

# paper symbols
Cx, Cx_init, Cx_val = sympy.symbols("C_x C_x_init C_x_val", **positive)
C_all_vx, C_all_vy, Cs, C_MSB, Cu = sympy.symbols("C_all_vx C_all_vy C_s C_MSB C_u", **positive)
C_on_vx, C_on_vy, C_on_cm = sympy.symbols("C_on_vx C_on_vy C_on_cm", nonnegative=True)
k, VDD, Vcm = sympy.symbols("k V_DD V_cm", **positive)
Vx, Vy, Vyr = sympy.symbols("V_x V_y V_yr", real=True)
Q_chvx, Q_chvy, Q_chvyr = sympy.symbols("Q_chvx Q_chvy Q_chvyr", real=True)

# converter symbols
C_vx, C_vy, C_vyr, Csr = sympy.symbols("C_vx C_vy C_vyr C_sr", **positive)
C_px, C_py, C_pyr = sympy.symbols("C_px C_py C_pyr", nonnegative=True)
C_ped, C_on_rx, C_on_vyr = sympy.symbols("C_ped C_on_rx C_on_vyr", nonnegative=True)
VDD_r, VDD_c, Vos = sympy.symbols("V_DD_r V_DD_c V_os", real=True)


def charge(node, branches):
    """Charge on a node's plates, from (capacitance, far-side voltage) pairs."""
    return sum(c * (node - far) for c, far in branches)


# paper circuit, one bridge

def paper_sampled_charges(sensor=Cx, injection=(0, 0)):
    """Sampling: VX at VCM, VY and every bottom plate at ground, the sensor's drive at kVDD."""
    q_vx = charge(Vcm, [(sensor, k * VDD), (C_all_vx, 0), (Cs, 0)]) + injection[0]
    q_vy = charge(0, [(C_all_vy, 0), (Cs, Vcm)]) + injection[1]
    return q_vx, q_vy


def paper_conversion(sensor=Cx, on_vx=C_on_vx, on_vy=C_on_vy, injection=(0, 0)):
    """VX during conversion, with the drive at ground and the on plates at VDD."""
    q_vx, q_vy = paper_sampled_charges(sensor, injection)
    vx_node = charge(Vx, [(sensor, 0), (on_vx, VDD), (C_all_vx - on_vx, 0), (Cs, Vy)])
    vy_node = charge(Vy, [(on_vy, VDD), (C_all_vy - on_vy, 0), (Cs, Vx)])
    solution = sympy.solve([vx_node - q_vx, vy_node - q_vy], [Vx, Vy], dict=True)[0]
    return solution[Vx]


def paper_m(sensor=Cx):
    return 1 / (sensor + C_all_vx + Cs * C_all_vy / (C_all_vy + Cs))


def printed_forms():
    """Equations 1 to 10 as printed, with m of the frame's sensor in 9 and 10."""
    m = paper_m()
    m_init = paper_m(Cx_init)
    m_frame = paper_m(Cx_init + Cx_val)
    bridge = Cs / (C_all_vy + Cs)
    return {
        1: Cx * (Vcm - k * VDD) + (C_all_vx + Cs) * Vcm,
        2: -Cs * Vcm,
        3: Vcm + (C_MSB - k * Cx) / (Cx + C_all_vx + Cs * C_all_vy / (C_all_vy + Cs)) * VDD,
        4: m,
        5: (C_MSB - k * Cx) * m * VDD,
        6: (C_on_vx + bridge * C_on_vy - k * Cx) * m * VDD,
        7: Cx_init * (Vcm - k * VDD) + (C_all_vx + Cs) * Vcm + Q_chvx,
        8: -Cs * Vcm + Q_chvy,
        9: m_init * ((C_on_cm - k * Cx_init) * VDD + Q_chvx + bridge * Q_chvy),
        10: ((C_on_vx + bridge * C_on_vy - k * Cx_val) * m_frame * VDD
             + m_frame * ((C_on_cm - k * Cx_init) * VDD + Q_chvx + bridge * Q_chvy)),
    }


def derived_forms():
    """The same ten quantities, each solved from charge conservation."""
    injection = (Q_chvx, Q_chvy)
    vx = paper_conversion()
    sensor = Cx_init + Cx_val

    # ranging frame: the ranging array's on capacitance sits on VX, the main array is grounded
    ranging = paper_conversion(Cx_init, on_vx=C_on_cm, on_vy=0, injection=injection)

    # conversion frame: offset code on the ranging array, main code on VX and VY
    frame = paper_conversion(sensor, on_vx=C_on_vx + C_on_cm, on_vy=C_on_vy, injection=injection)
    return {
        1: paper_sampled_charges()[0],
        2: paper_sampled_charges()[1],
        3: paper_conversion(on_vx=C_MSB, on_vy=0),
        4: sympy.diff(vx, C_on_vx) / VDD,
        5: paper_conversion(on_vx=C_MSB, on_vy=0) - Vcm,
        6: vx - Vcm,
        7: paper_sampled_charges(Cx_init, injection)[0],
        8: paper_sampled_charges(Cx_init, injection)[1],
        9: ranging - Vcm,
        10: frame - Vcm,
    }


def same(a, b):
    return sympy.cancel(sympy.together(a - b)) == 0


def check_printed_forms():
    """Every equation that differs from its printed form, by number."""
    printed = printed_forms()
    derived = derived_forms()
    return [number for number in printed if not same(derived[number], printed[number])]


def vy_unit_weight():
    """One VY unit referred to VX through Cs, in VX capacitance."""
    vx = paper_conversion()
    m = paper_m()
    return sympy.simplify(sympy.diff(vx, C_on_vy) / (m * VDD)) * Cu


def ideal_bridge():
    """The Cs that makes a VY unit weigh 1/16 of a VX unit, with 15 units on VY."""
    weight = vy_unit_weight().subs(C_all_vy, 15 * Cu)
    return sympy.solve(sympy.Eq(weight, Cu / 16), Cs)


def balance():
    """kCx at which VX sits exactly at VCM: the code reads kCx."""
    return sympy.solve(sympy.Eq(derived_forms()[6], 0), k)[0] * Cx


# converter circuit: main and ranging bridges, pedestal, parasitics, injection

@dataclass(frozen=True)
class Converter:
    """VX - VCM of the converter in one conversion trial, and its parts."""
    vx: sympy.Expr
    total: sympy.Expr
    bridge: sympy.Expr
    ranging_bridge: sympy.Expr


def converter_vx(sensor, on_vx, on_vy, on_vyr, sampling_vdd, conversion_vdd):
    """VX - VCM for one trial, with the pedestal C_ped at VDD through sampling."""
    all_vx = C_vx + C_px
    all_vy = C_vy + C_py
    all_vyr = C_vyr + C_pyr
    q_vx = charge(Vcm, [(sensor, k * sampling_vdd), (C_ped, sampling_vdd), (all_vx - C_ped, 0),
                        (Cs, 0), (Csr, 0)]) + Q_chvx
    q_vy = charge(0, [(all_vy, 0), (Cs, Vcm)]) + Q_chvy
    q_vyr = charge(0, [(all_vyr, 0), (Csr, Vcm)]) + Q_chvyr
    vx_node = charge(Vx, [(sensor, 0), (on_vx, conversion_vdd), (all_vx - on_vx, 0), (Cs, Vy), (Csr, Vyr)])
    vy_node = charge(Vy, [(on_vy, conversion_vdd), (all_vy - on_vy, 0), (Cs, Vx)])
    vyr_node = charge(Vyr, [(on_vyr, conversion_vdd), (all_vyr - on_vyr, 0), (Csr, Vx)])
    solution = sympy.solve([vx_node - q_vx, vy_node - q_vy, vyr_node - q_vyr], [Vx, Vy, Vyr], dict=True)[0]
    return sympy.together(solution[Vx] - Vcm)


@cache
def converter():
    vx = converter_vx(Cx, C_on_vx, C_on_vy, C_on_vyr, VDD, VDD)
    total = 1 / sympy.simplify(sympy.diff(vx, C_on_vx) / VDD)
    bridge = sympy.simplify(sympy.diff(vx, C_on_vy) / sympy.diff(vx, C_on_vx))
    ranging_bridge = sympy.simplify(sympy.diff(vx, C_on_vyr) / sympy.diff(vx, C_on_vx))
    return Converter(vx=vx, total=sympy.simplify(total), bridge=bridge, ranging_bridge=ranging_bridge)


def check_converter_against_paper():
    """Our circuit equals equation 10 once the ranging bridge is lumped into C_all_vx and C_on_cm."""
    ranging_factor = Csr / (C_vyr + C_pyr + Csr)
    sensor = Cx_init + Cx_val
    ours = converter_vx(sensor, C_on_vx + C_on_rx, C_on_vy, C_on_vyr, VDD, VDD).subs(
        {Q_chvyr: 0, C_ped: 0})
    lumped = {
        C_all_vx: C_vx + C_px + Csr * (C_vyr + C_pyr) / (C_vyr + C_pyr + Csr),
        C_all_vy: C_vy + C_py,
        C_on_cm: C_on_rx + ranging_factor * C_on_vyr,
    }
    return same(ours, printed_forms()[10].subs(lumped))


def ranging_residual(vdd=VDD):
    """Charge that the ranging frame leaves on VX, in the form VX - VCM = m times it."""
    ranging = converter_vx(Cx_init, C_on_rx, 0, C_on_vyr, vdd, vdd)
    total = converter().total.subs(Cx, Cx_init)
    return sympy.cancel(ranging * total)


def check_pedestal_cancels():
    """The conversion frame sees the pedestal only through the ranging residual, so it cancels.

    Returns the symbols that still move the conversion once the ranging residual
    is zero; cancellation means none of the pedestal, the injected charges or
    the initial capacitance is among them.
    """
    sensor = Cx_init + Cx_val
    residual = ranging_residual()
    frame = converter_vx(sensor, C_on_vx + C_on_rx, C_on_vy, C_on_vyr, VDD, VDD)
    total = converter().total.subs(Cx, sensor)
    bridge = converter().bridge
    main = VDD * (C_on_vx + bridge * C_on_vy - k * Cx_val)
    split = same(frame * total, main + residual)

    # an ideal ranging code zeroes the residual exactly
    ideal_offset = sympy.solve(sympy.Eq(residual, 0), C_on_rx)[0]
    cancelled = sympy.cancel(frame.subs(C_on_rx, ideal_offset) * total)
    moving = {C_ped, Q_chvx, Q_chvy, Q_chvyr, Cx_init} & cancelled.free_symbols
    return split, moving


def check_vdd_drops_out():
    """Without injected charge, (VX - VCM) / (m VDD) holds neither VDD nor VCM."""
    c = converter()
    decision = sympy.simplify((c.vx * c.total / VDD).subs({Q_chvx: 0, Q_chvy: 0, Q_chvyr: 0}))
    return {VDD, Vcm} & decision.free_symbols


def offset_gain_error():
    """Offset left in the conversion frame after ranging, in capacitance at one supply.

    The comparator keeps a bit when VX + Vos < VCM, which is a charge of Vos / m
    on VX. The ranging frame cancels Vos / m at the initial capacitance, so the
    conversion frame keeps the difference, Vos Cx_val / VDD.
    """
    total = converter().total
    return sympy.simplify(Vos * (total.subs(Cx, Cx_init + Cx_val) - total.subs(Cx, Cx_init)) / VDD)


def offset_supply_shift(low, high):
    """Code shift, in capacitance, from the offset between two conversion supplies."""
    total = converter().total.subs(Cx, Cx_init + Cx_val)
    return sympy.simplify(Vos * total * (1 / low - 1 / high))


@cache
def numeric():
    """The converter solution as numpy functions, in the argument order of ARGUMENTS."""
    c = converter()
    return {
        "vx": sympy.lambdify(ARGUMENTS, c.vx, "numpy"),
        "total": sympy.lambdify(ARGUMENTS, c.total, "numpy"),
        "bridge": sympy.lambdify(ARGUMENTS, c.bridge, "numpy"),
        "ranging_bridge": sympy.lambdify(ARGUMENTS, c.ranging_bridge, "numpy"),
    }


ARGUMENTS = (Cx, k, VDD, Vcm, C_vx, C_vy, C_vyr, Cs, Csr, C_px, C_py, C_pyr, C_ped,
             C_on_vx, C_on_vy, C_on_vyr, Q_chvx, Q_chvy, Q_chvyr)
