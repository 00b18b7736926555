# ------------------------------------------------------------------
# test_pair_mirror.py   differential pair and cascoded mirror
# ------------------------------------------------------------------
import pytest

from frontend import testcells
from sg13hv import mirror, pair
from sg13hv.devices import DeviceError
from sg13hv.mirror import RatioError, cascoded_mirror
from sg13hv.pair import PatternError


def _centroid(order, side):
    places = [index for index, unit in enumerate(order) if unit == side]
    return sum(places) / len(places)


# Pair patterns
def _moments(order, side):
    """Sum of positions and of squared positions of SIDE's units."""
    places = [index for index, unit in enumerate(order) if unit == side]
    return sum(places), sum(place ** 2 for place in places)


@pytest.mark.parametrize("fingers", [2, 4, 6, 10])
def test_centroid_refuses_what_cannot_balance(fingers):
    with pytest.raises(PatternError, match=f"at least 8, got fingers = {fingers}"):
        pair.pattern("centroid", fingers)


def test_centroid_of_four_units_is_abbabaab():
    assert "".join(pair.pattern("centroid", 8)) == "abbabaab"
    assert "".join(pair.pattern("centroid", 12)) == "ababbbaaabab"


@pytest.mark.parametrize("fingers", [8, 12, 16, 20, 24, 48])
def test_centroid_balances_moments_and_ends(fingers):
    order = pair.pattern("centroid", fingers)
    assert order.count("a") == order.count("b") == fingers // 2
    assert _moments(order, "a") == _moments(order, "b")
    assert sorted([order[0], order[-1]]) == ["a", "b"]
    assert _centroid(order, "a") == _centroid(order, "b")


def test_interdigitated_alternates():
    assert pair.pattern("interdigitated", 2) == ["a", "b"]
    assert pair.pattern("interdigitated", 6) == ["a", "b"] * 3


@pytest.mark.parametrize("fingers", [0, 1, 3, -2])
def test_pair_refuses_odd_or_empty_devices(fingers):
    with pytest.raises(PatternError, match="positive, even finger count"):
        pair.pattern("interdigitated", fingers)


@pytest.mark.parametrize("fingers", [4.0, "4", True, None])
def test_pair_refuses_a_finger_count_that_is_not_a_number(fingers):
    with pytest.raises(DeviceError, match="not a whole number"):
        pair.pattern("centroid", fingers)


def test_unknown_pattern_is_refused():
    with pytest.raises(PatternError, match="unknown pattern"):
        pair.pattern("abab", 4)


# Pair parameters
def test_wrong_guard_ring_is_refused():
    with pytest.raises(ValueError, match="ptap guard ring cannot guard sg13_hv_pmos"):
        pair.pair("sg13_hv_pmos", 8.0, 1.0, 4, guard="ptap")
    with pytest.raises(ValueError, match="nwell guard ring cannot guard sg13_hv_nmos"):
        pair.pair("sg13_hv_nmos", 8.0, 1.0, 4, guard="nwell")


def test_pair_refuses_what_the_core_refuses():
    with pytest.raises(DeviceError, match="channel length 0.44 um is under"):
        pair.pair("sg13_hv_nmos", 8.0, 0.44, 8)
    with pytest.raises(DeviceError, match="finger width 0.29 um is under"):
        pair.pair("sg13_hv_nmos", 2.32, 1.0, 8)
    with pytest.raises(DeviceError, match="finger count 102 is over"):
        pair.pair("sg13_hv_nmos", 50.0, 1.0, 50, "interdigitated")
    with pytest.raises(DeviceError, match="unknown device model"):
        pair.pair("nokit_nmos", 8.0, 1.0, 8, guard="ptap")


# Mirror ratios
def test_fractional_ratio_is_refused():
    with pytest.raises(RatioError, match="not a whole number"):
        mirror.pattern(2.5)


def test_ratio_over_eight_is_refused():
    with pytest.raises(RatioError, match="outside 1 to 8"):
        mirror.pattern(9)
    assert mirror.pattern(8).count("b") == 8


@pytest.mark.parametrize("ratio", [0, -4, True, "4", 4.0])
def test_other_bad_ratios_are_refused(ratio):
    with pytest.raises(RatioError):
        mirror.pattern(ratio)


