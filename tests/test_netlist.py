# ------------------------------------------------------------------
# test_netlist.py   xschem netlister on the primitives
# ------------------------------------------------------------------
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from frontend import netlist, sizing  # noqa: E402


def number(value):
    return float(re.fullmatch(r"([0-9.eE+-]+)u?", value).group(1))


def test_switch_ports_and_sizes():
    lines = netlist.netlist("switch", ROOT).read_text().splitlines()
    subckt = next(line for line in lines if line.lower().startswith(".subckt"))
    assert subckt.split()[1:] == ["switch", "a", "b", "clk", "clkb", "VDD", "VSS"]

    # Device sizes
    keys = {"XM1": "switch_nmos", "XM2": "switch_pmos",
            "XM3": "switch_dummy_nmos", "XM4": "switch_dummy_pmos"}
    sizes = sizing.sizes()
    devices = {line.split()[0]: dict(field.split("=") for field in line.split()[6:])
               for line in lines if line.startswith("XM")}
    assert devices.keys() == keys.keys()
    for name, key in keys.items():
        assert number(devices[name]["w"]) == pytest.approx(sizes[f"{key}_w"])
        assert number(devices[name]["l"]) == pytest.approx(sizes[f"{key}_l"])
        assert int(devices[name]["ng"]) == sizes[f"{key}_fingers"]


# Pair and mirror: ports, then each device's nets and size keys
PRIMITIVES = {
    "diffpair": (["ga", "gb", "da", "db", "s", "VSS"], {
        "XM1": (["da", "ga", "s", "VSS"], "pair"),
        "XM2": (["db", "gb", "s", "VSS"], "pair"),
        "XM3": (["s", "s", "s", "VSS"], "pair_dummy"),
    }),
    "mirror": (["ref", "out", "casc", "VSS"], {
        "XM1": (["mr", "ref", "VSS", "VSS"], "mirror_ref"),
        "XM2": (["mo", "ref", "VSS", "VSS"], "mirror_out"),
        "XM3": (["ref", "casc", "mr", "VSS"], "cascode_ref"),
        "XM4": (["out", "casc", "mo", "VSS"], "cascode_out"),
        "XM5": (["VSS", "VSS", "VSS", "VSS"], "mirror_dummy"),
        "XM6": (["mo", "mo", "mo", "VSS"], "cascode_dummy"),
    }),
}


@pytest.mark.parametrize("cell", PRIMITIVES)
def test_primitive_ports_and_sizes(cell):
    ports, expected = PRIMITIVES[cell]
    lines = netlist.netlist(cell, ROOT).read_text().splitlines()
    subckt = next(line for line in lines if line.lower().startswith(".subckt"))
    assert subckt.split()[1:] == [cell] + ports

    sizes = sizing.sizes()
    devices = {line.split()[0]: line.split() for line in lines if line.startswith("XM")}
    assert devices.keys() == expected.keys()
    for name, (nets, key) in expected.items():
        fields = devices[name]
        assert fields[1:5] == nets, name
        assert fields[5] == "sg13_hv_nmos"
        values = dict(field.split("=") for field in fields[6:])
        assert number(values["w"]) == pytest.approx(sizes[f"{key}_w"])
        assert number(values["l"]) == pytest.approx(sizes[f"{key}_l"])
        assert int(values["ng"]) == sizes[f"{key}_fingers"]
        assert values["m"] == "1"


def test_missing_schematic_fails():
    with pytest.raises(netlist.NetlistError, match="no schematic"):
        netlist.netlist("no_such_cell", ROOT)
    assert netlist.main(["no_such_cell"]) == 1


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(netlist.NetlistError, match="xschem not found"):
        netlist.netlist("switch", ROOT)


# Project roots of their own
def _project(root, schematic):
    """A project root in ROOT holding SCHEMATIC as the switch."""
    (root / "xschem").mkdir()
    shutil.copy(schematic, root / "xschem" / "switch.sch")
    shutil.copy(ROOT / "xschem" / "switch.sym", root / "xschem" / "switch.sym")
    return root


def test_switch_netlists_in_another_root(tmp_path):
    root = _project(tmp_path, ROOT / "xschem" / "switch.sch")
    assert netlist.netlist("switch", root) == tmp_path / "build" / "netlist" / "switch.spice"


def test_unknown_size_key_fails(tmp_path):
    root = _project(tmp_path, ROOT / "tests" / "cases" / "switch_nokey.sch")
    with pytest.raises(netlist.NetlistError, match=r"unsubstituted value: XM1 .*w=\?"):
        netlist.netlist("switch", root)


# Kit and environment
def test_empty_kit_fails(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(netlist.NetlistError, match="xschem start-up file missing .*xschemrc"):
        netlist.netlist("switch", ROOT)


def test_unset_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(netlist.NetlistError, match="PDK_ROOT is not set"):
        netlist.netlist("switch", ROOT)
