# ------------------------------------------------------------------
# pair.py   matched differential pair with end dummies
# ------------------------------------------------------------------
from . import route
from .cell import Cell
from .devices import DeviceError, mos, split_width
from .geometry import Rect, bounding
from .guard import DEVICE_CLEARANCE, RINGS, guard_ring
from .kit import KIT

# A unit is two fingers around one drain strip, with sources on both sides
UNIT_FINGERS = 2

PATTERNS = ("interdigitated", "centroid")


class PatternError(ValueError):
    pass


def units(fingers):
    """Units of one device of FINGERS fingers."""
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise DeviceError(f"finger count {fingers!r} is not a whole number")
    if fingers < UNIT_FINGERS or fingers % UNIT_FINGERS:
        raise PatternError(f"a pair device needs a positive, even finger count, got {fingers}")
    return fingers // UNIT_FINGERS


# Blocks of the centroid order. In each, a and b hold positions of equal
# sum and equal sum of squares, and the block starts with a and ends with
# b, so blocks in a row keep both moments equal and the two end units
# split between the devices. No such order exists for two units a side.
CENTROID_BLOCK = "abbabaab"
CENTROID_LEAD  = "ababbbaaabab"
CENTROID_LEAST = 4 * UNIT_FINGERS


def pattern(name, fingers):
    """Order of the units of devices a and b along the row.

    interdigitated is abab... centroid repeats abbabaab, led by
    ababbbaaabab where the unit count a side is not a multiple of four, so
    both devices have the same first and second moments of position about
    the row's middle and one end unit each.
    """
    if name not in PATTERNS:
        raise PatternError(f"unknown pattern {name!r}; known: {', '.join(PATTERNS)}")
    count = units(fingers)
    if name == "interdigitated":
        return ["a", "b"] * count
    if count % 2 or fingers < CENTROID_LEAST:
        raise PatternError(f"common centroid needs fingers a multiple of {2 * UNIT_FINGERS} "
                           f"and at least {CENTROID_LEAST}, got fingers = {fingers}")
    lead = CENTROID_LEAD if count % 4 else ""
    return list(lead + CENTROID_BLOCK * ((count - len(lead) // 2) // 4))


# ==================================================================
# Layout
# ==================================================================

# Ring that may guard each device type
GUARDS = {"sg13_hv_nmos": "ptap", "sg13_hv_pmos": "nwell"}

PORT_REACH = 1200


def check_guard(model, guard):
    """The body net of a ring GUARD around devices of MODEL, or None."""
    if guard is None:
        return None
    if model not in GUARDS:
        raise DeviceError(f"unknown device model {model!r}; known: {', '.join(sorted(GUARDS))}")
    kind = GUARDS[model]
    if guard != kind:
        raise ValueError(f"a {guard} guard ring cannot guard {model}; it takes a {kind} ring")
    return RINGS[kind]["net"]


def row_nets(order, source="s", drains=None):
    """Net of every strip of a row of units with a dummy finger at each end."""
    drains = drains or {"a": "da", "b": "db"}
    nets = [source, source]
    for device in order:
        nets += [drains[device], source]
    return nets + [source]


def tie_dummies(cell, placed):
    """Tie the end fingers' gates to their outer strips."""
    route.tie_gate(cell, placed, 0, 0)
    route.tie_gate(cell, placed, len(placed.gate_pads) - 1, len(placed.strips) - 1)


def pair(model, w, l, fingers, pattern_name="centroid", guard=None, name="diffpair",
         kit=KIT, root="build/probe"):
    """Differential pair of two devices a and b in one row with a shared source.

    W is each device's total width and FINGERS its finger count. Units of
    two fingers around one drain strip follow PATTERN_NAME, with a dummy
    finger at each end of the row whose gate and outer strip sit on the
    source net s. Both drains run down to tracks below the row and both
    gates up to tracks above it, every strip and every gate riser crossing
    the same tracks. GUARD names a ring around the row (ptap for NMOS,
    nwell for PMOS), whose net is the body port. Ports: ga gb da db s and
    VSS or VDD with a ring.
    """
    body = check_guard(model, guard)
    order = pattern(pattern_name, fingers)
    device = mos(model, split_width(w, fingers), l, UNIT_FINGERS * len(order) + 2, kit)

    cell = Cell(name, kit)
    row = cell.place(device, 0, 0, root)
    pads = row.gate_pads
    strips = row.strips
    tie_dummies(cell, row)

    # Gate pads of each unit, joined over its drain strip
    joins = []
    for index, side in enumerate(order):
        first, second = pads[1 + UNIT_FINGERS * index], pads[UNIT_FINGERS * (index + 1)]
        join = route.pad_strap(cell, first, second)
        joins.append((side, join, strips[UNIT_FINGERS * (index + 1)].center_x))

    # Gate tracks above the row, ga nearest
    x0, x1 = row.core.x0, row.core.x1
    bottom = max(join.y1 for _, join, _ in joins) + route.TRACK_HEIGHT
    gates = {}
    for index, net in enumerate(("ga", "gb")):
        y0 = bottom + index * route.TRACK_PITCH
        gates[net] = cell.paint("metal2", Rect(x0, y0, x1, y0 + route.TRACK_HEIGHT))
    top = gates["gb"].y1
    for side, join, x in joins:
        route.vertical(cell, "metal1", x, join.y0, top)
        cell.via("via1", x, gates[f"g{side}"].center_y)

    # Source and drain tracks below, the drains between two source tracks
    below = route.bus(cell, [(row, row_nets(order))], ["s", "da", "db", "s"],
                      row.core.y0 - route.TRACK_HEIGHT, x0, x1)
    tracks = dict(gates)
    tracks.update((net, track) for net, track in reversed(below))

    # Ring
    inner = bounding([row.core] + [track for _, track in below] + list(gates.values()))
    inner = inner.grown(DEVICE_CLEARANCE)
    outside = inner
    if guard is not None:
        ring = guard_ring(guard, inner, kit=kit)
        cell.add(ring, prefix="ring_")
        cell.declare_ring("ring", guard, [row])
        outside = ring.bbox()

    # Ports on the left, out past the ring
    left = outside.x0 - PORT_REACH
    for net in ("ga", "gb", "da", "db", "s"):
        route.lead_out(cell, net, tracks[net], left)

    # The outer source track runs out beside db's lead as the inner one
    # does beside da's, so both drain leads have the same neighbours.
    for net, track in below:
        if track is not tracks[net]:
            cell.paint("metal2", Rect(left, track.y0, track.x0, track.y1))
    if body is not None:
        pin = cell.pins[f"ring_{body}"]
        cell.port(body, pin.layer, pin.rect)
    return cell
