# ------------------------------------------------------------------
# switch.py   transmission-gate switch with half-size dummies
# ------------------------------------------------------------------
from . import route
from .cell import Cell
from .devices import probe
from .geometry import Rect, bounding, centered
from .guard import DEVICE_CLEARANCE, RING_WIDTH, guard_ring
from .kit import KIT, METAL2_SPACE

DEVICE_GAP = 800
ROW_GAP = 700
LINE_GAP = 600

# A via1 and via2 stack on the gate strap leaves an isolated metal2 pad,
# which must reach the 0.144 um^2 of M2.d
GATE_PAD_WIDTH = 500


def _alternate(fingers, first, second):
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


def _check_dummy(main, dummy, what):
    if main.model != dummy.model or main.length != dummy.length or main.finger_width != dummy.finger_width:
        raise ValueError(f"{what} dummy must share the main device's model, finger width and length")
    if main.fingers % 2 or dummy.fingers * 2 != main.fingers:
        raise ValueError(f"{what} dummy must have half the fingers of the main device "
                         f"({main.fingers} against {dummy.fingers})")


def _gate_x(placed, nets, strap):
    """x of the gate via: the strap's middle, or where no riser of a passes."""
    if "a" not in nets:
        return strap.center_x
    half = route.VIA_PAD // 2
    candidates = [strip.center_x for strip, net in zip(placed.strips, nets)
                  if net == "b" and strap.x0 <= strip.center_x - half and strip.center_x + half <= strap.x1]
    if not candidates:
        raise ValueError(f"no place for the gate via of {placed.device.model} clear of the a risers")
    return min(candidates, key=lambda x: abs(x - strap.center_x))


def _levels(devices, root):
    """Bottom of the a track and top of the b track, above the cores' bottom.

    The a track clears every gate via's metal2 pad. The b track sits low
    enough for the shield to pass between it and the lowest a via pad.
    """
    tops, pads = [], []
    for device in devices:
        layout = probe(device, root)
        tops.append(layout.gate_pads[0].y0 - layout.core.y0 + route.VIA_PAD)
        pads += [strip.y1 - route.VIA_PAD - layout.core.y0 for strip in layout.strips]
    a_bottom = max(tops) + METAL2_SPACE
    b_top = min(-route.TRACK_HEIGHT, min(pads) - 2 * METAL2_SPACE - route.TRACK_HEIGHT)
    return a_bottom, b_top


