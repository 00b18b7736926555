# ------------------------------------------------------------------
# nscell_sine.py   Ns cell third harmonic from a sine against the fit
# ------------------------------------------------------------------
import cmath
import hashlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from nscell_switch_order import LAYOUT, ORDERS, POST, StudyError, extraction, phase1_swapped

ROOT    = Path(__file__).resolve().parent.parent
DECK    = ROOT / "studies" / "nscell_sine.sp"
SCRATCH = ROOT / "build" / "scratch" / "nscell_sine"
CORNER  = "typical"
CORES   = 2

# Record of the deck: 4 settling cycles, then 32 cycles that hold whole
# signal periods
SETTLING = 4
RECORD   = 32
HARMONIC = 7          # highest harmonic kept out of the floor
CYCLE    = re.compile(r"^cycle_fc = (\S+)$", re.M)
FIGURE   = re.compile(r"^(\w+) = (\S+)$", re.M)

FULL_SCALE = 0.4
REDUCED    = FULL_SCALE * 10 ** (-4.2 / 20)

# name: (order, amplitude, signal periods in the record)
CASES = {
    "vdac_first_fs":      ("vdac_first", FULL_SCALE, 3),
    "vdac_first_reduced": ("vdac_first", REDUCED, 3),
    "vdac_first_fs_slow": ("vdac_first", FULL_SCALE, 1),
    "vin_first_fs":       ("vin_first", FULL_SCALE, 3),
    "vin_first_reduced":  ("vin_first", REDUCED, 3),
}


def replaced(text, old, new):
    if text.count(old) != 1:
        raise StudyError(f"'{old}' is not in {DECK.name} exactly once")
    return text.replace(old, new)


def case_deck(order, amplitude, periods):
    deck = DECK.read_text()
    deck = replaced(deck, ".param amplitude = 0.4\n", f".param amplitude = {amplitude!r}\n")
    deck = replaced(deck, ".param periods   = 3\n", f".param periods   = {periods}\n")
    return phase1_swapped(deck) if order == "vdac_first" else deck


def configuration(decks):
    benches = [(order, deck) for order, deck in ORDERS.items()]
    benches += [(name, path) for name, path in decks.items()]
    text = ('include = "signoff/primitives.limits.toml"\n\n'
            '[library]\ncells     = ["ns_cap"]\nlayout    = "build/gds/{cell}.gds"\n'
            'schematic = "build/netlist/{cell}.spice"\n\n')
    for name, deck in benches:
        text += f'[[bench]]\nname = "{name}"\ndeck = "{deck}"\ncell = "ns_cap"\n'
        if name in ORDERS:
            text += f'post = "{POST}"\n'
        text += "\n"
    return text + '[[cell]]\nname       = "ns_cap"\nparasitics = "rc"\n'


# ------------------------------------------------------------------
# Spectrum of the charge sequence
# ------------------------------------------------------------------
def spectrum(charges):
    """Single-sided amplitude of every bin up to half the record."""
    count = len(charges)
    return [2 / count * abs(sum(q * cmath.exp(-2j * math.pi * m * k / count) for k, q in enumerate(charges)))
            for m in range(count // 2 + 1)]


def folded(bin_number, count):
    bin_number %= count
    return min(bin_number, count - bin_number)


def sine_figures(folder, periods):
    log = (folder / "run.log").read_text()
    charges = [float(value) for value in CYCLE.findall(log)]
    if len(charges) != SETTLING + RECORD or not all(math.isfinite(q) for q in charges):
        raise StudyError(f"{folder}: {len(charges)} cycle charges, {SETTLING + RECORD} expected")
    amplitudes = spectrum(charges[SETTLING:])
    fundamental = amplitudes[periods]
    third = amplitudes[folded(3 * periods, RECORD)]
    harmonics = {folded(order * periods, RECORD) for order in range(HARMONIC + 1)}
    others = [amplitudes[m] for m in range(1, RECORD // 2 + 1) if m not in harmonics]
    return {
        "fundamental_fc": fundamental,
        "third_ac": 1e3 * third,
        "hd3_db": 20 * math.log10(fundamental / third),
        "floor_ac": 1e3 * max(others) if others else float("nan"),
    }


def run_seconds(folder):
    return (folder / "run.log").stat().st_mtime - (folder / "run.sp").stat().st_mtime


def main():
    home = os.environ.get("HOME")
    if not home or not Path(home).is_dir():
        raise StudyError("HOME must be an existing folder for Magic")
    SCRATCH.mkdir(parents=True, exist_ok=True)
    order_deck = ROOT / ORDERS["vdac_first"]
    order_deck.parent.mkdir(parents=True, exist_ok=True)
    order_deck.write_text(phase1_swapped((ROOT / ORDERS["vin_first"]).read_text()))
    decks = {}
    for name, case in CASES.items():
        path = SCRATCH / f"{name}.sp"
        path.write_text(case_deck(*case))
        decks[name] = str(path.relative_to(ROOT))
    config = SCRATCH / "nscell_sine.toml"
    config.write_text(configuration(decks))
    layout = hashlib.sha256(LAYOUT.read_bytes()).hexdigest()[:12]

    # Static and sine runs of both orders on one extraction
    out = SCRATCH / "out"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *ORDERS, *CASES, "--corner", CORNER,
               "-j", str(CORES), "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (SCRATCH / "signoff.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"signoff sim failed, see {SCRATCH / 'signoff.log'}")

    folders = [out / "spec" / name / CORNER for name in [*ORDERS, *CASES]]
    print(f"layout build/gds/ns_cap.gds sha256 {layout}, extracted netlist sha256 {extraction(folders)}")
    static = {}
    for order in ORDERS:
        folder = out / "spec" / order / CORNER
        values = {name: float(value) for name, value in FIGURE.findall((folder / "post.log").read_text())}
        static[order] = {FULL_SCALE: values["hd3_fs_db"], REDUCED: values["hd3_db"]}
        print(f"static {order:<10} hd3_db {values['hd3_db']:.2f}  hd3_fs_db {values['hd3_fs_db']:.2f}  "
              f"time {run_seconds(folder):.1f} s")

    print(f"{'case':<20} {'signal_khz':>10} {'amplitude_v':>11} {'fund_fc':>8} {'third_ac':>9} "
          f"{'floor_ac':>9} {'sine_db':>8} {'static_db':>9} {'time_s':>7}")
    for name, (order, amplitude, periods) in CASES.items():
        folder = out / "spec" / name / CORNER
        values = sine_figures(folder, periods)
        signal_khz = periods * 2560 / RECORD
        print(f"{name:<20} {signal_khz:10.0f} {amplitude:11.4f} {values['fundamental_fc']:8.3f} "
              f"{values['third_ac']:9.3f} {values['floor_ac']:9.3f} {values['hd3_db']:8.2f} "
              f"{static[order][amplitude]:9.2f} {run_seconds(folder):7.1f}")


if __name__ == "__main__":
    try:
        main()
    except StudyError as problem:
        sys.exit(f"nscell_sine: {problem}")
