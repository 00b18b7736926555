# ------------------------------------------------------------------
# mim.py   cap_cmim units from the kit's Magic generator
# ------------------------------------------------------------------
import math
from dataclasses import dataclass

from .devices import DeviceError, _check_number, _nanometres
from .geometry import Rect, bounding
from .kit import KIT, check_kit

MODEL = "cap_cmim"

# Deck rules in nanometres
MIM_A = 1140            # MIM.a, least MIM width
MIM_F = 1_300_000       # MIM.f, least MIM area in nm^2
MIM_C = 600             # MIM.c, Metal5 enclosure of MIM
M5_E = 240              # M5.e, Metal5 space beside a line over 0.39 um
M5_F = 600              # M5.f, Metal5 space beside a line over 10 um with 10 um of run
M5_F_WIDTH = 10000

# The generator clamps a side over 30 um, and draws the plate from its
# centre, so a side must be a whole number of 10 nm steps
MAX_SIDE = 30000
SIDE_GRID = 10

# Model values at cap_typ: cmim_core CJ and CJSW, per um^2 and per um
AREA_FF = 1.5
PERIMETER_FF = 0.04


@dataclass(frozen=True)
class Mim:
    """One square cap_cmim unit, side in nanometres, checked when made."""
    side: int

    model = MODEL

    def __post_init__(self):
        side = self.side
        if isinstance(side, bool) or not isinstance(side, int):
            raise DeviceError(f"MIM side {side!r} is not a whole number of nanometres")
        if side < MIM_A:
            raise DeviceError(f"MIM side {side / 1000:g} um is under {MIM_A / 1000:g} um (MIM.a)")
        if side * side < MIM_F:
            raise DeviceError(f"MIM area {side * side / 1e6:g} um^2 is under {MIM_F / 1e6:g} um^2 (MIM.f)")
        if side > MAX_SIDE:
            raise DeviceError(f"MIM side {side / 1000:g} um is over the generator's {MAX_SIDE / 1000:g} um")
        if side % SIDE_GRID:
            raise DeviceError(f"MIM side {side / 1000:g} um is off the {SIDE_GRID} nm grid")

    @property
    def side_um(self):
        return self.side / 1000

    @property
    def plate(self):
        """Side of the Metal5 bottom plate."""
        return self.side + 2 * MIM_C

    def capacitance_ff(self):
        """Capacitance at cap_typ by the kit's model, in fF."""
        return AREA_FF * self.side_um ** 2 + PERIMETER_FF * 4 * self.side_um

    def key(self):
        return f"{MODEL}_{self.side}"

    # Without wmin and lmin the generator clamps any side under 2 um
    def gencell_arguments(self):
        side = f"{self.side_um:.3f}"
        return f"w {side} l {side} wmin {MIM_A / 1000:.2f} lmin {MIM_A / 1000:.2f}"

    def describe(self, layers, bbox_size=None):
        return describe(layers, bbox_size)


def mim(side, kit=KIT):
    """A square unit of SIDE um."""
    check_kit(kit)
    return Mim(_nanometres(side, "MIM side"))


def side_for(capacitance_ff):
    """Side in um of the square unit nearest CAPACITANCE_FF at cap_typ."""
    _check_number(capacitance_ff, "capacitance")
    if not capacitance_ff > 0:
        raise DeviceError(f"capacitance {capacitance_ff} fF is not positive")
    perimeter = 4 * PERIMETER_FF
    side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * AREA_FF * capacitance_ff)) / (2 * AREA_FF)
    return round(side * 1000 / SIDE_GRID) * SIDE_GRID / 1000


def min_pitch(unit):
    """Least centre-to-centre pitch of two units side by side (M5.e, M5.f)."""
    space = M5_F if unit.plate > M5_F_WIDTH else M5_E
    return unit.plate + space


# ==================================================================
# Geometry read back from the generator
# ==================================================================

@dataclass
class MimLayout:
    """Shapes of one generated unit in its own coordinates (nm)."""
    bbox: Rect
    plate: Rect         # Metal5 bottom plate
    capacitor: Rect     # MIM
    top: Rect           # TopMetal1 over the top plate contact
    core: Rect = None
    well: Rect = None


def describe(layers, bbox_size=None):
    plates = layers.get("metal5", [])
    contacts = layers.get("mimcapcontact", [])
    if not plates or not contacts:
        raise DeviceError("generated cap_cmim has no metal5 or mimcapcontact shapes")
    plate = bounding(plates)
    contact = bounding(contacts)
    capacitor = bounding(layers.get("mimcap", []) + contacts)
    top = bounding([contact] + layers.get("metal6", []))
    bbox = bounding(rect for rects in layers.values() for rect in rects)
    if bbox_size is not None and (bbox.width, bbox.height) != bbox_size:
        raise DeviceError(f"generated cap_cmim: bounding box {bbox} does not match Magic's {bbox_size}")
    return MimLayout(bbox, plate, capacitor, top, core=bbox)
