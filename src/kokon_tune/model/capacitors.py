"""Capacitances of the array at a capacitor corner, from the kit's cmim model."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from ..sizing import KITS

CAP_CORNERS = ("typ", "bcs", "wcs")
NOMINAL_TEMP_C = 27.0


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cmim:
    """cap_cmim at one corner: C = area * (w l) + perimeter * 2 (w + l), scaled for temperature."""
    area_f_per_um2: float
    perimeter_f_per_um: float
    tc1: float
    tc2: float
    tnom_c: float

    def capacitance(self, w_um, l_um, temp_c=NOMINAL_TEMP_C):
        delta = temp_c - self.tnom_c
        drawn = self.area_f_per_um2 * w_um * l_um + self.perimeter_f_per_um * 2 * (w_um + l_um)
        return drawn * (1 + self.tc1 * delta + self.tc2 * delta ** 2)


def models_folder(kit="ihp-sg13g2"):
    if kit not in KITS:
        raise KitError(f"{kit!r} is not a kit the model knows ({', '.join(KITS)})")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's cmim model cannot be read")
    folder = Path(root) / kit / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise KitError(f"{folder}: no such folder")
    return folder


def _read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot be read: {error.strerror}") from None


def _product(path, text):
    """Value of a product of plain numbers, the only form the corner sections use."""
    try:
        value = math.prod(float(part) for part in text.split("*"))
    except ValueError:
        raise KitError(f"{path}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise KitError(f"{path}: {text!r} is not finite")
    return value


def cmim(cap="typ", kit="ihp-sg13g2"):
    if cap not in CAP_CORNERS:
        raise KitError(f"{cap!r} is not a capacitor corner ({', '.join(CAP_CORNERS)})")
    folder = models_folder(kit)

    # area coefficient of the corner section
    corners = folder / "cornerCAP.lib"
    section = re.search(rf"^\.LIB\s+cap_{cap}\s*$(.*?)^\.ENDL", _read(corners), re.M | re.S | re.I)
    if not section:
        raise KitError(f"{corners}: no section cap_{cap}")
    area = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)", section.group(1), re.M | re.I)
    if not area:
        raise KitError(f"{corners}: section cap_{cap} sets no cap_carea")

    # sidewall and temperature terms of the core model
    models = folder / "capacitors_mod.lib"
    core = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", _read(models), re.M | re.I)
    if not core:
        raise KitError(f"{models}: no cmim_core model")
    terms = dict(re.findall(r"(\w+)\s*=\s*(\S+)", core.group(1)))
    missing = [name for name in ("CJ", "CJSW", "TC1", "TC2", "TNOM") if name not in terms]
    if missing or terms["CJ"].lower() != "cap_carea":
        raise KitError(f"{models}: cmim_core is not in the form C = CJ area + CJSW perimeter "
                       f"with CJ = cap_carea ({', '.join(missing) or 'CJ = ' + terms['CJ']})")
    return Cmim(
        area_f_per_um2=_product(corners, area.group(1)),
        perimeter_f_per_um=_product(models, terms["CJSW"]),
        tc1=_product(models, terms["TC1"]),
        tc2=_product(models, terms["TC2"]),
        tnom_c=_product(models, terms["TNOM"]),
    )


@dataclass(frozen=True)
class Array:
    """Every capacitance of the array at one corner, in farads.

    Bits run most significant first within each array. The parasitics are to
    ground from VX, VY and VYR, and sit beside the array's own capacitors.
    """
    unit: float
    main: tuple
    ranging: tuple
    capacitance: dict
    node: dict
    cs: float
    csr: float
    pedestal: str
    parasitic_vx: float = 0.0
    parasitic_vy: float = 0.0
    parasitic_vyr: float = 0.0

    @property
    def lsb(self):
        """Cu over one more than the VY units, the weight of B0 with an ideal bridge."""
        vy_units = sum(round(self.capacitance[b] / self.unit) for b in self.main if self.node[b] == "VY")
        return self.unit / (vy_units + 1)

    def on_node(self, node, bits=None):
        return sum(self.capacitance[b] for b in (bits if bits is not None else self.capacitance)
                   if self.node[b] == node)


def _ordered(bits, prefix):
    return tuple(sorted((b.name for b in bits if b.name.startswith(prefix)),
                        key=lambda name: int(name[1:]), reverse=True))


def array(sizing, cap="typ", temp_c=NOMINAL_TEMP_C, parasitic_vx=0.0, parasitic_vy=0.0,
          parasitic_vyr=0.0, model=None):
    model = model or cmim(cap, sizing.kit)
    unit = model.capacitance(sizing.unit_w_um, sizing.unit_l_um, temp_c)
    bridges = {b.name: model.capacitance(b.w_um, b.l_um, temp_c) for b in sizing.bridges}
    return Array(
        unit=unit,
        main=_ordered(sizing.bits, "B"),
        ranging=_ordered(sizing.bits, "R"),
        capacitance={b.name: b.units * unit for b in sizing.bits},
        node={b.name: b.node for b in sizing.bits},
        cs=bridges["Cs"],
        csr=bridges["Csr"],
        pedestal=sizing.pedestal,
        parasitic_vx=parasitic_vx,
        parasitic_vy=parasitic_vy,
        parasitic_vyr=parasitic_vyr,
    )
