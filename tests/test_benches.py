# ------------------------------------------------------------------
# test_benches.py   bench decks on stand-in cells known by hand
# ------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path
from statistics import mean

import pytest

from frontend import netlist, sizing

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests" / "cases"
TIMEOUT = 120

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ERROR  = re.compile(r"\berror\b|\baborted\b", re.IGNORECASE)
PARAM  = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------
def parse_figures(text):
    """Every 'name = number' line of TEXT, as name -> list of values."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            raise BenchError(f"unparsed figure line: {line.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"figure is not a finite number: {line.strip()}")
        values.setdefault(name, []).append(value)
    return values


def kit_spiceinit():
    """The kit's ngspice start-up file, which loads its OSDI models."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not os.environ.get("PDK_ROOT") or not kit.is_file():
        raise BenchError(f"no kit start-up file {kit}")
    return kit.read_text()


def run_bench(deck, standin, folder, figures, timeout=TIMEOUT, sections=()):
    """Run DECK text on STANDIN in FOLDER with signoff's header lines, and return its figures.

    SECTIONS, as (library, section) pairs, load the kit's models in
    plain ngspice the way the studies do.
    """
    folder = Path(folder)
    title, _, body = deck.partition("\n")
    libraries = [f".lib {library} {section}" for library, section in sections]
    header = [title, *libraries, ".param vdd=3.3", ".temp 27", f'.include "{Path(standin).resolve()}"']
    path = folder / "bench.sp"
    path.write_text("\n".join(header) + "\n" + body)
    start = kit_spiceinit() if sections else ""
    (folder / ".spiceinit").write_text(start + "set num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2") if sections else None

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice not found on PATH")
    try:
        result = subprocess.run([ngspice, "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran over {timeout} s on {path}") from None
    log = result.stdout + result.stderr
    (folder / "bench.log").write_text(log)

    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice error on {path}: {errors[0]}")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {path}")

    values = parse_figures(result.stdout)
    missing = [name for name in figures if name not in values]
    if missing:
        raise BenchError(f"{path} printed no {', '.join(missing)}")
    return values


