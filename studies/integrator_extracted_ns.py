# ------------------------------------------------------------------
# integrator_extracted_ns.py   integrator gains with the extracted Ns cell
# ------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from ngspice_run import CORNERS, ROOT, StudyError, netlist_text, simulate

STUDY   = ROOT / "build" / "study" / "integrator_extracted_ns"
SIGNOFF = ROOT / "build" / "signoff" / "primitives" / "spec" / "nscell"
FIGURES = ["gain_input", "gain_dac"]

# Row limits of the integrator's gain
GAIN_LOW  = 0.475
GAIN_HIGH = 0.525

SUBCKT = re.compile(r"^\.subckt ns_cap .*?^\.ends\b[^\n]*\n", re.M | re.S)
CI     = re.compile(r"^(XC[1-4] \S+ \S+ cap_cmim) w=\S+ l=\S+ m=1$", re.M)


def extracted(corner):
    """The extracted ns_cap subcircuit that the last sign-off run simulated at CORNER."""
    path = SIGNOFF / corner / "cells.spice"
    if not path.is_file():
        raise StudyError(f"no {path}; run make signoff first")
    found = SUBCKT.findall(path.read_text())
    if len(found) != 1:
        raise StudyError(f"{path} holds {len(found)} ns_cap subcircuits")
    return found[0]


def cells(corner, ci_side=None):
    """The integrator's schematic netlist with its Ns cells taken from the
    extraction, and its CI units of CI_SIDE um if given."""
    text = netlist_text("integrator")
    if len(SUBCKT.findall(text)) != 1:
        raise StudyError("the integrator netlist holds no single ns_cap subcircuit")
    text = SUBCKT.sub(lambda _: extracted(corner), text)
    if ci_side is not None:
        text, count = CI.subn(lambda match: f"{match.group(1)} w={ci_side}u l={ci_side}u m=1", text)
        if count != 4:
            raise StudyError(f"the integrator netlist holds {count} CI units, not 4")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="integrator step bench with the extracted Ns cell")
    parser.add_argument("--ci-side", type=float, help="side of the CI units in um (default: the schematic's)")
    arguments = parser.parse_args(argv)
    deck = (ROOT / "benches" / "step.sp").read_text()
    folder = STUDY / (f"ci_{arguments.ci_side}" if arguments.ci_side else "drawn")

    def run(corner):
        return simulate(folder / corner, deck, cells(corner, arguments.ci_side), corner, FIGURES)

    with ThreadPoolExecutor(max_workers=3) as pool:
        results = dict(zip(CORNERS, pool.map(run, CORNERS)))
    print(f"{'corner':<10} {'gain_input':>11} {'gain_dac':>9} {'time (s)':>9}  gain row")
    for corner, (values, seconds) in results.items():
        held = all(GAIN_LOW <= values[name] <= GAIN_HIGH for name in ("gain_input", "gain_dac"))
        print(f"{corner:<10} {values['gain_input']:11.5f} {values['gain_dac']:9.5f} {seconds:9.1f}  "
              f"{'held' if held else 'missed'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, subprocess.TimeoutExpired) as error:
        print(f"integrator_extracted_ns: error: {error}", file=sys.stderr)
        sys.exit(1)
