# ------------------------------------------------------------------
# test_devices.py   parameter checks of the hv MOS wrappers
# ------------------------------------------------------------------
from dataclasses import replace

import pytest

from sg13hv.devices import (MAX_FINGER_WIDTH, MAX_FINGERS, MAX_LENGTH, DeviceError, Mos, describe, mos,
                            probe, read_mag, split_width)
from sg13hv.kit import KitError
from sg13hv.geometry import Rect

INF = float("inf")
NAN = float("nan")


# Finger width
@pytest.mark.parametrize("build, arguments, message", [
    (mos, ("sg13_hv_nmos", 0.29, 0.45, 1),     "under the minimum of 0.3 um"),
    (Mos, ("sg13_hv_nmos", 290, 450, 1),       "under the minimum of 0.3 um"),
    (mos, ("sg13_hv_nmos", -0.3, 0.45, 1),     "under the minimum"),
    (Mos, ("sg13_hv_nmos", -300, 450, 1),      "under the minimum"),
    (mos, ("sg13_hv_nmos", 0.305, 0.45, 1),    "off the 10 nm grid"),
    (Mos, ("sg13_hv_nmos", 305, 450, 1),       "off the 10 nm grid"),
    (mos, ("sg13_hv_nmos", 0.3004, 0.45, 1),   "not a whole number of nanometres"),
    (mos, ("sg13_hv_nmos", 100.01, 0.45, 1),   "over the maximum of 100 um"),
    (Mos, ("sg13_hv_nmos", 100010, 450, 1),    "over the maximum of 100 um"),
    (mos, ("sg13_hv_nmos", 1000, 0.45, 1),     "over the maximum"),
    (mos, ("sg13_hv_nmos", 300, 0.45, 1),      "over the maximum"),
    (Mos, ("sg13_hv_nmos", 10 ** 400, 450, 1), "over the maximum"),
])
def test_finger_width_out_of_range_is_refused(build, arguments, message):
    with pytest.raises(DeviceError, match=f"^finger width .*{message}"):
        build(*arguments)


@pytest.mark.parametrize("build, arguments, expected", [
    (mos, ("sg13_hv_nmos", 0.30, 0.45, 1),   300),
    (Mos, ("sg13_hv_nmos", 300, 450, 1),     300),
    (mos, ("sg13_hv_nmos", 0.31, 0.45, 1),   310),
    (Mos, ("sg13_hv_nmos", 310, 450, 1),     310),
    (mos, ("sg13_hv_nmos", 100.0, 0.45, 1),  MAX_FINGER_WIDTH),
    (mos, ("sg13_hv_nmos", 100, 0.45, 1),    MAX_FINGER_WIDTH),
    (Mos, ("sg13_hv_nmos", 100000, 450, 1),  MAX_FINGER_WIDTH),
])
def test_finger_width_in_range_is_accepted(build, arguments, expected):
    assert build(*arguments).finger_width == expected


# Channel length
@pytest.mark.parametrize("build, arguments, message", [
    (mos, ("sg13_hv_nmos", 1.0, 0.44, 1),    "under the sg13_hv_nmos minimum of 0.45 um"),
    (Mos, ("sg13_hv_nmos", 1000, 440, 1),    "under the sg13_hv_nmos minimum of 0.45 um"),
    (mos, ("sg13_hv_pmos", 1.0, 0.39, 1),    "under the sg13_hv_pmos minimum of 0.4 um"),
    (Mos, ("sg13_hv_pmos", 1000, 390, 1),    "under the sg13_hv_pmos minimum of 0.4 um"),
    (mos, ("sg13_hv_nmos", 1.0, 0.455, 1),   "off the 10 nm grid"),
    (Mos, ("sg13_hv_nmos", 1000, 455, 1),    "off the 10 nm grid"),
    (mos, ("sg13_hv_pmos", 1.0, 0.4001, 1),  "not a whole number of nanometres"),
    (mos, ("sg13_hv_nmos", 1.0, 100.01, 1),  "over the maximum of 100 um"),
    (Mos, ("sg13_hv_nmos", 1000, 100010, 1), "over the maximum of 100 um"),
    (mos, ("sg13_hv_nmos", 1.0, 450, 1),     "over the maximum"),
    (mos, ("sg13_hv_pmos", 1.0, 400, 1),     "over the maximum"),
])
def test_channel_length_out_of_range_is_refused(build, arguments, message):
    with pytest.raises(DeviceError, match=f"^channel length .*{message}"):
        build(*arguments)


@pytest.mark.parametrize("build, arguments, expected", [
    (mos, ("sg13_hv_nmos", 1.0, 0.45, 1),    450),
    (Mos, ("sg13_hv_nmos", 1000, 450, 1),    450),
    (mos, ("sg13_hv_pmos", 1.0, 0.40, 1),    400),
    (Mos, ("sg13_hv_pmos", 1000, 400, 1),    400),
    (mos, ("sg13_hv_pmos", 1.0, 100.0, 1),   MAX_LENGTH),
    (Mos, ("sg13_hv_pmos", 1000, 100000, 1), MAX_LENGTH),
])
def test_channel_length_in_range_is_accepted(build, arguments, expected):
    assert build(*arguments).length == expected


