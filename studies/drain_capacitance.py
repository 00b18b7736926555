# ------------------------------------------------------------------
# drain_capacitance.py   pair drain capacitance, AC against step charge
# ------------------------------------------------------------------
import argparse
import subprocess
import sys
from pathlib import Path

from ngspice_run import ROOT, StudyError, netlist_text, simulate

STUDY = ROOT / "build" / "study" / "drains"

# The extracted cell as the last sign-off run simulated it
EXTRACTED = ROOT / "build" / "signoff" / "primitives" / "spec" / "pair" / "typical" / "cells.spice"


def compare(name, cells):
    """drain_da_ff of the pair bench and of the step-charge deck on CELLS, at typical."""
    bench = (ROOT / "benches" / "pair.sp").read_text()
    charge = (ROOT / "studies" / "drain_charge.sp").read_text()
    ac, _ = simulate(STUDY / name / "bench", bench, cells, "typical", ["drain_da_ff", "drain_db_ff"])
    step, _ = simulate(STUDY / name / "charge", charge, cells, "typical", ["charge_da_ff"])
    return ac["drain_da_ff"], ac["drain_db_ff"], step["charge_da_ff"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="pair drain capacitance by AC and by step charge")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED,
                        help="extracted diffpair netlist (default: the last sign-off run's)")
    arguments = parser.parse_args(argv)
    if not arguments.extracted.is_file():
        raise StudyError(f"no {arguments.extracted}; run make signoff first")

    print(f"{'netlist':<10} {'AC da (fF)':>11} {'AC db (fF)':>11} {'charge da (fF)':>15} {'ratio':>8}")
    for name, cells in (("schematic", netlist_text("diffpair")),
                        ("extracted", arguments.extracted.read_text())):
        da, db, charge = compare(name, cells)
        print(f"{name:<10} {da:11.4f} {db:11.4f} {charge:15.4f} {charge / da:8.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, subprocess.TimeoutExpired) as error:
        print(f"drain_capacitance: error: {error}", file=sys.stderr)
        sys.exit(1)
