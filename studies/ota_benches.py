# ------------------------------------------------------------------
# ota_benches.py   OTA benches on the schematic against predictions
# ------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

from ngspice_run import CORNERS, StudyError, netlist_text, simulate

ROOT  = Path(__file__).resolve().parent.parent
STUDY = ROOT / "build" / "study" / "ota_benches"
sys.path.insert(0, str(ROOT))

from frontend import ota_model, sizing  # noqa: E402

BENCHES = {
    "loop":      ["gain_db", "gain_v_db", "ocm_v"],
    "ota_step":  ["settle_ns", "step_v", "supply_ua"],
    "ota_noise": ["ota_density_nv", "ota_flicker_uv", "density_nv", "flicker_uv"],
}

# Input pair as drawn in the netlist, and at half width
PAIR      = "sg13_hv_nmos w=40u l=1u ng=8"
HALF_PAIR = "sg13_hv_nmos w=20u l=1u ng=8"


def half_width(cells):
    if cells.count(PAIR) != 2:
        raise StudyError(f"'{PAIR}' is not on exactly two devices of the OTA netlist")
    return cells.replace(PAIR, HALF_PAIR)


def main():
    values = sizing.sizes()
    if f"w={values['ota_in_w']:g}u l={values['ota_in_l']:g}u ng={values['ota_in_fingers']}" not in PAIR:
        raise StudyError("the input pair of frontend/sizing.py is not the one this study halves")
    cells = netlist_text("ota")
    decks = {name: (ROOT / "benches" / f"{name}.sp").read_text() for name in BENCHES}

    # Benches at the three corners
    results = {}
    for name, figures in BENCHES.items():
        for corner in CORNERS:
            figure, seconds = simulate(STUDY / name / corner, decks[name], cells, corner, figures)
            results[name, corner] = figure
            text = "  ".join(f"{key} {value:.6g}" for key, value in figure.items())
            print(f"{name:<10} {corner:<10} {text}  time {seconds:.2f} s")

    # Half-width pair at slow-hot
    half = {}
    for name in ("ota_step", "ota_noise"):
        half[name], seconds = simulate(STUDY / f"{name}_half" / "slow_hot", decks[name], half_width(cells),
                                       "slow_hot", BENCHES[name])
        text = "  ".join(f"{key} {value:.6g}" for key, value in half[name].items())
        print(f"{name:<10} {'slow_hot':<10} half-width pair: {text}  time {seconds:.2f} s")

    # Predictions against the schematic
    print()
    print(f"{'slow_hot':<34} {'predicted':>10} {'schematic':>10} {'difference':>11}")
    point = ota_model.operating_point(values, "slow_hot")
    halved = ota_model.operating_point(values, "slow_hot", 0.5)
    pairs = [
        ("settling, full width (ns)",   ota_model.settling_time(point, sizing.INTEGRATOR) * 1e9, results["ota_step", "slow_hot"]["settle_ns"]),
        ("settling, half width (ns)",   ota_model.settling_time(halved, sizing.INTEGRATOR) * 1e9, half["ota_step"]["settle_ns"]),
        ("supply (uA)",                 point["supply"] * 1e6, results["ota_step", "slow_hot"]["supply_ua"]),
        ("thermal density (nV/rtHz)",   ota_model.thermal_density(point, sizing.CORNER_TEMPERATURES["slow_hot"]) * 1e9,
                                        results["ota_noise", "slow_hot"]["ota_density_nv"]),
        ("flicker, OTA input (uVrms)",  ota_model.flicker_noise(point) * 1e6,
                                        results["ota_noise", "slow_hot"]["ota_flicker_uv"]),
        ("flicker, half width (uVrms)", ota_model.flicker_noise(halved) * 1e6, half["ota_noise"]["ota_flicker_uv"]),
    ]
    for label, predicted, simulated in pairs:
        print(f"{label:<34} {predicted:>10.2f} {simulated:>10.2f} {100 * (predicted / simulated - 1):>10.1f} %")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, subprocess.TimeoutExpired) as error:
        print(f"ota_benches: error: {error}", file=sys.stderr)
        sys.exit(1)
