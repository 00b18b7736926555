# ------------------------------------------------------------------
# test_ringcheck.py   guard-ring rule on built and edited GDS
# ------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases import ring_cases
from frontend.testcells import CELLS
from sg13hv import tcl
from sg13hv.ringcheck import MAX_CONTACT_GAP, _longest_gap, main

ROOT = Path(__file__).resolve().parents[1]

RINGS = {
    "guard_ptap":  [("ring", "ptap", ["x1"])],
    "guard_nwell": [("ring", "nwell", ["x1"])],
    "switch":      [("n_ring", "ptap", ["x1", "x2"]), ("p_ring", "nwell", ["x3", "x4"])],
}
LIMIT = round(MAX_CONTACT_GAP * 1000)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The intact test cells, drawn by Magic once for this module."""
    build = tmp_path_factory.mktemp("rings")
    return {name: tcl.build(CELLS[name](root=str(build / "probe")), build) for name in RINGS}


def _copy(gds, folder, rings=None):
    folder.mkdir(parents=True, exist_ok=True)
    path = Path(shutil.copy(gds, folder / gds.name))
    ring_cases.declare(path, RINGS[path.stem] if rings is None else rings)
    return path


def _run(capsys, *paths):
    status = main([str(path) for path in paths])
    lines = capsys.readouterr().out.splitlines()
    return status, lines


def _fails(capsys, path, *says):
    status, lines = _run(capsys, path)
    assert status == 1, lines
    text = "\n".join(lines)
    assert "FAIL" in text
    for words in says:
        assert words in text, text
    return lines


# Intact rings
@pytest.mark.parametrize("name", list(RINGS))
def test_intact_cell_passes(built, tmp_path, capsys, name):
    status, lines = _run(capsys, _copy(built[name], tmp_path))
    assert status == 0, lines
    assert lines == [f"{name} {ring} ({kind}): pass" for ring, kind, _ in RINGS[name]]


@pytest.mark.parametrize("name", list(RINGS))
def test_rewritten_cell_passes(built, tmp_path, capsys, name):
    path = ring_cases.rewrite(built[name], tmp_path)
    ring_cases.declare(path, RINGS[name])
    assert _run(capsys, path)[0] == 0


def test_command_line(built, tmp_path):
    good = _copy(built["guard_ptap"], tmp_path / "good")
    command = [sys.executable, "-m", "sg13hv.ringcheck"]
    result = subprocess.run(command + [str(good)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run(command + [str(good), str(tmp_path / "none" / "guard_ptap.gds")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no GDS" in result.stdout


# Closed diffusion
@pytest.mark.parametrize("name, kind, side", [
    ("guard_ptap", "ptap", "bottom"),
    ("guard_ptap", "ptap", "left"),
    ("guard_nwell", "nwell", "right"),
    ("switch", "ptap", "top"),
    ("switch", "nwell", "left"),
])
def test_cut_ring_leaves_devices_unguarded(built, tmp_path, capsys, name, kind, side):
    path = ring_cases.cut(built[name], tmp_path, kind, side)
    ring_cases.declare(path, RINGS[name])
    guards = next(guards for _, ring_kind, guards in RINGS[name] if ring_kind == kind)
    _fails(capsys, path, f"{', '.join(guards)} unguarded, no closed {kind} ring")


def test_device_declared_in_the_wrong_ring(built, tmp_path, capsys):
    path = _copy(built["switch"], tmp_path, [("n_ring", "ptap", ["x1", "x2", "x3"]),
                                             ("p_ring", "nwell", ["x4"])])
    lines = _fails(capsys, path, "x3 outside the ptap ring", "holds x1, x2")
    assert lines[1] == "switch p_ring (nwell): pass"


def test_device_moved_out_of_its_ring(built, tmp_path, capsys):
    path = ring_cases.move_out(built["switch"], tmp_path, "ptap", "x2")
    ring_cases.declare(path, RINGS["switch"])
    _fails(capsys, path, "x2 outside the ptap ring", "holds x1")


def test_ring_that_is_no_frame_fails(built, tmp_path, capsys):
    path = ring_cases.bump(built["guard_ptap"], tmp_path, "ptap", "top")
    ring_cases.declare(path, RINGS["guard_ptap"])
    _fails(capsys, path, "not a rectangular frame")


# Metal1 and contacts
def test_open_metal_fails(built, tmp_path, capsys):
    path = ring_cases.open_metal(built["guard_nwell"], tmp_path, "nwell", "bottom")
    ring_cases.declare(path, RINGS["guard_nwell"])
    _fails(capsys, path, "Metal1 on the nwell ring is not one closed loop but has 0 holes")


@pytest.mark.parametrize("name, kind, side", [
    ("guard_ptap", "ptap", "bottom"),
    ("guard_ptap", "ptap", "top"),
    ("guard_ptap", "ptap", "left"),
    ("guard_ptap", "ptap", "right"),
    ("guard_nwell", "nwell", "bottom"),
    ("switch", "ptap", "right"),
    ("switch", "nwell", "top"),
])
def test_side_without_contacts_fails(built, tmp_path, capsys, name, kind, side):
    path = ring_cases.strip_contacts(built[name], tmp_path, kind, side)
    ring_cases.declare(path, RINGS[name])
    lines = _fails(capsys, path, f"{side} side has")
    assert sum("FAIL" in line for line in lines) == 1
    assert sum(" side has " in line for line in lines) == 1


@pytest.mark.parametrize("spans, longest", [
    ([(60, 70), (80, 90)], 60),
    ([(0, 10), (20, 30)], 70),
    ([(50, 60), (0, 10)], 40),
    ([(0, 40), (10, 20), (70, 100)], 30),
    ([], 100),
])
def test_longest_gap_in_any_place(spans, longest):
    assert _longest_gap(spans, 0, 100) == longest


@pytest.mark.parametrize("length, passes", [(LIMIT, True), (LIMIT + 10, False)])
@pytest.mark.parametrize("kind, side", [("ptap", "bottom"), ("nwell", "left")])
def test_contact_gap_limit(built, tmp_path, capsys, length, passes, kind, side):
    name = f"guard_{kind}"
    path = ring_cases.contact_gap(built[name], tmp_path, kind, side, length)
    ring_cases.declare(path, RINGS[name])
    status, lines = _run(capsys, path)
    if passes:
        assert status == 0, lines
    else:
        assert status == 1
        assert f"{side} side has {length / 1000:.3f} um without a contact" in lines[0]


# One failing ring among several, in either order
@pytest.mark.parametrize("broken", ["ptap", "nwell"])
@pytest.mark.parametrize("order", [1, -1])
def test_one_failing_ring_fails_the_cell(built, tmp_path, capsys, broken, order):
    path = ring_cases.cut(built["switch"], tmp_path, broken, "bottom")
    rings = RINGS["switch"][::order]
    ring_cases.declare(path, rings)
    status, lines = _run(capsys, path)
    assert status == 1
    for (ring, kind, _), line in zip(rings, lines):
        assert line.startswith(f"switch {ring} ({kind}): ")
        assert ("FAIL" in line) == (kind == broken)


@pytest.mark.parametrize("broken_first", [True, False])
def test_one_failing_cell_fails_the_run(built, tmp_path, capsys, broken_first):
    good = _copy(built["guard_nwell"], tmp_path / "good")
    bad = ring_cases.strip_contacts(built["guard_ptap"], tmp_path / "bad", "ptap", "left")
    ring_cases.declare(bad, RINGS["guard_ptap"])
    paths = (bad, good) if broken_first else (good, bad)
    status, lines = _run(capsys, *paths)
    assert status == 1
    assert len(lines) == 2
    assert sum("FAIL" in line for line in lines) == 1


# Inputs
def test_missing_gds_fails(tmp_path, capsys):
    path = tmp_path / "guard_ptap.gds"
    ring_cases.declare(path, RINGS["guard_ptap"])
    _fails(capsys, path, "no GDS")


@pytest.mark.parametrize("garble, says", [
    ("text", "not a GDS file"),
    ("empty", "not a GDS file"),
    ("oasis", "not a GDS file"),
    ("truncated", "cannot read"),
])
def test_garbled_gds_fails(built, tmp_path, capsys, garble, says):
    path = _copy(built["guard_ptap"], tmp_path)
    data = path.read_bytes()
    if garble == "oasis":
        layout = db.Layout()
        layout.read(str(path))
        layout.write(str(tmp_path / "guard_ptap.oas"))
        data = (tmp_path / "guard_ptap.oas").read_bytes()
    elif garble == "truncated":
        data = data[: len(data) // 2]
    else:
        data = {"text": b"guard_ptap\n", "empty": b""}[garble]
    path.write_bytes(data)
    _fails(capsys, path, says)


def test_missing_declaration_fails(built, tmp_path, capsys):
    path = _copy(built["guard_ptap"], tmp_path)
    path.with_name("guard_ptap.rings.json").unlink()
    _fails(capsys, path, "no ring declaration")


@pytest.mark.parametrize("text, says", [
    ('{"cell": "guard_ptap", "rings": [', "cannot read ring declaration"),
    ('[]', "must hold exactly the keys"),
    ('{"cell": "guard_ptap", "rings": []}', "at least one ring"),
    ('{"cell": "guard_ptap", "rings": [{"name": "ring", "kind": "pwell", "guards": ["x1"]}]}', "kind 'pwell'"),
    ('{"cell": "guard_ptap", "rings": [{"name": "ring", "kind": "ptap", "guards": "x1"}]}', "guards must be"),
    ('{"cell": "guard_ptap", "rings": [{"name": "ring", "kind": "ptap"}]}', "must hold exactly the keys"),
    ('{"cell": "guard_nwell", "rings": [{"name": "ring", "kind": "ptap", "guards": ["x1"]}]}', "its declaration names"),
])
def test_garbled_declaration_fails(built, tmp_path, capsys, text, says):
    path = _copy(built["guard_ptap"], tmp_path)
    path.with_name("guard_ptap.rings.json").write_text(text)
    _fails(capsys, path, says)


def test_unknown_instance_fails(built, tmp_path, capsys):
    path = _copy(built["switch"], tmp_path, [("n_ring", "ptap", ["x1", "x9"]),
                                             ("p_ring", "nwell", ["x3", "x4"])])
    _fails(capsys, path, "instance x9 not found in switch")


def test_instance_name_used_twice_fails(built, tmp_path, capsys):
    path = ring_cases.rename(built["switch"], tmp_path, "x2", "x1")
    ring_cases.declare(path, [("n_ring", "ptap", ["x1"])])
    _fails(capsys, path, "instance name x1 is used more than once")


# Choice among several rings
LEFT = (0, 0, 3000, 2000)
RIGHT = (5000, 0, 8000, 2000)


@pytest.mark.parametrize("devices, outside, holds", [
    ({"a": (500, 500), "b": (1700, 500), "c": (5500, 500)}, "c", "a, b"),
    ({"a": (500, 500), "b": (5500, 500), "c": (6700, 500)}, "a", "b, c"),
])
def test_ring_holding_most_devices_is_named(tmp_path, capsys, devices, outside, holds):
    path = ring_cases.frames_and_devices(tmp_path, [LEFT, RIGHT], devices)
    ring_cases.declare(path, [("ring", "ptap", ["a", "b", "c"])])
    _fails(capsys, path, f"{outside} outside the ptap ring", f"that holds {holds}")


def test_two_rings_around_the_same_devices_fail(tmp_path, capsys):
    path = ring_cases.frames_and_devices(tmp_path, [LEFT, (-1000, -1000, 4000, 3000)], {"a": (500, 500)})
    ring_cases.declare(path, [("ring", "ptap", ["a"])])
    _fails(capsys, path, "2 closed ptap rings hold a")