@pytest.mark.parametrize("ratio", range(1, 9))
def test_every_ratio_is_placed_symmetric(ratio):
    order = mirror.pattern(ratio)
    reference = order.count("a")
    assert reference == mirror.reference_units(ratio)
    assert order.count("b") == ratio * reference
    assert order == order[::-1]
    assert order[0] == order[-1] == "b"


def test_runs_of_units():
    assert mirror.groups(list("bbabb")) == [("b", 2), ("a", 1), ("b", 2)]
    assert mirror.groups(list("baab")) == [("b", 1), ("a", 2), ("b", 1)]


def test_mirror_refuses_a_bad_ratio_before_drawing():
    with pytest.raises(RatioError):
        cascoded_mirror("sg13_hv_nmos", 4.0, 2.0, 4.0, 1.0, 2.5)
    with pytest.raises(ValueError, match="cannot guard"):
        cascoded_mirror("sg13_hv_pmos", 4.0, 2.0, 4.0, 1.0, 4, guard="ptap")
    with pytest.raises(DeviceError, match="unknown device model"):
        cascoded_mirror("nokit_nmos", 4.0, 2.0, 4.0, 1.0, 4)


# Drawn cells
def _metal(cell, layer):
    return [rect for name, rect in cell.shapes if name == layer]


def test_diffpair_ports_and_ring(tmp_path):
    cell = testcells.diffpair(root=str(tmp_path))
    assert list(cell.ports) == ["ga", "gb", "da", "db", "s", "VSS"]
    assert [ring.kind for ring in cell.rings] == ["ptap"]
    [row] = cell.devices
    assert row.device.fingers == 2 * 8 + 2


def _risers(cell, net):
    """Vertical extent of the metal1 under each via on the track of NET."""
    track = cell.ports[net].rect
    found = []
    for via in _metal(cell, "via1"):
        if not (track.y0 <= via.y0 and via.y1 <= track.y1):
            continue
        under = [rect for rect in _metal(cell, "metal1")
                 if rect.height > rect.width and rect.x0 <= via.x0 and via.x1 <= rect.x1
                 and rect.y0 <= via.y0 and via.y1 <= rect.y1]
        found += [(rect.y0, rect.y1) for rect in under]
    return sorted(found)


@pytest.mark.parametrize("first, second", [("da", "db"), ("ga", "gb")])
def test_pair_sides_are_drawn_alike(first, second, tmp_path):
    """Every drain strip and gate riser of a and b has the same length."""
    cell = testcells.diffpair(root=str(tmp_path))
    risers = _risers(cell, first)
    assert len(risers) == 4
    assert risers == _risers(cell, second)
    assert len(set(risers)) == 1


def test_pmos_pair_takes_an_nwell_ring(tmp_path):
    cell = pair.pair("sg13_hv_pmos", 8.0, 1.0, 8, guard="nwell", name="ppair", root=str(tmp_path))
    assert list(cell.ports) == ["ga", "gb", "da", "db", "s", "VDD"]
    assert any(name == "nwell" for name, _ in cell.shapes)


def test_mirror_ports_and_rows(tmp_path):
    cell = testcells.mirror(root=str(tmp_path))
    assert list(cell.ports) == ["ref", "out", "casc", "VSS"]
    mirror_row, *cascodes = cell.devices
    assert mirror_row.device.fingers == 2 * 5 + 2
    assert [device.device.fingers for device in cascodes] == [5, 2, 5]
    assert all(device.core.y0 > mirror_row.core.y1 for device in cascodes)
    assert len(cell.rings[0].guards) == 4


def test_odd_ratio_mirror_draws(tmp_path):
    cell = cascoded_mirror("sg13_hv_nmos", 4.0, 2.0, 4.0, 1.0, 3, name="mirror3", root=str(tmp_path))
    mirror_row, *cascodes = cell.devices
    assert mirror_row.device.fingers == 2 * 8 + 2
    assert mirror_row.device.finger_width == 1000
    assert sum(device.device.fingers for device in cascodes) == 2 * 8 + 2
    assert list(cell.ports) == ["ref", "out", "casc", "VSS"]
