# ------------------------------------------------------------------
# test_nscell_clocks.py   clock order of the Ns cell bench
# ------------------------------------------------------------------
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

import faults

ROOT    = Path(__file__).resolve().parent.parent
NS_DECK = ROOT / "benches" / "nscell.sp"
LIMITS  = ROOT / "signoff" / "primitives.limits.toml"

PHASES      = ("p1", "p1d", "p2", "p2d")
COMPLEMENTS = {"p1": "p1b", "p1d": "p1db", "p2": "p2b", "p2d": "p2db"}
CLOCKS      = ("p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db")
FIELDS      = ("v1", "v2", "td", "tr", "tf", "pw", "per")

# Each pair opens in this order
ORDER = (("p1", "p1d"), ("p2", "p2d"))

# The charge is measured in the second period
MEASURED = 1

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER   = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?s?$", re.I)
SUPPLY   = re.compile(r"^\{\s*vdd\s*\}$", re.I)
PULSE    = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)\s+pulse\s*\(([^()]*)\)\s*$", re.I)
TRAN     = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)\s*$", re.I | re.M)
WINDOW   = re.compile(r"^\s*meas\s+tran\s+charge\s+integ\s+drawn\s+from=(\S+)\s+to=(\S+)\s*$", re.I)


class ClockError(Exception):
    pass


@dataclass(frozen=True)
class Pulse:
    v1: tuple
    v2: tuple
    td: float
    tr: float
    tf: float
    pw: float
    per: float


def corner_supplies():
    return sorted({corner["vdd"] for corner in tomllib.loads(LIMITS.read_text())["corner"]})


VDD = corner_supplies()[0]


def ns(seconds):
    return f"{seconds * 1e9:.3f}"


def shown(field, value):
    if field in ("v1", "v2"):
        return "{vdd}" if value[0] else f"{value[1]:g} V"
    return f"{ns(value)} ns"


# ------------------------------------------------------------------
# Deck reader
# ------------------------------------------------------------------
def spice_number(text, what):
    match = NUMBER.match(text)
    if not match:
        raise ClockError(f"{what}: unparsed number {text!r}")
    value, suffix = match.groups()
    return float(value) * SUFFIXES.get((suffix or "").lower(), 1.0)


def level(text, what):
    """A pulse level as (multiple of vdd, volts), so {vdd} stays symbolic."""
    if SUPPLY.match(text):
        return (1.0, 0.0)
    return (0.0, spice_number(text, what))


def volts(level, vdd):
    scale, offset = level
    return scale * vdd + offset


def source_line(deck, name):
    source = f"V{name}"
    lines = [line for line in deck.splitlines() if line.lower().split()[:1] == [source.lower()]]
    if not lines:
        raise ClockError(f"no pulse source {source} in the deck")
    if len(lines) > 1:
        raise ClockError(f"pulse source {source} is given {len(lines)} times")
    return lines[0]


def pulse(deck, name):
    source = f"V{name}"
    line = source_line(deck, name)
    match = PULSE.match(line.strip())
    if not match:
        raise ClockError(f"garbled pulse line of {source}: {line.strip()}")
    _, node, ground, body = match.groups()
    if node.lower() != name or ground != "0":
        raise ClockError(f"{source} drives {node} {ground}, not {name} 0")
    values = body.split()
    if len(values) != len(FIELDS):
        raise ClockError(f"pulse of {source} has {len(values)} values, not v1 v2 td tr tf pw per")

    v1, v2 = (level(text, f"{source} {field}") for text, field in zip(values[:2], FIELDS[:2]))
    td, tr, tf, pw, per = (spice_number(text, f"{source} {field}") for text, field in zip(values[2:], FIELDS[2:]))
    if min(tr, tf) <= 0 or min(td, pw) < 0 or tr + pw + tf > per:
        raise ClockError(f"pulse of {source} has no edges or runs past its period: {line.strip()}")
    return Pulse(v1, v2, td, tr, tf, pw, per)


def pulses(deck):
    return {name: pulse(deck, name) for name in CLOCKS}


def run_stop(deck):
    match = TRAN.search(deck)
    if not match:
        raise ClockError("no tran line in the deck")
    return spice_number(match.group(2), "tran stop time")


