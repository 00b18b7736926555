# ------------------------------------------------------------------
# test_benches.py   bench decks on stand-in cells known by hand
# ------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from pathlib import Path
from statistics import mean

import pytest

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


def run_bench(deck, standin, folder, figures, timeout=TIMEOUT):
    """Run DECK text on STANDIN in FOLDER with signoff's header lines, and return its figures."""
    folder = Path(folder)
    title, _, body = deck.partition("\n")
    header = [title, ".param vdd=3.3", ".temp 27", f'.include "{Path(standin).resolve()}"']
    path = folder / "bench.sp"
    path.write_text("\n".join(header) + "\n" + body)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice not found on PATH")
    try:
        result = subprocess.run([ngspice, "-b", path.name], cwd=folder,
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
PAIR_FIGURES = ("offset_mv", "offset_signed_mv")

# Bench conditions
PAIR_SWEEP_END = 25e-3

# The stand-in's balance is known exactly, so the tolerance is 0.1 uV,
# well under the few microvolts that the bench must resolve.
OFFSET_TOLERANCE = 1e-4


def pair_run(folder, offset, deck=None):
    standin, _ = standin_with(PAIR_STANDIN, folder, offset=offset)
    return run_bench(deck or PAIR_DECK.read_text(), standin, folder, PAIR_FIGURES)


# Faults
def signed_for_magnitude(deck):
    return substituted(deck, "1000 * abs(balance)", "1000 * balance")


def drains_apart(deck):
    return substituted(deck, "Vdb vdd db {vdd - 2.5}", "Vdb vdd db {vdd - 2.4}")


def sweep_cut_short(deck):
    return substituted(deck, "dc Vdiff -25.025m 25m 25u", "dc Vdiff -25.025m 24.975m 25u")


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
    assert not any(f"{name} = " in log for name in PAIR_FIGURES)


def test_pair_signed_offset_is_caught(tmp_path):
    deck = signed_for_magnitude(PAIR_DECK.read_text())
    [value] = pair_run(tmp_path, -0.30e-3, deck)["offset_mv"]
    assert value == pytest.approx(-0.30, abs=OFFSET_TOLERANCE)
    assert value != pytest.approx(0.30, abs=OFFSET_TOLERANCE)


def test_pair_drains_apart_are_caught(tmp_path):
    deck = drains_apart(PAIR_DECK.read_text())
    [value] = pair_run(tmp_path, 0.30e-3, deck)["offset_mv"]
    assert value != pytest.approx(0.30, abs=OFFSET_TOLERANCE)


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
# Missing and garbled stand-ins of the pair and mirror
# ------------------------------------------------------------------
STANDINS = {"pair": (PAIR_DECK, PAIR_STANDIN, PAIR_FIGURES),
            "mirror": (MIRROR_DECK, MIRROR_STANDIN, MIRROR_FIGURES)}


@pytest.mark.parametrize("bench", STANDINS)
@pytest.mark.parametrize("garble", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace(".ends", ".end"),
    lambda text: text.replace(" I = ", " I = (", 1),
    lambda text: "",
], ids=["cut", "no_ends", "unbalanced", "empty"])
def test_garbled_primitive_standin_fails(bench, garble, tmp_path):
    deck, path, figures = STANDINS[bench]
    text = path.read_text()
    garbled = garble(text)
    assert garbled != text
    standin = tmp_path / "garbled.sp"
    standin.write_text(garbled)
    with pytest.raises(BenchError, match="ngspice error"):
        run_bench(deck.read_text(), standin, tmp_path, figures)
    log = (tmp_path / "bench.log").read_text()
    assert not any(f"{name} = " in log for name in figures)


@pytest.mark.parametrize("bench", STANDINS)
def test_missing_primitive_standin_fails(bench, tmp_path):
    deck, _, figures = STANDINS[bench]
    with pytest.raises(BenchError, match="ngspice error .*include file"):
        run_bench(deck.read_text(), tmp_path / "no_such_standin.sp", tmp_path, figures)
