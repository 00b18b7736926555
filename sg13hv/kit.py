# ------------------------------------------------------------------
# kit.py   process kit name and layout rules in use
# ------------------------------------------------------------------
import os
from pathlib import Path

KIT = "ihp-sg13g2"

# Magic's internal grid on this kit, in nanometres
GRID = 5

# Rules used by the router, in nanometres
METAL1_WIDTH = 160
METAL1_SPACE = 180
METAL2_WIDTH = 200
METAL2_SPACE = 210
VIA_SIZE     = 200
VIA_PAD      = 300
CONTACT_SIZE = 160
ACTIVE_CONTACT_ENCLOSURE = 70


class KitError(ValueError):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"unknown process kit {name!r}: this library draws only for {KIT}")
    return name


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{KIT} is not installed under PDK_ROOT ({root})")
    return path


def magic_rcfile(kit=KIT):
    check_kit(kit)
    path = pdk_root() / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise KitError(f"Magic start-up file missing: {path}")
    return path
