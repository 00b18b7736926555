# ------------------------------------------------------------------
# guard.py   closed, contacted guard rings
# ------------------------------------------------------------------
from .cell import Cell
from .geometry import Rect
from .kit import ACTIVE_CONTACT_ENCLOSURE, CONTACT_SIZE, KIT

RING_WIDTH = 360
CONTACT_WIDTH = 200
METAL_WIDTH = 300
WELL_ENCLOSURE = 400
MIN_INNER = 1000

# Space from a device's core to the inner edge of its ring. At 500 nm the
# kit's deck reports TGO.b, the thick-oxide marker to outside Activ.
DEVICE_CLEARANCE = 600

RINGS = {
    "ptap": {"diffusion": "psd", "contact": "psc", "net": "VSS", "well": False},
    "nwell": {"diffusion": "nsd", "contact": "nsc", "net": "VDD", "well": True},
}


def _frame(outer, width):
    """Four sides of a ring of WIDTH inside OUTER."""
    return [
        Rect(outer.x0, outer.y0, outer.x1, outer.y0 + width),
        Rect(outer.x0, outer.y1 - width, outer.x1, outer.y1),
        Rect(outer.x0, outer.y0, outer.x0 + width, outer.y1),
        Rect(outer.x1 - width, outer.y0, outer.x1, outer.y1),
    ]


def tap(cell, kind, rect):
    """A contacted tap strip of RECT in CELL; returns its Metal1.

    The strip is at least RING_WIDTH across, with a contact strip and
    Metal1 along its middle.
    """
    style = RINGS[kind]
    across = min(rect.width, rect.height)
    if across < RING_WIDTH:
        raise ValueError(f"tap {across} nm across is under {RING_WIDTH} nm")
    cell.paint(style["diffusion"], rect)
    metal = cell.paint("metal1", rect.grown(-(across - METAL_WIDTH) // 2))
    cell.paint(style["contact"], rect.grown(-(across - CONTACT_WIDTH) // 2))
    return metal


def guard_ring(kind, inner, name=None, kit=KIT):
    """A closed tap ring whose inner edge is INNER (a Rect in nm).

    A p-tap ring ties the substrate (port VSS); an n-well ring sits in an
    n-well that also fills its inside (port VDD).
    """
    if kind not in RINGS:
        raise ValueError(f"unknown guard ring {kind!r}; known: {', '.join(RINGS)}")
    if inner.width < MIN_INNER or inner.height < MIN_INNER:
        raise ValueError(f"guard ring inside {inner.width} x {inner.height} nm is under {MIN_INNER} nm")
    if CONTACT_WIDTH < CONTACT_SIZE or RING_WIDTH - CONTACT_WIDTH < 2 * ACTIVE_CONTACT_ENCLOSURE:
        raise ValueError("guard ring contact does not fit its diffusion")
    style = RINGS[kind]
    cell = Cell(name or f"guard_ring_{kind}", kit)
    outer = inner.grown(RING_WIDTH)

    if style["well"]:
        cell.paint("nwell", outer.grown(WELL_ENCLOSURE))
    sides = [tap(cell, kind, side) for side in _frame(outer, RING_WIDTH)]

    left = sides[2]
    cell.port(style["net"], "metal1", Rect(left.x0, left.center_y - 150, left.x1, left.center_y + 150))
    return cell


def ptap_ring(inner, name=None, kit=KIT):
    return guard_ring("ptap", inner, name, kit)


def nwell_ring(inner, name=None, kit=KIT):
    return guard_ring("nwell", inner, name, kit)