def _row(name, kind, main, dummy, main_gate, dummy_gate, levels, kit, root):
    """Main device, its dummy, gate vias, a above, b below and a guard ring."""
    cell = Cell(name, kit)
    left = cell.place(main, 0, 0, root)
    right = cell.place(dummy, left.core.x1 + DEVICE_GAP, 0, root)
    main_nets = _alternate(main.fingers, "a", "b")
    dummy_nets = ["b"] * (dummy.fingers + 1)

    # Gates leave upwards on metal3, over the a track
    gates = {}
    for placed, nets, net in ((left, main_nets, main_gate), (right, dummy_nets, dummy_gate)):
        strap = route.gate_strap(cell, placed)
        pad = route.gate_via(cell, strap, _gate_x(placed, nets, strap))
        cell.paint("metal2", centered(pad.center_x, pad.center_y, GATE_PAD_WIDTH, route.VIA_PAD))
        gates[net] = cell.via("via2", pad.center_x, pad.center_y)

    # a above the devices, b below them
    x0 = left.core.x0
    x1 = right.core.x1
    a_bottom, b_top = levels
    below = route.tracks(cell, [(left, main_nets), (right, dummy_nets)], ["b"], b_top, x0, x1, above={"a"})
    found = {"a": route.upper_track(cell, [(left, main_nets)], "a", a_bottom, x0, x1), "b": below["b"]}

    inner = bounding([left.core, right.core] + list(found.values()) + list(gates.values()))
    inner = inner.grown(DEVICE_CLEARANCE)
    ring = guard_ring(kind, inner, kit=kit)
    cell.add(ring, prefix="ring_")
    cell.declare_ring("ring", kind, [left, right])

    # Metal2 shield over b, tied to the ring on both sides. Magic couples
    # parallel metal2 edges up to 8 um apart, so without it the a and b
    # tracks face each other across the devices.
    bottom = found["b"].y1 + METAL2_SPACE
    sides = (inner.x0 - RING_WIDTH // 2, inner.x1 + RING_WIDTH // 2)
    shield = cell.paint("metal2", Rect(sides[0] - route.VIA_PAD // 2, bottom,
                                       sides[1] + route.VIA_PAD // 2, bottom + route.TRACK_HEIGHT))
    for x in sides:
        cell.via("via1", x, shield.center_y)
    return cell, gates, found


def switch(nmos, pmos, dummy_nmos, dummy_pmos, name="switch", kit=KIT, root="build/probe"):
    """Transmission gate from a to b: NMOS on clk, PMOS on clkb.

    The dummies sit on b, gated by the opposite clock, and each has half
    the fingers of its main device. The a track runs above the device rows
    and the b track below them, with a shield over b, so the open switch
    couples a to b mostly inside the devices. Ports: a b clk clkb VDD VSS.
    """
    if nmos.model != "sg13_hv_nmos" or pmos.model != "sg13_hv_pmos":
        raise ValueError("switch needs an sg13_hv_nmos and an sg13_hv_pmos")
    _check_dummy(nmos, dummy_nmos, "NMOS")
    _check_dummy(pmos, dummy_pmos, "PMOS")

    # Every device's core starts at y = 0, so one pair of levels serves both rows
    levels = _levels((nmos, pmos, dummy_nmos, dummy_pmos), root)
    lower, lower_gates, lower_tracks = _row("switch_n", "ptap", nmos, dummy_nmos, "clk", "clkb",
                                            levels, kit, root)
    upper, upper_gates, upper_tracks = _row("switch_p", "nwell", pmos, dummy_pmos, "clkb", "clk",
                                            levels, kit, root)

    # Rows side by side, tracks at one height
    cell = Cell(name, kit)
    cell.add(lower, prefix="n_")
    shift = lower.bbox().x1 + ROW_GAP - upper.bbox().x0
    cell.add(upper, dx=shift, prefix="p_")

    top = max(lower.bbox().y1, upper.bbox().y1)
    left = lower.bbox().x0 - 2 * route.WIRE_WIDTH
    right = upper.bbox().x1 + shift + 2 * route.WIRE_WIDTH

    # Source and drain lines through both rings, a out on the left and b
    # on the right, each stopping at the last track of its own net
    ports = {}
    ends = {"a": (left, upper_tracks["a"].x1 + shift), "b": (lower_tracks["b"].x0, right)}
    for net, (x0, x1) in ends.items():
        track = lower_tracks[net]
        if (track.y0, track.y1) != (upper_tracks[net].y0, upper_tracks[net].y1):
            raise ValueError(f"track {net} lies at different heights in the two rows")
        line = cell.paint("metal2", Rect(x0, track.y0, x1, track.y1))
        end = line.x0 if net == "a" else line.x1 - route.WIRE_WIDTH
        ports[net] = Rect(end, line.y0, end + route.WIRE_WIDTH, line.y1)

    # Gate lines on metal3 above the rings, clk outside clkb so they never cross
    levels = {"clkb": top + LINE_GAP, "clk": top + LINE_GAP + route.TRACK_PITCH}
    pads = {"clk": [lower_gates["clk"], upper_gates["clk"].moved(shift, 0)],
            "clkb": [lower_gates["clkb"], upper_gates["clkb"].moved(shift, 0)]}
    for net, (first, second) in pads.items():
        y = levels[net]
        for pad in (first, second):
            route.vertical(cell, "metal3", pad.center_x, pad.y0, y + route.WIRE_WIDTH // 2)
        line = route.horizontal(cell, "metal3", y, first.x0, second.x1)
        ports[net] = Rect(line.x0, line.y0, line.x0 + route.WIRE_WIDTH, line.y1)

    for net in ("a", "b"):
        cell.port(net, "metal2", ports[net])
    for net in ("clk", "clkb"):
        cell.port(net, "metal3", ports[net])
    vdd = cell.pins["p_ring_VDD"]
    vss = cell.pins["n_ring_VSS"]
    cell.port("VDD", vdd.layer, vdd.rect)
    cell.port("VSS", vss.layer, vss.rect)
    return cell