def charge_window(deck):
    lines = [line for line in deck.splitlines() if re.match(r"^\s*meas\s+tran\s+charge\b", line, re.I)]
    if not lines:
        raise ClockError("no measure window of charge (meas tran charge integ drawn from=... to=...)")
    match = WINDOW.match(lines[0])
    if len(lines) > 1 or not match:
        raise ClockError(f"garbled measure window of charge: {lines[-1].strip()}")
    start, stop = (spice_number(text, "charge window") for text in match.groups())
    if stop <= start:
        raise ClockError(f"measure window of charge ends before it starts: {lines[0].strip()}")
    return start, stop


# ------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------
def waveform(source, stop, vdd):
    """Corner points of the pulse from 0 to STOP, as ngspice draws it."""
    first, second = volts(source.v1, vdd), volts(source.v2, vdd)
    points = [(0.0, first)]
    start = source.td
    while start < stop:
        for offset, value in ((0.0, first), (source.tr, second),
                              (source.tr + source.pw, second), (source.tr + source.pw + source.tf, first)):
            points.append((start + offset, value))
        start += source.per

    kept = [point for point in points if point[0] <= stop]
    if len(kept) < len(points):
        (t0, v0), (t1, v1) = kept[-1], points[len(kept)]
        kept.append((stop, v0 + (v1 - v0) * (stop - t0) / (t1 - t0)))
    return kept


def value_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1 and t1 > t0:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def edges(points, threshold):
    """Rises and falls through THRESHOLD, each as (start, end) of its ramp."""
    rises, falls = [], []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 <= threshold < v1:
            rises.append((t0, t1))
        elif v1 <= threshold < v0:
            falls.append((t0, t1))
    return rises, falls


def high_spans(points, threshold):
    """Spans where the clock lies above THRESHOLD, cut at the crossings."""
    spans = []
    start = 0.0 if points[0][1] > threshold else None
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 > threshold) == (v1 > threshold):
            continue
        time = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        if v1 > threshold:
            start = time
        else:
            spans.append((start, time))
            start = None
    if start is not None:
        spans.append((start, points[-1][0]))
    return spans


def waveforms(deck, vdd):
    stop = run_stop(deck)
    return {name: waveform(source, stop, vdd) for name, source in pulses(deck).items()}


# ------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------
def order_faults(waves, threshold):
    """Each phase must finish falling before its delayed copy starts to fall."""
    found = []
    for first, second in ORDER:
        early = edges(waves[first], threshold)[1]
        late = edges(waves[second], threshold)[1]
        if len(early) != len(late):
            found.append(f"{first} has {len(early)} falls in the run and {second} {len(late)}")
        for period, (one, other) in enumerate(zip(early, late), 1):
            if one[1] > other[0]:
                found.append(f"period {period}: {first} falls from {ns(one[0])} ns, "
                             f"not before {second} falls from {ns(other[0])} ns")
    return found


def overlap_faults(waves, threshold):
    """No part of phase 1 may be high while any part of phase 2 is."""
    found = []
    for one in ("p1", "p1d"):
        for two in ("p2", "p2d"):
            for start, end in high_spans(waves[one], threshold):
                for other_start, other_end in high_spans(waves[two], threshold):
                    if max(start, other_start) < min(end, other_end):
                        found.append(f"{one} and {two} are both high from "
                                     f"{ns(max(start, other_start))} to {ns(min(end, other_end))} ns")
    return found


def complement_faults(sources):
    """Each complement has its phase's timing with the two levels swapped."""
    found = []
    for phase, complement in COMPLEMENTS.items():
        expected = Pulse(**{**vars(sources[phase]), "v1": sources[phase].v2, "v2": sources[phase].v1})
        for field in FIELDS:
            if getattr(sources[complement], field) != getattr(expected, field):
                found.append(f"{complement} {field} is {shown(field, getattr(sources[complement], field))}, "
                             f"not {shown(field, getattr(expected, field))} as the inverse of {phase}")
    return found


def window_faults(waves, window, threshold):
    """The window holds the falls of p2 and p2d of the measured period, after p1d falls."""
    start, stop = window
    found = []
    for name in ("p2", "p2d", "p1d"):
        falls = edges(waves[name], threshold)[1]
        if len(falls) <= MEASURED:
            found.append(f"{name} does not fall in period {MEASURED + 1} of the run")
            continue
        fall = falls[MEASURED]
        if name == "p1d":
            if start < fall[1]:
                found.append(f"p1d falls until {ns(fall[1])} ns, after the window starts at {ns(start)} ns")
        elif fall[0] < start or fall[1] > stop:
            found.append(f"{name} falls from {ns(fall[0])} to {ns(fall[1])} ns, "
                         f"outside the window from {ns(start)} to {ns(stop)} ns")
    return found


