# ------------------------------------------------------------------
# ring_cases.py   broken guard rings made from intact GDS
# ------------------------------------------------------------------
import json
from pathlib import Path

import klayout.db as db

ACTIV         = (1, 0)
CONT          = (6, 0)
METAL1        = (8, 0)
PSD           = (14, 0)
NWELL         = (31, 0)
INSTANCE_NAME = 61


# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------
def declare(gds, rings, cell=None):
    """Write CELL.rings.json beside GDS from (name, kind, guards) rows."""
    gds = Path(gds)
    data = {"cell": cell or gds.stem,
            "rings": [{"name": name, "kind": kind, "guards": list(guards)} for name, kind, guards in rings]}
    path = gds.with_name(f"{gds.stem}.rings.json")
    path.write_text(json.dumps(data, indent=1))
    return path


class Variant:
    """An intact GDS opened for editing, written to FOLDER/CELL.gds."""

    def __init__(self, gds, folder):
        self.source = Path(gds)
        self.path = Path(folder) / self.source.name
        self.layout = db.Layout()
        self.layout.read(str(self.source))
        self.top = self.layout.top_cell()

    def layer(self, pair):
        return self.layout.layer(*pair)

    def write(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(self.path))
        return self.path

    # Ring geometry, found from the top cell's own Activ
    def frame(self, kind):
        """Outer and inner box of the one ring of KIND."""
        activ = db.Region(self.top.shapes(self.layer(ACTIV))).merged()
        well = db.Region(self.top.begin_shapes_rec(self.layer(NWELL)))
        frames = []
        for polygon in activ.each():
            if polygon.holes() != 1:
                continue
            in_well = not (db.Region(polygon) & well).is_empty()
            if in_well == (kind == "nwell"):
                hole = db.Polygon(list(polygon.each_point_hole(0)))
                frames.append((polygon.bbox(), hole.bbox()))
        assert len(frames) == 1, f"{self.source} has {len(frames)} {kind} rings"
        return frames[0]

    def side(self, kind, side):
        """Strip of one side between the corners, and whether it runs along x."""
        outer, inner = self.frame(kind)
        return {
            "bottom": (db.Box(inner.left, outer.bottom, inner.right, inner.bottom), True),
            "top":    (db.Box(inner.left, inner.top, inner.right, outer.top), True),
            "left":   (db.Box(outer.left, inner.bottom, inner.left, inner.top), False),
            "right":  (db.Box(inner.right, inner.bottom, outer.right, inner.top), False),
        }[side]

    # Edits
    def erase(self, box, layers):
        for pair in layers:
            shapes = self.top.shapes(self.layer(pair))
            kept = db.Region(shapes) - db.Region(box)
            shapes.clear()
            shapes.insert(kept)

    def paint(self, box, layers):
        for pair in layers:
            self.top.shapes(self.layer(pair)).insert(box)

    def instance(self, name):
        found = [inst for inst in self.top.each_inst() if inst.property(INSTANCE_NAME) == name]
        assert len(found) == 1, f"{self.source} has {len(found)} instances {name}"
        return found[0]


# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------
def _across(strip, along_x, start, stop, reach=200):
    """A box from START to STOP along a side, reaching past it by REACH."""
    if along_x:
        return db.Box(start, strip.bottom - reach, stop, strip.top + reach)
    return db.Box(strip.left - reach, start, strip.right + reach, stop)


