# ------------------------------------------------------------------
# ngspice_run.py   plain ngspice runs for the studies
# ------------------------------------------------------------------
import os
import re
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
