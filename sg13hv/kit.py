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


def home():
    """The user's home folder, which Magic needs."""
    # Magic dies with signal 11 at start-up when HOME is unset.
    value = os.environ.get("HOME")
    if not value:
        raise KitError("HOME is not set; Magic needs a home folder")
    path = Path(value)
    if not path.is_dir():
        raise KitError(f"HOME ({value}) is not a folder")
    return path


def kit_file(relative, what, kit=KIT):
    check_kit(kit)
    path = pdk_root() / relative
    if not path.is_file():
        raise KitError(f"{what} missing from the kit: {path}")
    return path


def magic_rcfile(kit=KIT):
    return kit_file(f"libs.tech/magic/{kit}.magicrc", "Magic start-up file", kit)


def xschem_rcfile(kit=KIT):
    return kit_file("libs.tech/xschem/xschemrc", "xschem start-up file", kit)