def cut(gds, folder, kind, side, length=2000):
    """A gap of LENGTH (nm) through the middle of one side."""
    variant = Variant(gds, folder)
    strip, along_x = variant.side(kind, side)
    middle = strip.center().x if along_x else strip.center().y
    box = _across(strip, along_x, middle - length // 2, middle + length // 2)
    variant.erase(box, [ACTIV, PSD, CONT, METAL1])
    return variant.write()


def open_metal(gds, folder, kind, side, length=500):
    """Metal1 alone cut through the middle of one side."""
    variant = Variant(gds, folder)
    strip, along_x = variant.side(kind, side)
    middle = strip.center().x if along_x else strip.center().y
    variant.erase(_across(strip, along_x, middle - length // 2, middle + length // 2), [METAL1])
    return variant.write()


def strip_contacts(gds, folder, kind, side):
    """No contacts on one side between its corner cuts."""
    variant = Variant(gds, folder)
    strip, along_x = variant.side(kind, side)
    start, stop = (strip.left, strip.right) if along_x else (strip.bottom, strip.top)
    variant.erase(_across(strip, along_x, start, stop, reach=0), [CONT])
    return variant.write()


def contact_gap(gds, folder, kind, side, length):
    """A stretch of exactly LENGTH (nm) without contact in one side.

    The stretch starts at the centre of the side's middle cut and ends
    inside a later cut, which is trimmed, so the gap is LENGTH itself.
    """
    variant = Variant(gds, folder)
    strip, along_x = variant.side(kind, side)
    boxes = [shape.bbox() for shape in variant.top.shapes(variant.layer(CONT)).each()]
    cuts = [box for box in boxes if strip.contains(box.center())]
    spans = sorted((box.left, box.right) if along_x else (box.bottom, box.top) for box in cuts)
    low, high = spans[len(spans) // 2]
    start = (low + high) // 2
    stop = start + length
    assert any(first < stop < last for first, last in spans), f"{length} nm from a cut centre ends between cuts"
    variant.erase(_across(strip, along_x, start, stop), [CONT])
    return variant.write()


def bump(gds, folder, kind, side, width=1000, height=300):
    """A tap stub on the outer edge of one side, so the ring is no frame."""
    variant = Variant(gds, folder)
    outer, _ = variant.frame(kind)
    strip, along_x = variant.side(kind, side)
    if along_x:
        x = strip.center().x - width // 2
        y = outer.bottom - height if side == "bottom" else outer.top
        box = db.Box(x, y, x + width, y + height)
    else:
        y = strip.center().y - width // 2
        x = outer.left - height if side == "left" else outer.right
        box = db.Box(x, y, x + height, y + width)
    variant.paint(box, [ACTIV, PSD] if kind == "ptap" else [ACTIV])
    return variant.write()


def move_out(gds, folder, kind, name):
    """Instance NAME moved below the ring of KIND, clear of it."""
    variant = Variant(gds, folder)
    outer, _ = variant.frame(kind)
    variant.instance(name).transform(db.Trans(0, -(outer.height() + 2000)))
    return variant.write()


def rewrite(gds, folder):
    """The GDS as KLayout writes it back, with no edit."""
    return Variant(gds, folder).write()


def rename(gds, folder, old, new):
    """Instance OLD carrying the name NEW as well."""
    variant = Variant(gds, folder)
    variant.instance(old).set_property(INSTANCE_NAME, new)
    return variant.write()


# ------------------------------------------------------------------
# Drawn from nothing
# ------------------------------------------------------------------
def frames_and_devices(folder, frames, devices, name="rings"):
    """A cell of bare p-tap frames and 1 um square devices.

    FRAMES are (x0, y0, x1, y1) inner boxes in nm, each ringed by Activ
    and pSD 360 nm wide. DEVICES maps instance names to lower-left
    corners in nm.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    device = layout.create_cell("device")
    device.shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 1000, 1000))

    for x0, y0, x1, y1 in frames:
        inner = db.Box(x0, y0, x1, y1)
        frame = db.Region(inner.enlarged(360, 360)) - db.Region(inner)
        for pair in (ACTIV, PSD):
            top.shapes(layout.layer(*pair)).insert(frame)
    for instance_name, (x, y) in devices.items():
        instance = top.insert(db.CellInstArray(device.cell_index(), db.Trans(x, y)))
        instance.set_property(INSTANCE_NAME, instance_name)

    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
