"""Coupling of the comparator's outputs to both sides of its latch and its input pair.

The outputs are kicked while the latch evaluates, so an output that couples
more to one latch node or pair drain than to its mirror makes the trip point
depend on the last decision. This reads the flat extracted netlist, sums the
wiring capacitance between each output and each node, pieces of a split net
included, and holds each output's two sides equal.
"""

import re
from dataclasses import dataclass
from pathlib import Path

OUTPUTS = ("OUTN", "OUTP")
SIDES = (("latch_x", "latch_r"), ("di_x", "di_r"))

# difference of the two sides over the larger
TOLERANCE = 0.10

# Both sides under 0.01 fF count as equal. Their imbalance moves the trip by under
# 4 uV, scaled from the 0.63 mV band that an imbalance of 1.7 fF made.
FLOOR_F = 0.01e-15

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)
PIECE = r"(?:[.:#/_].+)?"


class CouplingError(ValueError):
    pass


@dataclass(frozen=True)
class Coupling:
    output: str
    first: str
    second: str
    first_f: float
    second_f: float

    @property
    def floored(self):
        return max(self.first_f, self.second_f) < FLOOR_F

    @property
    def difference(self):
        """The difference of the two sides over the larger."""
        larger = max(self.first_f, self.second_f)
        return abs(self.first_f - self.second_f) / larger if larger > 0 else 0.0

    @property
    def met(self):
        return self.floored or self.difference <= TOLERANCE


def value(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def read(path):
    """The netlist's capacitors as (net, net, farads), and every net that any line names."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no such netlist; run signoff extract first")
    lines = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    capacitors, nets = [], set()
    for line in lines:
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            nets.update(fields[2:])
        elif head.startswith("c"):
            try:
                if len(fields) != 4:
                    raise ValueError(line)
                capacitors.append((fields[1], fields[2], value(fields[3])))
            except ValueError:
                raise CouplingError(f"{path}: not a capacitor of two nets and a value: {line!r}") from None
            nets.update(fields[1:3])
        elif not head.startswith("."):
            # a device: its nets stand before the model, parameters after it
            nodes = [field for field in fields[1:] if "=" not in field]
            nets.update(nodes[:-1])
    if not capacitors:
        raise CouplingError(f"{path}: the netlist holds no capacitor")
    return capacitors, nets


def belongs(name, net):
    return re.fullmatch(re.escape(net) + PIECE, name, re.I) is not None


def couplings(path):
    """Each output's coupling to both sides of each pair of nodes."""
    capacitors, nets = read(path)
    for net in OUTPUTS + tuple(node for pair in SIDES for node in pair):
        if not any(belongs(name, net) for name in nets):
            raise CouplingError(f"{path}: the netlist has no net {net}")

    def total(one, other):
        return sum(farads for a, b, farads in capacitors
                   if (belongs(a, one) and belongs(b, other)) or (belongs(a, other) and belongs(b, one)))

    return [Coupling(output, first, second, total(output, first), total(output, second))
            for output in OUTPUTS for first, second in SIDES]


def table(results):
    lines = [f"{'output':8s}{'nodes':18s}{'first fF':>10s}{'second fF':>11s}{'difference':>12s}  verdict"]
    for result in results:
        verdict = "pass, both under the floor" if result.floored else "pass" if result.met else "FAIL"
        lines.append(f"{result.output:8s}{result.first + ' / ' + result.second:18s}{result.first_f * 1e15:10.4f}"
                     f"{result.second_f * 1e15:11.4f}{result.difference * 100:11.1f} %  {verdict}")
    return "\n".join(lines)
