# ------------------------------------------------------------------
# devices.py   hv MOS wrappers over the kit's Magic generators
# ------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import magic
from .geometry import Rect, bounding
from .kit import GRID, KIT, check_kit

# Minimum channel length of each model, in nanometres
MOS_MODELS = {
    "sg13_hv_nmos": {"min_length": 450, "contact": "hvndiffc", "well": None},
    "sg13_hv_pmos": {"min_length": 400, "contact": "hvpdiffc", "well": "nwell"},
}
MIN_FINGER_WIDTH = 300
SIZE_GRID = 10

# Gate contacts on top only, so the source and drain straps can leave
# downwards; vias are drawn by the router, not by the generator.
GENERATOR_OPTIONS = "topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0 m 1"


class DeviceError(ValueError):
    pass


def _on_size_grid(value, what):
    try:
        nanometres = round(float(value) * 1000)
    except (TypeError, ValueError) as error:
        raise DeviceError(f"{what} {value!r} is not a number") from error
    if abs(float(value) * 1000 - nanometres) > 1e-6 or nanometres % SIZE_GRID:
        raise DeviceError(f"{what} {value} um is off the {SIZE_GRID} nm grid")
    return nanometres


@dataclass(frozen=True)
class Mos:
    """One hv MOS: finger width and length in nanometres."""
    model: str
    finger_width: int
    length: int
    fingers: int

    @property
    def width_um(self):
        return self.finger_width / 1000

    @property
    def length_um(self):
        return self.length / 1000

    def gencell_arguments(self):
        return (f"w {self.finger_width / 1000:.3f} l {self.length / 1000:.3f} "
                f"nf {self.fingers} {GENERATOR_OPTIONS}")


def mos(model, w, l, fingers, kit=KIT):
    """Check one device's parameters: w is the width of one finger in um."""
    check_kit(kit)
    if model not in MOS_MODELS:
        raise DeviceError(f"unknown device {model!r}; known: {', '.join(sorted(MOS_MODELS))}")
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise DeviceError(f"finger count {fingers!r} is not a whole number")
    if fingers < 1:
        raise DeviceError(f"finger count {fingers} is under 1")
    length = _on_size_grid(l, "channel length")
    minimum = MOS_MODELS[model]["min_length"]
    if length < minimum:
        raise DeviceError(f"channel length {l} um is under the {model} minimum of {minimum / 1000} um")
    width = _on_size_grid(w, "finger width")
    if width < MIN_FINGER_WIDTH:
        raise DeviceError(f"finger width {w} um is under {MIN_FINGER_WIDTH / 1000} um")
    return Mos(model, width, length, fingers)


def split_width(total_um, fingers):
    """Finger width in um for a total width, as the schematic gives it."""
    return round(total_um / fingers, 6)


# ==================================================================
# Geometry read back from the generator
# ==================================================================

@dataclass
class Layout:
    """Shapes of one generated device in its own coordinates (nm)."""
    bbox: Rect
    contacts: list          # source and drain contacts, left to right
    strips: list            # metal1 over each of them
    gate_contacts: list     # poly contacts, left to right
    gate_pads: list         # metal1 over each of them
    well: Rect = None
    core: Rect = None        # everything but the well
    layers: dict = field(default_factory=dict)


def read_mag(path):
    """Rectangles by layer from a .mag file, in nanometres."""
    text = Path(path).read_text()
    scale = re.search(r"^magscale (\d+) (\d+)$", text, re.M)
    if not scale:
        raise DeviceError(f"{path} has no magscale line")
    unit = 10 * int(scale.group(1)) / int(scale.group(2))
    if unit != GRID:
        raise DeviceError(f"{path}: unexpected Magic unit of {unit} nm")
    layers = {}
    layer = None
    for line in text.splitlines():
        heading = re.match(r"^<< (\S+) >>$", line)
        if heading:
            layer = heading.group(1)
            continue
        if line.startswith("rect ") and layer is not None:
            parts = line.split()
            if len(parts) != 5:
                raise DeviceError(f"{path}: cannot read {line!r}")
            x0, y0, x1, y1 = (int(value) * GRID for value in parts[1:])
            layers.setdefault(layer, []).append(Rect(x0, y0, x1, y1))
    return layers


