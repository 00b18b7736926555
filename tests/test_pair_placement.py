# ------------------------------------------------------------------
# test_pair_placement.py   drawn pair: unit moments and track order
# ------------------------------------------------------------------
import json
import subprocess
import sys

import pytest

from faults import ROOT, planted_copy

# Pair drawn in a subprocess, as plain lists of shapes and ports
DRAW = """
import json, sys
from sg13hv.pair import pair
cell = pair("sg13_hv_nmos", {w}, 1.0, {fingers}, guard="ptap", root=sys.argv[1])
[row] = cell.devices
print(json.dumps({{
    "shapes": [[layer, rect.x0, rect.y0, rect.x1, rect.y1] for layer, rect in cell.shapes],
    "ports": {{name: [pin.rect.x0, pin.rect.y0, pin.rect.x1, pin.rect.y1] for name, pin in cell.ports.items()}},
    "core": [row.core.x0, row.core.y0, row.core.x1, row.core.y1],
}}))
"""


def drawn(fingers, folder):
    return drawn_in(ROOT, fingers, folder)


def drawn_in(copy, fingers, folder):
    """The pair as the generator of the project copy COPY draws it."""
    script = DRAW.format(w=2.5 * fingers, fingers=fingers)
    result = subprocess.run([sys.executable, "-c", script, str(folder)], cwd=copy,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


# ------------------------------------------------------------------
# Reading the drawing
# ------------------------------------------------------------------
def _layer(layout, name):
    return [shape[1:] for shape in layout["shapes"] if shape[0] == name]


def _centre(rect):
    return (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2


def vias_on(layout, band):
    """x of every via1 whose centre lies in the y band (y0, y1)."""
    found = []
    for via in _layer(layout, "via1"):
        x, y = _centre(via)
        if band[0] <= y <= band[1]:
            found.append(x)
    return sorted(found)


def unit_places(layout, net):
    """x of each unit of the device whose drain is NET, from the vias on its track."""
    port = layout["ports"][net]
    return vias_on(layout, (port[1], port[3]))


def tracks_below(layout):
    """Metal2 tracks under the row, spanning it, from the row downwards."""
    x0, y0, x1, _ = layout["core"]
    found = [rect for rect in _layer(layout, "metal2")
             if rect[0] <= x0 and rect[2] >= x1 and rect[3] <= y0]
    if not found:
        raise ValueError("no metal2 track below the row")
    return sorted(found, key=lambda rect: -rect[3])


def track_order(layout):
    """Net of each track below the row, nearest first.

    A track takes the net of the port that leaves on it, or else that of
    the track with the same vias.
    """
    tracks = tracks_below(layout)
    named = {}
    for net, port in layout["ports"].items():
        for track in tracks:
            if track[1] == port[1] and track[3] == port[3]:
                named[tuple(track)] = net
    order = []
    for track in tracks:
        net = named.get(tuple(track))
        if net is None:
            vias = vias_on(layout, (track[1], track[3]))
            matches = [named[other] for other in named
                       if vias_on(layout, (other[1], other[3])) == vias]
            if len(matches) != 1:
                raise ValueError(f"track at y = {track[1]} nm has no net")
            net = matches[0]
        order.append(net)
    return order


def moments(places, middle):
    """First and second moments of unit positions about MIDDLE, in nm."""
    return sum(x - middle for x in places), sum((x - middle) ** 2 for x in places)


# ------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------
@pytest.fixture(scope="module", params=[8, 12, 16])
def layout(request, tmp_path_factory):
    return request.param, drawn(request.param, tmp_path_factory.mktemp("pair"))


def test_each_device_has_its_units(layout):
    fingers, drawing = layout
    assert len(unit_places(drawing, "da")) == len(unit_places(drawing, "db")) == fingers // 2


def test_devices_share_first_and_second_moments(layout):
    _, drawing = layout
    a, b = unit_places(drawing, "da"), unit_places(drawing, "db")
    middle = (drawing["core"][0] + drawing["core"][2]) / 2
    first_a, second_a = moments(a, middle)
    first_b, second_b = moments(b, middle)
    assert first_a == pytest.approx(0, abs=1) and first_b == pytest.approx(0, abs=1)
    assert second_a == pytest.approx(second_b, rel=1e-9)


def test_each_device_holds_one_end_unit(layout):
    _, drawing = layout
    a, b = unit_places(drawing, "da"), unit_places(drawing, "db")
    ends = min(a + b), max(a + b)
    assert sum(end in a for end in ends) == 1
    assert sum(end in b for end in ends) == 1


def test_track_order_is_source_drains_source(layout):
    _, drawing = layout
    assert track_order(drawing) == ["s", "da", "db", "s"]


# Reading a known drawing
def _track(y, x0=0, x1=100):
    return ["metal2", x0, y, x1, y + 10]


def _via(x, y):
    return ["via1", x - 2, y + 3, x + 2, y + 7]


def test_track_reader_on_a_known_drawing():
    drawing = {
        "core": [0, 100, 100, 200],
        "shapes": [_track(80), _track(60), _track(40), _track(20),
                   _via(10, 80), _via(90, 80), _via(30, 60), _via(70, 40),
                   _via(10, 20), _via(90, 20)],
        "ports": {"s": [-50, 80, -40, 90], "da": [-50, 60, -40, 70], "db": [-50, 40, -40, 50]},
    }
    assert track_order(drawing) == ["s", "da", "db", "s"]
    assert unit_places(drawing, "da") == [30]

    # Outer source track gone
    drawing["shapes"] = [shape for shape in drawing["shapes"] if shape[2] > 30]
    assert track_order(drawing) == ["s", "da", "db"]


def test_track_without_a_net_fails():
    drawing = {
        "core": [0, 100, 100, 200],
        "shapes": [_track(80), _track(60), _via(10, 80), _via(50, 60)],
        "ports": {"s": [-50, 80, -40, 90]},
    }
    with pytest.raises(ValueError, match="has no net"):
        track_order(drawing)


def test_row_without_tracks_fails():
    drawing = {"core": [0, 100, 100, 200], "shapes": [_track(300)], "ports": {}}
    with pytest.raises(ValueError, match="no metal2 track below the row"):
        track_order(drawing)


@pytest.mark.parametrize("a, b, middle", [([0, 30], [10, 20], 15), ([10, 20], [0, 30], 15)])
def test_moments_tell_unequal_spreads(a, b, middle):
    assert moments(a, middle)[0] == moments(b, middle)[0] == 0
    assert moments(a, middle)[1] != moments(b, middle)[1]


# Planted fault
def test_deleted_outer_source_track_is_caught(tmp_path):
    copy = planted_copy("pair_outer_source_deleted", tmp_path)
    drawing = drawn_in(copy, 8, tmp_path / "probe")
    assert track_order(drawing) == ["s", "da", "db"]
