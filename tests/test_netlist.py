# ------------------------------------------------------------------
# test_netlist.py   xschem netlister on the primitives
# ------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from faults import planted_copy  # noqa: E402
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


# Pair, mirror and OTA: ports, then each device's nets, model and size keys
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

PRIMITIVES = {
    "diffpair": (["ga", "gb", "da", "db", "s", "VSS"], {
        "XM1": (["da", "ga", "s", "VSS"], NMOS, "pair"),
        "XM2": (["db", "gb", "s", "VSS"], NMOS, "pair"),
        "XM3": (["s", "s", "s", "VSS"], NMOS, "pair_dummy"),
    }),
    "mirror": (["ref", "out", "casc", "VSS"], {
        "XM1": (["mr", "ref", "VSS", "VSS"], NMOS, "mirror_ref"),
        "XM2": (["mo", "ref", "VSS", "VSS"], NMOS, "mirror_out"),
        "XM3": (["ref", "casc", "mr", "VSS"], NMOS, "cascode_ref"),
        "XM4": (["out", "casc", "mo", "VSS"], NMOS, "cascode_out"),
        "XM5": (["VSS", "VSS", "VSS", "VSS"], NMOS, "mirror_dummy"),
        "XM6": (["mo", "mo", "mo", "VSS"], NMOS, "cascode_dummy"),
    }),
    "ota": (["inp", "inn", "outp", "outn", "cmc", "cmbias", "ibias", "VDD", "VSS"], {
        "XM1":  (["sumn", "inp", "tail", "VSS"],   NMOS, "ota_in"),
        "XM2":  (["sump", "inn", "tail", "VSS"],   NMOS, "ota_in"),
        "XM3":  (["tailm", "ibias", "VSS", "VSS"], NMOS, "ota_tail"),
        "XM4":  (["tail", "vbnc", "tailm", "VSS"], NMOS, "ota_tailc"),
        "XM5":  (["sumn", "cmc", "VDD", "VDD"],    PMOS, "ota_src"),
        "XM6":  (["sump", "cmc", "VDD", "VDD"],    PMOS, "ota_src"),
        "XM7":  (["outn", "vbpc", "sumn", "VDD"],  PMOS, "ota_srcc"),
        "XM8":  (["outp", "vbpc", "sump", "VDD"],  PMOS, "ota_srcc"),
        "XM9":  (["outn", "vbnc", "nsn", "VSS"],   NMOS, "ota_sinkc"),
        "XM10": (["outp", "vbnc", "nsp", "VSS"],   NMOS, "ota_sinkc"),
        "XM11": (["nsn", "ibias", "VSS", "VSS"],   NMOS, "ota_sink"),
        "XM12": (["nsp", "ibias", "VSS", "VSS"],   NMOS, "ota_sink"),
        "XM13": (["ibias", "vbnc", "nb", "VSS"],   NMOS, "ota_refc"),
        "XM14": (["nb", "ibias", "VSS", "VSS"],    NMOS, "ota_ref"),
        "XM15": (["vbnc", "vbnc", "VSS", "VSS"],   NMOS, "ota_vbnc"),
        "XM16": (["vbnc", "cmbias", "VDD", "VDD"], PMOS, "ota_pfeed"),
        "XM17": (["cmbias", "vbnc", "nl", "VSS"],  NMOS, "ota_nlegc"),
        "XM18": (["nl", "ibias", "VSS", "VSS"],    NMOS, "ota_nleg"),
        "XM19": (["cmbias", "vbpc", "pr", "VDD"],  PMOS, "ota_prefc"),
        "XM20": (["pr", "cmbias", "VDD", "VDD"],   PMOS, "ota_pref"),
        "XM21": (["vbpc", "vbpc", "VDD", "VDD"],   PMOS, "ota_vbpc"),
        "XM22": (["vbpc", "ibias", "VSS", "VSS"],  NMOS, "ota_nfeed"),
        "XM23": (["cmbias", "ibias", "vbnc", "VSS"], NMOS, "ota_start"),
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
    for name, (nets, model, key) in expected.items():
        fields = devices[name]
        assert fields[1:5] == nets, name
        assert fields[5] == model, name
        values = dict(field.split("=") for field in fields[6:])
        assert number(values["w"]) == pytest.approx(sizes[f"{key}_w"])
        assert number(values["l"]) == pytest.approx(sizes[f"{key}_l"])
        assert int(values["ng"]) == sizes[f"{key}_fingers"]
        assert values["m"] == "1"


# Integrator: every instance's nets, cell and capacitor size
CLOCKS = ["p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db"]

INTEGRATOR_PORTS = ["vinp", "vinn", "vdacp", "vdacn", "vcm", "outp", "outn", *CLOCKS, "ibias", "VDD", "VSS"]

INTEGRATOR = {
    "XNSP": (["vinp", "vdacp", "vcm", "vgp", *CLOCKS, "VDD", "VSS"], "ns_cap"),
    "XNSN": (["vinn", "vdacn", "vcm", "vgn", *CLOCKS, "VDD", "VSS"], "ns_cap"),
    "XOTA": (["vgn", "vgp", "outp", "outn", "cmc", "cmbias", "ibias", "VDD", "VSS"], "ota"),
    "XC1":  (["vgp", "outp"], "int_ci"),
    "XC2":  (["vgp", "outp"], "int_ci"),
    "XC3":  (["vgn", "outn"], "int_ci"),
    "XC4":  (["vgn", "outn"], "int_ci"),
    "XC5":  (["cmc", "outp"], "cmfb_cap"),
    "XC6":  (["cmc", "outn"], "cmfb_cap"),
    "XC7":  (["rp", "ap"], "cmfb_cap"),
    "XC8":  (["rn", "an"], "cmfb_cap"),
    "XS1":  (["outp", "ap", "p1d", "p1db", "VDD", "VSS"], "switch"),
    "XS2":  (["rp", "cmc", "p1", "p1b", "VDD", "VSS"], "switch"),
    "XS3":  (["vcm", "ap", "p2d", "p2db", "VDD", "VSS"], "switch"),
    "XS4":  (["cmbias", "rp", "p2", "p2b", "VDD", "VSS"], "switch"),
    "XS5":  (["outn", "an", "p1d", "p1db", "VDD", "VSS"], "switch"),
    "XS6":  (["rn", "cmc", "p1", "p1b", "VDD", "VSS"], "switch"),
    "XS7":  (["vcm", "an", "p2d", "p2db", "VDD", "VSS"], "switch"),
    "XS8":  (["cmbias", "rn", "p2", "p2b", "VDD", "VSS"], "switch"),
}


def test_integrator_instances():
    text = netlist.netlist("integrator", ROOT).read_text()
    body = text.split(".ends")[0].splitlines()
    subckt = next(line for line in body if line.lower().startswith(".subckt"))
    assert subckt.split()[1:] == ["integrator"] + INTEGRATOR_PORTS

    sizes = sizing.sizes()
    instances = {line.split()[0]: line.split() for line in body if line.startswith("X")}
    assert instances.keys() == INTEGRATOR.keys()
    for name, (nets, kind) in INTEGRATOR.items():
        fields = instances[name]
        if name.startswith("XC"):
            assert fields[1:3] == nets, name
            assert fields[3] == "cap_cmim", name
            values = dict(field.split("=") for field in fields[4:])
            assert number(values["w"]) == pytest.approx(sizes[f"{kind}_w"])
            assert number(values["l"]) == pytest.approx(sizes[f"{kind}_w"])
            assert values["m"] == "1"
        else:
            assert fields[1:-1] == nets, name
            assert fields[-1] == kind, name

    # CI in units of the Ns cell's size
    assert sum(kind == "int_ci" for _, kind in INTEGRATOR.values()) == 2 * sizes["int_ci_units"]
    assert sizes["int_ci_w"] == sizes["ns_unit_w"]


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


# ------------------------------------------------------------------
# Unit-capacitor array and Ns cell
# ------------------------------------------------------------------
from frontend import array_schematic  # noqa: E402

ARRAY_PORTS = ["cs1_top", "cs1_bot", "cs2_top", "cs2_bot", "ci_top", "ci_bot", "VSS"]
NS_PORTS    = ["vin", "vdac", "vcm", "out", "p1", "p1b", "p1d", "p1db",
               "p2", "p2b", "p2d", "p2db", "VDD", "VSS"]

NS_CAPACITORS = {"XC1": ["y1", "x1"], "XC2": ["y2", "x2"]}
NS_SWITCHES = {
    "XS1": ["vin", "x1", "p1", "p1b"],
    "XS2": ["vin", "x2", "p1", "p1b"],
    "XS3": ["vdac", "y1", "p1d", "p1db"],
    "XS4": ["vdac", "y2", "p1d", "p1db"],
    "XS5": ["vcm", "x1", "p2d", "p2db"],
    "XS6": ["y1", "x2", "p2d", "p2db"],
    "XS7": ["y2", "out", "p2", "p2b"],
}


def top_subckt(lines, cell):
    """Lines of .subckt CELL up to its .ends."""
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {cell} "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start:end + 1]


def mim_units(lines):
    """(PLUS, MINUS) -> list of (w, l, m) of every cap_cmim instance."""
    units = {}
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        assert fields[3] == "cap_cmim", line
        values = dict(field.split("=") for field in fields[4:])
        assert values.keys() == {"w", "l", "m"}, line
        units.setdefault((fields[1], fields[2]), []).append(
            (number(values["w"]), number(values["l"]), values["m"]))
    return units


def array_mismatches(lines, sizes):
    """Every difference between the array netlist LINES and SIZES, as text."""
    expected = {(f"{name}_top", f"{name}_bot"): units for name, units in sizing.array_capacitors(sizes)}
    expected[("VSS", "VSS")] = sizes["cap_dummy_units"]
    side = sizes["cap_unit_w"]
    found = mim_units(lines)
    problems = []
    for nets in sorted(expected.keys() | found.keys()):
        units = found.get(nets, [])
        if len(units) != expected.get(nets, 0):
            problems.append(f"{nets}: {len(units)} units, sizing has {expected.get(nets, 0)}")
        for w, l, m in units:
            if w != pytest.approx(side) or l != pytest.approx(side) or m != "1":
                problems.append(f"{nets}: unit w={w} l={l} m={m}, sizing has {side} and m=1")
    return problems


def test_cap_array_ports_counts_and_sizes():
    lines = top_subckt(netlist.netlist("cap_array", ROOT).read_text().splitlines(), "cap_array")
    assert lines[0].split()[1:] == ["cap_array"] + ARRAY_PORTS
    assert array_mismatches(lines[1:-1], sizing.sizes()) == []


def test_cap_array_schematic_is_generated_from_sizes():
    committed = (ROOT / "xschem" / "cap_array.sch").read_text()
    assert committed == array_schematic.schematic(), "run python3 -m frontend.array_schematic"


def run_array_schematic(root, output):
    """Run the array schematic generator of the project at ROOT as a program."""
    return subprocess.run([sys.executable, "-m", "frontend.array_schematic", str(output)], cwd=root,
                          capture_output=True, text=True, timeout=120)


def test_cap_array_schematic_program_writes_the_committed_file(tmp_path, capsys):
    output = tmp_path / "cap_array.sch"
    assert array_schematic.main([str(output)]) == 0
    assert capsys.readouterr().out.strip() == str(output)
    assert output.read_text() == (ROOT / "xschem" / "cap_array.sch").read_text()

    result = run_array_schematic(ROOT, tmp_path / "program.sch")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "program.sch").read_text() == output.read_text()


def test_cap_array_schematic_program_without_folder_fails(tmp_path):
    result = run_array_schematic(ROOT, tmp_path / "missing" / "cap_array.sch")
    assert result.returncode != 0
    assert "No such file or directory" in result.stderr


def test_crashing_array_schematic_program_is_caught(tmp_path):
    copy = planted_copy("array_schematic_raw_sizes", tmp_path)
    result = run_array_schematic(copy, tmp_path / "cap_array.sch")
    assert result.returncode != 0
    assert "KeyError: 'cap_dummy_units'" in result.stderr


# A schematic drawn for other counts must show up as a mismatch
@pytest.mark.parametrize("key, units", [("cap_ci_units", 6), ("cap_cs1_units", 5), ("cap_dummy_units", 19)])
def test_cap_array_count_mismatch_is_found(key, units, tmp_path):
    drawn = dict(sizing.sizes(), **{key: units})
    (tmp_path / "xschem").mkdir()
    (tmp_path / "xschem" / "cap_array.sch").write_text(array_schematic.schematic(drawn))
    shutil.copy(ROOT / "xschem" / "cap_array.sym", tmp_path / "xschem" / "cap_array.sym")
    lines = top_subckt(netlist.netlist("cap_array", tmp_path).read_text().splitlines(), "cap_array")
    problems = array_mismatches(lines[1:-1], sizing.sizes())
    assert len(problems) == 1 and "units, sizing has" in problems[0]


def test_cap_array_size_mismatch_is_found():
    lines = ["XC1 cs1_top cs1_bot cap_cmim w=9.1u l=9.1u m=1"]
    sizes = dict(sizing.sizes(), cap_cs1_units=1, cap_cs2_units=0, cap_ci_units=0, cap_dummy_units=0)
    problems = array_mismatches(lines, sizes)
    assert len(problems) == 1 and "unit w=9.1" in problems[0]


def test_ns_cap_ports_devices_and_sizes():
    text = netlist.netlist("ns_cap", ROOT).read_text().splitlines()
    lines = top_subckt(text, "ns_cap")
    assert lines[0].split()[1:] == ["ns_cap"] + NS_PORTS

    # Capacitors, top plate first
    side = sizing.sizes()["ns_unit_w"]
    capacitors = [line for line in lines if line.startswith("XC")]
    assert {line.split()[0]: line.split()[1:3] for line in capacitors} == NS_CAPACITORS
    for line in capacitors:
        fields = line.split()
        assert fields[3] == "cap_cmim"
        values = dict(field.split("=") for field in fields[4:])
        assert number(values["w"]) == pytest.approx(side)
        assert number(values["l"]) == pytest.approx(side)
        assert values["m"] == "1"

    # Switches: a b clk clkb VDD VSS
    switches = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("XS")}
    assert switches == {name: nets + ["VDD", "VSS", "switch"] for name, nets in NS_SWITCHES.items()}
    assert len(capacitors) + len(switches) == len(lines) - 3
    assert top_subckt(text, "switch")[0].split()[1:] == ["switch", "a", "b", "clk", "clkb", "VDD", "VSS"]
