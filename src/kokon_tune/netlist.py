"""Cell netlists rendered from the sizing file with Jinja2 templates."""

from pathlib import Path

import jinja2

from . import sizing as sizing_file

TEMPLATES = Path(__file__).parent / "templates"
CELLS = ("cdac",)


def _metres(um):
    return f"{um:g}u"


def cdac_ports(sizing):
    main = [b.name for b in sizing.bits if b.name.startswith("B")]
    ranging = [b.name for b in sizing.bits if b.name.startswith("R")]
    return ["VX", "VY", "VYR", *main, *ranging, "VSS"]


def render(cell, sizing):
    if cell not in CELLS:
        raise ValueError(f"no template for cell {cell!r}; cells are {', '.join(CELLS)}")
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template(f"{cell}.spice.j2")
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
    text = render(cell, sizing_file.load(sizing_path))
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return output
