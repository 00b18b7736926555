# ------------------------------------------------------------------
# mirror.py   cascoded current mirror with a whole-number ratio
# ------------------------------------------------------------------
from . import route
from .cell import Cell
from .devices import mos, probe, split_width
from .geometry import Rect, bounding
from .guard import DEVICE_CLEARANCE, RING_WIDTH, RINGS, guard_ring
from .kit import KIT
from .pair import GUARDS, PORT_REACH, UNIT_FINGERS, check_guard, row_nets, tie_dummies

MAX_RATIO = 8


class RatioError(ValueError):
    pass


def check_ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, int):
        raise RatioError(f"mirror ratio {ratio!r} is not a whole number")
    if not 1 <= ratio <= MAX_RATIO:
        raise RatioError(f"mirror ratio {ratio} is outside 1 to {MAX_RATIO}")
    return ratio


def reference_units(ratio):
    """Units of the reference device for a 1:RATIO mirror.

    A row is symmetric about its middle only if at most one device has an
    odd unit count, so an odd ratio takes two reference units.
    """
    return 1 if check_ratio(ratio) % 2 == 0 else 2


def pattern(ratio):
    """Order of reference (a) and output (b) units along a row, symmetric."""
    reference = reference_units(ratio)
    if reference == 1:
        side = ["b"] * (ratio // 2)
        return side + ["a"] + side
    half = ["b"] * ((ratio + 1) // 2) + ["a"] + ["b"] * (ratio // 2)
    return half + half[::-1]


# ==================================================================
# Layout
# ==================================================================

DEVICE_GAP = 800
SIDE_GAP = 600

# Nets of the reference (a) and output (b) sides
MIRROR_DRAINS = {"a": "mr", "b": "mo"}
CASCODE_NETS = {"a": ("mr", "ref"), "b": ("mo", "out")}


def groups(order):
    """Runs of equal units in ORDER as (side, count) pairs."""
    found = []
    for side in order:
        if found and found[-1][0] == side:
            found[-1] = (side, found[-1][1] + 1)
        else:
            found.append((side, 1))
    return found


def _cascode_nets(side, count, first, last):
    source, drain = CASCODE_NETS[side]
    nets = [source]
    for _ in range(count):
        nets += [drain, source]
    return ([source] if first else []) + nets + ([source] if last else [])


def _grid(value):
    return value - value % 10


def cascoded_mirror(model, w, l, cascode_w, cascode_l, ratio, guard=None, name="mirror",
                    kit=KIT, root="build/probe"):
    """Low-voltage cascode mirror 1:RATIO of MODEL devices.

    W and L size the reference mirror device and CASCODE_W and CASCODE_L
    its cascode; the output devices are RATIO times as wide. The mirror
    row is one device of two-finger units in a symmetric order with a
    dummy finger at each end. The cascode row above holds one device per
    run of equal units, with a dummy at each end of the row. The mirror
    gates are tied to ref, the reference cascode's drain. GUARD names a
    ring around both rows. Ports: ref out casc and VSS (NMOS) or VDD
    (PMOS), the sources' net, which the ring ties when there is one.
    """
    check_guard(model, guard)
    order = pattern(ratio)
    units = reference_units(ratio)
    mirror_unit = mos(model, split_width(w / units, UNIT_FINGERS), l, UNIT_FINGERS * len(order) + 2, kit)
    supply = RINGS[GUARDS[model]]["net"]
    runs = groups(order)
    cascodes = []
    for index, (side, count) in enumerate(runs):
        ends = (index == 0) + (index == len(runs) - 1)
        cascodes.append(mos(model, split_width(cascode_w / units, UNIT_FINGERS), cascode_l,
                            UNIT_FINGERS * count + ends, kit))

    cell = Cell(name, kit)

    # Mirror row, centred on x = 0
    width = probe(mirror_unit, root).core.width
    row = cell.place(mirror_unit, _grid(-width // 2), 0, root)
    tie_dummies(cell, row)
    pads = row.gate_pads
    gate = route.pad_strap(cell, pads[1], pads[-2])

    # Cascode row above the tracks between the rows
    # From the cascode row down: out, mo, mr, ref. ref is nearest the
    # mirror's gate strap, which rises to it on metal2.
    between = ["out", "mo", "mr", "ref"]
    ref_bottom = gate.y1 + route.TRACK_HEIGHT
    first_top = ref_bottom + route.TRACK_HEIGHT + (len(between) - 1) * route.TRACK_PITCH
    y = first_top + route.TRACK_HEIGHT
    widths = [probe(device, root).core.width for device in cascodes]
    x = _grid(-(sum(widths) + DEVICE_GAP * (len(widths) - 1)) // 2)
    placed = []
    for device, device_width in zip(cascodes, widths):
        placed.append(cell.place(device, x, y, root))
        x += device_width + DEVICE_GAP
    route.tie_gate(cell, placed[0], 0, 0)
    route.tie_gate(cell, placed[-1], len(placed[-1].gate_pads) - 1, len(placed[-1].strips) - 1)
    casc = route.pad_strap(cell, placed[0].gate_pads[1], placed[-1].gate_pads[-2])

    # Tracks
    cores = [row.core] + [device.core for device in placed]
    x0 = min(core.x0 for core in cores)
    x1 = max(core.x1 for core in cores)
    lower = route.tracks(cell, [(row, row_nets(order, supply, MIRROR_DRAINS))], [supply, "mr", "mo"],
                         row.core.y0 - route.TRACK_HEIGHT, x0, x1)
    nets = [_cascode_nets(side, count, index == 0, index == len(runs) - 1)
            for index, (side, count) in enumerate(runs)]
    upper = route.tracks(cell, list(zip(placed, nets)), between, first_top, x0, x1)
    if upper["ref"].y0 != ref_bottom:
        raise ValueError("ref track is not where the rows were spaced for it")

    # Mirror gates up to ref
    pad = cell.via("via1", gate.center_x, gate.center_y)
    route.vertical(cell, "metal2", pad.center_x, pad.y0, upper["ref"].y1)

    # mr joined on the left and mo on the right, on metal3
    joins = []
    for net, x in (("mr", x0 - SIDE_GAP), ("mo", x1 + SIDE_GAP)):
        for track in (lower[net], upper[net]):
            cell.paint("metal2", Rect(min(x - route.VIA_PAD // 2, track.x0), track.y0,
                                      max(x + route.VIA_PAD // 2, track.x1), track.y1))
            cell.via("via2", x, track.center_y)
        joins.append(route.vertical(cell, "metal3", x, lower[net].center_y, upper[net].center_y))

    # Cascode gate up out of the cell
    pad = cell.via("via1", casc.center_x, casc.center_y)

    # Ring
    inner = bounding(cores + list(lower.values()) + list(upper.values()) + joins + [casc])
    inner = inner.grown(DEVICE_CLEARANCE)
    outside = inner
    if guard is not None:
        ring = guard_ring(guard, inner, kit=kit)
        cell.add(ring, prefix="ring_")
        cell.declare_ring("ring", guard, [row] + placed)
        outside = ring.bbox()

        # Sources to the ring on both sides
        track = lower[supply]
        sides = (inner.x0 - RING_WIDTH // 2, inner.x1 + RING_WIDTH // 2)
        cell.paint("metal2", Rect(sides[0] - route.VIA_PAD // 2, track.y0,
                                  sides[1] + route.VIA_PAD // 2, track.y1))
        for x in sides:
            cell.via("via1", x, track.center_y)

    # Ports
    left = outside.x0 - PORT_REACH
    for net in ("ref", "out"):
        route.lead_out(cell, net, upper[net], left)
    top = outside.y1 + PORT_REACH
    route.lead_up(cell, "casc", pad, top)
    if guard is not None:
        pin = cell.pins[f"ring_{supply}"]
        cell.port(supply, pin.layer, pin.rect)
    else:
        route.lead_out(cell, supply, lower[supply], left)
    return cell