def _touching(rect, others):
    return [other for other in others
            if other.x0 <= rect.x1 and rect.x0 <= other.x1 and other.y0 <= rect.y1 and rect.y0 <= other.y1]


def describe(layers, model, bbox_size=None):
    kind = MOS_MODELS[model]
    contacts = sorted(layers.get(kind["contact"], []), key=lambda rect: rect.x0)
    gates = sorted(layers.get("polycont", []), key=lambda rect: rect.x0)
    metal = layers.get("metal1", [])
    if not contacts or not gates:
        raise DeviceError(f"generated {model} has no {kind['contact']} or polycont shapes")
    strips = [bounding([contact] + _touching(contact, metal)) for contact in contacts]
    pads = [bounding([gate] + _touching(gate, metal)) for gate in gates]
    bbox = bounding(rect for rects in layers.values() for rect in rects)
    if bbox_size is not None and (bbox.width, bbox.height) != bbox_size:
        raise DeviceError(f"generated {model}: bounding box {bbox} does not match Magic's {bbox_size}")
    well = None
    if kind["well"]:
        wells = layers.get(kind["well"], [])
        if not wells:
            raise DeviceError(f"generated {model} has no {kind['well']}")
        well = bounding(wells)
    core = bounding(rect for layer, rects in layers.items() if layer != kind["well"] for rect in rects)
    return Layout(bbox, contacts, strips, gates, pads, well, core, layers)


_probed = {}


def probe(device, root="build/probe"):
    """Generate DEVICE once in Magic and read its shapes back."""
    if device in _probed:
        return _probed[device]
    name = f"{device.model}_{device.finger_width}_{device.length}_{device.fingers}"
    folder = magic.run_folder(root, name)
    body = (
        "drc off\n"
        "load probe -silent\n"
        "cellname delete (UNNAMED)\n"
        "box 0um 0um 0um 0um\n"
        f"magic::gencell sg13g2::{device.model} x1 {device.gencell_arguments()}\n"
        "select cell x1\n"
        "puts \"PROBE BOX [box values]\"\n"
        "puts \"PROBE CELL [instance list celldef x1]\"\n"
        "writeall force\n")
    output = magic.run(body, folder)
    found = dict(re.findall(r"^PROBE (BOX|CELL) (.*)$", output, re.M))
    if set(found) != {"BOX", "CELL"}:
        raise DeviceError(f"Magic did not report the generated {device.model} in {folder}")
    x0, y0, x1, y1 = (round(float(value) * 1000) for value in found["BOX"].split())
    mag = folder / f"{found['CELL'].strip()}.mag"
    if not mag.is_file():
        raise DeviceError(f"Magic wrote no {mag}")
    layout = describe(read_mag(mag), device.model, (x1 - x0, y1 - y0))
    _probed[device] = layout
    return layout


@dataclass
class Placed:
    """A generated device at a place in a cell; shapes in cell coordinates."""
    device: Mos
    layout: Layout
    x: int            # lower-left corner of the generator's bounding box
    y: int

    @property
    def dx(self):
        return self.x - self.layout.bbox.x0

    @property
    def dy(self):
        return self.y - self.layout.bbox.y0

    def _move(self, rect):
        return rect.moved(self.dx, self.dy)

    @property
    def bbox(self):
        return self._move(self.layout.bbox)

    @property
    def core(self):
        return self._move(self.layout.core)

    @property
    def strips(self):
        return [self._move(rect) for rect in self.layout.strips]

    @property
    def gate_pads(self):
        return [self._move(rect) for rect in self.layout.gate_pads]

    @property
    def well(self):
        return None if self.layout.well is None else self._move(self.layout.well)
