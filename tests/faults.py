# ------------------------------------------------------------------
# faults.py   planted faults applied to a copy of the project
# ------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Folders that a copy leaves out
SKIPPED = ("build", ".git", "__pycache__", ".pytest_cache")

HEADER = "deliberate test bug"


class FaultError(Exception):
    pass


def fault_patch(name):
    """The patch file of fault NAME, checked for its header."""
    path = CASES / f"{name}.patch"
    if not path.is_file():
        raise FaultError(f"no fault patch {path}")
    first = path.read_text().splitlines()[:1]
    if not first or HEADER not in first[0].lower():
        raise FaultError(f"{path.name} does not start by saying that it is a {HEADER}")
    return path


def planted_copy(name, folder):
    """A copy of the project's sources in FOLDER with fault NAME applied."""
    patch = fault_patch(name)
    copy = Path(folder) / "planted"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(*SKIPPED))
    result = subprocess.run(["git", "apply", "-p1", "--verbose", str(patch)], cwd=copy,
                            capture_output=True, text=True)
    if result.returncode:
        raise FaultError(f"{patch.name} does not apply: {result.stderr.strip()}")
    return copy
