# ------------------------------------------------------------------
# test_array_coupling.py   array coupling figure, outline and line rotation
# ------------------------------------------------------------------
import json
import subprocess
import sys

import pytest

from faults import planted_copy
from frontend import sizing
from sg13hv import caparray
from sg13hv.mim import mim
from test_benches import ARRAY_DECK, ARRAY_STANDIN, ROOT, BenchError, run_bench, spec_limit, standin_with

FIGURES = ("error_pct", "cs1_ff", "cs2_ff", "ci_ff", "coupling_pct")
PAIRS   = (("cs1", "cs2"), ("cs1", "ci"), ("cs2", "ci"))

# Stand-in couplings in F; cross adds 5 fF to every pair unless set to 0
COUPLING_CASES = {
    "first_larger":  {"cross": 0.0, "couple_cs1_cs2": 2.0e-15, "couple_cs1_ci": 0.5e-15, "couple_cs2_ci": 0.0},
    "second_larger": {"cross": 0.0, "couple_cs1_cs2": 0.5e-15, "couple_cs1_ci": 2.0e-15, "couple_cs2_ci": 0.0},
    "on_the_large":  {"cross": 0.0, "couple_cs1_cs2": 0.0, "couple_cs1_ci": 0.0, "couple_cs2_ci": 1.5e-15,
                      "error_ci": 0.2},
    "just_past":     {"cross": 0.0, "couple_cs1_cs2": 2.525e-15, "couple_cs1_ci": 0.0, "couple_cs2_ci": 0.0},
    "just_under":    {"cross": 0.0, "couple_cs1_cs2": 0.0, "couple_cs1_ci": 2.475e-15, "couple_cs2_ci": 0.0},
}


# ------------------------------------------------------------------
# Hand values
# ------------------------------------------------------------------
def hand_coupling_pct(parameters):
    """Largest pair coupling over the smaller capacitance of the pair, in percent."""
    units = dict(sizing.array_capacitors(sizing.sizes()))
    farads = {name: count * parameters["unit"] * (1 + parameters[f"error_{name}"])
              for name, count in units.items()}
    return max(100 * (parameters["cross"] + parameters[f"couple_{a}_{b}"]) / min(farads[a], farads[b])
               for a, b in PAIRS)


def coupling_run(folder, case):
    standin, parameters = standin_with(ARRAY_STANDIN, folder, **COUPLING_CASES[case])
    values = run_bench(ARRAY_DECK.read_text(), standin, folder, FIGURES)
    return {name: value for name, [value] in values.items()}, parameters


# ------------------------------------------------------------------
# Bench on the stand-in
# ------------------------------------------------------------------
@pytest.mark.parametrize("case", COUPLING_CASES)
def test_coupling_matches_hand(case, tmp_path):
    values, parameters = coupling_run(tmp_path, case)
    assert values["coupling_pct"] == pytest.approx(hand_coupling_pct(parameters), rel=1e-4)


# 2 fF on one pair and 0.5 fF on another, each order
@pytest.mark.parametrize("case", ["first_larger", "second_larger"])
def test_larger_coupling_is_picked_in_either_order(case, tmp_path):
    values, _ = coupling_run(tmp_path, case)
    assert values["coupling_pct"] == pytest.approx(0.4, rel=1e-4)


# ci has twice the units, so its pair is judged on cs2's 500 fF
def test_coupling_is_taken_over_the_smaller_capacitor(tmp_path):
    values, _ = coupling_run(tmp_path, "on_the_large")
    assert values["coupling_pct"] == pytest.approx(0.3, rel=1e-4)


@pytest.mark.parametrize("case, past", [("just_past", True), ("just_under", False)])
def test_coupling_limit_is_judged_on_the_right_side(case, past, tmp_path):
    limit = spec_limit_of_scratch()
    values, parameters = coupling_run(tmp_path, case)
    assert abs(hand_coupling_pct(parameters) - limit) < 0.01
    assert (values["coupling_pct"] > limit) is past


def spec_limit_of_scratch():
    """The row's limit; array_coupling is held to 0.5 % until it is in signoff/primitives.toml."""
    try:
        return spec_limit("array_coupling")
    except ValueError:
        return 0.5


# Error and capacitances keep their meaning beside the new figure
def test_ratio_figures_are_unchanged_by_coupling(tmp_path):
    values, parameters = coupling_run(tmp_path, "first_larger")
    assert values["error_pct"] == pytest.approx(0, abs=1e-9)
    assert values["cs1_ff"] == pytest.approx(4 * parameters["unit"] * 1e15, rel=1e-6)
    assert values["ci_ff"] == pytest.approx(8 * parameters["unit"] * 1e15, rel=1e-6)


