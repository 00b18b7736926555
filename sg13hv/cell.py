# ------------------------------------------------------------------
# cell.py   a flat cell of shapes, generated devices and ports
# ------------------------------------------------------------------
import re
from dataclasses import dataclass

from .devices import Placed, probe
from .geometry import Rect, bounding, centered
from .kit import KIT, VIA_PAD, VIA_SIZE, check_kit

PAINT_LAYERS = {
    "nwell", "psd", "nsd", "psc", "nsc",
    "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
    "via5", "metal6", "via6", "metal7",
}
PORT_LAYERS = {"metal1", "metal2", "metal3", "metal4", "metal5", "metal6", "metal7"}

# Each via with its metals, the contact that Magic cuts and the pads on
# the lower and upper metal. Metal6 and Metal7 are TopMetal1 and 2; a
# TopVia1 contact of 0.62 um holds one 0.42 um cut (TV1.a, TV1.c), and a
# TopVia2 contact of 1.9 um one 0.9 um cut (TV2.a, TV2.c), and TopMetal1
# is at least 1.64 um wide (TM1.a) and TopMetal2 2 um (TM2.a).
VIAS = {
    "via1": ("metal1", "metal2", VIA_SIZE, VIA_PAD, VIA_PAD),
    "via2": ("metal2", "metal3", VIA_SIZE, VIA_PAD, VIA_PAD),
    "via3": ("metal3", "metal4", VIA_SIZE, VIA_PAD, VIA_PAD),
    "via4": ("metal4", "metal5", VIA_SIZE, VIA_PAD, VIA_PAD),
    "via5": ("metal5", "metal6", 620, 620, 1640),
    "via6": ("metal6", "metal7", 1900, 1900, 2000),
}
VIA_LAYERS = {name: (lower, upper) for name, (lower, upper, *_) in VIAS.items()}


@dataclass(frozen=True)
class Pin:
    layer: str
    rect: Rect


@dataclass(frozen=True)
class RingDeclaration:
    """A guard ring and the devices inside it, by index into Cell.devices."""
    name: str
    kind: str
    guards: tuple


class Cell:
    """Layout of one cell: paint, generated devices and labelled ports.

    A cell that is added to another is copied into it flat, and its ports
    become pins of the parent that routing can find by name.
    """

    def __init__(self, name, kit=KIT):
        check_kit(kit)
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
            raise ValueError(f"bad cell name {name!r}")
        self.name = name
        self.kit = kit
        self.shapes = []
        self.devices = []
        self.ports = {}
        self.pins = {}
        self.rings = []

    # Drawing
    def paint(self, layer, rect):
        if layer not in PAINT_LAYERS:
            raise ValueError(f"layer {layer!r} is not one this library paints")
        if rect.width <= 0 or rect.height <= 0:
            raise ValueError(f"empty {layer} rectangle {rect}")
        self.shapes.append((layer, rect))
        return rect

    def via(self, layer, x, y, size=None):
        """A via centred at (x, y) with a pad on both metals; returns the upper pad.

        SIZE widens the contact into an array of cuts, and each pad to at
        least the contact.
        """
        lower, upper, contact, lower_pad, upper_pad = VIAS[layer]
        if size is not None:
            if size < contact:
                raise ValueError(f"{layer} of {size} nm is under its {contact} nm contact")
            contact, lower_pad, upper_pad = size, max(lower_pad, size), max(upper_pad, size)
        self.paint(layer, centered(x, y, contact, contact))
        self.paint(lower, centered(x, y, lower_pad, lower_pad))
        return self.paint(upper, centered(x, y, upper_pad, upper_pad))

    def place(self, device, x, y, root="build/probe"):
        """Generate DEVICE with the lower-left corner of its core at (x, y).

        The core is the device without the n-well that the generator draws
        around a PMOS, so devices in one well can sit closer than their
        wells' edges.
        """
        layout = probe(device, root)
        x -= layout.core.x0 - layout.bbox.x0
        y -= layout.core.y0 - layout.bbox.y0
        placed = Placed(device, layout, x, y)
        self.devices.append(placed)
        return placed

    def port(self, name, layer, rect):
        if layer not in PORT_LAYERS:
            raise ValueError(f"port {name} must be on metal, not {layer}")
        if name in self.ports:
            raise ValueError(f"port {name} is defined twice in {self.name}")
        if not any(shape_layer == layer and _covers(shape, rect) for shape_layer, shape in self.shapes):
            raise ValueError(f"port {name} of {self.name} is not on drawn {layer}")
        self.ports[name] = Pin(layer, rect)
        return rect

    def declare_ring(self, name, kind, guarded):
        """Record that ring NAME of KIND encloses the placed devices GUARDED.

        The ring check reads the declaration beside the GDS and finds the
        devices by their instance names.
        """
        indices = []
        for placed in guarded:
            matches = [index for index, device in enumerate(self.devices) if device is placed]
            if not matches:
                raise ValueError(f"ring {name} guards a device that is not placed in {self.name}")
            indices.append(matches[0])
        if not indices:
            raise ValueError(f"ring {name} of {self.name} guards no device")
        if any(ring.name == name for ring in self.rings):
            raise ValueError(f"ring {name} is declared twice in {self.name}")
        self.rings.append(RingDeclaration(name, kind, tuple(indices)))

    def instance_name(self, index):
        return f"x{index + 1}"

    def add(self, other, dx=0, dy=0, prefix=""):
        """Copy OTHER into this cell, moved by (dx, dy)."""
        if other.kit != self.kit:
            raise ValueError(f"{other.name} is drawn for {other.kit}, {self.name} for {self.kit}")
        offset = len(self.devices)
        self.rings.extend(RingDeclaration(prefix + ring.name, ring.kind,
                                          tuple(index + offset for index in ring.guards))
                          for ring in other.rings)
        self.shapes.extend((layer, rect.moved(dx, dy)) for layer, rect in other.shapes)
        self.devices.extend(Placed(d.device, d.layout, d.x + dx, d.y + dy) for d in other.devices)
        for name, pin in list(other.ports.items()) + list(other.pins.items()):
            self.pins[prefix + name] = Pin(pin.layer, pin.rect.moved(dx, dy))
        return self

    # Extent
    def bbox(self):
        rects = [rect for _, rect in self.shapes] + [device.bbox for device in self.devices]
        rects += [device.well for device in self.devices if device.well is not None]
        return bounding(rects)


def _covers(outer, inner):
    return outer.x0 <= inner.x0 and outer.y0 <= inner.y0 and inner.x1 <= outer.x1 and inner.y1 <= outer.y1
