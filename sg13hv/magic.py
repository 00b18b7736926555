# ------------------------------------------------------------------
# magic.py   Magic in batch, one run folder per worker
# ------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

from .kit import KIT, home, magic_rcfile

DONE = "SG13HV DONE"
FAILED = "SG13HV ERROR:"

# Lines that Magic writes to stderr on every clean start
QUIET_STDERR = (
    "WARNING: RLIMIT_NOFILE",
)

# Guards a hung Magic; a normal cell takes a few seconds
TIMEOUT_SECONDS = 600


class MagicError(RuntimeError):
    pass


def run_folder(root, name):
    """A run folder of this worker's own, emptied first."""
    folder = Path(root) / f"{name}.{os.getpid()}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def run(body, folder, outputs=(), kit=KIT, executable="magic"):
    """Source BODY in Magic inside FOLDER and return its standard output.

    Every line on stderr that is not a known start-up line counts as an
    error, because Magic reports bad layers, bad boxes and failed
    generators there and still exits 0.
    """
    binary = shutil.which(executable)
    if binary is None:
        raise MagicError(f"{executable} is not on PATH")
    rcfile = magic_rcfile(kit)
    home()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "body.tcl").write_text(body)
    (folder / "run.tcl").write_text(
        "if {[catch {source body.tcl} message]} {\n"
        f"    puts \"{FAILED} $message\"\n"
        "} else {\n"
        f"    puts \"{DONE}\"\n"
        "}\n"
        "quit -noprompt\n")
    command = [binary, "-dnull", "-noconsole", "-rcfile", str(rcfile), "run.tcl"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"Magic did not finish in {TIMEOUT_SECONDS} s in {folder}") from error
    (folder / "magic.out").write_text(result.stdout)
    (folder / "magic.err").write_text(result.stderr)

    complaints = [line for line in result.stderr.splitlines()
                  if line.strip() and not line.startswith(QUIET_STDERR)]
    failed = [line for line in result.stdout.splitlines() if line.startswith(FAILED)]
    if result.returncode != 0:
        raise MagicError(f"Magic exited {result.returncode} in {folder}")
    if failed or complaints:
        raise MagicError(f"Magic reported errors in {folder}:\n" + "\n".join(failed + complaints[:20]))
    if DONE not in result.stdout:
        raise MagicError(f"Magic stopped before the end of its script in {folder}")
    missing = [name for name in outputs if not (folder / name).is_file() or (folder / name).stat().st_size == 0]
    if missing:
        raise MagicError(f"Magic wrote no {', '.join(missing)} in {folder}")
    return result.stdout
