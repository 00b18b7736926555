# ------------------------------------------------------------------
# test_capacitors.py   MIM unit, capacitor array and Ns cell checks
# ------------------------------------------------------------------
import pytest

from frontend import sizing, testcells
from sg13hv import caparray, nscell
from sg13hv.caparray import DUMMY, ArrayError, cap_array, centroid, pitches, placement, ringed
from sg13hv.devices import DeviceError
from sg13hv.kit import KitError
from sg13hv.mim import Mim, mim, min_pitch, side_for
from sg13hv.nscell import NsError, ns_cell

ARRAY = [("cs1", 4), ("cs2", 4), ("ci", 8)]


# MIM unit
def test_unit_under_mim_a_is_refused():
    with pytest.raises(DeviceError, match="MIM.a"):
        mim(1.13)


# A 1.14 um square holds 1.2996 um^2, under the 1.30 um^2 of MIM.f
def test_unit_at_mim_a_breaks_mim_f():
    with pytest.raises(DeviceError, match="MIM.f"):
        mim(1.14)
    assert mim(1.15).side == 1150


def test_unit_over_the_generator_limit_is_refused():
    with pytest.raises(DeviceError, match="generator"):
        mim(30.01)
    mim(30.0)


@pytest.mark.parametrize("side", [9.075, float("nan"), "9", None, True])
def test_garbled_unit_is_refused(side):
    with pytest.raises(DeviceError):
        mim(side)


def test_unit_of_another_kit_is_refused():
    with pytest.raises(KitError):
        mim(9.08, kit="nokit")


# 125 fF by hand: 1.5 fF/um^2 * 9.08^2 + 0.04 fF/um * 4 * 9.08 = 125.13 fF
def test_unit_side_for_a_capacitance():
    assert side_for(125.0) == 9.08
    assert abs(mim(9.08).capacitance_ff() - 125.13) < 0.01
    assert side_for(500.0) == 18.2
    with pytest.raises(DeviceError):
        side_for(0)


# Pitch
def test_pitch_just_under_m5_f_is_refused():
    unit = mim(9.08)
    assert min_pitch(unit) == 10880
    with pytest.raises(ArrayError, match="M5.f"):
        pitches(unit, 3, 10.875)


# A TopMetal1 shield track of 1.64 um between two 8.68 um contacts, 1.64 um
# from each, sets the column pitch, and the channel sets the row pitch
def test_pitch_at_the_shield_rule_is_taken():
    unit = mim(9.08)
    assert caparray.shielded_pitch(unit) == 13600
    with pytest.raises(ArrayError, match="shield"):
        pitches(unit, 3, 10.88)
    across, down = pitches(unit, 3, 13.6)
    assert across == 13600
    assert down == unit.plate + caparray.channel(3) == 54200


def test_narrow_plate_takes_the_m5_e_space():
    # A 6.2 um plate is under the 10 um of M5.f
    assert min_pitch(mim(5.0)) == 6200 + 240


@pytest.mark.parametrize("pitch", [float("inf"), "11", None])
def test_garbled_pitch_is_refused(pitch):
    if pitch is None:
        assert pitches(mim(9.08), 2)[0] == 13600
        return
    with pytest.raises(ArrayError):
        pitches(mim(9.08), 2, pitch)


# Capacitor lists
def test_zero_unit_capacitor_is_refused():
    with pytest.raises(ArrayError, match="at least one"):
        placement([("a", 4), ("b", 0)])


@pytest.mark.parametrize("capacitors", [[], [("a", 2.0)], [("a", -2)], [("A", 2)], [("a", 2), ("a", 2)],
                                        [("a", True)]])
def test_garbled_capacitor_list_is_refused(capacitors):
    with pytest.raises(ArrayError):
        placement(capacitors)


def test_two_odd_capacitors_cannot_share_the_centre():
    with pytest.raises(ArrayError, match="centre"):
        placement([("a", 3), ("b", 5)])
    placement([("a", 3), ("b", 4)])


@pytest.mark.parametrize("capacitors", [ARRAY, [("a", 1), ("b", 2)], [("a", 3), ("b", 4), ("c", 6)],
                                        [("a", 4), ("b", 4), ("c", 8), ("d", 1), ("e", 2)], [("a", 5)],
                                        [("ci", 8), ("cs2", 4), ("cs1", 4)]])
