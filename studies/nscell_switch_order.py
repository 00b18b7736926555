# ------------------------------------------------------------------
# nscell_switch_order.py   input-path third harmonic in both phase-1 orders
# ------------------------------------------------------------------
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
DECK    = ROOT / "benches" / "nscell_linearity.sp"
POST    = "python3 benches/nscell_linearity.py"
LAYOUT  = ROOT / "build" / "gds" / "ns_cap.gds"
SCRATCH = ROOT / "build" / "scratch" / "nscell_order"
CORNERS = ("typical", "slow_hot", "fast_cold")
CORES   = 2
FIGURES = ("hd3_db", "hd3_fs_db", "gain_ff", "residual_ppm")

# In the cell p1 drives only the vin switches and p1d only the vdac
# switches, so exchanging the two waveforms and their complements opens
# the vdac switches first.
SWAPS  = (("Vp1", "Vp1d"), ("Vp1b", "Vp1db"))
SOURCE = re.compile(r"^(Vp1d?b?)(\s+\S+\s+0\s+)(pulse\([^()]*\))[ \t]*$", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

ORDERS = {"vin_first":  "benches/nscell_linearity.sp",
          "vdac_first": "build/scratch/nscell_order/vdac_first.sp"}


class StudyError(RuntimeError):
    pass


def phase1_swapped(deck):
    waveforms = {match.group(1): match.group(3) for match in SOURCE.finditer(deck)}
    if sorted(waveforms) != sorted(name for pair in SWAPS for name in pair):
        raise StudyError(f"phase-1 sources in {DECK.name}: {sorted(waveforms)}")
    swapped = dict(waveforms)
    for first, second in SWAPS:
        swapped[first], swapped[second] = waveforms[second], waveforms[first]
    return SOURCE.sub(lambda match: match.group(1) + match.group(2) + swapped[match.group(1)], deck)


def configuration():
    benches = "\n".join(f'[[bench]]\nname = "{name}"\ndeck = "{deck}"\ncell = "ns_cap"\npost = "{POST}"\n'
                        for name, deck in ORDERS.items())
    return ('include = "signoff/primitives.limits.toml"\n\n'
            '[library]\ncells     = ["ns_cap"]\nlayout    = "build/gds/{cell}.gds"\n'
            'schematic = "build/netlist/{cell}.spice"\n\n'
            f'{benches}\n[[cell]]\nname       = "ns_cap"\nparasitics = "rc"\n')


def figures(folder):
    """The post script's figures and the ngspice time of one run folder."""
    post = folder / "post.log"
    if not post.is_file():
        raise StudyError(f"no {post}")
    values = {name: float(value) for name, value in FIGURE.findall(post.read_text())}
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise StudyError(f"{post} holds no {', '.join(missing)}")
    seconds = (folder / "run.log").stat().st_mtime - (folder / "run.sp").stat().st_mtime
    return values, seconds


def extraction(folders):
    """Digest of the extracted netlist that every run folder simulated."""
    digests = set()
    for folder in folders:
        lines = (folder / "cells.spice").read_text().splitlines(keepends=True)
        netlist = "".join(line for line in lines if not line.startswith("* The cells of bench"))
        digests.add(hashlib.sha256(netlist.encode()).hexdigest()[:12])
    if len(digests) != 1:
        raise StudyError(f"the runs simulated {len(digests)} different extracted netlists")
    return digests.pop()


def main():
    home = os.environ.get("HOME")
    if not home or not Path(home).is_dir():
        raise StudyError("HOME must be an existing folder for Magic")
    SCRATCH.mkdir(parents=True, exist_ok=True)
    (ROOT / ORDERS["vdac_first"]).write_text(phase1_swapped(DECK.read_text()))
    config = SCRATCH / "nscell_order.toml"
    config.write_text(configuration())
    layout = hashlib.sha256(LAYOUT.read_bytes()).hexdigest()[:12]

    # One extraction serves both orders at every corner
    out = SCRATCH / "out"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *ORDERS, "--corner", ",".join(CORNERS),
               "-j", str(CORES), "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (SCRATCH / "signoff.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"signoff sim failed, see {SCRATCH / 'signoff.log'}")
    report(out, layout)


def report(out, layout):
    folders = {(order, corner): out / "spec" / order / corner for corner in CORNERS for order in ORDERS}
    print(f"layout build/gds/ns_cap.gds sha256 {layout}, extracted netlist sha256 {extraction(folders.values())}")
    print(f"{'order':<11} {'corner':<10} {'hd3_db':>8} {'hd3_fs_db':>10} {'gain_ff':>9} {'residual_ppm':>13} {'time_s':>7}")
    for corner in CORNERS:
        for order in ORDERS:
            values, seconds = figures(folders[order, corner])
            print(f"{order:<11} {corner:<10} {values['hd3_db']:8.2f} {values['hd3_fs_db']:10.2f} "
                  f"{values['gain_ff']:9.2f} {values['residual_ppm']:13.2f} {seconds:7.1f}")


if __name__ == "__main__":
    try:
        main()
    except StudyError as problem:
        sys.exit(f"nscell_switch_order: {problem}")
