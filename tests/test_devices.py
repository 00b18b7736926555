# ------------------------------------------------------------------
# test_devices.py   parameter checks of the hv MOS wrappers
# ------------------------------------------------------------------
import pytest

from sg13hv.devices import DeviceError, describe, mos, probe, read_mag, split_width
from sg13hv.kit import KitError


# Finger width
def test_finger_width_just_under_minimum_is_refused():
    with pytest.raises(DeviceError, match="under 0.3"):
        mos("sg13_hv_nmos", 0.29, 0.45, 1)


def test_finger_width_at_minimum_is_accepted():
    assert mos("sg13_hv_nmos", 0.30, 0.45, 1).finger_width == 300


def test_finger_width_off_grid_is_refused():
    with pytest.raises(DeviceError, match="10 nm grid"):
        mos("sg13_hv_nmos", 0.305, 0.45, 1)


# Channel length
@pytest.mark.parametrize("model, short, shortest", [
    ("sg13_hv_nmos", 0.44, 0.45),
    ("sg13_hv_pmos", 0.39, 0.40),
])
def test_channel_length_limits(model, short, shortest):
    with pytest.raises(DeviceError, match="minimum"):
        mos(model, 1.0, short, 1)
    assert mos(model, 1.0, shortest, 1).length == round(shortest * 1000)


def test_channel_length_off_grid_is_refused():
    with pytest.raises(DeviceError, match="10 nm grid"):
        mos("sg13_hv_nmos", 1.0, 0.455, 1)


# Finger count
@pytest.mark.parametrize("fingers", [0, -1, 1.5, True, "2"])
def test_bad_finger_count_is_refused(fingers):
    with pytest.raises(DeviceError):
        mos("sg13_hv_nmos", 1.0, 0.45, fingers)


def test_one_finger_is_accepted():
    assert mos("sg13_hv_pmos", 1.0, 0.4, 1).fingers == 1


# Device and kit
@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_hv_nfoo", ""])
def test_unknown_device_is_refused(model):
    with pytest.raises(DeviceError, match="unknown device"):
        mos(model, 1.0, 0.45, 1)


def test_other_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        mos("sg13_hv_nmos", 1.0, 0.45, 1, kit="nokit")


@pytest.mark.parametrize("value", [None, "wide", float("nan")])
def test_garbled_width_is_refused(value):
    with pytest.raises(DeviceError):
        mos("sg13_hv_nmos", value, 0.45, 1)


def test_split_width_gives_the_finger_width():
    assert split_width(1.4, 2) == 0.7
    assert mos("sg13_hv_nmos", split_width(1.4, 2), 0.45, 2).finger_width == 700


# Shapes read back from the generator
@pytest.mark.parametrize("model, w, l, fingers", [
    ("sg13_hv_nmos", 0.3, 0.45, 1),
    ("sg13_hv_nmos", 1.0, 0.5, 4),
    ("sg13_hv_pmos", 2.0, 0.4, 3),
])
def test_probe_finds_every_strip_and_gate(model, w, l, fingers, tmp_path):
    layout = probe(mos(model, w, l, fingers), tmp_path)
    assert len(layout.strips) == fingers + 1
    assert len(layout.gate_pads) == fingers
    for left, right in zip(layout.strips, layout.strips[1:]):
        assert left.x1 < right.x0
    assert (layout.well is not None) == (model == "sg13_hv_pmos")
    assert all(strip.y0 >= layout.bbox.y0 for strip in layout.strips)


def test_mag_without_scale_fails(tmp_path):
    path = tmp_path / "broken.mag"
    path.write_text("magic\ntech ihp-sg13g2\n<< metal1 >>\nrect 0 0 10 10\n")
    with pytest.raises(DeviceError, match="magscale"):
        read_mag(path)


def test_garbled_mag_rect_fails(tmp_path):
    path = tmp_path / "broken.mag"
    path.write_text("magic\ntech ihp-sg13g2\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10\n")
    with pytest.raises(DeviceError, match="cannot read"):
        read_mag(path)


def test_generated_device_without_contacts_fails():
    with pytest.raises(DeviceError, match="no hvndiffc"):
        describe({"polycont": []}, "sg13_hv_nmos")
