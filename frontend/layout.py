# ------------------------------------------------------------------
# layout.py   build the layouts of named cells
# ------------------------------------------------------------------
import argparse
import sys

from sg13hv import tcl
from sg13hv.kit import KitError
from sg13hv.magic import MagicError

from .testcells import CELLS


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw cells in Magic into build/")
    parser.add_argument("cells", nargs="*", help=f"default: {' '.join(CELLS)}")
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)
    names = arguments.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; known: {', '.join(CELLS)}")
    try:
        for name in names:
            cell = CELLS[name](root=f"{arguments.build}/probe")
            path = tcl.build(cell, arguments.build)
            print(f"{name}: {path}")
    except (KitError, MagicError) as error:
        print(f"layout: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
