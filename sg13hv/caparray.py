# ------------------------------------------------------------------
# caparray.py   common-centroid MIM unit array with dummy ring
# ------------------------------------------------------------------
import re

from .cell import VIA_LAYERS, Cell
from .devices import DeviceError
from .devices import _nanometres as nanometres
from .geometry import Rect, centered
from .guard import RING_WIDTH, guard_ring
from .kit import KIT
from .mim import SIDE_GRID, Mim, min_pitch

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
        raise ArrayError(f"no unit of {name} in the array")
    return (sum(row for row, _ in cells) / len(cells), sum(column for _, column in cells) / len(cells))


def dummy_units(capacitors):
    """Dummy units of the array of CAPACITORS, ring and inner spares."""
    return sum(line.count(DUMMY) for line in ringed(placement(capacitors)))


# ==================================================================
# Layout
# ==================================================================

# Deck rules in nanometres
TM1_A = 1640        # TopMetal1 width
TM1_B = 1640        # TopMetal1 space
TM2_A = 2000        # TopMetal2 width
TM2_B = 2000        # TopMetal2 space
M4_E = 240          # Metal4 space beside a line over 0.39 um

# Lines and contacts
TOP_VIA = 1900      # TopVia2 contact, one cut
TOP_LINE = TM2_A
BOTTOM_VIA = 620    # Via4 contact, two by two cuts
BOTTOM_LINE = BOTTOM_VIA
BOTTOM_PITCH = BOTTOM_LINE + M4_E
SIDE_VIA = 620      # Via3 contact of the bottom side lines
SIDE_SPACE = 400
END_CAP = 100       # line beyond the last via, over the 50 nm of V3.c1 and M4.c1
TIE_PAD = 400       # stacked pads of the dummy tie, over the 0.144 um^2 of Mx.d
RING_CLEARANCE = 1000

# The generator's contact to the top plate lies this far inside the MIM
# on every side, and TopMetal1 covers exactly the contact
TOP_INSET = 200