def substituted(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not in the deck exactly once"
    return text.replace(old, new)


# ------------------------------------------------------------------
# Switch bench
# ------------------------------------------------------------------
SWITCH_DECK    = BENCHES / "switch.sp"
SWITCH_STANDIN = CASES / "switch_standin.sp"
SWITCH_FIGURES = ("ron_ohm", "injection_mv", "feedthrough_pct")

# Bench conditions
SWEEP  = [1.25 + 0.01 * step for step in range(81)]
LEVELS = [1.25 + 0.1 * step for step in range(9)]
LOAD   = 0.5e-12

# Wrong conditions
MOVED         = [level - 1.0 for level in SWEEP]
ONE_STEP_UP   = [level + 0.01 for level in SWEEP]
ONE_STEP_DOWN = [level - 0.01 for level in SWEEP]
SHORTENED     = SWEEP[:41]
NARROWED      = LEVELS[1:-1]
SHIFTED       = [level + 0.1 for level in LEVELS]
END_POINTS    = [LEVELS[0], LEVELS[-1]]

TOLERANCE      = {"ron_ohm": 0.005, "feedthrough_pct": 0.02, "injection_mv": 0.05}
STEP_TOLERANCE = 0.01


def standin_parameters(path=SWITCH_STANDIN):
    parameters = {}
    for line in Path(path).read_text().splitlines():
        match = PARAM.match(line.strip())
        if match:
            parameters[match.group(1)] = float(match.group(2))
    return parameters


# Hand formulas
def ramp(value):
    return min(max(value, 0.0), 1.0)


def resistance(parameters, level):
    bump = math.exp(-((level - parameters["bump_at"]) / parameters["bump_width"]) ** 2)
    walls = (ramp((parameters["wall_low"] - level) / parameters["wall_rise"])
             + ramp((level - parameters["wall_high"]) / parameters["wall_rise"]))
    return parameters["ron_base"] + parameters["ron_bump"] * bump + parameters["wall"] * walls


def coupling(parameters, level):
    return parameters["cab"] * (1 - parameters["cab_bend"] * (level - parameters["cab_at"]) ** 2)


def capacitance(parameters, level):
    return LOAD + coupling(parameters, level) + parameters["cb"]


def hold_step(parameters, level):
    charge = parameters["q_base"] + parameters["q_bend"] * (level - parameters["q_at"]) ** 2
    return -charge / capacitance(parameters, level)


def ron_ohm(parameters, sweep=SWEEP, worst=max):
    return worst(resistance(parameters, level) for level in sweep)


def injection_mv(parameters, levels=LEVELS):
    steps = [hold_step(parameters, level) for level in levels]
    return 1000 * (max(steps) - min(steps))


def feedthrough_pct(parameters, levels=LEVELS, worst=max):
    return worst(100 * coupling(parameters, level) / capacitance(parameters, level) for level in levels)


def hand_figures(parameters):
    return {"ron_ohm": ron_ohm(parameters),
            "injection_mv": injection_mv(parameters),
            "feedthrough_pct": feedthrough_pct(parameters)}


# Faults that passed the tests and sign-off before
def sweep_moved(deck):
    return substituted(deck, "dc Vron 1.25 2.05 10m", "dc Vron 0.25 1.05 10m")


# ngspice has no vecmean, so the mean is taken with mean()
def mean_for_worst(deck):
    return substituted(deck, "vecmax(ron)", "mean(ron)")


# Broken copies
# The runner's own failures are shown on two input levels, because the
# nine levels take most of a run's time. ngspice cannot index a vector of
# one level.
def two_levels(deck):
    return substituted(deck, "let count = 9\n", "let count = 2\n")


def without_print(deck, name):
    lines = deck.splitlines(keepends=True)
    kept = [line for line in lines if line.split() != ["print", name]]
    assert len(kept) == len(lines) - 1, f"no single 'print {name}' line in the deck"
    return "".join(kept)


def measure_past_the_run(deck):
    return substituted(deck, "after_step find across at=95n", "after_step find across at=150n")


def vecmean_for_worst(deck):
    return substituted(deck, "vecmax(ron)", "vecmean(ron)")


def quits_with_status(deck):
    return substituted(deck, "let count = 9\n", "quit 3\nlet count = 9\n")


@pytest.fixture(scope="module")
def switch_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch")
    return run_bench(SWITCH_DECK.read_text(), SWITCH_STANDIN, folder, SWITCH_FIGURES)


# Figures on the stand-in
@pytest.mark.parametrize("name", SWITCH_FIGURES)
def test_switch_figure_matches_hand(switch_run, name):
    [value] = switch_run[name]
    hand = hand_figures(standin_parameters())[name]
    assert value == pytest.approx(hand, rel=TOLERANCE[name])


def test_switch_hold_steps_match_hand(switch_run):
    parameters = standin_parameters()
    hand = [hold_step(parameters, level) for level in LEVELS]
    assert switch_run["hold_step"] == pytest.approx(hand, rel=STEP_TOLERANCE)


WRONG_FIGURES = {
    "ron_doubled":          ("ron_ohm", lambda parameters: 2 * ron_ohm(parameters)),
    "ron_halved":           ("ron_ohm", lambda parameters: ron_ohm(parameters) / 2),
    "ron_mean":             ("ron_ohm", lambda parameters: ron_ohm(parameters, worst=mean)),
    "ron_sweep_moved":      ("ron_ohm", lambda parameters: ron_ohm(parameters, sweep=MOVED)),
    "ron_sweep_up":         ("ron_ohm", lambda parameters: ron_ohm(parameters, sweep=ONE_STEP_UP)),
    "ron_sweep_down":       ("ron_ohm", lambda parameters: ron_ohm(parameters, sweep=ONE_STEP_DOWN)),
    "ron_sweep_shortened":  ("ron_ohm", lambda parameters: ron_ohm(parameters, sweep=SHORTENED)),
    "injection_doubled":    ("injection_mv", lambda parameters: 2 * injection_mv(parameters)),
    "injection_narrowed":   ("injection_mv", lambda parameters: injection_mv(parameters, NARROWED)),
    "injection_shifted":    ("injection_mv", lambda parameters: injection_mv(parameters, SHIFTED)),
    "injection_end_points": ("injection_mv", lambda parameters: injection_mv(parameters, END_POINTS)),
    "feedthrough_doubled":  ("feedthrough_pct", lambda parameters: 2 * feedthrough_pct(parameters)),
    "feedthrough_halved":   ("feedthrough_pct", lambda parameters: feedthrough_pct(parameters) / 2),
    "feedthrough_mean":     ("feedthrough_pct", lambda parameters: feedthrough_pct(parameters, worst=mean)),
    "feedthrough_first":    ("feedthrough_pct", lambda parameters: feedthrough_pct(parameters, LEVELS[:1])),
    "feedthrough_last":     ("feedthrough_pct", lambda parameters: feedthrough_pct(parameters, LEVELS[-1:])),
}


# The stand-in's worst, mean and spread must differ by more than the
# tolerance, or the faults below would pass.
@pytest.mark.parametrize("name, wrong", WRONG_FIGURES.values(), ids=WRONG_FIGURES.keys())
def test_tolerance_rejects_wrong_figure(name, wrong):
    parameters = standin_parameters()
    hand = hand_figures(parameters)[name]
    assert wrong(parameters) != pytest.approx(hand, rel=TOLERANCE[name])


@pytest.mark.parametrize("fault, expected", [
    (sweep_moved, WRONG_FIGURES["ron_sweep_moved"][1]),
    (mean_for_worst, WRONG_FIGURES["ron_mean"][1]),
], ids=["sweep_moved", "mean_for_worst"])
def test_switch_fault_moves_ron_out_of_tolerance(fault, expected, tmp_path):
    parameters = standin_parameters()
    values = run_bench(fault(SWITCH_DECK.read_text()), SWITCH_STANDIN, tmp_path, SWITCH_FIGURES)
    [ron] = values["ron_ohm"]
    assert ron == pytest.approx(expected(parameters), rel=TOLERANCE["ron_ohm"])
    assert ron != pytest.approx(ron_ohm(parameters), rel=TOLERANCE["ron_ohm"])


# ------------------------------------------------------------------
# Runner failures
# ------------------------------------------------------------------
@pytest.mark.parametrize("name", SWITCH_FIGURES)
def test_missing_figure_fails(name, tmp_path):
    deck = without_print(two_levels(SWITCH_DECK.read_text()), name)
    with pytest.raises(BenchError, match=f"printed no {name}"):
        run_bench(deck, SWITCH_STANDIN, tmp_path, SWITCH_FIGURES)


@pytest.mark.parametrize("garble", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("wall_high) / wall_rise))", "wall_high) / wall_rise)"),
    lambda text: "",
], ids=["cut", "unbalanced", "empty"])
def test_garbled_standin_fails(garble, tmp_path):
    text = SWITCH_STANDIN.read_text()
    garbled = garble(text)
    assert garbled != text
    standin = tmp_path / "garbled.sp"
    standin.write_text(garbled)
    with pytest.raises(BenchError, match="ngspice error"):
        run_bench(two_levels(SWITCH_DECK.read_text()), standin, tmp_path, SWITCH_FIGURES)


def test_error_line_fails_though_figures_print(tmp_path):
    deck = vecmean_for_worst(two_levels(SWITCH_DECK.read_text()))
    with pytest.raises(BenchError, match="ngspice error .*no such function as vecmean"):
        run_bench(deck, SWITCH_STANDIN, tmp_path, SWITCH_FIGURES)
    assert "feedthrough_pct = " in (tmp_path / "bench.log").read_text()


def test_failed_measure_prints_no_figure(tmp_path):
    deck = measure_past_the_run(two_levels(SWITCH_DECK.read_text()))
    with pytest.raises(BenchError, match="ngspice error .*out of interval"):
        run_bench(deck, SWITCH_STANDIN, tmp_path, SWITCH_FIGURES)
    log = (tmp_path / "bench.log").read_text()
    assert not any(f"{name} = " in log for name in SWITCH_FIGURES)


