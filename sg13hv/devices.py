# ------------------------------------------------------------------
# devices.py   hv MOS wrappers over the kit's Magic generators
# ------------------------------------------------------------------
import numbers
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

# Size limits in nanometres
# Every upper bound lies under the smallest legal size in nm read as um,
# so a size in nanometres passed to mos() is refused.
MIN_FINGER_WIDTH = 300
MAX_FINGER_WIDTH = 100000   # 0.30 um typed as 300 would be a 300 um finger
MAX_LENGTH       = 100000   # 0.40 um typed as 400 would be a 400 um channel
MAX_FINGERS      = 100      # a finger width in nm given as the count is 300 or more
SIZE_GRID        = 10

# Gate contacts on top only, so the source and drain straps can leave
# downwards; vias are drawn by the router, not by the generator.
GENERATOR_OPTIONS = "topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0 m 1"


# Magic's lambda on this kit, in nanometres
LAMBDA = 10


class DeviceError(ValueError):
    pass


# ==================================================================
# Parameter checks
# ==================================================================

def _micrometres(nanometres):
    # Integer arithmetic, because a huge value would overflow a float
    whole, rest = divmod(abs(nanometres), 1000)
    sign = "-" if nanometres < 0 else ""
    return f"{sign}{whole}.{rest:03d}".rstrip("0").rstrip(".") + " um"


def _check_size(value, what, minimum, maximum, minimum_name="the minimum"):
    if isinstance(value, bool) or not isinstance(value, int):
        raise DeviceError(f"{what} {value!r} is not a whole number of nanometres")
    if value % SIZE_GRID:
        raise DeviceError(f"{what} {_micrometres(value)} is off the {SIZE_GRID} nm grid")
    if value < minimum:
        raise DeviceError(f"{what} {_micrometres(value)} is under {minimum_name} of {_micrometres(minimum)}")
    if value > maximum:
        raise DeviceError(f"{what} {_micrometres(value)} is over the maximum of {_micrometres(maximum)}")


def _check_fingers(fingers):
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise DeviceError(f"finger count {fingers!r} is not a whole number")
    if fingers < 1:
        raise DeviceError(f"finger count {fingers} is under 1")
    if fingers > MAX_FINGERS:
        raise DeviceError(f"finger count {fingers} is over the maximum of {MAX_FINGERS}")


def _check_number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise DeviceError(f"{what} {value!r} is not a number of micrometres")


def _nanometres(value, what):
    """A size in micrometres as whole nanometres; the record checks the rest."""
    _check_number(value, what)
    try:
        nanometres = round(value * 1000)
    except ValueError as error:
        raise DeviceError(f"{what} {value} um is not a number") from error
    except OverflowError as error:
        raise DeviceError(f"{what} {value} um is out of range") from error
    if abs(value * 1000 - nanometres) > 1e-6:
        raise DeviceError(f"{what} {value} um is not a whole number of nanometres")
    return nanometres


# ==================================================================
# Device record
# ==================================================================

@dataclass(frozen=True)
class Mos:
    """One hv MOS: finger width and length in nanometres, checked when made."""
    model: str
    finger_width: int
    length: int
    fingers: int

    def __post_init__(self):
        if not isinstance(self.model, str) or self.model not in MOS_MODELS:
            raise DeviceError(f"unknown device model {self.model!r}; known: {', '.join(sorted(MOS_MODELS))}")
        _check_size(self.finger_width, "finger width", MIN_FINGER_WIDTH, MAX_FINGER_WIDTH)
        _check_size(self.length, "channel length", MOS_MODELS[self.model]["min_length"], MAX_LENGTH,
                    f"the {self.model} minimum")
        _check_fingers(self.fingers)

    @property
    def width_um(self):
        return self.finger_width / 1000

    @property
    def length_um(self):
        return self.length / 1000

    def gencell_arguments(self):
        return (f"w {self.finger_width / 1000:.3f} l {self.length / 1000:.3f} "
                f"nf {self.fingers} {GENERATOR_OPTIONS}")

    def key(self):
        return f"{self.model}_{self.finger_width}_{self.length}_{self.fingers}"

    def describe(self, layers, bbox_size=None):
        return describe(layers, self.model, bbox_size)


def mos(model, w, l, fingers, kit=KIT):
    """One device with w, the width of one finger, and l in um."""
    check_kit(kit)
    return Mos(model, _nanometres(w, "finger width"), _nanometres(l, "channel length"), fingers)


def split_width(total_um, fingers):
    """Finger width in um for a total width, as the schematic gives it."""
    _check_number(total_um, "total width")
    _check_fingers(fingers)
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
    if not text.startswith("magic\n"):
        raise DeviceError(f"{path} is not a Magic layout")

    # A file without a magscale line is in Magic's default of one lambda
    # (10 nm), as the kit's cap generator writes them
    scale = re.search(r"^magscale (\d+) (\d+)$", text, re.M)
    numerator, denominator = (int(scale.group(1)), int(scale.group(2))) if scale else (1, 1)
    unit = LAMBDA * numerator / denominator
    if unit not in (GRID, LAMBDA):
        raise DeviceError(f"{path}: unexpected Magic unit of {unit} nm")
    unit = int(unit)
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
            x0, y0, x1, y1 = (int(value) * unit for value in parts[1:])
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
    name = device.key()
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
    layout = device.describe(read_mag(mag), (x1 - x0, y1 - y0))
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

    def moved(self, rect):
        """RECT of the device's own coordinates in cell coordinates."""
        return self._move(rect)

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