def test_every_capacitor_is_centred(capacitors):
    layout = placement(capacitors)
    rows, columns = len(layout), len(layout[0])
    for name, count in capacitors:
        assert sum(line.count(name) for line in layout) == count
        assert centroid(layout, name) == ((rows - 1) / 2, (columns - 1) / 2)


def test_order_of_the_list_does_not_change_the_grid():
    assert caparray.grid([("a", 8), ("b", 2)]) == caparray.grid([("b", 2), ("a", 8)])
    assert caparray.grid([("a", 1), ("b", 12)]) == caparray.grid([("b", 12), ("a", 1)])


def test_dummy_ring_surrounds_the_array():
    layout = ringed(placement(ARRAY))
    assert len(layout) == 6 and len(layout[0]) == 6
    assert all(cell == DUMMY for cell in layout[0] + layout[-1])
    assert all(line[0] == DUMMY and line[-1] == DUMMY for line in layout)
    assert caparray.dummy_units(ARRAY) == 20 == sizing.sizes()["cap_dummy_units"]


# Array layout
def test_array_ports_and_units(tmp_path):
    cell = testcells.cap_array(root=str(tmp_path))
    names = {f"{name}_{plate}" for name, _ in ARRAY for plate in ("top", "bot")} | {"VSS"}
    assert set(cell.ports) == names
    assert all(cell.ports[f"{name}_top"].layer == "metal6" for name, _ in ARRAY)
    assert all(cell.ports[f"{name}_bot"].layer == "metal3" for name, _ in ARRAY)
    assert len(cell.devices) == 36
    assert all(isinstance(device.device, Mim) for device in cell.devices)


def test_array_refuses_a_unit_that_is_not_a_mim():
    with pytest.raises(ArrayError, match="MIM unit"):
        cap_array(object(), ARRAY)


# Ns cell
@pytest.mark.parametrize("order", [1, 0, -2, 2.0, True, "2"])
def test_ns_under_two_or_garbled_is_refused(order):
    with pytest.raises(NsError):
        nscell.check_order(order)


def test_every_bottom_plate_is_on_the_x_side():
    assert nscell.plates(2) == [("x1", "y1"), ("x2", "y2")]
    assert nscell.plates(3) == [("x1", "y1"), ("x2", "y2"), ("x3", "y3")]


def test_switches_of_ns_two():
    table = {name: rest for name, *rest in nscell.switches(2)}
    assert table == {
        "cm":      ["vcm", "x1", "p2d", "p2db"],
        "in1":     ["vin", "x1", "p1", "p1b"],
        "dac1":    ["vdac", "y1", "p1d", "p1db"],
        "series1": ["y1", "x2", "p2d", "p2db"],
        "in2":     ["vin", "x2", "p1", "p1b"],
        "dac2":    ["vdac", "y2", "p1d", "p1db"],
        "out":     ["y2", "out", "p2", "p2b"],
    }
    assert len(nscell.switches(3)) == 10


def test_ns_cell_ports(tmp_path):
    cell = testcells.ns_cap(root=str(tmp_path))
    assert set(cell.ports) == set(nscell.INPUTS) | set(nscell.CLOCKS) | {"VDD", "VSS"}
    units = [device for device in cell.devices if isinstance(device.device, Mim)]
    assert len(units) == 2


def test_ns_cell_of_three_draws(tmp_path):
    cell = ns_cell(3, mim(18.2), testcells.switch(root=str(tmp_path)), root=str(tmp_path))
    assert len([device for device in cell.devices if isinstance(device.device, Mim)]) == 3


def test_ns_cell_refuses_a_switch_without_ports(tmp_path):
    switch = testcells.guard_ptap(root=str(tmp_path))
    with pytest.raises(NsError, match="no port"):
        ns_cell(2, mim(18.2), switch)


# The TopMetal1 plane over the side lines grows by 6.82 um a capacitor
# and takes no slit, so four capacitors are drawn and five are refused
def test_array_of_four_capacitors_draws(tmp_path):
    capacitors = [(f"c{index}", 2) for index in range(4)]
    cell = cap_array(mim(5.0), capacitors, root=str(tmp_path))
    assert len(cell.devices) == len(caparray.ringed(placement(capacitors))) ** 2


@pytest.mark.parametrize("count", [5, 8])
def test_array_of_more_capacitors_is_refused(count, tmp_path):
    capacitors = [(f"c{index}", 2) for index in range(count)]
    with pytest.raises(ArrayError, match=rf"{count} capacitors .* 30 um of Slt.c.TM1 \(at most 4"):
        cap_array(mim(5.0), capacitors, root=str(tmp_path))
