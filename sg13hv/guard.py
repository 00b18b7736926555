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
    for side in _frame(outer, RING_WIDTH):
        cell.paint(style["diffusion"], side)
    metal_inset = (RING_WIDTH - METAL_WIDTH) // 2
    metal_sides = _frame(outer.grown(-metal_inset), METAL_WIDTH)
    for side in metal_sides:
        cell.paint("metal1", side)
    contact_inset = (RING_WIDTH - CONTACT_WIDTH) // 2
    for side in _frame(outer.grown(-contact_inset), CONTACT_WIDTH):
        cell.paint(style["contact"], side)

    left = metal_sides[2]
    cell.port(style["net"], "metal1", Rect(left.x0, left.center_y - 150, left.x1, left.center_y + 150))
    return cell


def ptap_ring(inner, name=None, kit=KIT):
    return guard_ring("ptap", inner, name, kit)


def nwell_ring(inner, name=None, kit=KIT):
    return guard_ring("nwell", inner, name, kit)
