# ------------------------------------------------------------------
# noise_scatter.py   noise bench scatter and its kT/C hand figure
# ------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import ngspice_run
from ngspice_run import StudyError, netlist_text, simulate

ROOT    = Path(__file__).resolve().parent.parent
STUDY   = ROOT / "build" / "study" / "noise_scatter"
FIGURES = ["ktc_amp", "ota_amp", "inband_uv", "white_uv", "flicker_uv", "ktc_uv"]
CORNER  = "typical"

# The transient of 4,030 cycles takes about 20 minutes on one core.
ngspice_run.TIMEOUT = 5400

OTA_SOURCE = "alterparam ota_amp = $&ota_amp"


def main():
    deck = (ROOT / "benches" / "noise.sp").read_text()
    if OTA_SOURCE not in deck:
        raise StudyError(f"benches/noise.sp has no line '{OTA_SOURCE}' to turn the OTA's source off")
    cells = netlist_text("integrator")

    # Three runs as they stand, and one with the OTA's current off
    runs = {f"run{number}": deck for number in (1, 2, 3)}
    runs["ktc_only"] = deck.replace(OTA_SOURCE, "alterparam ota_amp = 0")
    with ThreadPoolExecutor(len(runs)) as pool:
        jobs = {name: pool.submit(simulate, STUDY / name, text, cells, CORNER, FIGURES) for name, text in runs.items()}
        results = {name: job.result() for name, job in jobs.items()}

    for name, (figures, seconds) in results.items():
        text = "  ".join(f"{key} {value:.6g}" for key, value in figures.items())
        print(f"{name:<9} {text}  time {seconds:.0f} s")

    # Scatter of the three runs and the hand comparison
    inband = [results[f"run{number}"][0]["inband_uv"] for number in (1, 2, 3)]
    mean = sum(inband) / len(inband)
    print(f"inband_uv over three runs: mean {mean:.3f}, spread {100 * (max(inband) - min(inband)) / mean:.2f} %")
    ktc = results["ktc_only"][0]
    print(f"kT/C alone: white_uv {ktc['white_uv']:.3f} against the hand figure {ktc['ktc_uv']:.3f}, "
          f"{100 * (ktc['white_uv'] / ktc['ktc_uv'] - 1):+.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