@pytest.mark.parametrize("garble", ["cut", "no_ends", "unbalanced", "empty"])
def test_garbled_standin_prints_no_coupling(garble, tmp_path):
    text = ARRAY_STANDIN.read_text()
    garbled = {"cut": text[:len(text) // 2], "no_ends": text.replace(".ends", ".end"),
               "unbalanced": text.replace("{", "{(", 1), "empty": ""}[garble]
    standin = tmp_path / "garbled.sp"
    standin.write_text(garbled)
    with pytest.raises(BenchError, match="ngspice error"):
        run_bench(ARRAY_DECK.read_text(), standin, tmp_path, FIGURES)
    assert "coupling_pct = " not in (tmp_path / "bench.log").read_text()


def test_missing_standin_prints_no_coupling(tmp_path):
    with pytest.raises(BenchError, match="ngspice error .*include file"):
        run_bench(ARRAY_DECK.read_text(), tmp_path / "no_such_standin.sp", tmp_path, FIGURES)
    assert "coupling_pct = " not in (tmp_path / "bench.log").read_text()


# ------------------------------------------------------------------
# Drawn test cell
# ------------------------------------------------------------------
DRAW = """
import json, sys
from frontend import testcells
cell = testcells.cap_array(root=sys.argv[1])
print(json.dumps({
    "plates": [[plate.x0, plate.y0, plate.x1, plate.y1]
               for plate in (device.moved(device.layout.plate) for device in cell.devices)],
    "lines": [[rect.x0, rect.y0, rect.x1, rect.y1] for layer, rect in cell.shapes if layer == "metal7"],
    "ports": {name: [pin.rect.x0, pin.rect.y0, pin.rect.x1, pin.rect.y1] for name, pin in cell.ports.items()},
}))
"""


def drawn_in(copy, folder):
    """The cap_array test cell as the generator of project copy COPY draws it."""
    result = subprocess.run([sys.executable, "-c", DRAW, str(folder)], cwd=copy,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def outline_errors(drawing):
    """Where the drawn units differ from one dummy ring at the generator's pitches."""
    capacitors = sizing.array_capacitors(sizing.sizes())
    unit = mim(sizing.sizes()["cap_unit_w"])
    rows, columns = caparray.grid(capacitors)
    rows, columns = rows + 2, columns + 2
    lines = len(capacitors) + any(caparray.DUMMY in line for line in caparray.placement(capacitors))
    across, down = caparray.pitches(unit, lines)
    xs = sorted({(plate[0] + plate[2]) // 2 for plate in drawing["plates"]})
    ys = sorted({(plate[1] + plate[3]) // 2 for plate in drawing["plates"]})
    errors = []
    if (len(ys), len(xs)) != (rows, columns):
        errors.append(f"{len(ys)} by {len(xs)} units, not {rows} by {columns}")
    if any(b - a != across for a, b in zip(xs, xs[1:])):
        errors.append(f"column pitch is not {across} nm")
    if any(b - a != down for a, b in zip(ys, ys[1:])):
        errors.append(f"row pitch is not {down} nm")
    width = xs[-1] - xs[0] + unit.plate
    if width != (columns - 1) * across + unit.plate:
        errors.append(f"units span {width} nm")
    return errors


def line_places(drawing):
    """Place of each capacitor's TopMetal2 line, nearest the row first, in every active row from the top."""
    plates = drawing["plates"]
    edge = (plates[0][2] - plates[0][0]) // 2
    ys = sorted({(plate[1] + plate[3]) // 2 for plate in plates}, reverse=True)[1:-1]
    top, _ = caparray._regions(len(PAIRS))
    starts = {net[:-len("_top")]: (port[0] + port[2]) // 2 - caparray.TOP_LINE // 2
              for net, port in drawing["ports"].items() if net.endswith("_top")}
    places = []
    for y_row in ys:
        found = sorted({(line[1], net) for line in drawing["lines"] for net, x in starts.items()
                        if line[0] == x and y_row + edge < line[1] < y_row + edge + top})
        places.append({net: place for place, (_, net) in enumerate(found)})
    return places


def rotation_errors(places):
    """Rows in which a capacitor's line does not move on by one place."""
    count = len(places[0])
    errors = []
    for row, (this, after) in enumerate(zip(places, places[1:])):
        if sorted(this.values()) != list(range(count)):
            errors.append(f"row {row} holds places {sorted(this.values())}")
        for net in this:
            if after.get(net) != (this[net] + 1) % count:
                errors.append(f"{net} keeps place {this[net]} below row {row}")
    return errors


@pytest.fixture(scope="module")
def clean_drawing(tmp_path_factory):
    return drawn_in(ROOT, tmp_path_factory.mktemp("array"))


def test_outline_follows_the_pitch_rule(clean_drawing):
    assert outline_errors(clean_drawing) == []


def test_every_line_takes_every_place(clean_drawing):
    places = line_places(clean_drawing)
    assert len(places) == 4
    assert rotation_errors(places) == []
    # Over any three rows each capacitor takes each place once
    for net in places[0]:
        assert sorted(row[net] for row in places[:3]) == [0, 1, 2]


# Columns 100 nm further apart, and the first row's places kept
def test_readers_fail_on_known_faults(clean_drawing):
    xs = sorted({plate[0] for plate in clean_drawing["plates"]})
    wider = [[x0 + 100 * xs.index(x0), y0, x1 + 100 * xs.index(x0), y1]
             for x0, y0, x1, y1 in clean_drawing["plates"]]
    assert outline_errors(dict(clean_drawing, plates=wider))
    assert rotation_errors([line_places(clean_drawing)[0]] * 4)


# Planted faults
def test_extra_dummy_ring_is_caught(tmp_path):
    copy = planted_copy("array_extra_dummy_ring", tmp_path)
    assert outline_errors(drawn_in(copy, tmp_path / "probe"))


def test_lines_not_rotated_are_caught(tmp_path):
    copy = planted_copy("array_lines_not_rotated", tmp_path)
    assert rotation_errors(line_places(drawn_in(copy, tmp_path / "probe")))