def test_nonzero_exit_fails(tmp_path):
    deck = quits_with_status(SWITCH_DECK.read_text())
    with pytest.raises(BenchError, match="exited with 3"):
        run_bench(deck, SWITCH_STANDIN, tmp_path, SWITCH_FIGURES)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="ngspice not found"):
        run_bench(SWITCH_DECK.read_text(), SWITCH_STANDIN, tmp_path, SWITCH_FIGURES)


def test_time_out_fails(tmp_path):
    with pytest.raises(BenchError, match="ran over"):
        run_bench(SWITCH_DECK.read_text(), SWITCH_STANDIN, tmp_path, SWITCH_FIGURES, timeout=0.05)


@pytest.mark.parametrize("line, message", [
    ("ron_ohm = fast", "unparsed figure line"),
    ("ron_ohm = nan", "not a finite number"),
    ("ron_ohm = inf", "not a finite number"),
])
def test_bad_figure_line_fails(line, message):
    with pytest.raises(BenchError, match=message):
        parse_figures(f"injection_mv = 1.0\n{line}\n")


def test_figure_lines_are_collected():
    text = "hold_step = -3.5e-03\nhold_step = -3.4e-03\nDoing analysis at TEMP = 27\nron_ohm = 2.5e+03\n"
    assert parse_figures(text) == {"hold_step": [-3.5e-3, -3.4e-3], "ron_ohm": [2.5e3]}


# ------------------------------------------------------------------
# Stand-ins with changed parameters
# ------------------------------------------------------------------
def standin_with(path, folder, **changes):
    """A copy of stand-in PATH in FOLDER with CHANGES to its .param lines, and its parameters."""
    lines = Path(path).read_text().splitlines()
    left = dict(changes)
    for number, line in enumerate(lines):
        match = PARAM.match(line.strip())
        if match and match.group(1) in left:
            lines[number] = f".param {match.group(1)} = {left.pop(match.group(1))!r}"
    assert not left, f"no .param line for {', '.join(left)} in {path}"
    copy = Path(folder) / Path(path).name
    copy.write_text("\n".join(lines) + "\n")
    return copy, standin_parameters(copy)


# ------------------------------------------------------------------
# Pair bench
# ------------------------------------------------------------------
PAIR_DECK    = BENCHES / "pair.sp"
PAIR_STANDIN = CASES / "pair_standin.sp"
PAIR_FIGURES = ("offset_mv", "offset_signed_mv", "drain_da_ff", "drain_db_ff", "drain_balance_ff")
PAIR_OFFSETS = PAIR_FIGURES[:2]
PAIR_DRAINS  = PAIR_FIGURES[2:]

# Bench conditions
PAIR_SWEEP_END = 25e-3

# The stand-in's balance is known exactly, so the tolerance is 0.1 uV,
# well under the few microvolts that the bench must resolve.
OFFSET_TOLERANCE = 1e-4


# Drain capacitances in fF, to 1e-4 fF
DRAIN_TOLERANCE = 1e-4


def pair_run(folder, offset, deck=None, figures=PAIR_FIGURES, **changes):
    standin, _ = standin_with(PAIR_STANDIN, folder, offset=offset, **changes)
    return run_bench(deck or PAIR_DECK.read_text(), standin, folder, figures)


def drains_run(folder, da_ff, db_ff, cross_ff=2.0, deck=None):
    values = pair_run(folder, 0.30e-3, deck, cap_da=da_ff * 1e-15, cap_db=db_ff * 1e-15,
                      cap_cross=cross_ff * 1e-15)
    return {name: value for name, [value] in values.items() if name in PAIR_DRAINS}


# Faults
def signed_for_magnitude(deck):
    return substituted(deck, "1000 * abs(balance)", "1000 * balance")


def drains_apart(deck):
    return substituted(deck, "Vdb vdd db {vdd - 2.5}", "Vdb vdd db {vdd - 2.4}")


def sweep_cut_short(deck):
    return substituted(deck, "dc Vdiff -25.025m 25m 25u", "dc Vdiff -25.025m 24.975m 25u")


def drain_sign_dropped(deck):
    deck = substituted(deck, "let cap = -imag(i(Vda))", "let cap = imag(i(Vda))")
    return substituted(deck, "let cap_db = -imag(i(Vdb))", "let cap_db = imag(i(Vdb))")


def first_drain_left_driven(deck):
    return substituted(deck, "alter @Vda[acmag] = 0\n", "")


# Equal sizes of both signs, then unequal sizes with either sign the larger
@pytest.mark.parametrize("offset", [0.30e-3, -0.30e-3, 0.45e-3, -0.45e-3],
                         ids=["plus_0.30", "minus_0.30", "plus_0.45", "minus_0.45"])
def test_pair_reads_offset_magnitude(offset, tmp_path):
    values = pair_run(tmp_path, offset)
    assert values["offset_mv"] == [pytest.approx(1000 * abs(offset), abs=OFFSET_TOLERANCE)]
    assert values["offset_signed_mv"] == [pytest.approx(1000 * offset, abs=OFFSET_TOLERANCE)]


@pytest.mark.parametrize("offset", [PAIR_SWEEP_END - 10e-6, -(PAIR_SWEEP_END - 10e-6)],
                         ids=["plus", "minus"])
def test_pair_reads_offset_inside_sweep_end(offset, tmp_path):
    values = pair_run(tmp_path, offset)
    assert values["offset_mv"] == [pytest.approx(1000 * abs(offset), abs=OFFSET_TOLERANCE)]


@pytest.mark.parametrize("offset", [PAIR_SWEEP_END + 10e-6, -(PAIR_SWEEP_END + 10e-6)],
                         ids=["plus", "minus"])
def test_pair_offset_past_sweep_end_prints_nothing(offset, tmp_path):
    with pytest.raises(BenchError, match="ngspice error .*out of interval"):
        pair_run(tmp_path, offset)
    log = (tmp_path / "bench.log").read_text()
    assert not any(f"{name} = " in log for name in PAIR_OFFSETS)


def test_pair_signed_offset_is_caught(tmp_path):
    deck = signed_for_magnitude(PAIR_DECK.read_text())
    [value] = pair_run(tmp_path, -0.30e-3, deck)["offset_mv"]
    assert value == pytest.approx(-0.30, abs=OFFSET_TOLERANCE)
    assert value != pytest.approx(0.30, abs=OFFSET_TOLERANCE)


