# ------------------------------------------------------------------
# test_sizes.py   schematic and layout read the same sizes
# ------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from frontend import netlist, sizing, testcells
from sg13hv.mim import Mim

ROOT = Path(__file__).resolve().parent.parent


def _nanometres(value):
    number, scale = re.fullmatch(r"([0-9.]+)(u?)", value).groups()
    return round(float(number) * (1000 if scale else 1e9))


def _count(found, model, finger_width, length, fingers):
    key = (model, finger_width, length)
    found[key] = found.get(key, 0) + fingers


def _subcircuits(text):
    """Lines of every .subckt in TEXT, by name."""
    found = {}
    name = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            name = fields[1]
            found[name] = []
        elif fields[0].lower() == ".ends":
            name = None
        elif name is not None and not line.startswith(("*", "+")):
            found[name].append(fields)
    return found


def _devices(subcircuits, name, found, times=1):
    for fields in subcircuits[name]:
        values = dict(field.split("=") for field in fields if "=" in field)
        plain = [field for field in fields if "=" not in field]
        model = plain[-1]
        if fields[0].upper().startswith("XM"):
            fingers = int(values["ng"])
            _count(found, model, _nanometres(values["w"]) // fingers, _nanometres(values["l"]), fingers * times)
        elif model == "cap_cmim":
            _count(found, model, _nanometres(values["w"]), _nanometres(values["l"]), times)
        elif model in subcircuits:
            _devices(subcircuits, model, found, times)
        else:
            raise AssertionError(f"unknown device line in {name}: {' '.join(fields)}")


def schematic_devices(cell):
    """Count of each model and size in the netlist, MOS finger by finger."""
    found = {}
    _devices(_subcircuits(netlist.netlist(cell, ROOT).read_text()), cell, found)
    return found


def layout_devices(cell, root):
    found = {}
    for placed in testcells.CELLS[cell](root=str(root)).devices:
        device = placed.device
        if isinstance(device, Mim):
            _count(found, device.model, device.side, device.side, 1)
        else:
            _count(found, device.model, device.finger_width, device.length, device.fingers)
    return found


# A layout may draw two schematic devices as one row of fingers, so the
# views are compared finger by finger.
@pytest.mark.parametrize("cell", sorted(testcells.CELLS))
def test_schematic_and_layout_hold_the_same_devices(cell, tmp_path):
    schematic = schematic_devices(cell)
    assert schematic, f"no devices in the {cell} netlist"
    assert schematic == layout_devices(cell, tmp_path)


def test_dummies_are_half_the_switch():
    values = sizing.sizes()
    for kind in ("nmos", "pmos"):
        assert values[f"switch_dummy_{kind}_w"] * 2 == pytest.approx(values[f"switch_{kind}_w"])
        assert values[f"switch_dummy_{kind}_fingers"] * 2 == values[f"switch_{kind}_fingers"]


def test_odd_switch_fingers_are_refused():
    with pytest.raises(ValueError, match="even finger count"):
        sizing._with_dummies(dict(sizing.SWITCH, switch_nmos_fingers=3))


def test_size_array_is_tcl():
    text = sizing.tcl_array({"a_w": 1.4, "a_fingers": 2})
    assert "set ::size(a_w) 1.4\n" in text
    assert "set ::size(a_fingers) 2\n" in text
