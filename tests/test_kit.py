# ------------------------------------------------------------------
# test_kit.py   kit files and home folder before Magic runs
# ------------------------------------------------------------------
import pytest

from frontend import layout
from sg13hv import kit, magic


@pytest.fixture
def empty_kit(tmp_path, monkeypatch):
    (tmp_path / "kits" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    return tmp_path


# Kit files
def test_empty_kit_fails_before_magic(empty_kit):
    with pytest.raises(kit.KitError, match="Magic start-up file missing .*ihp-sg13g2.magicrc"):
        magic.run("", empty_kit / "run")
    with pytest.raises(kit.KitError, match="xschem start-up file missing .*xschemrc"):
        kit.xschem_rcfile()


def test_kit_files_are_found():
    assert kit.magic_rcfile().name == "ihp-sg13g2.magicrc"
    assert kit.xschem_rcfile().name == "xschemrc"


def test_other_kit_file_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.magic_rcfile("nokit")


# Home folder
def test_unset_home_fails_before_magic(tmp_path, monkeypatch):
    monkeypatch.delenv("HOME", raising=False)
    with pytest.raises(kit.KitError, match="HOME is not set"):
        magic.run("", tmp_path / "run")


@pytest.mark.parametrize("value, says", [("", "HOME is not set"), ("file", "is not a folder")])
def test_bad_home_fails(value, says, tmp_path, monkeypatch):
    if value:
        (tmp_path / value).write_text("")
        value = str(tmp_path / value)
    monkeypatch.setenv("HOME", value)
    with pytest.raises(kit.KitError, match=says):
        kit.home()


def test_home_folder_is_accepted(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path))
    assert kit.home() == tmp_path


# Layout command
def test_layout_names_the_cause(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("HOME", raising=False)
    assert layout.main(["--build", str(tmp_path), "switch"]) == 1
    assert "layout: error: HOME is not set" in capsys.readouterr().err