def test_pair_drains_apart_are_caught(tmp_path):
    deck = drains_apart(PAIR_DECK.read_text())
    [value] = pair_run(tmp_path, 0.30e-3, deck)["offset_mv"]
    assert value != pytest.approx(0.30, abs=OFFSET_TOLERANCE)


# Drain capacitance: each drain's own and the coupling between them
@pytest.mark.parametrize("da, db", [(13.0, 12.6), (12.6, 13.0), (13.0, 11.7), (11.7, 13.0)],
                         ids=["a_high", "b_high", "a_ten_pct", "b_ten_pct"])
def test_pair_drain_capacitances_match_hand(da, db, tmp_path):
    values = drains_run(tmp_path, da, db)
    assert values["drain_da_ff"] == pytest.approx(da + 2.0, abs=DRAIN_TOLERANCE)
    assert values["drain_db_ff"] == pytest.approx(db + 2.0, abs=DRAIN_TOLERANCE)
    assert values["drain_balance_ff"] == pytest.approx(abs(da - db), abs=DRAIN_TOLERANCE)


@pytest.mark.parametrize("db, past", [(13.51, True), (13.49, False), (12.49, True), (12.51, False)],
                         ids=["over_high", "under_high", "over_low", "under_low"])
def test_pair_drain_limit_is_judged_on_the_right_side(db, past, tmp_path):
    limit = spec_limit("pair_drain_balance")
    values = drains_run(tmp_path, 13.0, db)
    assert (values["drain_balance_ff"] > limit) is past


def test_pair_drain_sign_dropped_prints_nothing(tmp_path):
    deck = drain_sign_dropped(PAIR_DECK.read_text())
    with pytest.raises(BenchError, match="printed no drain_da_ff"):
        drains_run(tmp_path, 13.0, 12.6, deck=deck)


def test_pair_drain_without_capacitance_reads_nil(tmp_path):
    values = drains_run(tmp_path, 0.0, 12.6, cross_ff=0.0)
    assert values["drain_da_ff"] == pytest.approx(0, abs=DRAIN_TOLERANCE)
    assert values["drain_balance_ff"] == pytest.approx(12.6, abs=DRAIN_TOLERANCE)


def test_pair_first_drain_left_driven_is_caught(tmp_path):
    values = drains_run(tmp_path, 13.0, 12.6, deck=first_drain_left_driven(PAIR_DECK.read_text()))

    # Both drains swing together in the second run, so the coupling drops out of db
    assert values["drain_db_ff"] == pytest.approx(12.6, abs=DRAIN_TOLERANCE)
    assert values["drain_balance_ff"] != pytest.approx(0.4, abs=0.1)


def test_pair_sweep_cut_short_prints_nothing(tmp_path):
    deck = sweep_cut_short(PAIR_DECK.read_text())
    with pytest.raises(BenchError, match="printed no offset_mv"):
        pair_run(tmp_path, 0.30e-3, deck)


# ------------------------------------------------------------------
# Mirror bench
# ------------------------------------------------------------------
MIRROR_DECK    = BENCHES / "mirror.sp"
MIRROR_STANDIN = CASES / "mirror_standin.sp"
MIRROR_FIGURES = ("error_pct",)

# Bench conditions
OUTPUT_SWEEP = [0.8 + 0.01 * step for step in range(251)]

MIRROR_TOLERANCE = 1e-4

# Worst at either end and of either sign, a peak inside the range, and
# narrow peaks one step outside it, which must not count
MIRROR_CASES = {
    "worst_at_low_end":   {"err_low": 0.012, "err_high": -0.008},
    "worst_at_high_end":  {"err_low": 0.008, "err_high": -0.012},
    "negative_low_end":   {"err_low": -0.012, "err_high": 0.008},
    "peak_inside":        {"err_low": 0.002, "err_high": -0.002, "peak": 0.01,
                           "peak_at": 2.005, "peak_width": 0.05},
    "peak_below_range":   {"err_low": 0.004, "err_high": -0.002, "peak": 0.05,
                           "peak_at": 0.79, "peak_width": 0.002},
    "peak_above_range":   {"err_low": -0.002, "err_high": 0.004, "peak": 0.05,
                           "peak_at": 3.31, "peak_width": 0.002},
}


def output_error(parameters, level):
    slope = (parameters["err_high"] - parameters["err_low"]) / (parameters["v_high"] - parameters["v_low"])
    peak = parameters["peak"] * math.exp(-((level - parameters["peak_at"]) / parameters["peak_width"]) ** 2)
    return parameters["err_low"] + slope * (level - parameters["v_low"]) + peak


def error_pct(parameters, sweep=OUTPUT_SWEEP, worst=max):
    return worst(100 * abs(output_error(parameters, level)) for level in sweep)


def mirror_run(folder, case, deck=None):
    standin, parameters = standin_with(MIRROR_STANDIN, folder, **MIRROR_CASES[case])
    [value] = run_bench(deck or MIRROR_DECK.read_text(), standin, folder, MIRROR_FIGURES)["error_pct"]
    return value, parameters


# Faults
def range_moved_down(deck):
    return substituted(deck, "dc Vout 0.8 3.3 10m", "dc Vout 0.79 3.29 10m")


def range_moved_up(deck):
    return substituted(deck, "dc Vout 0.8 3.3 10m", "dc Vout 0.81 3.31 10m")


def mean_for_worst_error(deck):
    return substituted(deck, "vecmax(error)", "mean(error)")


def signed_error(deck):
    return substituted(deck, "abs(-i(Vout) - 4 * i(Vref))", "(-i(Vout) - 4 * i(Vref))")


def range_cut_short(deck):
    return substituted(deck, "dc Vout 0.8 3.3 10m", "dc Vout 0.8 3.29 10m")


@pytest.mark.parametrize("case", MIRROR_CASES)
def test_mirror_error_matches_hand(case, tmp_path):
    value, parameters = mirror_run(tmp_path, case)
    assert value == pytest.approx(error_pct(parameters), rel=MIRROR_TOLERANCE)


