# ------------------------------------------------------------------
# switch.py   transmission-gate switch with half-size dummies
# ------------------------------------------------------------------
from . import route
from .cell import Cell
from .geometry import Rect, bounding
from .guard import DEVICE_CLEARANCE, guard_ring
from .kit import KIT

DEVICE_GAP = 800
ROW_GAP = 700
LINE_GAP = 600


def _alternate(fingers, first, second):
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


def _check_dummy(main, dummy, what):
    if main.model != dummy.model or main.length != dummy.length or main.finger_width != dummy.finger_width:
        raise ValueError(f"{what} dummy must share the main device's model, finger width and length")
    if main.fingers % 2 or dummy.fingers * 2 != main.fingers:
        raise ValueError(f"{what} dummy must have half the fingers of the main device "
                         f"({main.fingers} against {dummy.fingers})")


def _row(name, kind, main, dummy, main_gate, dummy_gate, order, kit, root):
    """Main device, its dummy, gate straps, tracks and a guard ring."""
    cell = Cell(name, kit)
    left = cell.place(main, 0, 0, root)
    right = cell.place(dummy, left.core.x1 + DEVICE_GAP, 0, root)

    gates = {}
    for placed, net in ((left, main_gate), (right, dummy_gate)):
        strap = route.gate_strap(cell, placed)
        gates[net] = route.gate_via(cell, strap)

    x0 = left.core.x0
    x1 = right.core.x1
    found = route.tracks(cell, [(left, _alternate(main.fingers, "a", "b")),
                                (right, ["b"] * (dummy.fingers + 1))],
                         order, min(left.core.y0, right.core.y0) - route.TRACK_HEIGHT, x0, x1)
    inner = bounding([left.core, right.core] + list(found.values()) + list(gates.values()))
    ring = guard_ring(kind, inner.grown(DEVICE_CLEARANCE), kit=kit)
    cell.add(ring, prefix="ring_")
    return cell, gates, found


def switch(nmos, pmos, dummy_nmos, dummy_pmos, name="switch", kit=KIT, root="build/probe"):
    """Transmission gate from a to b: NMOS on clk, PMOS on clkb.

    The dummies sit on b, gated by the opposite clock, and each has half
    the fingers of its main device. Ports: a b clk clkb VDD VSS.
    """
    if nmos.model != "sg13_hv_nmos" or pmos.model != "sg13_hv_pmos":
        raise ValueError("switch needs an sg13_hv_nmos and an sg13_hv_pmos")
    _check_dummy(nmos, dummy_nmos, "NMOS")
    _check_dummy(pmos, dummy_pmos, "PMOS")
    order = ["a", "b"]
    lower, lower_gates, lower_tracks = _row("switch_n", "ptap", nmos, dummy_nmos, "clk", "clkb", order, kit, root)
    upper, upper_gates, upper_tracks = _row("switch_p", "nwell", pmos, dummy_pmos, "clkb", "clk", order, kit, root)

    # Rows side by side, tracks at one height
    cell = Cell(name, kit)
    cell.add(lower, prefix="n_")
    shift = lower.bbox().x1 + ROW_GAP - upper.bbox().x0
    cell.add(upper, dx=shift, prefix="p_")

    top = max(lower.bbox().y1, upper.bbox().y1)
    left = lower.bbox().x0 - 2 * route.WIRE_WIDTH
    right = upper.bbox().x1 + shift

    # Source and drain tracks run through both rings
    ports = {}
    for net in order:
        track = lower_tracks[net]
        if (track.y0, track.y1) != (upper_tracks[net].y0, upper_tracks[net].y1):
            raise ValueError(f"track {net} lies at different heights in the two rows")
        line = cell.paint("metal2", Rect(left, track.y0, right, track.y1))
        ports[net] = Rect(left, line.y0, left + route.WIRE_WIDTH, line.y1)

    # Gate lines above the rings, clk outside clkb so they never cross
    levels = {"clkb": top + LINE_GAP, "clk": top + LINE_GAP + route.TRACK_PITCH}
    pads = {"clk": [lower_gates["clk"], upper_gates["clk"].moved(shift, 0)],
            "clkb": [lower_gates["clkb"], upper_gates["clkb"].moved(shift, 0)]}
    for net, (first, second) in pads.items():
        y = levels[net]
        for pad in (first, second):
            route.vertical(cell, "metal2", pad.center_x, pad.y0, y + route.WIRE_WIDTH // 2)
        line = route.horizontal(cell, "metal2", y, first.x0, second.x1)
        ports[net] = Rect(line.x0, line.y0, line.x0 + route.WIRE_WIDTH, line.y1)

    for net in ("a", "b", "clk", "clkb"):
        cell.port(net, "metal2", ports[net])
    vdd = cell.pins["p_ring_VDD"]
    vss = cell.pins["n_ring_VSS"]
    cell.port("VDD", vdd.layer, vdd.rect)
    cell.port("VSS", vss.layer, vss.rect)
    return cell
