# ------------------------------------------------------------------
# ringcheck.py   guard-ring rule on the GDS written by Magic
# ------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "activ":   (1, 0),
    "gatpoly": (5, 0),
    "cont":    (6, 0),
    "metal1":  (8, 0),
    "psd":     (14, 0),
    "nwell":   (31, 0),
}
KINDS         = ("ptap", "nwell")
INSTANCE_NAME = 61
GDS_HEADER    = b"\x00\x06\x00\x02"

# Longest stretch of a ring side without a contact, ends included. Magic's
# arrays leave 0.18 um between cuts and up to 0.36 um beside the corner
# cuts. At 1.0 um two missing cuts in a row pass (0.86 um), three fail.
MAX_CONTACT_GAP = 1.0

DECLARATION_KEYS = {"cell", "rings"}
RING_KEYS        = {"name", "kind", "guards"}


class RingError(Exception):
    pass


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------
def declaration_path(gds):
    gds = Path(gds)
    return gds.with_name(f"{gds.stem}.rings.json")


def read_declaration(path):
    """The checked contents of a CELL.rings.json."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"no ring declaration {path}")
    try:
        text = path.read_text()
        data = json.loads(text)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RingError(f"cannot read ring declaration {path}: {error}") from error

    if not isinstance(data, dict) or set(data) != DECLARATION_KEYS:
        raise RingError(f"{path} must hold exactly the keys {', '.join(sorted(DECLARATION_KEYS))}")
    if not isinstance(data["cell"], str) or not data["cell"]:
        raise RingError(f"{path}: cell must be a name")
    rings = data["rings"]
    if not isinstance(rings, list) or not rings:
        raise RingError(f"{path}: rings must be a list of at least one ring")

    names = set()
    for index, ring in enumerate(rings, 1):
        where = f"{path}: ring {index}"
        if not isinstance(ring, dict) or set(ring) != RING_KEYS:
            raise RingError(f"{where} must hold exactly the keys {', '.join(sorted(RING_KEYS))}")
        if not isinstance(ring["name"], str) or not ring["name"]:
            raise RingError(f"{where}: name must be a string")
        if ring["name"] in names:
            raise RingError(f"{where}: ring {ring['name']} is declared twice")
        names.add(ring["name"])
        if ring["kind"] not in KINDS:
            raise RingError(f"{where}: kind {ring['kind']!r} is not one of {', '.join(KINDS)}")
        guards = ring["guards"]
        if (not isinstance(guards, list) or not guards
                or not all(isinstance(guard, str) and guard for guard in guards)):
            raise RingError(f"{where}: guards must be a list of instance names")
        if len(set(guards)) != len(guards):
            raise RingError(f"{where}: an instance is listed twice in guards")
    return data


def read_layout(path):
    """The layout and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"no GDS {path}")
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise RingError(f"cannot read {path}: {error}") from error
    if header != GDS_HEADER:
        raise RingError(f"{path} is not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


# ------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------
class Flat:
    """The top cell's layers, flattened, and its named instances."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            index = layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            self.regions[name] = region.merged()

        self.instances = {}
        self.twice = set()
        for instance in top.each_inst():
            name = instance.property(INSTANCE_NAME)
            if name is None:
                continue
            name = str(name)
            if name in self.instances:
                self.twice.add(name)
            self.instances[name] = instance

    def taps(self, kind):
        activ = self.regions["activ"]
        if kind == "ptap":
            return ((activ & self.regions["psd"]) - self.regions["nwell"]).merged()
        return ((activ & self.regions["nwell"]) - self.regions["psd"]).merged()

    def core(self, name):
        """Activ and GatPoly of instance NAME, flattened into the top cell."""
        instance = self.instances[name]
        core = db.Region()
        for layer in ("activ", "gatpoly"):
            index = self.layout.find_layer(*LAYERS[layer])
            if index is None:
                continue
            shapes = db.Region(instance.cell.begin_shapes_rec(index))
            for trans in instance.cell_inst.each_cplx_trans():
                core += shapes.transformed(trans)
        return core.merged()


def _hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def _hole(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


def _within(inner, outer):
    return (inner - outer).is_empty()


def _longest_gap(spans, start, stop):
    """Longest stretch of START..STOP that no span covers."""
    longest = 0
    reached = start
    for low, high in sorted(spans):
        longest = max(longest, low - reached)
        reached = max(reached, high)
    return max(longest, stop - reached)


def _sides(outer, inner):
    """Four sides of a frame as (name, strip, along x)."""
    return [
        ("bottom", db.Box(outer.left, outer.bottom, outer.right, inner.bottom), True),
        ("top",    db.Box(outer.left, inner.top, outer.right, outer.top), True),
        ("left",   db.Box(outer.left, outer.bottom, inner.left, outer.top), False),
        ("right",  db.Box(inner.right, outer.bottom, outer.right, outer.top), False),
    ]


def _box_text(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def _names(names):
    return ", ".join(names)


# ------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------
def check_ring(flat, ring):
    """Reasons that RING fails in FLAT; empty when it passes."""
    kind = ring["kind"]
    guards = ring["guards"]
    dbu = flat.layout.dbu

    # Guarded instances
    missing = [name for name in guards if name not in flat.instances]
    if missing:
        return [f"instance {_names(missing)} not found in {flat.top.name}"]
    twice = [name for name in guards if name in flat.twice]
    if twice:
        return [f"instance name {_names(twice)} is used more than once in {flat.top.name}"]
    cores = {name: flat.core(name) for name in guards}
    empty = [name for name, core in cores.items() if core.is_empty()]
    if empty:
        return [f"instance {_names(empty)} has no Activ or GatPoly"]

    # Closed diffusion around every core
    frames = [polygon for polygon in flat.taps(kind).each() if polygon.holes() == 1]
    held = []
    for polygon in frames:
        hole = _hole(polygon)
        held.append([name for name in guards if _within(cores[name], hole)])
    whole = [polygon for polygon, inside in zip(frames, held) if len(inside) == len(guards)]
    if len(whole) > 1:
        return [f"{len(whole)} closed {kind} rings hold {_names(guards)}, the declaration cannot tell them apart"]
    if not whole:
        best = max(range(len(frames)), key=lambda index: len(held[index]), default=None)
        if best is None or not held[best]:
            return [f"{_names(guards)} unguarded, no closed {kind} ring around them"]
        outside = [name for name in guards if name not in held[best]]
        return [f"{_names(outside)} outside the {kind} ring at {_box_text(frames[best].bbox(), dbu)}"
                f" that holds {_names(held[best])}"]
    frame = whole[0]

    # Rectangular frame
    outer = frame.bbox()
    hole = _hole(frame)
    inner = hole.bbox()
    if not (_hull(frame) ^ db.Region(outer)).is_empty() or not (hole ^ db.Region(inner)).is_empty():
        return [f"{kind} ring at {_box_text(outer, dbu)} is not a rectangular frame"]
    ring_activ = db.Region(frame)

    # Metal1 loop
    reasons = []
    metal = (flat.regions["metal1"] & ring_activ).merged()
    loops = list(metal.each())
    if len(loops) != 1:
        reasons.append(f"Metal1 on the {kind} ring is not one closed loop but {len(loops)} pieces")
    elif loops[0].holes() != 1:
        reasons.append(f"Metal1 on the {kind} ring is not one closed loop but has {loops[0].holes()} holes")
    elif not _within(hole, _hole(loops[0])):
        reasons.append(f"Metal1 on the {kind} ring does not run around the ring")

    # Contacts along every side
    contacts = flat.regions["cont"] & ring_activ & metal
    limit = round(MAX_CONTACT_GAP / dbu)
    for side, strip, along_x in _sides(outer, inner):
        boxes = [polygon.bbox() for polygon in (contacts & db.Region(strip)).each()]
        if along_x:
            gap = _longest_gap([(box.left, box.right) for box in boxes], strip.left, strip.right)
        else:
            gap = _longest_gap([(box.bottom, box.top) for box in boxes], strip.bottom, strip.top)
        if gap > limit:
            reasons.append(f"{side} side has {gap * dbu:.3f} um without a contact"
                           f" (limit {MAX_CONTACT_GAP:.3f} um)")
    return reasons


def check(gds):
    """Result lines of one GDS and whether every ring passed."""
    gds = Path(gds)
    try:
        layout, top = read_layout(gds)
        declaration = read_declaration(declaration_path(gds))
        if top.name != declaration["cell"] or gds.stem != declaration["cell"]:
            raise RingError(f"{gds} holds cell {top.name}, its declaration names {declaration['cell']}")
        flat = Flat(layout, top)
    except RingError as error:
        return [f"{gds}: FAIL {error}"], False

    lines = []
    passed = True
    for ring in declaration["rings"]:
        reasons = check_ring(flat, ring)
        label = f"{top.name} {ring['name']} ({ring['kind']})"
        if reasons:
            passed = False
            lines.append(f"{label}: FAIL {'; '.join(reasons)}")
        else:
            lines.append(f"{label}: pass")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="check the guard rings declared beside each GDS")
    parser.add_argument("gds", nargs="+", help="build/gds/CELL.gds, with CELL.rings.json beside it")
    arguments = parser.parse_args(argv)
    status = 0
    for gds in arguments.gds:
        lines, passed = check(gds)
        print("\n".join(lines))
        if not passed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
