# ------------------------------------------------------------------
# caparray.py   common-centroid MIM unit array with dummy ring
# ------------------------------------------------------------------
import re

from .devices import DeviceError

DUMMY = "."
NAME = re.compile(r"[a-z][a-z0-9]*")


class ArrayError(ValueError):
    pass


# ==================================================================
# Placement
# ==================================================================

def check_capacitors(capacitors):
    """CAPACITORS as (name, units) pairs, checked."""
    if isinstance(capacitors, dict):
        capacitors = list(capacitors.items())
    capacitors = list(capacitors)
    if not capacitors:
        raise ArrayError("an array needs at least one capacitor")
    names = set()
    for name, count in capacitors:
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise ArrayError(f"capacitor name {name!r} is not a lower-case word")
        if name in names:
            raise ArrayError(f"capacitor {name} is listed twice")
        names.add(name)
        if isinstance(count, bool) or not isinstance(count, int):
            raise ArrayError(f"capacitor {name} has {count!r} units, not a whole number")
        if count < 1:
            raise ArrayError(f"capacitor {name} has {count} units; a capacitor needs at least one")
    odd = [name for name, count in capacitors if count % 2]
    if len(odd) > 1:
        raise ArrayError(f"capacitors {', '.join(odd)} have odd unit counts, and only one of them "
                         f"can take the array's centre")
    return capacitors


def grid(capacitors):
    """Rows and columns of the inner array, without the dummy ring.

    The grid has the shortest long side that holds every unit, then the
    fewest cells, with columns at least as many as rows. A capacitor of an odd unit
    count takes the centre, so its grid has odd sides.
    """
    capacitors = check_capacitors(capacitors)
    total = sum(count for _, count in capacitors)
    odd = any(count % 2 for _, count in capacitors)
    best = None
    for rows in range(1, total + 1):
        columns = max(rows, -(-total // rows))
        if odd:
            rows_odd = rows if rows % 2 else rows + 1
            columns = columns if columns % 2 else columns + 1
            if rows_odd != rows:
                continue
        if columns < rows:
            continue
        key = (columns, rows * columns)
        if best is None or key < best[0]:
            best = (key, rows, columns)
    return best[1], best[2]


def _half(rows, columns):
    """Cells of the first half of the grid in a serpentine order.

    The point mirror of the cell at row-major index i is the one at
    rows * columns - 1 - i, so the first half by that index pairs with
    the second.
    """
    cells = [(index // columns, index % columns) for index in range(rows * columns // 2)]
    return sorted(cells, key=lambda cell: (cell[0], cell[1] if cell[0] % 2 == 0 else -cell[1]))


def _spread(pairs, cells, rows, columns):
    """A capacitor for each cell of the first half, units kept apart.

    Each cell goes to the capacitor, among those with pairs left, whose
    nearest unit so far (mirrors included) is farthest away, then to the
    one with the larger share left, then to the first listed.
    """
    left = dict(pairs)
    total = {name: count for name, count in pairs}
    placed = {name: [] for name, _ in pairs}
    order = []
    for row, column in cells:
        def score(name):
            own = placed[name]
            distance = min(((row - r) ** 2 + (column - c) ** 2 for r, c in own), default=rows ** 2 + columns ** 2 + 1)
            return (distance, left[name] / total[name], -list(left).index(name))
        name = max((name for name in left if left[name] > 0), key=score)
        left[name] -= 1
        placed[name] += [(row, column), (rows - 1 - row, columns - 1 - column)]
        order.append(name)
    return order


def placement(capacitors):
    """Inner grid of capacitor names, row 0 at the top, point-symmetric.

    Every capacitor's units come in pairs mirrored through the array's
    centre, so each capacitor's centroid is the centre. Spare cells are
    inner dummies (DUMMY). For cs1 and cs2 of 4 units and ci of 8:

        cs1 cs2 ci  cs1
        ci  ci  ci  cs2
        cs2 ci  ci  ci
        cs1 ci  cs2 cs1
    """
    capacitors = check_capacitors(capacitors)
    rows, columns = grid(capacitors)
    cells = rows * columns
    total = sum(count for _, count in capacitors)
    layout = [[None] * columns for _ in range(rows)]

    # Centre cell, when the grid has one
    pairs = [(name, count // 2) for name, count in capacitors]
    spare = cells - total
    if cells % 2:
        odd = [name for name, count in capacitors if count % 2]
        layout[rows // 2][columns // 2] = odd[0] if odd else DUMMY
        if not odd:
            spare -= 1
    if spare:
        pairs.append((DUMMY, spare // 2))

    half = _half(rows, columns)
    pairs = [(name, count) for name, count in pairs if count]
    for (row, column), name in zip(half, _spread(pairs, half, rows, columns)):
        layout[row][column] = name
        layout[rows - 1 - row][columns - 1 - column] = name
    return layout


def ringed(layout):
    """LAYOUT inside one row and one column of dummy units on every side."""
    columns = len(layout[0]) + 2
    return [[DUMMY] * columns] + [[DUMMY] + row + [DUMMY] for row in layout] + [[DUMMY] * columns]


def centroid(layout, name):
    """Mean (row, column) of the cells of NAME."""
    cells = [(row, column) for row, line in enumerate(layout) for column, cell in enumerate(line)
             if cell == name]
    if not cells:
        raise DeviceError(f"no unit of {name} in the array")
    return (sum(row for row, _ in cells) / len(cells), sum(column for _, column in cells) / len(cells))


def dummy_units(capacitors):
    """Dummy units of the array of CAPACITORS, ring and inner spares."""
    return sum(line.count(DUMMY) for line in ringed(placement(capacitors)))