# Finger count
@pytest.mark.parametrize("fingers, message", [
    (0,     "under 1"),
    (-1,    "under 1"),
    (101,   "over the maximum of 100"),
    (1.5,   "not a whole number"),
    (2.0,   "not a whole number"),
    (True,  "not a whole number"),
    ("2",   "not a whole number"),
    (None,  "not a whole number"),
    (INF,   "not a whole number"),
    (NAN,   "not a whole number"),
])
@pytest.mark.parametrize("build, width, length", [(mos, 1.0, 0.45), (Mos, 1000, 450)])
def test_bad_finger_count_is_refused(build, width, length, fingers, message):
    with pytest.raises(DeviceError, match=f"^finger count .*{message}"):
        build("sg13_hv_nmos", width, length, fingers)


@pytest.mark.parametrize("fingers", [1, MAX_FINGERS])
@pytest.mark.parametrize("build, width, length", [(mos, 1.0, 0.40), (Mos, 1000, 400)])
def test_finger_count_in_range_is_accepted(build, width, length, fingers):
    assert build("sg13_hv_pmos", width, length, fingers).fingers == fingers


# Values that are not sizes
GARBLED = [INF, -INF, NAN, "wide", "1.0", None, True, False]


@pytest.mark.parametrize("value", GARBLED)
def test_garbled_width_is_refused(value):
    with pytest.raises(DeviceError, match="^finger width"):
        mos("sg13_hv_nmos", value, 0.45, 1)
    with pytest.raises(DeviceError, match="^finger width"):
        Mos("sg13_hv_nmos", value, 450, 1)


@pytest.mark.parametrize("value", GARBLED)
def test_garbled_length_is_refused(value):
    with pytest.raises(DeviceError, match="^channel length"):
        mos("sg13_hv_nmos", 1.0, value, 1)
    with pytest.raises(DeviceError, match="^channel length"):
        Mos("sg13_hv_nmos", 1000, value, 1)


@pytest.mark.parametrize("value", [1e308, -1e308])
def test_size_too_large_to_convert_is_refused(value):
    with pytest.raises(DeviceError, match="^finger width .*out of range"):
        mos("sg13_hv_nmos", value, 0.45, 1)


@pytest.mark.parametrize("width, length", [(300.0, 450), (1000, 450.0)])
def test_float_nanometres_are_refused(width, length):
    with pytest.raises(DeviceError, match="not a whole number of nanometres"):
        Mos("sg13_hv_nmos", width, length, 1)


# Device and kit
@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_hv_nfoo", "", None, ["sg13_hv_nmos"]])
def test_unknown_device_is_refused(model):
    with pytest.raises(DeviceError, match="unknown device model"):
        mos(model, 1.0, 0.45, 1)
    with pytest.raises(DeviceError, match="unknown device model"):
        Mos(model, 1000, 450, 1)


def test_other_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        mos("sg13_hv_nmos", 1.0, 0.45, 1, kit="nokit")


def test_changed_copy_is_checked():
    device = Mos("sg13_hv_nmos", 300, 450, 2)
    assert replace(device, finger_width=310).finger_width == 310
    with pytest.raises(DeviceError, match="^finger width"):
        replace(device, finger_width=290)


def test_mos_gives_the_same_record_as_nanometres():
    assert mos("sg13_hv_pmos", 2.8, 0.4, 2) == Mos("sg13_hv_pmos", 2800, 400, 2)


# Total width split over fingers
def test_split_width_gives_the_finger_width():
    assert split_width(1.4, 2) == 0.7
    assert mos("sg13_hv_nmos", split_width(1.4, 2), 0.45, 2).finger_width == 700


@pytest.mark.parametrize("fingers", [0, -2, 1.5, True, "2", None])
def test_split_width_refuses_a_bad_finger_count(fingers):
    with pytest.raises(DeviceError, match="^finger count"):
        split_width(1.4, fingers)


@pytest.mark.parametrize("total", ["1.4", None, True])
def test_split_width_refuses_a_garbled_total(total):
    with pytest.raises(DeviceError, match="^total width"):
        split_width(total, 2)


def test_split_width_off_the_nanometre_is_refused():
    with pytest.raises(DeviceError, match="not a whole number of nanometres"):
        mos("sg13_hv_nmos", split_width(1.4, 3), 0.45, 3)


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


# The kit's cap generator writes no magscale line, so its units are lambda (10 nm)
def test_mag_without_scale_is_in_lambda(tmp_path):
    path = tmp_path / "cap.mag"
    path.write_text("magic\ntech ihp-sg13g2\n<< metal5 >>\nrect -514 -514 514 514\n")
    assert read_mag(path)["metal5"] == [Rect(-5140, -5140, 5140, 5140)]


def test_file_that_is_not_magic_fails(tmp_path):
    path = tmp_path / "broken.mag"
    path.write_text("tech ihp-sg13g2\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10 10\n")
    with pytest.raises(DeviceError, match="not a Magic layout"):
        read_mag(path)


def test_garbled_mag_rect_fails(tmp_path):
    path = tmp_path / "broken.mag"
    path.write_text("magic\ntech ihp-sg13g2\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10\n")
    with pytest.raises(DeviceError, match="cannot read"):
        read_mag(path)


def test_generated_device_without_contacts_fails():
    with pytest.raises(DeviceError, match="no hvndiffc"):
        describe({"polycont": []}, "sg13_hv_nmos")
