# ------------------------------------------------------------------
# primitive_benches.py   pair and mirror benches on the schematics
# ------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

from ngspice_run import CORNERS, StudyError, netlist_text, simulate

ROOT    = Path(__file__).resolve().parent.parent
STUDY   = ROOT / "build" / "study" / "primitive_benches"

# Planted gate offset
# A source in series with device a's gate moves the balance to exactly
# its own value, so the pair bench must read it back on the kit's models.
def planted(cells, offset):
    line = "XM1 da ga s VSS"
    if cells.count(line) != 1:
        raise StudyError(f"no single '{line}' in the diffpair netlist")
    return cells.replace(line, f"Vplant ga gplant {offset}\nXM1 da gplant s VSS")


def mirror_bias(deck):
    casc = re.search(r"^Vcasc\s+casc\s+0\s+(\S+)\s*$", deck, re.M)
    sweep = re.search(r"^dc\s+Vout\s+(\S+)\s+\S+\s+\S+\s*$", deck, re.M)
    if not casc or not sweep:
        raise StudyError("benches/mirror.sp holds no Vcasc line or no Vout sweep")
    return f"casc_bias={casc.group(1)} out_low={sweep.group(1)}"


def main():
    pair_deck   = (ROOT / "benches" / "pair.sp").read_text()
    mirror_deck = (ROOT / "benches" / "mirror.sp").read_text()
    window_deck = (ROOT / "studies" / "mirror_window.sp").read_text()
    pair_cells   = netlist_text("diffpair")
    mirror_cells = netlist_text("mirror")

    # Benches at the three corners
    rows = []
    for corner in CORNERS:
        values, seconds = simulate(STUDY / "pair" / corner, pair_deck, pair_cells, corner, ["offset_mv"])
        rows.append(("pair", corner, "offset_mv", values["offset_mv"], seconds))
        values, seconds = simulate(STUDY / "mirror" / corner, mirror_deck, mirror_cells, corner, ["error_pct"])
        rows.append(("mirror", corner, "error_pct", values["error_pct"], seconds))

    # Pair bench on planted offsets, typical corner
    for offset in ("20m", "-20m", "5u"):
        name = f"pair_planted_{offset}"
        values, seconds = simulate(STUDY / name / "typical", pair_deck, planted(pair_cells, offset), "typical",
                                   ["offset_mv", "offset_signed_mv"])
        rows.append((name, "typical", "offset_signed_mv", values["offset_signed_mv"], seconds))

    # Saturation window of the mirror at the bench's bias
    window = ["casc_low", "casc_high", "out_edge_m2", "out_edge_m4",
              "vgs_m1", "vth_m1", "vdsat_m1", "vgs_m3", "vth_m3", "vdsat_m3", "vdsat_m4",
              "margin_m1", "margin_m2", "margin_m3", "margin_m4"]
    found = {}
    for corner in CORNERS:
        found[corner], _ = simulate(STUDY / "mirror_window" / corner, window_deck, mirror_cells, corner, window,
                                    parameters=mirror_bias(mirror_deck))

    print(f"{'run':<22} {'corner':<10} {'figure':<17} {'value':>14} {'time (s)':>9}")
    for name, corner, figure, value, seconds in rows:
        print(f"{name:<22} {corner:<10} {figure:<17} {value:14.6g} {seconds:9.2f}")
    print()
    print(f"{'mirror window (V)':<17} " + " ".join(f"{corner:>10}" for corner in CORNERS))
    for figure in window:
        print(f"{figure:<17} " + " ".join(f"{found[corner][figure]:10.4f}" for corner in CORNERS))
    low = max(found[corner]["casc_low"] for corner in CORNERS)
    high = min(found[corner]["casc_high"] for corner in CORNERS)
    print(f"common cascode window {low:.4f} V to {high:.4f} V, middle {(low + high) / 2:.4f} V")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, subprocess.TimeoutExpired) as error:
        print(f"primitive_benches: error: {error}", file=sys.stderr)
        sys.exit(1)
