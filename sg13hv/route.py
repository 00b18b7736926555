# ------------------------------------------------------------------
# route.py   gate straps, source and drain tracks, stubs
# ------------------------------------------------------------------
from .geometry import Rect
from .kit import METAL1_WIDTH, VIA_PAD

# Tracks are as tall as a via pad and one pad apart
TRACK_HEIGHT = VIA_PAD
TRACK_PITCH = 2 * VIA_PAD
WIRE_WIDTH = VIA_PAD


def pad_strap(cell, first, last):
    """Metal1 strap over a row of gate pads from FIRST to LAST; returns it."""
    return cell.paint("metal1", Rect(first.x0, first.y0, last.x1, first.y0 + VIA_PAD))


def gate_strap(cell, placed):
    """Join the gate pads of one device on metal1; returns the strap."""
    return pad_strap(cell, placed.gate_pads[0], placed.gate_pads[-1])


def gate_via(cell, strap, x=None):
    """Via1 on a gate strap, in its middle unless X is given; returns its metal2 pad."""
    x = strap.center_x if x is None else x
    if not (strap.x0 <= x - VIA_PAD // 2 and x + VIA_PAD // 2 <= strap.x1):
        raise ValueError(f"gate via at x = {x} nm does not fit on its strap")
    return cell.via("via1", x, strap.center_y)


def _strips(rows, x0, x1):
    """Every source and drain strip of ROWS with its net, inside x0 to x1."""
    for placed, nets in rows:
        strips = placed.strips
        if len(nets) != len(strips):
            raise ValueError(f"{placed.device.model} has {len(strips)} strips, {len(nets)} nets given")
        for strip, net in zip(strips, nets):
            if not (x0 <= strip.x0 and strip.x1 <= x1):
                raise ValueError(f"strip of net {net} lies outside the tracks")
            yield strip, net


def tracks(cell, rows, order, top, x0, x1, above=()):
    """Metal2 tracks below a row of devices, one per net.

    ROWS pairs each placed device with the net of every source and drain
    strip, left to right. ORDER lists the nets from the track nearest the
    devices, whose top edge is at TOP. Each strip runs down on metal1 to
    its own track and lands there with a via. Strips of the nets in ABOVE
    leave upwards and are left to upper_track.
    """
    found = dict(_track_stack(cell, order, top, x0, x1))
    for strip, net in _strips(rows, x0, x1):
        if net in above:
            continue
        if net not in found:
            raise ValueError(f"no track for net {net}")
        track = found[net]
        cell.paint("metal1", Rect(strip.x0, track.y0, strip.x1, strip.y0 + METAL1_WIDTH))
        cell.via("via1", strip.center_x, track.center_y)
    return found


def upper_track(cell, rows, net, bottom, x0, x1):
    """A metal2 track of NET above a row of devices, bottom edge at BOTTOM.

    Each strip of NET gets a via1 at its top end and a metal2 riser that
    crosses the gate strap up to the track, so the net never runs beside
    the nets that tracks() takes below the row.
    """
    track = cell.paint("metal2", Rect(x0, bottom, x1, bottom + TRACK_HEIGHT))
    for strip, strip_net in _strips(rows, x0, x1):
        if strip_net != net:
            continue
        if strip.height < VIA_PAD:
            raise ValueError(f"strip of net {net} is too short for a via")
        pad = cell.via("via1", strip.center_x, strip.y1 - VIA_PAD // 2)
        vertical(cell, "metal2", strip.center_x, pad.y0, track.y1)
    return track


def vertical(cell, layer, x, y0, y1, width=WIRE_WIDTH):
    low, high = sorted((y0, y1))
    return cell.paint(layer, Rect(x - width // 2, low, x - width // 2 + width, high))


def horizontal(cell, layer, y, x0, x1, width=WIRE_WIDTH):
    low, high = sorted((x0, x1))
    return cell.paint(layer, Rect(low, y - width // 2, high, y - width // 2 + width))


def lead_out(cell, net, track, left):
    """Extend TRACK on metal2 to x = LEFT and make port NET at its end."""
    cell.paint("metal2", Rect(left, track.y0, track.x0, track.y1))
    return cell.port(net, "metal2", Rect(left, track.y0, left + WIRE_WIDTH, track.y1))


def lead_up(cell, net, pad, top):
    """A metal2 stub from via PAD up to y = TOP with port NET at its end."""
    stub = vertical(cell, "metal2", pad.center_x, pad.y0, top)
    return cell.port(net, "metal2", Rect(stub.x0, top - WIRE_WIDTH, stub.x1, top))


def _track_stack(cell, order, top, x0, x1):
    """Metal2 tracks of ORDER going down from TOP, as (net, track) pairs."""
    found = []
    for index, net in enumerate(order):
        y1 = top - index * TRACK_PITCH
        found.append((net, cell.paint("metal2", Rect(x0, y1 - TRACK_HEIGHT, x1, y1))))
    return found


def bus(cell, rows, order, top, x0, x1):
    """Metal2 tracks below a row, each strip running on metal1 past all of them.

    ORDER lists the nets from the track nearest the devices, whose top edge
    is at TOP, and a net may hold more than one track. Each strip lands with
    a via on every track of its net, so every strip has the same length and
    crosses the same tracks. Returns (net, track) pairs in ORDER.
    """
    found = _track_stack(cell, order, top, x0, x1)
    bottom = found[-1][1].y0
    for strip, net in _strips(rows, x0, x1):
        own = [track for name, track in found if name == net]
        if not own:
            raise ValueError(f"no track for net {net}")
        cell.paint("metal1", Rect(strip.x0, bottom, strip.x1, strip.y0 + METAL1_WIDTH))
        for track in own:
            cell.via("via1", strip.center_x, track.center_y)
    return found


def tie_gate(cell, placed, finger, strip):
    """Join the gate pad of FINGER to source/drain strip STRIP on metal1.

    Used for dummies, whose gate takes the net of their outer strip. The
    pad lies beyond the strip's end, so the joint goes round that end.
    """
    pad = placed.gate_pads[finger]
    side = placed.strips[strip]
    if pad.y0 >= side.y1:
        cell.paint("metal1", Rect(side.x0, side.y1 - METAL1_WIDTH, side.x1, pad.y1))
    elif pad.y1 <= side.y0:
        cell.paint("metal1", Rect(side.x0, pad.y0, side.x1, side.y0 + METAL1_WIDTH))
    else:
        raise ValueError("gate pad lies beside the strip, not beyond its end")
    return cell.paint("metal1", Rect(min(side.x0, pad.x0), pad.y0, max(side.x1, pad.x1), pad.y1))
