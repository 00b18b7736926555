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
M5_F = 600          # Metal5 space beside a plate

# Contacts
TOP_VIA = 1900      # TopVia2, one cut
JUMP_VIA = 620      # TopVia1, one cut
JUMP_PAD = 1640     # TopMetal1 over a TopVia1
BOTTOM_VIA = 620    # Via4 and Via3, two by two cuts
END_CAP = 100       # line beyond the last via, over the 50 nm of V3.c1 and M4.c1
TIE_PAD = 400       # stacked pads of the dummy tie, over the 0.144 um^2 of Mx.d
RING_CLEARANCE = 1000

# Lines and shield tracks
TOP_LINE = TM2_A
TOP_PITCH = TOP_LINE + TM2_B
BOTTOM_LINE = BOTTOM_VIA
BOTTOM_SPACE = 1000  # Metal4 space beside a line; 0.5 um doubled the line's stray
BOTTOM_PITCH = BOTTOM_LINE + BOTTOM_SPACE
LOW_SPACE = 500     # Metal3 and Metal2 space at the side lines

# The generator's contact to the top plate lies this far inside the MIM
# on every side, and TopMetal1 covers exactly the contact
TOP_INSET = 200
MIM_C = 600         # Metal5 enclosure of MIM

# Holes in the side planes around a landing, and the regions of a
# channel with the space between them
TOP_HOLE = TOP_VIA + 2 * TM1_B
SIDE_HOLE = BOTTOM_VIA + 2 * LOW_SPACE
TOP_OPEN = M5_F + JUMP_VIA // 2 + JUMP_PAD // 2 + TM1_B
BOTTOM_OPEN = TM1_B + JUMP_PAD // 2 - MIM_C - TOP_INSET + JUMP_VIA // 2 + M5_F
REGION_SPACE = TM1_B
SLIT_WIDTH = 30000  # widest TopMetal1 without a slit (Slt.c.TM1)


def _nanometres(value, what):
    try:
        return nanometres(value, what)
    except DeviceError as error:
        raise ArrayError(str(error)) from error


def _regions(lines):
    """Heights in nm of a channel's top-line and bottom-line regions."""
    top = TOP_OPEN + 2 * lines * TOP_PITCH + TOP_LINE
    bottom = BOTTOM_OPEN + 2 * lines * BOTTOM_PITCH + BOTTOM_LINE
    return top, bottom


def channel(lines):
    """Height in nm of the channel between two rows that carry LINES lines each."""
    top, bottom = _regions(lines)
    return top + REGION_SPACE + bottom


