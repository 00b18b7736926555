# ------------------------------------------------------------------
# test_primitives.py   switch and guard-ring primitives
# ------------------------------------------------------------------
import pytest

from frontend import testcells
from sg13hv import switch as switch_module
from sg13hv import tcl
from sg13hv.devices import mos
from sg13hv.geometry import Rect
from sg13hv.cell import Cell
from sg13hv.guard import RING_WIDTH, guard_ring, tap
from sg13hv.switch import switch

NMOS = mos("sg13_hv_nmos", 0.7, 0.45, 2)
PMOS = mos("sg13_hv_pmos", 1.4, 0.40, 2)
HALF_NMOS = mos("sg13_hv_nmos", 0.7, 0.45, 1)
HALF_PMOS = mos("sg13_hv_pmos", 1.4, 0.40, 1)


# Guard rings
@pytest.mark.parametrize("kind, contact, net", [("ptap", "psc", "VSS"), ("nwell", "nsc", "VDD")])
def test_ring_is_closed_and_contacted(kind, contact, net):
    inner = Rect(0, 0, 5000, 3000)
    ring = guard_ring(kind, inner)
    outer = inner.grown(RING_WIDTH)
    for layer in ("metal1", contact):
        sides = [rect for name, rect in ring.shapes if name == layer]
        assert len(sides) == 4
        # Every side touches the two sides across the corners
        horizontal = [rect for rect in sides if rect.width > rect.height]
        vertical = [rect for rect in sides if rect.height > rect.width]
        assert len(horizontal) == 2 and len(vertical) == 2
        for across in vertical:
            for side in horizontal:
                assert across.overlaps(side)
    assert ring.bbox().x0 <= outer.x0
    assert net in ring.ports
    assert any(name == "nwell" for name, _ in ring.shapes) == (kind == "nwell")


def test_ring_size_follows_its_inside():
    small = guard_ring("ptap", Rect(0, 0, 2000, 2000)).bbox()
    large = guard_ring("ptap", Rect(0, 0, 8000, 2000)).bbox()
    assert large.width - small.width == 6000


def test_ring_too_small_is_refused():
    with pytest.raises(ValueError, match="under"):
        guard_ring("ptap", Rect(0, 0, 995, 2000))
    guard_ring("ptap", Rect(0, 0, 1000, 1000))


def test_unknown_ring_is_refused():
    with pytest.raises(ValueError, match="unknown guard ring"):
        guard_ring("pwell", Rect(0, 0, 2000, 2000))


# Switch
def test_switch_ports(tmp_path):
    cell = switch(NMOS, PMOS, HALF_NMOS, HALF_PMOS, root=str(tmp_path))
    assert list(cell.ports) == ["a", "b", "clk", "clkb", "VDD", "VSS"]
    assert len(cell.devices) == 4


@pytest.mark.parametrize("dummy_nmos, dummy_pmos", [
    (NMOS, HALF_PMOS),
    (HALF_NMOS, PMOS),
    (mos("sg13_hv_nmos", 0.7, 0.5, 1), HALF_PMOS),
    (mos("sg13_hv_nmos", 0.35, 0.45, 2), HALF_PMOS),
])
def test_switch_dummy_not_half_is_refused(dummy_nmos, dummy_pmos, tmp_path):
    with pytest.raises(ValueError, match="dummy"):
        switch(NMOS, PMOS, dummy_nmos, dummy_pmos, root=str(tmp_path))


def test_switch_with_swapped_devices_is_refused(tmp_path):
    with pytest.raises(ValueError, match="sg13_hv_nmos and an sg13_hv_pmos"):
        switch(PMOS, NMOS, HALF_PMOS, HALF_NMOS, root=str(tmp_path))


# Test cells
@pytest.mark.parametrize("name, ports", [
    ("guard_ptap", ["d", "s", "g", "VSS"]),
    ("guard_nwell", ["d", "s", "g", "VDD"]),
])
def test_guard_cells_ports(name, ports, tmp_path):
    cell = testcells.CELLS[name](root=str(tmp_path))
    assert sorted(cell.ports) == sorted(ports)


def test_tap_narrower_than_a_ring_side_is_refused():
    cell = Cell("taps")
    with pytest.raises(ValueError, match="under 360"):
        tap(cell, "ptap", Rect(0, 0, 2000, 350))
    metal = tap(cell, "ptap", Rect(0, 0, 2000, 360))
    assert metal.height == 300


def test_switch_rows_at_different_heights_are_refused(tmp_path, monkeypatch):
    row = switch_module._row

    def shifted(name, *arguments):
        cell, gates, found = row(name, *arguments)
        if name == "switch_p":
            found = {net: rect.moved(0, 100) for net, rect in found.items()}
        return cell, gates, found

    monkeypatch.setattr(switch_module, "_row", shifted)
    with pytest.raises(ValueError, match="different heights"):
        switch(NMOS, PMOS, HALF_NMOS, HALF_PMOS, root=str(tmp_path))


def test_switch_a_above_and_b_below_the_devices(tmp_path):
    cell = switch(NMOS, PMOS, HALF_NMOS, HALF_PMOS, root=str(tmp_path))
    cores = [placed.core for placed in cell.devices]
    assert cell.ports["a"].rect.y0 > max(core.y1 for core in cores)
    assert cell.ports["b"].rect.y1 < min(core.y0 for core in cores)
    assert cell.ports["a"].rect.x0 < cell.ports["b"].rect.x0


# Ring declarations
def test_switch_declares_both_rings_by_instance(tmp_path):
    cell = switch(NMOS, PMOS, HALF_NMOS, HALF_PMOS, root=str(tmp_path))
    declared = tcl.ring_declaration(cell)
    assert declared["cell"] == "switch"
    rings = {ring["name"]: ring for ring in declared["rings"]}
    assert rings["n_ring"]["kind"] == "ptap" and rings["p_ring"]["kind"] == "nwell"
    models = {name: cell.devices[int(name[1:]) - 1].device.model
              for ring in rings.values() for name in ring["guards"]}
    assert {models[name] for name in rings["n_ring"]["guards"]} == {"sg13_hv_nmos"}
    assert {models[name] for name in rings["p_ring"]["guards"]} == {"sg13_hv_pmos"}
    assert sorted(models) == ["x1", "x2", "x3", "x4"]


def test_ring_of_a_device_not_placed_is_refused(tmp_path):
    cell = Cell("rings")
    placed = cell.place(NMOS, 0, 0, str(tmp_path))
    other = Cell("other")
    stranger = other.place(HALF_NMOS, 0, 0, str(tmp_path))
    with pytest.raises(ValueError, match="not placed"):
        cell.declare_ring("ring", "ptap", [stranger])
    with pytest.raises(ValueError, match="guards no device"):
        cell.declare_ring("ring", "ptap", [])
    cell.declare_ring("ring", "ptap", [placed])
    with pytest.raises(ValueError, match="declared twice"):
        cell.declare_ring("ring", "ptap", [placed])