def test_mirror_cases_place_the_worst(tmp_path):
    ends = {}
    for case in ("worst_at_low_end", "worst_at_high_end", "negative_low_end"):
        _, parameters = standin_with(MIRROR_STANDIN, tmp_path, **MIRROR_CASES[case])
        errors = [abs(output_error(parameters, level)) for level in OUTPUT_SWEEP]
        ends[case] = errors.index(max(errors))
    assert ends == {"worst_at_low_end": 0, "worst_at_high_end": len(OUTPUT_SWEEP) - 1,
                    "negative_low_end": 0}


@pytest.mark.parametrize("fault, case, sweep, worst", [
    (range_moved_down, "peak_below_range", [level - 0.01 for level in OUTPUT_SWEEP], max),
    (range_moved_up, "peak_above_range", [level + 0.01 for level in OUTPUT_SWEEP], max),
    (range_moved_up, "worst_at_low_end", [level + 0.01 for level in OUTPUT_SWEEP], max),
    (mean_for_worst_error, "worst_at_low_end", OUTPUT_SWEEP, mean),
], ids=["range_down_peak", "range_up_peak", "range_up_low_end", "mean_for_worst"])
def test_mirror_fault_moves_error_out_of_tolerance(fault, case, sweep, worst, tmp_path):
    value, parameters = mirror_run(tmp_path, case, fault(MIRROR_DECK.read_text()))
    assert value == pytest.approx(error_pct(parameters, sweep, worst), rel=MIRROR_TOLERANCE)
    assert value != pytest.approx(error_pct(parameters), rel=MIRROR_TOLERANCE)


def test_mirror_signed_error_is_caught(tmp_path):
    value, parameters = mirror_run(tmp_path, "worst_at_high_end", signed_error(MIRROR_DECK.read_text()))
    assert value == pytest.approx(100 * parameters["err_low"], rel=MIRROR_TOLERANCE)
    assert value != pytest.approx(error_pct(parameters), rel=MIRROR_TOLERANCE)


def test_mirror_range_cut_short_prints_nothing(tmp_path):
    deck = range_cut_short(MIRROR_DECK.read_text())
    with pytest.raises(BenchError, match="printed no error_pct"):
        mirror_run(tmp_path, "worst_at_low_end", deck)


# ------------------------------------------------------------------
# Array bench
# ------------------------------------------------------------------
ARRAY_DECK    = BENCHES / "array.sp"
ARRAY_STANDIN = CASES / "array_standin.sp"
ARRAY_FIGURES = ("error_pct", "cs1_ff", "cs2_ff", "ci_ff")
LIMITS        = ROOT / "signoff" / "primitives.limits.toml"
CONFIG        = ROOT / "signoff" / "primitives.toml"

ARRAY_TOLERANCE = 1e-4

# Worst pair in the first and in the last capacitor, high and low, and
# a worst pair just past and just under the row's limit
ARRAY_CASES = {
    "first_high":  {"error_cs1": 0.006, "error_cs2": -0.002, "error_ci": 0.001},
    "first_low":   {"error_cs1": -0.006, "error_cs2": 0.002, "error_ci": -0.001},
    "last_high":   {"error_cs1": 0.001, "error_cs2": -0.002, "error_ci": 0.006},
    "last_low":    {"error_cs1": -0.001, "error_cs2": 0.002, "error_ci": -0.006},
    "just_past":   {"error_cs1": 0.0101, "error_cs2": 0.0, "error_ci": 0.0},
    "just_under":  {"error_cs1": 0.0, "error_cs2": 0.0, "error_ci": 0.0099},
}


def spec_limit(name):
    specs = [spec for path in (LIMITS, CONFIG) for spec in tomllib.loads(path.read_text())["spec"]]
    [spec] = [spec for spec in specs if spec["name"] == name]
    return spec["max"]


def array_units():
    return dict(sizing.array_capacitors(sizing.sizes()))


def array_capacitances(parameters):
    """Capacitance of each capacitor of the stand-in, in F."""
    return {name: units * parameters["unit"] * (1 + parameters[f"error_{name}"])
            for name, units in array_units().items()}


def array_error_pct(capacitances):
    per_unit = [capacitances[name] / units for name, units in array_units().items()]
    return 100 * max(abs(first / second - 1) for first in per_unit for second in per_unit)


def array_run(folder, case, deck=None):
    standin, parameters = standin_with(ARRAY_STANDIN, folder, **ARRAY_CASES[case])
    values = run_bench(deck or ARRAY_DECK.read_text(), standin, folder, ARRAY_FIGURES)
    return {name: value for name, [value] in values.items()}, parameters


# Fault: each top plate left driven after its own run
def drive_left_on(deck):
    for name in ("cs1", "cs2", "ci"):
        deck = substituted(deck, f"alter V{name}_top acmag = 0\n", "")
    return deck


def test_array_deck_counts_are_the_test_cells():
    match = re.search(r"^compose units values (\d+) (\d+) (\d+)\s*$", ARRAY_DECK.read_text(), re.M)
    assert match, "no 'compose units values' line in benches/array.sp"
    assert [int(count) for count in match.groups()] == list(array_units().values())


@pytest.mark.parametrize("case", ARRAY_CASES)
def test_array_figures_match_hand(case, tmp_path):
    values, parameters = array_run(tmp_path, case)
    capacitances = array_capacitances(parameters)
    assert values["error_pct"] == pytest.approx(array_error_pct(capacitances), rel=ARRAY_TOLERANCE)
    for name, farads in capacitances.items():
        assert values[f"{name}_ff"] == pytest.approx(1e15 * farads, rel=1e-6)


def test_array_cases_place_the_worst():
    worst = {}
    for case, changes in ARRAY_CASES.items():
        errors = {name[len("error_"):]: value for name, value in changes.items()}
        worst[case] = (max(errors, key=errors.get), min(errors, key=errors.get))
    assert worst["first_high"][0] == "cs1" and worst["first_low"][1] == "cs1"
    assert worst["last_high"][0] == "ci" and worst["last_low"][1] == "ci"