def _offsets(count, pitch):
    """Centres of COUNT lines at PITCH around zero."""
    return [(2 * index - (count - 1)) * pitch // 2 for index in range(count)]


def _nanometres(value, what):
    try:
        return nanometres(value, what)
    except DeviceError as error:
        raise ArrayError(str(error)) from error


def _rise(cell, x, y_row, y):
    """TopVia2 at (x, y) on a unit centred at height Y_ROW, joined to its TopMetal1."""
    cell.paint("metal6", Rect(x - TOP_VIA // 2, min(y_row, y - TOP_VIA // 2), x + TOP_VIA // 2,
                              max(y_row, y + TOP_VIA // 2)))
    cell.via("via6", x, y)


def _side_lines(cell, layer, places, width, span, nets):
    """A vertical side line of each capacitor's net; returns a port at each one's foot."""
    ports = {}
    for x, net in zip(places, nets):
        if net != DUMMY:
            side = cell.paint(layer, Rect(x - width // 2, span[0], x + width // 2, span[1]))
            ports[net] = Rect(side.x0, side.y0, side.x1, side.y0 + width)
    return ports


def pitches(unit, lines, pitch=None):
    """Column and row pitch in nm of an array whose rows carry LINES lines.

    PITCH (um) asks for a wider column pitch than M5.f needs. The row
    pitch also fits the TopMetal2 lines over each row and the TopVia2
    of the outermost line, whose pad may stand out of the unit's
    TopMetal1 by less than TM1.b leaves to the next row.
    """
    if not isinstance(unit, Mim):
        raise ArrayError(f"unit {unit!r} is not a MIM unit")
    least = min_pitch(unit)
    across = least if pitch is None else _nanometres(pitch, "pitch")
    if across < least:
        raise ArrayError(f"pitch {across / 1000:g} um is under the {least / 1000:g} um that M5.f leaves "
                         f"between the bottom plates (each overhangs its MIM by 0.6 um)")
    half = unit.side // 2 - TOP_INSET
    outer = max(abs(offset) for offset in _offsets(lines, TOP_LINE + TM2_B)) + TOP_VIA // 2
    down = max(across, 2 * max(half, outer) + TM1_B, lines * (TOP_LINE + TM2_B))
    return across, -(-down // SIDE_GRID) * SIDE_GRID


def cap_array(unit, capacitors, pitch=None, name="cap_array", kit=KIT, root="build/probe"):
    """Unit capacitors in common centroid inside a ring of dummy units.

    Every active row carries one TopMetal2 line and one Metal4 line per
    capacitor. A unit's top plate rises through TopVia2 to the line of
    its capacitor, and its bottom plate drops through Via4 to its Metal4
    line, so every unit is joined by the same via and line pieces. The
    top lines end on TopMetal1 side lines left of the array and the
    bottom lines on Metal3 side lines to its right. The dummy ring is
    joined on TopMetal1 and Metal5, tied to a p-tap ring, and both
    plates of every dummy are on VSS.

    Ports: NAME_top (TopMetal1) and NAME_bot (Metal3) of every capacitor,
    and VSS. NAME_bot is the Metal5 bottom plate (MINUS of cap_cmim),
    which faces the substrate and belongs on the low-impedance node.
    NAME_top is the top plate (PLUS).
    """
    capacitors = check_capacitors(capacitors)
    grid_layout = ringed(placement(capacitors))
    rows, columns = len(grid_layout), len(grid_layout[0])

    # Nets of the lines; inner dummies take a line of their own
    nets = [name for name, _ in capacitors]
    if any(DUMMY in line[1:-1] for line in grid_layout[1:-1]):
        nets.append(DUMMY)
    across, down = pitches(unit, len(nets), pitch)
    cell = Cell(name, kit)

    # Units, row 0 at the top
    def centre(row, column):
        return column * across, (rows - 1 - row) * down

    for row in range(rows):
        for column in range(columns):
            x, y = centre(row, column)
            placed = cell.place(unit, x - unit.plate // 2, y - unit.plate // 2, root)
            plate = placed.moved(placed.layout.plate)
            top = placed.moved(placed.layout.top)
            if (plate.width, plate.center_x, plate.center_y) != (unit.plate, x, y):
                raise ArrayError(f"generated unit's bottom plate {plate} is not the {unit.plate} nm "
                                 f"square centred at ({x}, {y})")
            if top.height != unit.side - 2 * TOP_INSET:
                raise ArrayError(f"generated unit's top contact is {top.height} nm, "
                                 f"not {unit.side - 2 * TOP_INSET} nm")
    half = unit.side // 2 - TOP_INSET

    # The Metal4 lines are spread over the bottom plate, because at the
    # least space their sidewalls couple the bottom plates by tens of fF
    top_offsets = _offsets(len(nets), TOP_LINE + TM2_B)
    spread = (unit.plate - BOTTOM_LINE - 2 * END_CAP) // max(len(nets) - 1, 1)
    spread = min(spread, (down - BOTTOM_LINE) // len(nets)) // SIDE_GRID * SIDE_GRID
    if spread < BOTTOM_PITCH:
        raise ArrayError(f"{len(nets)} Metal4 lines do not fit under a {unit.plate / 1000:g} um bottom plate")
    bottom_offsets = _offsets(len(nets), spread)

    active = range(1, rows - 1)
    top_row = centre(1, 0)[1]
    bottom_row = centre(rows - 2, 0)[1]
    first = centre(0, 1)[0]
    last = centre(0, columns - 2)[0]
    right = centre(0, columns - 1)[0] + unit.plate // 2

    # Top plates: TopMetal2 lines, TopMetal1 side lines on the left
    top_sides = [-half - TM1_B - TOP_VIA // 2 - index * (TOP_VIA + TM1_B) for index in range(len(nets))]
    top_span = (bottom_row + top_offsets[0] - TOP_LINE // 2, top_row + top_offsets[-1] + TOP_LINE // 2)
    top_ports = _side_lines(cell, "metal6", top_sides, TOP_VIA, top_span, nets)
    for row in active:
        y_row = centre(row, 0)[1]
        for index, net in enumerate(nets):
            y = y_row + top_offsets[(index + row) % len(nets)]
            start = 0 if net == DUMMY else top_sides[index]
            cell.paint("metal7", Rect(start - TOP_LINE // 2, y - TOP_LINE // 2, last + across // 2, y + TOP_LINE // 2))
            if net == DUMMY:
                _rise(cell, start, y_row, y)
            else:
                cell.via("via6", start, y)
            for column in range(1, columns - 1):
                if grid_layout[row][column] == net:
                    _rise(cell, centre(row, column)[0], y_row, y)

    # Bottom plates: Metal4 lines, Metal3 side lines on the right
    bottom_sides = [right + SIDE_SPACE + SIDE_VIA // 2 + index * (SIDE_VIA + SIDE_SPACE)
                    for index in range(len(nets))]
    bottom_span = (bottom_row + bottom_offsets[0] - BOTTOM_LINE // 2 - END_CAP,
                   top_row + bottom_offsets[-1] + BOTTOM_LINE // 2 + END_CAP)
    bottom_ports = _side_lines(cell, "metal3", bottom_sides, SIDE_VIA, bottom_span, nets)
    for row in active:
        y_row = centre(row, 0)[1]
        for index, net in enumerate(nets):
            y = y_row + bottom_offsets[(index + row) % len(nets)]
            if net == DUMMY:
                start, end = -BOTTOM_VIA // 2 - END_CAP, last + across // 2
                cell.via("via4", 0, y, size=BOTTOM_VIA)
            else:
                start, end = first - across // 2, bottom_sides[index] + SIDE_VIA // 2 + END_CAP
                cell.via("via3", bottom_sides[index], y, size=SIDE_VIA)
            cell.paint("metal4", Rect(start, y - BOTTOM_LINE // 2, end, y + BOTTOM_LINE // 2))
            for column in range(1, columns - 1):
                if grid_layout[row][column] == net:
                    cell.via("via4", centre(row, column)[0], y, size=BOTTOM_VIA)

    # Dummy ring joined on TopMetal1 and Metal5, with a TopVia1 in each joint
    ring = {(row, column) for row in range(rows) for column in range(columns)
            if row in (0, rows - 1) or column in (0, columns - 1)}
    for row, column in sorted(ring):
        x, y = centre(row, column)
        if (row, column + 1) in ring and row in (0, rows - 1):
            x2 = centre(row, column + 1)[0]
            cell.paint("metal6", Rect(x + half, y - TOP_VIA // 2, x2 - half, y + TOP_VIA // 2))
            cell.paint("metal5", Rect(x + unit.plate // 2, y - TOP_VIA // 2, x2 - unit.plate // 2, y + TOP_VIA // 2))
            cell.via("via5", (x + x2) // 2, y)
        if (row + 1, column) in ring and column in (0, columns - 1):
            y2 = centre(row + 1, column)[1]
            cell.paint("metal6", Rect(x - TOP_VIA // 2, y2 + half, x + TOP_VIA // 2, y - half))
            cell.paint("metal5", Rect(x - TOP_VIA // 2, y2 + unit.plate // 2, x + TOP_VIA // 2, y - unit.plate // 2))
            cell.via("via5", x, (y + y2) // 2)

    # p-tap ring, tied to the dummies under the lower left unit
    inner_edge = cell.bbox().grown(RING_CLEARANCE)
    guard = guard_ring("ptap", inner_edge, kit=kit)
    cell.add(guard, prefix="ring_")
    x, y = centre(rows - 1, 0)
    x -= unit.plate // 2 - TIE_PAD
    y -= unit.plate // 2 - TIE_PAD
    for via in ("via4", "via3", "via2", "via1"):
        cell.via(via, x, y, size=None)
        for layer in VIA_LAYERS[via]:
            cell.paint(layer, centered(x, y, TIE_PAD, TIE_PAD))
    cell.paint("metal1", Rect(x - TIE_PAD // 2, inner_edge.y0 - RING_WIDTH, x + TIE_PAD // 2, y))

    # Ports
    for net, _ in capacitors:
        cell.port(f"{net}_top", "metal6", top_ports[net])
        cell.port(f"{net}_bot", "metal3", bottom_ports[net])
    pin = cell.pins["ring_VSS"]
    cell.port("VSS", pin.layer, pin.rect)
    return cell
