# ------------------------------------------------------------------
# capacitor_benches.py   array and Ns cell benches on the schematics
# ------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

from ngspice_run import CORNERS, StudyError, netlist_text, simulate

ROOT    = Path(__file__).resolve().parent.parent
STUDY   = ROOT / "build" / "study" / "capacitor_benches"

BENCHES = {
    "array":  ("cap_array", ["error_pct", "cs1_ff", "cs2_ff", "ci_ff"]),
    "nscell": ("ns_cap", ["q_fc", "cunit_ff", "error_pct"]),
}

# Solver settings of the Ns cell bench against which its figure was
# checked: option line and time step
NS_OPTIONS = ".option reltol=1e-4 chgtol=1e-17"
NS_STEP    = "tran 100p 781.25n"
NS_VARIANTS = {
    "reltol 1e-3, chgtol default, 100 ps": (".option reltol=1e-3", "tran 100p 781.25n"),
    "reltol 1e-4, chgtol default, 100 ps": (".option reltol=1e-4", "tran 100p 781.25n"),
    "reltol 1e-3, chgtol 1e-17, 100 ps":   (".option reltol=1e-3 chgtol=1e-17", "tran 100p 781.25n"),
    "reltol 1e-4, chgtol 1e-17, 200 ps":   (".option reltol=1e-4 chgtol=1e-17", "tran 200p 781.25n"),
    "reltol 1e-4, chgtol 1e-17, 50 ps":    (".option reltol=1e-4 chgtol=1e-17", "tran 50p 781.25n"),
    "reltol 1e-5, chgtol 1e-17, 100 ps":   (".option reltol=1e-5 chgtol=1e-17", "tran 100p 781.25n"),
    "reltol 1e-5, chgtol 1e-17, 20 ps":    (".option reltol=1e-5 chgtol=1e-17", "tran 20p 781.25n"),
}


def replaced(deck, old, new):
    if deck.count(old) != 1:
        raise StudyError(f"'{old}' is not in benches/nscell.sp exactly once")
    return deck.replace(old, new)


def main():
    decks = {name: (ROOT / "benches" / f"{name}.sp").read_text() for name in BENCHES}
    cells = {name: netlist_text(cell) for name, (cell, _) in BENCHES.items()}

    # Benches at the three corners
    rows = []
    for name, (_, figures) in BENCHES.items():
        for corner in CORNERS:
            values, seconds = simulate(STUDY / name / corner, decks[name], cells[name], corner, figures)
            rows.append((name, corner, values, seconds))

    # Ns cell bench under other solver settings, typical corner
    variants = []
    for number, (label, (options, step)) in enumerate(NS_VARIANTS.items()):
        deck = replaced(replaced(decks["nscell"], NS_OPTIONS, options), NS_STEP, step)
        values, seconds = simulate(STUDY / f"nscell_solver_{number}" / "typical", deck, cells["nscell"], "typical", ["q_fc"])
        variants.append((label, values["q_fc"], seconds))

    for name, corner, values, seconds in rows:
        figures = "  ".join(f"{figure} {value:.6g}" for figure, value in values.items())
        print(f"{name:<7} {corner:<10} {figures}  time {seconds:.2f} s")
    print()
    typical = next(values for name, corner, values, _ in rows if (name, corner) == ("nscell", "typical"))
    print(f"nscell, typical, bench settings ({NS_OPTIONS[8:]}, 100 ps): q_fc {typical['q_fc']:.6g}")
    for label, charge, seconds in variants:
        print(f"nscell, typical, {label}: q_fc {charge:.6g}  time {seconds:.2f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, subprocess.TimeoutExpired) as error:
        print(f"capacitor_benches: error: {error}", file=sys.stderr)
        sys.exit(1)