@pytest.mark.parametrize("case, past", [("just_past", True), ("just_under", False)])
def test_array_limit_is_judged_on_the_right_side(case, past, tmp_path):
    limit = spec_limit("array_error")
    values, parameters = array_run(tmp_path, case)
    hand = array_error_pct(array_capacitances(parameters))
    assert abs(hand - limit) < 0.02
    assert (values["error_pct"] > limit) is past


def test_array_drive_left_on_is_caught(tmp_path):
    values, parameters = array_run(tmp_path, "last_high", drive_left_on(ARRAY_DECK.read_text()))
    capacitances = array_capacitances(parameters)
    correct = array_error_pct(capacitances)

    # With every top plate driven in the last run, ci also reads the
    # coupling from cs1's top plate.
    capacitances["ci"] += parameters["cross"]
    assert values["error_pct"] == pytest.approx(array_error_pct(capacitances), rel=ARRAY_TOLERANCE)
    assert values["error_pct"] != pytest.approx(correct, rel=ARRAY_TOLERANCE)


# ------------------------------------------------------------------
# Ns cell bench
# ------------------------------------------------------------------
NS_DECK    = BENCHES / "nscell.sp"
NS_STANDIN = CASES / "nscell_standin.sp"
NS_FIGURES = ("q_fc", "cunit_ff", "error_pct", "gain_input", "gain_dac", "path_ratio", "ratio_pct",
              "input_error_pct", "dac_error_pct", "info_dac_level_pct")
NS_ORDER   = 2

# Bench levels: the combined step, the references and the common mode
STEP  = (1.9, 1.4)
VREFP = 2.05
VREFN = 1.25
VCM   = 1.65
DAC_LEVELS = [VREFN + level * (VREFP - VREFN) / 14 for level in range(15)]

# Kit model values at cap_typ
AREA_FF      = 1.5
PERIMETER_FF = 0.04

# The stand-in's charge is known exactly. Errors are compared in
# percentage points.
CHARGE_TOLERANCE = 1e-4
ERROR_TOLERANCE  = 0.01

NS_CASES = {
    "matched":    {},
    "unequal":    {"scale_c1": 1.1, "scale_c2": 0.9},
    "half":       {"scale_c1": 0.5, "scale_c2": 0.5},
    "just_past":  {"scale_c1": 1.031, "scale_c2": 1.031},
    "just_under": {"scale_c1": 0.971, "scale_c2": 0.971},
    "stray_y2":   {"stray_y2": 12.9e-15},
    "stray_y1":   {"stray_y1": 13.1e-15},
    "stray_x2":   {"stray_x2": 17.8e-15},
    "strays":     {"stray_y1": 13.1e-15, "stray_x2": 17.8e-15, "stray_y2": 12.9e-15},
    "dac_low":    {"dac_gain": 0.98},
    "input_low":  {"in_gain": 0.98},
    "offset":     {"offset_current": 1e-7},
}

# Width of the stand-in's offset pulse with its edges
OFFSET_WIDTH = 11e-9


def deck_unit_side(deck):
    match = re.search(r"^Xunit\s+\w+\s+\w+\s+cap_cmim\s+w=(\S+)u\s+l=(\S+)u\s+m=1\s*$", deck, re.M)
    assert match, "no reference unit Xunit in the deck"
    width, length = (float(value) for value in match.groups())
    assert width == length
    return width


def mim_ff(side):
    """Capacitance of a square cap_cmim of SIDE um at cap_typ, in fF."""
    return AREA_FF * side ** 2 + PERIMETER_FF * 4 * side


def stack_charge_fc(parameters, vin, vdac, sign=1):
    """Charge that the stand-in's stack draws from out on phase 2, in fC.

    The middle node (y1 with x2) keeps its charge from phase 1, when x1
    and x2 sit at vin and y1 and y2 at vdac, to phase 2, when x1 sits at
    vcm and y2 at out. Strays go to VSS.
    """
    unit = 1e15 * parameters["unit"]
    first, second = unit * parameters["scale_c1"], unit * parameters["scale_c2"]
    stray_y1, stray_x2, stray_y2 = (1e15 * parameters[name] for name in ("stray_y1", "stray_x2", "stray_y2"))
    vin = VCM + parameters["in_gain"] * (vin - VCM)
    vdac = VCM + parameters["dac_gain"] * (vdac - VCM)
    if sign < 0:
        vin, vdac = vdac, vin
    held = first * (vdac - vin) + second * (vin - vdac) + stray_y1 * vdac + stray_x2 * vin
    middle = (held + (first + second) * VCM) / (first + second + stray_y1 + stray_x2)
    offset = 1e15 * parameters["offset_current"] * OFFSET_WIDTH
    return second * (VCM - middle) + stray_y2 * VCM - second * (vdac - vin) - stray_y2 * vdac + offset


def ns_hand(parameters, sign=1, step=STEP):
    """Hand figures of the bench on the stand-in with PARAMETERS."""
    unit = 1e15 * parameters["unit"]
    combined = stack_charge_fc(parameters, *step, sign)
    ideal = (step[0] - step[1]) * unit
    span = (VREFP - VREFN) * unit
    gain_input = (stack_charge_fc(parameters, VREFP, VCM, sign)
                  - stack_charge_fc(parameters, VREFN, VCM, sign)) / span
    gain_dac = (stack_charge_fc(parameters, VCM, VREFN, sign)
                - stack_charge_fc(parameters, VCM, VREFP, sign)) / span
    levels = [100 * (stack_charge_fc(parameters, VCM, level, sign) - (VCM - level) * unit)
              / ((VCM - VREFN) * unit) for level in DAC_LEVELS]
    return {
        "q_fc":            combined,
        "error_pct":       100 * abs(combined - ideal) / abs(ideal),
        "gain_input":      gain_input,
        "gain_dac":        gain_dac,
        "path_ratio":      gain_input / gain_dac,
        "ratio_pct":       100 * abs(gain_input / gain_dac - 1),
        "input_error_pct": 100 * abs(gain_input - 1),
        "dac_error_pct":   100 * abs(gain_dac - 1),
        "levels":          levels,
    }


def ns_run(folder, changes, deck=None, text=None):
    standin, parameters = standin_with(NS_STANDIN, folder, **changes)
    if text:
        standin.write_text(text(standin.read_text()))
    values = run_bench(deck or NS_DECK.read_text(), standin, folder, NS_FIGURES)
    return values, parameters


