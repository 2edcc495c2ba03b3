"""Bit weights of an extracted cdac by nodal charge, a calculation apart from the bench.

VX, VY and VYR float and every other net is driven. A step on one bottom plate
moves the floating nodes by the inverse of their capacitance matrix times the
plate's coupling to them, and VX's share of that is the bit's weight. The kit's
cmim model gives each cap_cmim device, and the bench's loads sit on the nodes
as the deck puts them.
"""

import re

import numpy as np

FLOATING = ("VX", "VY", "VYR")
CMIM = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", re.I)
CAPACITOR = re.compile(r"^C\S+\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)u\b")


class ExtractedError(ValueError):
    pass


def capacitors(text, cmim, temp_c=27.0):
    """(net, net, farads) for every capacitor of the netlist, cap_cmim devices from the kit's model."""
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith(("*", ".")):
            continue
        device = CMIM.match(line)
        if device:
            sizes = dict(SIZE.findall(device.group(3)))
            if set(sizes) != {"w", "l"}:
                raise ExtractedError(f"line {number}: a cap_cmim without w and l in um: {line!r}")
            out.append((device.group(1), device.group(2),
                        cmim.capacitance(float(sizes["w"]), float(sizes["l"]), temp_c)))
            continue
        capacitor = CAPACITOR.match(line)
        if capacitor:
            try:
                value = float(capacitor.group(3))
            except ValueError:
                raise ExtractedError(f"line {number}: unreadable capacitance: {line!r}") from None
            out.append((capacitor.group(1), capacitor.group(2), value))
            continue
        raise ExtractedError(f"line {number}: neither a capacitor nor a cap_cmim: {line!r}")
    if not out:
        raise ExtractedError("the netlist holds no capacitor")
    return out


def shares(elements, plates, loads=(), floating=FLOATING):
    """Each floating net's share of a 1 V step on each plate, with loads as (floating net, farads) to ground."""
    index = {name: i for i, name in enumerate(floating)}
    matrix = np.zeros((len(floating), len(floating)))
    coupling = {plate: np.zeros(len(floating)) for plate in plates}
    for a, b, value in list(elements) + [(node, "0", value) for node, value in loads]:
        for here, there in ((a, b), (b, a)):
            if here not in index:
                continue
            matrix[index[here], index[here]] += value
            if there in index:
                matrix[index[here], index[there]] -= value
            elif there in coupling:
                coupling[there][index[here]] += value
    if np.linalg.matrix_rank(matrix) < len(floating):
        raise ExtractedError(f"{', '.join(floating)} are not all held by capacitance")
    return {plate: dict(zip(floating, np.linalg.solve(matrix, coupling[plate]))) for plate in plates}


def weights(elements, bits, loads=()):
    """VX's step for a 1 V step on each bit's plate, with loads as (floating net, farads) to ground."""
    return {bit: float(share["VX"]) for bit, share in shares(elements, bits, loads).items()}
