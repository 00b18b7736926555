# ------------------------------------------------------------------
# route.py   gate straps, source and drain tracks, stubs
# ------------------------------------------------------------------
from .geometry import Rect
from .kit import METAL1_WIDTH, VIA_PAD

# Tracks are as tall as a via pad and one pad apart
TRACK_HEIGHT = VIA_PAD
TRACK_PITCH = 2 * VIA_PAD
WIRE_WIDTH = VIA_PAD


def gate_strap(cell, placed):
    """Join the gate pads of one device on metal1; returns the strap."""
    pads = placed.gate_pads
    strap = Rect(pads[0].x0, pads[0].y0, pads[-1].x1, pads[0].y0 + VIA_PAD)
    cell.paint("metal1", strap)
    return strap


def gate_via(cell, strap):
    """Via1 in the middle of a gate strap; returns its metal2 pad."""
    return cell.via("via1", strap.center_x, strap.center_y)


def tracks(cell, rows, order, top, x0, x1):
    """Metal2 tracks below a row of devices, one per net.

    ROWS pairs each placed device with the net of every source and drain
    strip, left to right. ORDER lists the nets from the track nearest the
    devices, whose top edge is at TOP. Each strip runs down on metal1 to
    its own track and lands there with a via.
    """
    found = {}
    for index, net in enumerate(order):
        y1 = top - index * TRACK_PITCH
        found[net] = cell.paint("metal2", Rect(x0, y1 - TRACK_HEIGHT, x1, y1))
    for placed, nets in rows:
        strips = placed.strips
        if len(nets) != len(strips):
            raise ValueError(f"{placed.device.model} has {len(strips)} strips, {len(nets)} nets given")
        for strip, net in zip(strips, nets):
            if net not in found:
                raise ValueError(f"no track for net {net}")
            track = found[net]
            if not (x0 <= strip.x0 and strip.x1 <= x1):
                raise ValueError(f"strip of net {net} lies outside the tracks")
            cell.paint("metal1", Rect(strip.x0, track.y0, strip.x1, strip.y0 + METAL1_WIDTH))
            cell.via("via1", strip.center_x, track.center_y)
    return found


def vertical(cell, layer, x, y0, y1, width=WIRE_WIDTH):
    low, high = sorted((y0, y1))
    return cell.paint(layer, Rect(x - width // 2, low, x - width // 2 + width, high))


def horizontal(cell, layer, y, x0, x1, width=WIRE_WIDTH):
    low, high = sorted((x0, x1))
    return cell.paint(layer, Rect(low, y - width // 2, high, y - width // 2 + width))