def assert_matches_hand(values, hand):
    assert values["q_fc"] == [pytest.approx(hand["q_fc"], rel=CHARGE_TOLERANCE)]
    for name in ("gain_input", "gain_dac", "path_ratio"):
        assert values[name] == [pytest.approx(hand[name], abs=CHARGE_TOLERANCE)], name
    for name in ("error_pct", "ratio_pct", "input_error_pct", "dac_error_pct"):
        assert values[name] == [pytest.approx(hand[name], abs=ERROR_TOLERANCE)], name
    assert values["info_dac_level_pct"] == [pytest.approx(level, abs=ERROR_TOLERANCE)
                                            for level in hand["levels"]]


# The vin and vdac switches of both capacitors swapped
def inputs_swapped(text):
    for old, new in (("S1 vin_in  x1", "S1 vdac_in x1"), ("S2 vin_in  x2", "S2 vdac_in x2"),
                     ("S3 vdac_in y1", "S3 vin_in  y1"), ("S4 vdac_in y2", "S4 vin_in  y2")):
        text = substituted(text, old, new)
    return text


# Vin and Vdac of the combined step swapped, so vin lies under vdac
def step_reversed(deck):
    deck = substituted(deck, "alter @Vin[dc] = 1.9", "alter @Vin[dc] = 1.4")
    return substituted(deck, "alter @Vdac[dc] = 1.4", "alter @Vdac[dc] = 1.9")


# Faults
def window_in_phase1(deck):
    return substituted(deck, "from=585.625n to=775.625n", "from=390.625n to=580.625n")


def sign_dropped(deck):
    return substituted(deck, "let drawn = -i(Vground)", "let drawn = i(Vground)")


def sample_past_the_run(deck):
    return substituted(deck, "find across at=570.625n", "find across at=800n")


def gain_signed(deck):
    deck = substituted(deck, "let input_error_pct = 100 * abs(gain_input - 1)",
                       "let input_error_pct = 100 * (gain_input - 1)")
    return substituted(deck, "let dac_error_pct = 100 * abs(gain_dac - 1)", "let dac_error_pct = 100 * (gain_dac - 1)")


def ideal_signed(deck):
    return substituted(deck, "/ abs(ideal_step)", "/ ideal_step")


def ratio_signed(deck):
    return substituted(deck, "let ratio_pct = 100 * abs(path_ratio - 1)", "let ratio_pct = 100 * (path_ratio - 1)")


def one_dac_point(deck):
    return substituted(deck, "(q_dac[14] - q_dac[0]) / (ideal_dac[14] - ideal_dac[0])",
                       "q_dac[14] / ideal_dac[14]")


def test_ns_deck_unit_is_the_drawn_size():
    assert deck_unit_side(NS_DECK.read_text()) == pytest.approx(sizing.sizes()["ns_unit_w"])
    assert sizing.sizes()["ns_order"] == NS_ORDER


def test_ns_standin_unit_is_the_drawn_size():
    parameters = standin_parameters(NS_STANDIN)
    assert 1e15 * parameters["unit"] == pytest.approx(mim_ff(sizing.sizes()["ns_unit_w"]), rel=1e-6)


@pytest.mark.parametrize("case", NS_CASES)
def test_ns_figures_match_hand(case, tmp_path):
    values, parameters = ns_run(tmp_path, NS_CASES[case])
    assert values["cunit_ff"] == [pytest.approx(1e15 * parameters["unit"], rel=1e-6)]
    assert_matches_hand(values, ns_hand(parameters))


# A stray on a y node raises the DAC path, one on x2 lowers the input
# path, and a low DAC gain puts the ratio above one
@pytest.mark.parametrize("case, above", [("stray_y2", False), ("stray_x2", False), ("dac_low", True),
                                         ("input_low", False)])
def test_ns_path_ratio_takes_the_side_of_the_stray(case, above, tmp_path):
    values, parameters = ns_run(tmp_path, NS_CASES[case])
    [ratio] = values["path_ratio"]
    assert (ratio > 1) is above
    assert values["ratio_pct"] == [pytest.approx(100 * abs(ratio - 1), abs=ERROR_TOLERANCE)]
    assert abs(ratio - 1) > 0.015


def test_ns_stray_on_y2_raises_the_dac_path_by_its_share(tmp_path):
    values, parameters = ns_run(tmp_path, NS_CASES["stray_y2"])
    share = NS_CASES["stray_y2"]["stray_y2"] / parameters["unit"]
    assert values["gain_dac"] == [pytest.approx(1 + share, abs=CHARGE_TOLERANCE)]
    assert values["gain_input"] == [pytest.approx(1, abs=CHARGE_TOLERANCE)]


ERRORS = ("error_pct", "input_error_pct", "dac_error_pct")


def test_ns_half_charge_reads_fifty_percent(tmp_path):
    values, _ = ns_run(tmp_path, NS_CASES["half"])
    for name in ERRORS:
        assert values[name] == [pytest.approx(50, abs=ERROR_TOLERANCE)], name


def test_ns_wrong_sign_reads_two_hundred_percent(tmp_path):
    values, parameters = ns_run(tmp_path, NS_CASES["matched"], text=inputs_swapped)
    hand = ns_hand(parameters, sign=-1)
    assert_matches_hand(values, hand)
    for name in ERRORS:
        assert hand[name] == pytest.approx(200, abs=ERROR_TOLERANCE), name


# Each path's gain is taken between a step up and a step down, and the
# combined step's error is over the magnitude of its ideal charge, so a
# charge short of the ideal or a negative step gives a positive error
@pytest.mark.parametrize("case", ["just_under", "unequal"])
def test_ns_errors_below_one_read_positive(case, tmp_path):
    values, parameters = ns_run(tmp_path, NS_CASES[case])
    assert all(gain < 1 for gain in values["gain_input"] + values["gain_dac"])
    assert all(values[name][0] > 0 for name in ERRORS)