def clock_faults(deck, vdd):
    waves = waveforms(deck, vdd)
    threshold = vdd / 2
    return (order_faults(waves, threshold) + overlap_faults(waves, threshold)
            + complement_faults(pulses(deck)) + window_faults(waves, charge_window(deck), threshold))


# ------------------------------------------------------------------
# Deck edits
# ------------------------------------------------------------------
def substituted(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not in the deck exactly once"
    return text.replace(old, new)


def with_field(deck, name, field, value):
    """The deck with one pulse value of clock NAME replaced."""
    line = source_line(deck, name)
    head, body = line.split("(", 1)
    values = body.rstrip(")").split()
    values[FIELDS.index(field)] = value
    return substituted(deck, line, f"{head}({' '.join(values)})")


def retimed(deck, name, field, value):
    """The deck with one timing value of phase NAME and its complement replaced."""
    return with_field(with_field(deck, name, field, value), COMPLEMENTS[name], field, value)


def with_window(deck, start, stop):
    return substituted(deck, "from=585.625n to=775.625n", f"from={start} to={stop}")


def without_line(deck, start):
    lines = deck.splitlines(keepends=True)
    kept = [line for line in lines if not line.lstrip().startswith(start)]
    assert len(kept) == len(lines) - 1, f"no single line starting {start!r}"
    return "".join(kept)


@pytest.fixture
def deck():
    return NS_DECK.read_text()


# ------------------------------------------------------------------
# Clean deck
# ------------------------------------------------------------------
@pytest.mark.parametrize("vdd", corner_supplies())
def test_clean_deck_keeps_clock_order(deck, vdd):
    assert clock_faults(deck, vdd) == []


def test_edges_match_the_documented_table(deck):
    waves = waveforms(deck, VDD)
    rises = {name: [round(start * 1e9, 3) for start, _ in edges(waves[name], VDD / 2)[0]] for name in PHASES}
    falls = {name: [round(start * 1e9, 3) for start, _ in edges(waves[name], VDD / 2)[1]] for name in PHASES}
    assert falls == {"p1": [180, 570.625], "p1d": [185, 575.625], "p2": [375, 765.625], "p2d": [380, 770.625]}
    assert rises == {"p1": [395.625], "p1d": [395.625], "p2": [200, 590.625], "p2d": [200, 590.625]}
    assert charge_window(deck) == pytest.approx((585.625e-9, 775.625e-9), rel=1e-12)
    assert run_stop(deck) == pytest.approx(781.25e-9, rel=1e-12)


def test_levels_are_read_symbolically(deck):
    assert pulse(deck, "p1").v1 == (1.0, 0.0)
    assert pulse(deck, "p1").v2 == (0.0, 0.0)
    assert volts(pulse(deck, "p2").v2, 1.2) == 1.2


# The clocks alone, run in ngspice and compared with the waveforms here
def test_waveforms_match_ngspice(deck, tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found on PATH")
    lines = [source_line(deck, name) for name in CLOCKS]
    nodes = " ".join(f"v({name})" for name in CLOCKS)
    (tmp_path / "clocks.sp").write_text("\n".join([
        "Ns cell clocks alone", f".param vdd={VDD}", *lines,
        *(f"R{name} {name} 0 1k" for name in CLOCKS),
        ".control", "set wr_singlescale", "set num_threads=1", "tran 100p 781.25n",
        f"wrdata clocks.txt {nodes}", ".endc", ".end", ""]))
    result = subprocess.run([ngspice, "-b", "clocks.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    waves = waveforms(deck, VDD)
    rows = [[float(value) for value in line.split()] for line in (tmp_path / "clocks.txt").read_text().splitlines()]
    assert len(rows) > 100
    for time, *values in rows:
        for name, value in zip(CLOCKS, values):
            assert value_at(waves[name], time) == pytest.approx(value, abs=1e-6), f"{name} at {ns(time)} ns"


# ------------------------------------------------------------------
# Reader failures
# ------------------------------------------------------------------
@pytest.mark.parametrize("name", CLOCKS)
def test_missing_pulse_source_is_named(deck, name):
    with pytest.raises(ClockError, match=f"no pulse source V{name} in the deck"):
        pulses(without_line(deck, f"V{name} "))


GARBLED = {
    "value_dropped":  ("174n 390.625n)", "390.625n)", "has 6 values"),
    "bracket_open":   ("174n 390.625n)", "174n 390.625n", "garbled pulse line"),
    "bad_number":     ("200n 1n 1n 174n", "200n 1n 1n 17x4n", "unparsed number"),
    "bad_level":      ("pulse(0 {vdd} 200n 1n 1n 174n", "pulse(0 {vdd/2} 200n 1n 1n 174n", "unparsed number"),
    "no_pulse":       ("pulse(0 {vdd} 200n 1n 1n 174n 390.625n)", "dc 0", "garbled pulse line"),
    "wrong_node":     ("Vp2   p2   0", "Vp2   p2x  0", "drives p2x"),
    "past_period":    ("200n 1n 1n 174n 390.625n", "200n 1n 1n 400n 390.625n", "past its period"),
}


@pytest.mark.parametrize("garble", GARBLED)
def test_garbled_pulse_line_is_named(deck, garble):
    old, new, message = GARBLED[garble]
    line = substituted(source_line(deck, "p2"), old, new)
    with pytest.raises(ClockError, match=rf"Vp2\b.*{message}|{message}.*Vp2\b"):
        pulses(substituted(deck, source_line(deck, "p2"), line))


def test_twice_given_source_is_named(deck):
    line = source_line(deck, "p2d")
    with pytest.raises(ClockError, match="Vp2d is given 2 times"):
        pulses(substituted(deck, line, f"{line}\n{line}"))


def test_missing_window_is_named(deck):
    with pytest.raises(ClockError, match="no measure window of charge"):
        charge_window(without_line(deck, "meas tran charge"))


@pytest.mark.parametrize("old, new", [
    ("from=585.625n to=775.625n", "from=585.625n"),
    ("from=585.625n to=775.625n", "to=775.625n from=585.625n"),
    ("from=585.625n to=775.625n", "from=585.625n to=7x5n"),
], ids=["no_end", "swapped", "bad_number"])
def test_garbled_window_is_named(deck, old, new):
    with pytest.raises(ClockError, match="charge window|measure window of charge"):
        charge_window(substituted(deck, old, new))


def test_missing_tran_line_is_named(deck):
    with pytest.raises(ClockError, match="no tran line"):
        run_stop(substituted(deck, "tran 100p 781.25n", "* no transient"))


# ------------------------------------------------------------------
# Order of each phase and its delayed copy
# ------------------------------------------------------------------
@pytest.mark.parametrize("name, field, value, first", [
    ("p2", "pw", "180n", "p2"),
    ("p2", "pw", "178.5n", "p2"),
    ("p1", "td", "186n", "p1"),
], ids=["p2_1ns_after", "p2_edges_overlap", "p1_1ns_after"])
def test_late_phase_is_caught(deck, name, field, value, first):
    faulty = retimed(deck, name, field, value)
    waves = waveforms(faulty, VDD)
    found = order_faults(waves, VDD / 2)
    assert found and all(f"{first} falls" in line for line in found)
    assert complement_faults(pulses(faulty)) == []


# p1d's own period moves its fall across p1's in one period only
@pytest.mark.parametrize("td, per, period", [
    ("185n", "384.625n", 2),
    ("179n", "397.625n", 1),
], ids=["second_period", "first_period"])
def test_order_is_held_in_every_period(deck, td, per, period):
    faulty = retimed(retimed(deck, "p1d", "td", td), "p1d", "per", per)
    found = order_faults(waveforms(faulty, VDD), VDD / 2)
    assert len(found) == 1
    assert found[0].startswith(f"period {period}: p1 falls")
    assert overlap_faults(waveforms(faulty, VDD), VDD / 2) == []


def test_missing_fall_is_caught(deck):
    faulty = retimed(deck, "p2d", "per", "800n")
    found = order_faults(waveforms(faulty, VDD), VDD / 2)
    assert found == ["p2 has 2 falls in the run and p2d 1"]


# ------------------------------------------------------------------
# Phases never overlap
# ------------------------------------------------------------------
@pytest.mark.parametrize("name, field, value, pair", [
    ("p2", "td", "184n", "p1d and p2"),
    ("p1", "pw", "198.625n", "p1 and p2d"),
], ids=["p2_rises_under_p1d", "p1_rises_under_p2d"])
def test_overlap_is_caught(deck, name, field, value, pair):
    faulty = retimed(deck, name, field, value)
    waves = waveforms(faulty, VDD)
    found = overlap_faults(waves, VDD / 2)
    assert any(line.startswith(pair) for line in found)
    assert order_faults(waves, VDD / 2) == []


def test_touching_phases_do_not_overlap():
    threshold = 0.5
    one = [(0.0, 1.0), (1.0, 1.0), (2.0, 0.0), (4.0, 0.0)]
    two = [(0.0, 0.0), (1.0, 0.0), (2.0, 1.0), (4.0, 1.0)]
    waves = {"p1": one, "p1d": one, "p2": two, "p2d": two}
    assert high_spans(one, threshold) == [(0.0, 1.5)]
    assert high_spans(two, threshold) == [(1.5, 4.0)]
    assert overlap_faults(waves, threshold) == []


# ------------------------------------------------------------------
# Complements
# ------------------------------------------------------------------
@pytest.mark.parametrize("name, field, value", [
    ("p2b", "pw", "175n"),
    ("p1db", "td", "186n"),
    ("p2db", "tr", "2n"),
    ("p1b", "tf", "2n"),
    ("p2b", "per", "391n"),
    ("p1db", "v1", "{vdd}"),
    ("p2db", "v1", "3.3"),
])
def test_unmatched_complement_is_caught(deck, name, field, value):
    found = complement_faults(pulses(with_field(deck, name, field, value)))
    assert len(found) == 1
    assert found[0].startswith(f"{name} {field} is ")


# ------------------------------------------------------------------
# Measure window
# ------------------------------------------------------------------
@pytest.mark.parametrize("start, stop, names", [
    ("585.625n", "769.625n", ["p2d"]),
    ("766n", "775.625n", ["p2"]),
    ("575n", "775.625n", ["p1d"]),
    ("390.625n", "580.625n", ["p2", "p2d", "p1d"]),
], ids=["ends_before_p2d", "starts_after_p2", "starts_under_p1d", "in_phase1"])
def test_misplaced_window_is_caught(deck, start, stop, names):
    found = window_faults(waveforms(deck, VDD), charge_window(with_window(deck, start, stop)), VDD / 2)
    assert [line.split()[0] for line in found] == names


def test_window_past_the_run_is_caught(deck):
    faulty = substituted(deck, "tran 100p 781.25n", "tran 100p 760n")
    found = window_faults(waveforms(faulty, VDD), charge_window(faulty), VDD / 2)
    assert "p2 does not fall in period 2 of the run" in found
    assert "p2d does not fall in period 2 of the run" in found


# ------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------
def test_planted_late_p2_is_caught(deck, tmp_path):
    copy = faults.planted_copy("nscell_p2_late", tmp_path)
    planted = (copy / "benches" / "nscell.sp").read_text()
    assert planted != deck
    found = clock_faults(planted, VDD)
    assert "period 1: p2 falls from 385.000 ns, not before p2d falls from 380.000 ns" in found
    assert "period 2: p2 falls from 775.625 ns, not before p2d falls from 770.625 ns" in found
    assert clock_faults(deck, VDD) == []


def test_patch_without_header_is_refused(tmp_path, monkeypatch):
    text = (faults.CASES / "nscell_p2_late.patch").read_text()
    (tmp_path / "no_header.patch").write_text(text.split("\n", 1)[1])
    monkeypatch.setattr(faults, "CASES", tmp_path)
    with pytest.raises(faults.FaultError, match="does not start by saying"):
        faults.planted_copy("no_header", tmp_path / "copy")


def test_patch_that_does_not_apply_is_refused(tmp_path, monkeypatch):
    text = (faults.CASES / "nscell_p2_late.patch").read_text()
    (tmp_path / "stale.patch").write_text(substituted(text, "-Vp2   p2   0 pulse(0 {vdd} 200n 1n 1n 174n",
                                                      "-Vp2   p2   0 pulse(0 {vdd} 200n 1n 1n 164n"))
    monkeypatch.setattr(faults, "CASES", tmp_path)
    with pytest.raises(faults.FaultError, match="stale.patch does not apply"):
        faults.planted_copy("stale", tmp_path / "copy")
