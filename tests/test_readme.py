# ------------------------------------------------------------------
# test_readme.py   the README's Python example runs
# ------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def example(text):
    """The one Python code block of a Markdown text."""
    blocks = re.findall(r"^```python\n(.*?)^```$", text, re.M | re.S)
    if len(blocks) != 1:
        raise ValueError(f"expected one Python block, found {len(blocks)}")
    return blocks[0]


def test_readme_example_writes_its_gds(tmp_path):
    code = example((ROOT / "README.md").read_text())
    search_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    result = subprocess.run([sys.executable, "-c", code], cwd=tmp_path,
                            env=dict(os.environ, PYTHONPATH=search_path),
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in (tmp_path / "build" / "gds").glob("*.gds"))
    assert written == ["caps_small.gds", "mirror_3.gds", "ns3_cap.gds", "pair_p.gds", "ring_ptap.gds",
                       "switch_wide.gds"]
    assert result.stdout.split() == ["build/gds/switch_wide.gds", "build/gds/ring_ptap.gds",
                                     "build/gds/pair_p.gds", "build/gds/mirror_3.gds",
                                     "build/gds/caps_small.gds", "build/gds/ns3_cap.gds"]


@pytest.mark.parametrize("text", ["no code\n", "```python\na = 1\n```\n```python\nb = 2\n```\n",
                                  "```python\na = 1\n"])
def test_missing_or_garbled_example_fails(text):
    with pytest.raises(ValueError, match="expected one Python block"):
        example(text)
