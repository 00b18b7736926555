# ------------------------------------------------------------------
# netlist.py   SPICE netlists from the xschem schematics
# ------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from frontend import sizing
from sg13hv.kit import KitError, xschem_rcfile


class NetlistError(Exception):
    pass


def netlist(cell, root):
    """Netlist xschem/CELL.sch into build/netlist/CELL.spice; return its path."""
    root = Path(root).resolve()
    schematic = root / "xschem" / f"{cell}.sch"
    output = root / "build" / "netlist" / f"{cell}.spice"
    home = root / "build" / "xschem_home"

    # Inputs
    if not schematic.is_file():
        raise NetlistError(f"no schematic {schematic}")
    if shutil.which("xschem") is None:
        raise NetlistError("xschem not found on PATH")
    try:
        rcfile = xschem_rcfile()
    except KitError as error:
        raise NetlistError(str(error)) from error

    # Size array and xschem home
    sizes = root / "build" / "sizes.tcl"
    sizes.parent.mkdir(parents=True, exist_ok=True)
    sizes.write_text(sizing.tcl_array(sizing.sizes()))
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)

    # Run xschem
    # Project symbols go first in the search path: xschem's own library
    # has a switch.sym, which would otherwise set the port list of ours.
    setup = ("set undo_type memory; set top_is_subckt 1; source build/sizes.tcl; "
             "set XSCHEM_LIBRARY_PATH [file normalize xschem]:$XSCHEM_LIBRARY_PATH")
    command = ["xschem", "-n", "-s", "-q", "-x",
               "--rcfile", str(rcfile),
               "--tcl", setup,
               "-o", "build/netlist", "--netlist_filename", output.name,
               str(schematic.relative_to(root))]
    result = subprocess.run(command, cwd=root, env=dict(os.environ, HOME=str(home)),
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise NetlistError(f"xschem exited {result.returncode} on {cell}: {result.stderr.strip()}")
    if not output.is_file():
        raise NetlistError(f"xschem wrote no {output}")

    # Netlist checks
    # A Tcl error inside tcleval, such as an unknown size key, comes out
    # as "w=?" and a broken line, and xschem still exits 0.
    lines = output.read_text().splitlines()
    if not any(re.match(rf"\.subckt\s+{re.escape(cell)}\b", line, re.IGNORECASE) for line in lines):
        raise NetlistError(f"{output}: no .subckt {cell} line")
    for line in lines:
        if "IS MISSING" in line:
            raise NetlistError(f"{output}: symbol not found: {line.strip()}")
        if line.startswith(("*", ".")) or not line.strip():
            continue
        if "tcleval(" in line or "@" in line or "?" in line:
            raise NetlistError(f"{output}: unsubstituted value: {line.strip()}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="netlist xschem schematics")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    arguments = parser.parse_args(argv)
    root = Path(__file__).resolve().parent.parent
    try:
        for cell in arguments.cells:
            print(netlist(cell, root).relative_to(root))
    except (NetlistError, subprocess.TimeoutExpired) as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
