# ------------------------------------------------------------------
# switch_dummies.py   switch hold step with and without its dummies
# ------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

from ngspice_run import StudyError, run

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/primitives.toml"
RUNS = ROOT / "build" / "signoff" / "primitives.sim.switch" / "spec" / "switch"
STUDY = ROOT / "build" / "study" / "switch_dummies"
CORNERS = ("typical", "slow_hot", "fast_cold")
FIGURES = ("injection_mv", "feedthrough_pct", "ron_ohm")


def net(node):
    """Net of an extracted node: b__label3xt0 is a piece of b."""
    return node.split("__")[0]


def without_dummies(text):
    """The switch netlist less every MOS whose source and drain share a net."""
    kept, dropped = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and "sg13_hv" in fields[5]:
            if net(fields[1]) == net(fields[3]):
                dropped += 1
                continue
        kept.append(line)
    if dropped != 2:
        raise StudyError(f"expected two dummies in the switch netlist, found {dropped}")
    return "\n".join(kept) + "\n"


def simulate(folder):
    values, _ = run(folder, FIGURES)
    return values


def main():
    if STUDY.exists():
        shutil.rmtree(STUDY)
    rows = []
    for view, flags in (("schematic", ["--schematic"]), ("extracted", [])):
        command = ["signoff", "sim", CONFIG, "switch"] + flags
        if subprocess.run(command, cwd=ROOT, capture_output=True, text=True).returncode != 0:
            raise StudyError(f"{' '.join(command)} failed")
        for corner in CORNERS:
            for dummies in ("with", "without"):
                folder = STUDY / view / corner / dummies
                shutil.copytree(RUNS / corner, folder)
                cells = folder / "cells.spice"
                if dummies == "without":
                    cells.write_text(without_dummies(cells.read_text()))
                rows.append((view, corner, dummies, simulate(folder)))

    print(f"{'view':<10} {'corner':<10} {'dummies':<8} " + " ".join(f"{name:>16}" for name in FIGURES))
    for view, corner, dummies, values in rows:
        print(f"{view:<10} {corner:<10} {dummies:<8} " + " ".join(f"{values[name]:16.4g}" for name in FIGURES))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"switch_dummies: error: {error}", file=sys.stderr)
        sys.exit(1)
