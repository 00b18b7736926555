# ------------------------------------------------------------------
# ngspice_run.py   plain ngspice runs for the studies
# ------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

TIMEOUT = 600
FIGURE  = re.compile(r"^(\w+) = (\S+)$", re.M)
ERROR   = re.compile(r"\berror\b|\baborted\b", re.I)


class StudyError(RuntimeError):
    pass


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise StudyError(f"no kit start-up file {kit}")
    return kit.read_text() + "set num_threads=1\n"


def run(folder, figures, deck="run.sp"):
    """Run DECK in FOLDER; return the named FIGURES it printed and the run time."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spiceinit())
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=TIMEOUT)
    seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)

    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise StudyError(f"ngspice failed in {folder}: {errors[0] if errors else result.returncode}")
    values = {key: float(value) for key, value in FIGURE.findall(result.stdout)}
    missing = [figure for figure in figures if figure not in values]
    if missing:
        raise StudyError(f"{folder}: no {', '.join(missing)}")
    return {figure: values[figure] for figure in figures}, seconds


# ==================================================================
# Schematic runs at the locked corners
# ==================================================================

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist"

# Process, temperature and the cap and res sections
CORNERS = {
    "typical":   ("tt", 27, "typ"),
    "slow_hot":  ("ss", 85, "wcs"),
    "fast_cold": ("ff", -40, "bcs"),
}


def netlist_text(cell):
    path = NETLIST / f"{cell}.spice"
    if not path.is_file():
        raise StudyError(f"no {path}; run python3 -m frontend.netlist {cell}")
    return path.read_text()


def simulate(folder, deck, cells, corner, figures, parameters=""):
    """Run DECK on the CELLS netlist text at CORNER in FOLDER; return its figures and the run time."""
    process, temp, passive = CORNERS[corner]
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)

    # Header lines as signoff writes them, then the deck less its title
    title, _, body = deck.partition("\n")
    header = [f"* {title} at {process}, 3.3 V, {temp} C",
              f".lib cornerMOShv.lib mos_{process}",
              f".lib cornerCAP.lib cap_{passive}",
              f".lib cornerRES.lib res_{passive}",
              f".temp {temp}",
              f".param vdd=3.3 {parameters}".rstrip(),
              ".include cells.spice"]
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)
    return run(folder, figures)
