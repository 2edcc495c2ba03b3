"""Cell netlists rendered from the sizing file with Jinja2 templates."""

from pathlib import Path

import jinja2

from . import blocks
from . import sizing as sizing_file

TEMPLATES = Path(__file__).parent / "templates"
CELLS = ("cdac", "switches", "drivers", "comparator")
SWITCH_PORTS = ("VX", "VR", "VCM", "VY", "VYR", "CXD", "KREF", "SAMPLE", "CHARGE", "VDD", "VSS")
COMPARATOR_PORTS = ("VX", "VR", "CLK", "OUTP", "OUTN", "VDD", "VSS")


class Attributes(dict):
    __getattr__ = dict.__getitem__


def _metres(um):
    return f"{um:g}u"


def cdac_ports(sizing):
    main = [b.name for b in sizing.bits if b.name.startswith("B")]
    ranging = [b.name for b in sizing.bits if b.name.startswith("R")]
    return ["VX", "VY", "VYR", *main, *ranging, "VSS"]


def driver_ports(sizing):
    bits = cdac_ports(sizing)[3:-1]
    return [*[f"{bit}_N" for bit in bits], "SAMPLE", *bits, "VDD", "VSS"]


def ports(cell, sizing):
    if cell == "cdac":
        return cdac_ports(sizing)
    if cell == "switches":
        return list(SWITCH_PORTS)
    if cell == "drivers":
        return driver_ports(sizing)
    if cell == "comparator":
        return list(COMPARATOR_PORTS)
    raise ValueError(f"no cell {cell!r}; cells are {', '.join(CELLS)}")


def _mos(device):
    return Attributes(w=_metres(device.w_um), l=_metres(device.l_um), ng=device.fingers)


def _device_line(block):
    def device(name, drain, gate, source, bulk, instance=None):
        model = "sg13_hv_nmos" if name.endswith("_n") else "sg13_hv_pmos"
        size = _mos(block[name])
        return (f"XM{instance or name} {drain} {gate} {source} {bulk} {model} "
                f"w={size.w} l={size.l} ng={size.ng}")

    return device


def _switch_context(switches):
    hold = switches.hold
    return {"device": _device_line(switches),
            "hold": Attributes(count=hold.count, w=_metres(hold.w_um), l=_metres(hold.l_um))}


def _driver_context(drivers):
    return {
        "inverter": Attributes(n=_mos(drivers["inverter_n"]), p=_mos(drivers["inverter_p"])),
        "drivers": [Attributes(bit=d.bit, units=d.units, pedestal=d.pedestal, n=_mos(d.n), p=_mos(d.p))
                    for d in drivers.drivers()],
    }


def render(cell, sizing, switches=None, drivers=None, comparator=None):
    """A cell's netlist; a block's sizes come from the sizing file unless a candidate's are given."""
    if cell not in CELLS:
        raise ValueError(f"no template for cell {cell!r}; cells are {', '.join(CELLS)}")
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template(f"{cell}.spice.j2")
    if cell == "switches":
        return template.render(source=sizing.path, ports=ports(cell, sizing),
                               **_switch_context(switches or blocks.load_switches(sizing.path)))
    if cell == "drivers":
        return template.render(source=sizing.path, ports=ports(cell, sizing),
                               **_driver_context(drivers or blocks.load_drivers(sizing.path, sizing)))
    if cell == "comparator":
        return template.render(source=sizing.path, ports=ports(cell, sizing),
                               device=_device_line(comparator or blocks.load_comparator(sizing.path)))
    return template.render(
        source=sizing.path,
        ports=cdac_ports(sizing),
        bits=sizing.bits,
        unit_w=_metres(sizing.unit_w_um),
        unit_l=_metres(sizing.unit_l_um),
        bridges=[{"name": b.name, "top": b.top, "bottom": b.bottom,
                  "w": _metres(b.w_um), "l": _metres(b.l_um)} for b in sizing.bridges],
        dummies=sizing.dummy_units,
    )


def write(cell, sizing_path, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render(cell, sizing_file.load(sizing_path)))
    return output
