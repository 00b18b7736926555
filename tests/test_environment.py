# ------------------------------------------------------------------
# test_environment.py   packages load from this clone only
# ------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import frontend
import sg13hv

ROOT = Path(__file__).resolve().parent.parent
IMPORT = "import frontend, sg13hv; print(frontend.__file__); print(sg13hv.__file__)"


def _inside(path):
    return Path(path).resolve().is_relative_to(ROOT)


def test_tests_load_this_clone():
    assert _inside(frontend.__file__), frontend.__file__
    assert _inside(sg13hv.__file__), sg13hv.__file__


def test_python_started_elsewhere_loads_this_clone_or_nothing(tmp_path):
    # A venv must hold this clone. The machine's Python must hold no clone
    # at all, because whichever clone installed there last would win.
    result = subprocess.run([sys.executable, "-c", IMPORT], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    in_venv = sys.prefix != sys.base_prefix
    if result.returncode != 0:
        assert "ModuleNotFoundError" in result.stderr, result.stderr
        assert not in_venv, f"the venv {sys.prefix} does not hold the project"
        return
    for path in result.stdout.split():
        assert _inside(path), f"{sys.executable} started in {tmp_path} loads {path}, outside {ROOT}"