def shielded_pitch(unit):
    """Least column pitch in nm with a TopMetal1 and a Metal5 shield track between two units."""
    contacts = unit.side - 2 * TOP_INSET + 2 * TM1_B + TM1_A
    plates = unit.plate + 2 * M5_F + JUMP_VIA
    return -(-max(contacts, plates) // SIDE_GRID) * SIDE_GRID


def pitches(unit, lines, pitch=None):
    """Column and row pitch in nm of an array whose rows carry LINES lines.

    PITCH (um) asks for a wider column pitch than the shields between
    columns need. The row pitch leaves a channel for the lines between
    every two rows.
    """
    if not isinstance(unit, Mim):
        raise ArrayError(f"unit {unit!r} is not a MIM unit")
    least = min_pitch(unit)
    shielded = shielded_pitch(unit)
    across = shielded if pitch is None else _nanometres(pitch, "pitch")
    if across < least:
        raise ArrayError(f"pitch {across / 1000:g} um is under the {least / 1000:g} um that M5.f leaves "
                         f"between the bottom plates (each overhangs its MIM by 0.6 um)")
    if across < shielded:
        raise ArrayError(f"pitch {across / 1000:g} um is under the {shielded / 1000:g} um that the shield "
                         f"tracks between two columns need (TM1.a, TM1.b)")
    down = max(across, unit.plate + channel(lines))
    return across, -(-down // SIDE_GRID) * SIDE_GRID


def _plane(cell, layer, box, holes):
    """BOX of LAYER with HOLES cut out, painted as columns between hole edges."""
    holes = [hole for hole in holes if hole.overlaps(box)]
    edges = sorted({box.x0, box.x1} | {x for hole in holes for x in (hole.x0, hole.x1) if box.x0 < x < box.x1})
    for x0, x1 in zip(edges, edges[1:]):
        y = box.y0
        for hole in sorted((hole for hole in holes if hole.x0 < x1 and hole.x1 > x0), key=lambda hole: hole.y0):
            if hole.y0 > y:
                cell.paint(layer, Rect(x0, y, x1, min(hole.y0, box.y1)))
            y = max(y, hole.y1)
        if y < box.y1:
            cell.paint(layer, Rect(x0, y, x1, box.y1))


def _landing(cell, vias, x, y):
    for via, size in vias:
        cell.via(via, x, y, size=size)
        if via in ("via2", "via3"):
            _low_pads(cell, via, x, y)


def _low_pads(cell, via, x, y):
    """Pads of a Via2 or Via3 widened for the endcap rules (V2.c1, V3.c1, M3.c1)."""
    for layer in VIA_LAYERS[via]:
        if layer != "metal4":
            cell.paint(layer, centered(x, y, BOTTOM_VIA + 2 * END_CAP, BOTTOM_VIA + 2 * END_CAP))


def cap_array(unit, capacitors, pitch=None, name="cap_array", kit=KIT, root="build/probe"):
    """Unit capacitors in common centroid inside a ring of dummy units.

    Every active row has one TopMetal2 line per capacitor in the channel
    above it and one Metal4 line per capacitor in the channel below it,
    each between two shield tracks on VSS, and no line passes over or
    under a unit. A line ends at the last unit of its capacitor in the
    row. A unit's top plate reaches its line through a TopMetal1 stub
    and a Metal5 jumper, and its bottom plate through a Metal5 stub and
    a TopMetal1 jumper, so a plate crosses another capacitor's line only
    in a thin jumper far from it. The lines take their places in turn
    from row to row. A TopMetal1 and a Metal5 shield track stand between
    every two columns. The top lines end on Metal5 side lines left of
    the array and the bottom lines on Metal2 side lines to its right,
    under side planes of TopMetal1 and Metal3 and with a shield track
    between every two side lines. The dummy ring is joined on TopMetal1
    and Metal5, holds the shields, and is tied to a p-tap ring. Both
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
    count = len(nets)
    across, down = pitches(unit, count, pitch)

    # The TopMetal1 plane over the side lines has no slit
    plane_width = len(capacitors) * (TOP_HOLE + TM1_A)
    if plane_width > SLIT_WIDTH:
        most = SLIT_WIDTH // (TOP_HOLE + TM1_A)
        raise ArrayError(f"{len(capacitors)} capacitors need a {plane_width / 1000:g} um TopMetal1 plane over "
                         f"their side lines, over the {SLIT_WIDTH / 1000:g} um of Slt.c.TM1 "
                         f"(at most {most} capacitors)")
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
    edge = unit.plate // 2

    # Stubs leave a unit left and right of its centre, so that the top
    # stub of a unit and the bottom stub of the unit above never meet
    reach = max(half - JUMP_PAD // 2, 0) // 2 // SIDE_GRID * SIDE_GRID

    active = range(1, rows - 1)
    left, right = centre(0, 0)[0], centre(0, columns - 1)[0]
    first, last = centre(0, 1)[0], centre(0, columns - 2)[0]
    names = [net for net in nets if net != DUMMY]

    # Tracks of a row as (y, net), shields as None, first shield nearest
    # the row. A net's place moves by one from row to row.
    def tracks(row, top):
        y_row = centre(row, 0)[1]
        places = [None] * (2 * count + 1)
        for index, net in enumerate(nets):
            places[2 * ((index + row) % count) + 1] = net
        if top:
            start, pitch_ = y_row + edge + TOP_OPEN + TOP_LINE // 2, TOP_PITCH
        else:
            start, pitch_ = y_row - edge - BOTTOM_OPEN - BOTTOM_LINE // 2, -BOTTOM_PITCH
        return [(start + place * pitch_, net) for place, net in enumerate(places)]

    top_tracks = [track for row in active for track in tracks(row, True)]
    bottom_tracks = [track for row in active for track in tracks(row, False)]

    # A line ends at the last unit of its capacitor in the row, or at the
    # ring when the row holds none
    top_ends, bottom_starts = {}, {}
    for row in active:
        for (y_top, net), (y_bottom, _) in zip(tracks(row, True), tracks(row, False)):
            xs = [centre(row, column)[0] for column in range(1, columns - 1) if grid_layout[row][column] == net]
            if net is not None:
                top_ends[y_top] = max(xs) - reach + TOP_LINE // 2 if xs else left
                bottom_starts[y_bottom] = (min(xs) + reach - BOTTOM_VIA // 2 - END_CAP) if xs else right

    # Side lines: Metal5 on the left for the top plates and Metal2 on the
    # right for the bottom plates, a shield between every two
    side_edge = left - half - TM1_B
    top_sides = [side_edge - TM1_A - TOP_HOLE // 2 - index * (TOP_HOLE + TM1_A) for index in range(len(names))]
    bottom_sides = [right + edge + LOW_SPACE + SIDE_HOLE // 2 + index * (SIDE_HOLE + BOTTOM_VIA)
                    for index in range(len(names))]
    far_left = top_sides[-1] - TOP_HOLE // 2
    far_right = bottom_sides[-1] + SIDE_HOLE // 2

    # TopMetal2 lines and shields
    for y, net in top_tracks:
        if net is None:
            cell.paint("metal7", Rect(far_left, y - TOP_LINE // 2, right + TOP_LINE // 2, y + TOP_LINE // 2))
            for x in (left, right, far_left + TOP_LINE // 2):
                cell.via("via6", x, y)
        elif net == DUMMY:
            cell.paint("metal7", Rect(left - TOP_LINE // 2, y - TOP_LINE // 2, last + across // 2, y + TOP_LINE // 2))
            cell.via("via6", left, y)
        else:
            x = top_sides[names.index(net)]
            cell.paint("metal7", Rect(x - TOP_LINE // 2, y - TOP_LINE // 2, top_ends[y], y + TOP_LINE // 2))
            _landing(cell, (("via6", None), ("via5", None)), x, y)

    # Metal4 lines and shields
    for y, net in bottom_tracks:
        if net is None:
            cell.paint("metal4", Rect(left - BOTTOM_VIA // 2 - END_CAP, y - BOTTOM_LINE // 2,
                                      far_right, y + BOTTOM_LINE // 2))
            for x in (left, right):
                cell.via("via4", x, y, size=BOTTOM_VIA)
            _landing(cell, (("via3", BOTTOM_VIA),), far_right - BOTTOM_VIA // 2 - END_CAP, y)
        elif net == DUMMY:
            cell.paint("metal4", Rect(left - BOTTOM_VIA // 2 - END_CAP, y - BOTTOM_LINE // 2,
                                      last + across // 2, y + BOTTOM_LINE // 2))
            cell.via("via4", left, y, size=BOTTOM_VIA)
        else:
            x = bottom_sides[names.index(net)]
            cell.paint("metal4", Rect(bottom_starts[y], y - BOTTOM_LINE // 2,
                                      x + BOTTOM_VIA // 2 + END_CAP, y + BOTTOM_LINE // 2))
            _landing(cell, (("via3", BOTTOM_VIA), ("via2", BOTTOM_VIA)), x, y)

    # Side lines, their shields and planes, and the ports at their feet
    lines_y = [y for y, net in top_tracks if net not in (None, DUMMY)]
    shields_y = [y for y, net in top_tracks if net is None]
    plane = Rect(far_left, min(shields_y) - TOP_LINE // 2, side_edge, max(shields_y) + TOP_LINE // 2)
    holes = [centered(x, y, TOP_HOLE, TOP_HOLE) for y, net in top_tracks if net not in (None, DUMMY)
             for x in [top_sides[names.index(net)]]]
    _plane(cell, "metal6", plane, holes)
    foot = plane.y0 - TM1_B - JUMP_PAD // 2
    top_ports = {}
    for index, (x, net) in enumerate(zip(top_sides, names)):
        cell.paint("metal5", Rect(x - JUMP_VIA // 2, foot - JUMP_VIA // 2, x + JUMP_VIA // 2, max(lines_y)))
        cell.via("via5", x, foot)
        top_ports[net] = centered(x, foot, JUMP_PAD, JUMP_PAD)
        if index:
            shield = x + (TOP_HOLE + TM1_A) // 2
            cell.paint("metal5", Rect(shield - JUMP_VIA // 2, plane.y0, shield + JUMP_VIA // 2, plane.y1))
            cell.via("via5", shield, plane.y0 + JUMP_PAD // 2)

    lines_y = [y for y, net in bottom_tracks if net not in (None, DUMMY)]
    shields_y = [y for y, net in bottom_tracks if net is None]
    plane = Rect(right + edge, min(shields_y) - BOTTOM_LINE // 2, far_right, max(shields_y) + BOTTOM_LINE // 2)
    holes = [centered(x, y, SIDE_HOLE, SIDE_HOLE) for y, net in bottom_tracks if net not in (None, DUMMY)
             for x in [bottom_sides[names.index(net)]]]
    _plane(cell, "metal3", plane, holes)
    foot = plane.y0 - LOW_SPACE - BOTTOM_VIA // 2
    bottom_ports = {}
    for index, (x, net) in enumerate(zip(bottom_sides, names)):
        cell.paint("metal2", Rect(x - BOTTOM_VIA // 2, foot - BOTTOM_VIA // 2, x + BOTTOM_VIA // 2,
                                  max(lines_y) + BOTTOM_VIA // 2))
        _landing(cell, (("via2", BOTTOM_VIA),), x, foot)
        bottom_ports[net] = centered(x, foot, BOTTOM_VIA, BOTTOM_VIA)
        if index:
            shield = x - (SIDE_HOLE + BOTTOM_VIA) // 2
            cell.paint("metal2", Rect(shield - BOTTOM_VIA // 2, plane.y0, shield + BOTTOM_VIA // 2, plane.y1))
            _landing(cell, (("via2", BOTTOM_VIA),), shield, plane.y0 + BOTTOM_VIA // 2 + END_CAP)

    # Stubs, jumpers and column shields of every active row
    for row in active:
        y_row = centre(row, 0)[1]
        tops = {net: y for y, net in tracks(row, True) if net is not None}
        bottoms = {net: y for y, net in tracks(row, False) if net is not None}
        for column in range(1, columns - 1):
            net = grid_layout[row][column]
            x = centre(row, column)[0]

            # Top plate: TopMetal1 stub, Metal5 jumper
            x_top, y_line = x - reach, tops[net]
            y_jump = y_row + edge + M5_F + JUMP_VIA // 2
            cell.paint("metal6", Rect(x_top - JUMP_PAD // 2, y_row, x_top + JUMP_PAD // 2, y_jump + JUMP_PAD // 2))
            cell.via("via5", x_top, y_jump)
            cell.paint("metal5", Rect(x_top - JUMP_VIA // 2, y_jump, x_top + JUMP_VIA // 2, y_line))
            _landing(cell, (("via5", None), ("via6", None)), x_top, y_line)

            # Bottom plate: Metal5 stub, TopMetal1 jumper
            x_bottom, y_line = x + reach, bottoms[net]
            y_jump = y_row - half - TM1_B - JUMP_PAD // 2
            cell.paint("metal5", Rect(x_bottom - JUMP_VIA // 2, y_jump - JUMP_VIA // 2, x_bottom + JUMP_VIA // 2, y_row))
            cell.via("via5", x_bottom, y_jump)
            cell.paint("metal6", Rect(x_bottom - JUMP_PAD // 2, y_line, x_bottom + JUMP_PAD // 2, y_jump))
            cell.via("via5", x_bottom, y_line)
            cell.via("via4", x_bottom, y_line, size=BOTTOM_VIA)
            cell.paint("metal5", centered(x_bottom, y_line, BOTTOM_VIA + 2 * END_CAP, BOTTOM_VIA + 2 * END_CAP))

        # Shield tracks between the columns, tied to the nearest channel shields
        y_top = tracks(row, True)[0][0]
        y_bottom = tracks(row, False)[0][0]
        for column in range(columns - 1):
            x = column * across + across // 2
            cell.paint("metal6", Rect(x - TM1_A // 2, y_row - edge, x + TM1_A // 2, y_top))
            cell.via("via6", x, y_top)
            cell.paint("metal5", Rect(x - (across - unit.plate) // 2 + M5_F, y_bottom - BOTTOM_LINE // 2 - END_CAP,
                                      x + (across - unit.plate) // 2 - M5_F, y_row + edge))
            cell.via("via4", x, y_bottom, size=BOTTOM_VIA)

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
