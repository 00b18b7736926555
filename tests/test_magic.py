# ------------------------------------------------------------------
# test_magic.py   Magic runner and cell writer failures
# ------------------------------------------------------------------
import os
import stat

import pytest

from sg13hv import magic, tcl
from sg13hv.cell import Cell
from sg13hv.devices import mos
from sg13hv.geometry import Rect
from sg13hv.kit import KitError


def _cell(name="probe_cell"):
    cell = Cell(name)
    cell.paint("metal2", Rect(0, 0, 1000, 300))
    cell.port("a", "metal2", Rect(0, 0, 300, 300))
    return cell


def _fake_magic(folder, text):
    path = folder / "magic"
    path.write_text("#!/bin/sh\n" + text)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return folder


def test_clean_cell_builds(tmp_path):
    gds = tcl.build(_cell(), tmp_path)
    assert gds.stat().st_size > 0
    assert (tmp_path / "mag" / "probe_cell" / "probe_cell.mag").is_file()


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magic.MagicError, match="not on PATH"):
        tcl.build(_cell(), tmp_path / "build")


def test_silent_magic_gives_no_empty_cell(tmp_path, monkeypatch):
    fake = _fake_magic(tmp_path / "bin", "exit 0\n") if (tmp_path / "bin").mkdir() is None else None
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(magic.MagicError, match="stopped before the end"):
        tcl.build(_cell(), tmp_path / "build")
    assert not (tmp_path / "build" / "gds" / "probe_cell.gds").exists()


def test_crashing_magic_fails(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    fake = _fake_magic(tmp_path / "bin", "echo 'SG13HV DONE'\nexit 139\n")
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(magic.MagicError, match="exited 139"):
        magic.run("", tmp_path / "run")


@pytest.mark.parametrize("body, says", [
    ("paint nolayer\n", "Unrecognized layer"),
    ("error {deliberate failure}\n", "deliberate failure"),
    ("magic::gencell sg13g2::sg13_hv_nfoo x1 w 1 l 0.5 nf 1\n", "sg13_hv_nfoo"),
])
def test_magic_error_fails(tmp_path, body, says):
    with pytest.raises(magic.MagicError, match=says):
        magic.run("load errors -silent\nbox 0um 0um 1um 1um\n" + body, tmp_path / "run")


def test_missing_output_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="wrote no"):
        magic.run("load nothing -silent\n", tmp_path / "run", outputs=["nothing.gds"])


def test_other_kit_is_refused(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        Cell("cell", kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        magic.run("", tmp_path / "run", kit="nokit")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not installed"):
        magic.run("", tmp_path / "run")


def test_port_off_metal_is_refused():
    cell = Cell("ports")
    cell.paint("metal1", Rect(0, 0, 1000, 300))
    with pytest.raises(ValueError, match="not on drawn metal2"):
        cell.port("a", "metal2", Rect(0, 0, 300, 300))


def test_device_labels_are_erased(tmp_path):
    import klayout.db as db

    cell = _cell("labelled")
    cell.place(mos("sg13_hv_nmos", 1.0, 0.45, 2), 0, 2000, str(tmp_path / "probe"))
    layout = db.Layout()
    layout.read(str(tcl.build(cell, tmp_path)))
    texts = {(child.name, shape.text_string) for child in layout.each_cell()
             for index in layout.layer_indexes() for shape in child.shapes(index).each() if shape.is_text()}
    assert texts == {("labelled", "a")}
