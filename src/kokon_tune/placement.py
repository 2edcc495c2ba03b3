"""Common-centroid rule of the capacitor array, on unit positions in micrometres.

The generator and the check of a drawn array both call these functions, so the
rule is written once. Positions are unit centres; the array centre is the centre
of the full grid, dummy rings included.
"""

from .sizing import DUMMY

CENTROID_TOLERANCE_UM = 0.1


def grid_size(sizing):
    return (sizing.rows + 2 * sizing.dummy_rings, sizing.columns + 2 * sizing.dummy_rings)


def unit_origin(sizing, grid_row, grid_column):
    """Lower-left corner of the MIM of a unit; grid row 0 is the top row of the ring."""
    rows, _ = grid_size(sizing)
    return (grid_column * sizing.pitch_um, (rows - 1 - grid_row) * sizing.pitch_um)


def unit_centre(sizing, grid_row, grid_column):
    x, y = unit_origin(sizing, grid_row, grid_column)
    return (x + sizing.unit_w_um / 2, y + sizing.unit_l_um / 2)


def array_centre(sizing):
    rows, columns = grid_size(sizing)
    return unit_centre(sizing, (rows - 1) / 2, (columns - 1) / 2)


def grid_map(sizing):
    """Bit name of every grid position, dummy rings included, as a dict."""
    rows, columns = grid_size(sizing)
    rings = sizing.dummy_rings
    names = {}
    for row in range(rows):
        for column in range(columns):
            inner_row, inner_column = row - rings, column - rings
            inside = 0 <= inner_row < sizing.rows and 0 <= inner_column < sizing.columns
            names[(row, column)] = sizing.placement[inner_row][inner_column] if inside else DUMMY
    return names


def centres_by_bit(sizing):
    centres = {}
    for (row, column), name in grid_map(sizing).items():
        centres.setdefault(name, []).append(unit_centre(sizing, row, column))
    return centres


def centroid_problems(centres, centre, pitch_um, tolerance_um=CENTROID_TOLERANCE_UM):
    """Problems with the centroids of the bits, an empty list when the rule holds.

    A bit of two or more units has its centroid on the array centre. A bit of
    one unit sits half a pitch from the centre in both axes, and no two such
    bits share a position.
    """
    problems = []
    singles = {}
    for name in sorted(centres):
        if name == DUMMY:
            continue
        points = centres[name]
        if not points:
            problems.append(f"{name}: no unit")
            continue
        x = sum(p[0] for p in points) / len(points) - centre[0]
        y = sum(p[1] for p in points) / len(points) - centre[1]
        if len(points) >= 2:
            if abs(x) > tolerance_um or abs(y) > tolerance_um:
                problems.append(f"{name}: centroid is ({x:+.3f}, {y:+.3f}) um from the array centre")
        else:
            half = pitch_um / 2
            if abs(abs(x) - half) > tolerance_um or abs(abs(y) - half) > tolerance_um:
                problems.append(f"{name}: single unit at ({x:+.3f}, {y:+.3f}) um, "
                                f"not half a pitch ({half} um) from the centre in both axes")
            else:
                key = (round(x / half), round(y / half))
                if key in singles:
                    problems.append(f"{name}: shares its centre position with {singles[key]}")
                singles[key] = name
    return problems


def edge_problems(names, grid_rows, grid_columns):
    """Edge positions of the grid that do not hold a dummy."""
    problems = []
    for (row, column), name in sorted(names.items()):
        edge = row in (0, grid_rows - 1) or column in (0, grid_columns - 1)
        if edge and name != DUMMY:
            problems.append(f"edge position ({row}, {column}) holds {name}, not a dummy")
    return problems


def placement_problems(sizing):
    rows, columns = grid_size(sizing)
    return (centroid_problems(centres_by_bit(sizing), array_centre(sizing), sizing.pitch_um)
            + edge_problems(grid_map(sizing), rows, columns))