@pytest.mark.parametrize("case", ["matched", "unequal", "stray_y2"])
def test_ns_negative_step_reads_positive_error(case, tmp_path):
    values, parameters = ns_run(tmp_path, NS_CASES[case], deck=step_reversed(NS_DECK.read_text()))
    hand = ns_hand(parameters, step=STEP[::-1])
    assert values["q_fc"][0] < 0
    assert values["q_fc"] == [pytest.approx(hand["q_fc"], rel=CHARGE_TOLERANCE)]
    assert values["error_pct"] == [pytest.approx(hand["error_pct"], abs=ERROR_TOLERANCE)]
    assert values["error_pct"][0] >= 0


def test_ns_signed_division_is_caught(tmp_path):
    deck = ideal_signed(step_reversed(NS_DECK.read_text()))
    values, parameters = ns_run(tmp_path, NS_CASES["unequal"], deck=deck)
    error = ns_hand(parameters, step=STEP[::-1])["error_pct"]
    assert error > 10 * ERROR_TOLERANCE
    assert values["error_pct"] == [pytest.approx(-error, abs=ERROR_TOLERANCE)]


@pytest.mark.parametrize("case, past", [("just_past", True), ("just_under", False)])
def test_ns_limit_is_judged_on_the_right_side(case, past, tmp_path):
    limit = spec_limit("ns_transfer_error")
    values, parameters = ns_run(tmp_path, NS_CASES[case])
    hand = ns_hand(parameters)
    for name in ERRORS:
        assert abs(hand[name] - limit) < 0.2, name
        assert (values[name][0] > limit) is past, name


@pytest.mark.parametrize("fault, expected", [
    (window_in_phase1, 100.0),
    (sign_dropped, 200.0),
], ids=["window_in_phase1", "sign_dropped"])
def test_ns_fault_is_caught(fault, expected, tmp_path):
    values, _ = ns_run(tmp_path, NS_CASES["matched"], deck=fault(NS_DECK.read_text()))
    for name in ERRORS:
        assert values[name] == [pytest.approx(expected, abs=ERROR_TOLERANCE)], name


def test_ns_signed_errors_are_caught(tmp_path):
    deck = ratio_signed(gain_signed(NS_DECK.read_text()))
    values, parameters = ns_run(tmp_path, NS_CASES["just_under"], deck=deck)
    assert values["input_error_pct"][0] < 0 and values["dac_error_pct"][0] < 0
    values, parameters = ns_run(tmp_path, NS_CASES["stray_y2"], deck=deck)
    assert values["ratio_pct"][0] < 0


# A gain from one point takes the offset charge for gain
def test_ns_dac_gain_from_one_point_is_caught(tmp_path):
    values, parameters = ns_run(tmp_path, NS_CASES["offset"], deck=one_dac_point(NS_DECK.read_text()))
    hand = ns_hand(parameters)
    assert hand["gain_dac"] == pytest.approx(1, abs=CHARGE_TOLERANCE)
    assert values["gain_dac"][0] == pytest.approx(1 - 1.1 / 199.9, abs=1e-3)


def test_ns_failed_measure_prints_no_figure(tmp_path):
    with pytest.raises(BenchError, match="ngspice error .*out of interval"):
        ns_run(tmp_path, NS_CASES["matched"], deck=sample_past_the_run(NS_DECK.read_text()))
    log = (tmp_path / "bench.log").read_text()
    assert not any(f"{name} = " in log for name in NS_FIGURES)


# Hand value of the transfer on the schematic at the typical corner
TYPICAL = (("cornerMOShv.lib", "mos_tt"), ("cornerCAP.lib", "cap_typ"), ("cornerRES.lib", "res_typ"))


def test_ns_schematic_transfer_matches_hand(tmp_path):
    cells = netlist.netlist("ns_cap", ROOT)
    values = run_bench(NS_DECK.read_text(), cells, tmp_path, NS_FIGURES, sections=TYPICAL)
    [charge] = values["q_fc"]
    hand = (STEP[0] - STEP[1]) * mim_ff(sizing.sizes()["ns_unit_w"])
    assert charge == pytest.approx(hand, rel=0.03)
    assert values["gain_input"] == [pytest.approx(1, abs=0.03)]
    assert values["gain_dac"] == [pytest.approx(1, abs=0.03)]


def test_ns_schematic_run_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="no kit start-up file"):
        run_bench(NS_DECK.read_text(), NS_STANDIN, tmp_path, NS_FIGURES, sections=TYPICAL)


# ------------------------------------------------------------------
# Missing and garbled stand-ins
# ------------------------------------------------------------------
# Each with the text whose first copy an unbalanced bracket replaces
STANDINS = {"pair":   (PAIR_DECK, PAIR_STANDIN, PAIR_FIGURES, (" I = ", " I = (")),
            "mirror": (MIRROR_DECK, MIRROR_STANDIN, MIRROR_FIGURES, (" I = ", " I = (")),
            "array":  (ARRAY_DECK, ARRAY_STANDIN, ARRAY_FIGURES, ("{", "{(")),
            "nscell": (NS_DECK, NS_STANDIN, NS_FIGURES, ("{", "{("))}


@pytest.mark.parametrize("bench", STANDINS)
@pytest.mark.parametrize("garble", ["cut", "no_ends", "unbalanced", "empty"])
def test_garbled_cell_standin_fails(bench, garble, tmp_path):
    deck, path, figures, (old, new) = STANDINS[bench]
    text = path.read_text()
    garbled = {"cut": text[:len(text) // 2], "no_ends": text.replace(".ends", ".end"),
               "unbalanced": text.replace(old, new, 1), "empty": ""}[garble]
    assert garbled != text
    standin = tmp_path / "garbled.sp"
    standin.write_text(garbled)
    with pytest.raises(BenchError, match="ngspice error"):
        run_bench(deck.read_text(), standin, tmp_path, figures)
    log = (tmp_path / "bench.log").read_text()
    assert not any(f"{name} = " in log for name in figures)


@pytest.mark.parametrize("bench", STANDINS)
def test_missing_cell_standin_fails(bench, tmp_path):
    deck, _, figures, _ = STANDINS[bench]
    with pytest.raises(BenchError, match="ngspice error .*include file"):
        run_bench(deck.read_text(), tmp_path / "no_such_standin.sp", tmp_path, figures)
