# ------------------------------------------------------------------
# test_integrator_benches.py   integrator step bench on an ideal stand-in
# ------------------------------------------------------------------
import math
import re
import shutil
import tomllib

import pytest

from frontend import sizing
from test_benches import (BENCHES, CASES, ROOT, BenchError, run_bench, standin_parameters,
                          standin_with)
from test_ota_benches import OTA_STANDIN, deck_parameters

STEP_DECK          = BENCHES / "step.sp"
INTEGRATOR_STANDIN = CASES / "integrator_standin.sp"
SIGNOFF            = ROOT / "signoff" / "integrator.toml"

PATH_FIGURES = ("settle_ns", "gain", "step_v", "supply_ua", "ocm_v", "cm_gap_mv")
STEP_FIGURES = PATH_FIGURES + ("gain_input", "gain_dac")

# Bench conditions
# Phase 2 starts at 200 ns of the period and the phase end is read at
# 374 ns. The stand-in's transfer switch closes halfway up the 1 ns edge.
PHASE_START = 200e-9
CLOSE       = 200.5e-9
READ        = 374e-9
TAIL        = 10e-9
STEP        = 1.0
BAND        = 0.5e-3
TARGET      = 0.5
MISS        = 0.05 * TARGET
UNSETTLED   = 175

# Tolerances
TOLERANCE = {"settle_ns": 0.2, "gain": 1e-5, "step_v": 1e-5,
             "supply_ua": 1e-4, "ocm_v": 2e-6, "cm_gap_mv": 2e-3}
K_TOLERANCE = 1e-4

# Distance of the limit cases from each limit
MARGIN = {"settle_ns": 1.0, "gain": 1e-3, "supply_ua": 0.1, "cm_gap_mv": 0.1}


# ------------------------------------------------------------------
# Deck and limits
# ------------------------------------------------------------------
DECK = deck_parameters(STEP_DECK)


def loop_common_mode():
    """Output common mode of the OTA stand-in in the deck's loop network."""
    match = re.search(r"^Berrl\s+lerr\s+0\s+V = v\(lcmbias\) \+ (\S+) \* ", STEP_DECK.read_text(), re.M)
    assert match, "no common-mode source Berrl on v(lcmbias) in the deck"
    gain = float(match.group(1))
    ota = standin_parameters(OTA_STANDIN)
    return (ota["cm_top"] - ota["cmbias"] + gain * DECK["vcm"]) / (1 + gain)


def step_limits():
    """The rows on step figures, from the sign-off file and the locked limits that it includes."""
    signoff = tomllib.loads(SIGNOFF.read_text())
    specs = tomllib.loads((ROOT / signoff["include"]).read_text())["spec"] + signoff["spec"]
    return {spec["figure"].removeprefix("step."): spec for spec in specs if spec["figure"].startswith("step.")}


LOOP_CM = loop_common_mode()
LIMITS  = step_limits()


def near_limit(figure, bound, past):
    limit = LIMITS[figure][bound]
    sign = 1 if (bound == "max") == past else -1
    return limit + sign * MARGIN[figure]


# ------------------------------------------------------------------
# Hand figures
# ------------------------------------------------------------------
def path_gains(parameters):
    """Gain of the input path and of the DAC path."""
    moved = parameters["k"] * (1 - parameters["half"] / 2)
    return moved, moved * parameters["dac_scale"]


# The output approaches its step as exp(-t / tau) from the switch's
# closing. The bench's band is about the value at the phase end, so what
# is left there is added to the band and taken off the step.
def step_hand(parameters, gain):
    """Settling time in ns and settled step of a path with GAIN."""
    tau = parameters["tau"]
    step = gain * STEP
    left = step * math.exp(-(READ - CLOSE) / tau)
    settled = step - left
    if abs(settled - TARGET) > MISS:
        return UNSETTLED, settled
    return 1e9 * (CLOSE - PHASE_START - tau * math.log((BAND + left) / step)), settled


def hand_figures(parameters):
    """Every figure of the two runs, input path first."""
    steps = [step_hand(parameters, gain) for gain in path_gains(parameters)]
    supply = 1e6 * (parameters["isupply"] + DECK["ibias"])
    ocm = DECK["vcm"] + parameters["cm_offset"]
    return {"settle_ns": [settle for settle, _ in steps],
            "gain":      [step / STEP for _, step in steps],
            "step_v":    [step for _, step in steps],
            "supply_ua": [supply, supply],
            "ocm_v":     [ocm, ocm],
            "cm_gap_mv": [1000 * abs(ocm - LOOP_CM)] * 2}


# A leak of the integrating capacitors turns the step into a difference
# of two exponentials, which droops once the transfer is done.
def tail_move(parameters):
    """Move of the input path's output over the bench's last 10 ns."""
    gain, _ = path_gains(parameters)
    tau, leak = parameters["tau"], parameters["rleak"] * parameters["csample"]

    def output(time):
        return gain * STEP * leak / (leak - tau) * (math.exp(-time / leak) - math.exp(-time / tau))

    length = READ - CLOSE
    return abs(output(length) - output(length - TAIL)) + 2 * parameters["ripple"]


def tau_for(settle_ns, gain=TARGET):
    low, high = 1e-9, 100e-9
    for _ in range(60):
        middle = (low + high) / 2
        if step_hand({"tau": middle}, gain)[0] < settle_ns:
            low = middle
        else:
            high = middle
    return low


# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------
def limit_case(past):
    """Settling, supply and common-mode gap just inside or just past their rows."""
    return {"tau":       tau_for(near_limit("settle_ns", "max", past)),
            "isupply":   1e-6 * near_limit("supply_ua", "max", past) - DECK["ibias"],
            "cm_offset": LOOP_CM - DECK["vcm"] + 1e-3 * near_limit("cm_gap_mv", "max", past)}


def gain_case(past):
    """Each end of the gain row on its own path, the lower end on the input path when inside."""
    if past:
        first, second = near_limit("gain", "max", True), near_limit("gain", "min", True)
    else:
        first, second = near_limit("gain", "min", False), near_limit("gain", "max", False)
    return {"k": first, "dac_scale": second / first}


STEP_CASES = {
    "hand":        {"cm_offset": -4e-3, "isupply": 30e-6},
    "half":        {"half": 1},
    "inside":      limit_case(past=False),
    "past":        limit_case(past=True),
    "gain_inside": gain_case(past=False),
    "gain_past":   gain_case(past=True),
}

# Figure, bound, run and path (0 input, 1 DAC) of each limit case
LIMIT_CASES = {
    "settle_inside":   ("settle_ns", "max", "inside",      0),
    "settle_past":     ("settle_ns", "max", "past",        0),
    "gain_min_inside": ("gain",      "min", "gain_inside", 0),
    "gain_min_past":   ("gain",      "min", "gain_past",   1),
    "gain_max_inside": ("gain",      "max", "gain_inside", 1),
    "gain_max_past":   ("gain",      "max", "gain_past",   0),
    "cm_gap_inside":   ("cm_gap_mv", "max", "inside",      0),
    "cm_gap_past":     ("cm_gap_mv", "max", "past",        0),
    "supply_inside":   ("supply_ua", "max", "inside",      0),
    "supply_past":     ("supply_ua", "max", "past",        0),
}

# Outputs still moving by more than the band over the last 10 ns
NEVER_SETTLES = {
    "slow":   {"tau": 40e-9},
    "ripple": {"ripple": 1e-3},
    "leak":   {"tau": 15e-9, "rleak": 9.4e6},
}

GARBLES = {
    "cut":        lambda text: text[:len(text) // 2],
    "no_ends":    lambda text: text.replace(".ends", ".end"),
    "unbalanced": lambda text: text.replace(" V = ", " V = (", 1),
    "no_ota":     lambda text: text.replace(".include ota_standin.sp\n", ""),
    "empty":      lambda text: "",
}


# ------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------
# The stand-in includes the OTA stand-in by a relative name, so every
# copy gets its own OTA stand-in beside it.
def standin(folder, **changes):
    shutil.copy(OTA_STANDIN, folder)
    return standin_with(INTEGRATOR_STANDIN, folder, **changes)


def run_step(folder, **changes):
    path, parameters = standin(folder, **changes)
    return run_bench(STEP_DECK.read_text(), path, folder, STEP_FIGURES), parameters


@pytest.fixture(scope="module")
def step_run(tmp_path_factory):
    runs = {}

    def run(case):
        if case not in runs:
            runs[case] = run_step(tmp_path_factory.mktemp(case), **STEP_CASES[case])
        return runs[case]

    return run


# ------------------------------------------------------------------
# Deck parameters
# ------------------------------------------------------------------
def test_deck_bias_and_load_are_the_sizing():
    assert DECK["ibias"] == pytest.approx(sizing.sizes()["ota_ibias_ua"] * 1e-6, rel=1e-9)
    assert DECK["cnext"] == pytest.approx(sizing.INTEGRATOR["cnext"], rel=1e-9)


# ------------------------------------------------------------------
# Figures on the stand-in
# ------------------------------------------------------------------
@pytest.mark.parametrize("case", STEP_CASES)
def test_step_matches_hand(case, step_run):
    values, parameters = step_run(case)
    hand = hand_figures(parameters)
    for name in PATH_FIGURES:
        assert values[name] == pytest.approx(hand[name], abs=TOLERANCE[name]), name


def test_gain_is_the_standin_k(step_run):
    values, parameters = step_run("hand")
    assert values["gain"] == pytest.approx([parameters["k"]] * 2, abs=K_TOLERANCE)


def test_half_step_reads_unsettled(step_run):
    values, _ = step_run("half")
    assert values["settle_ns"] == [UNSETTLED, UNSETTLED]
    assert values["gain"] == pytest.approx([0.25, 0.25], abs=1e-3)


@pytest.mark.parametrize("figure, bound, case, path", LIMIT_CASES.values(), ids=LIMIT_CASES.keys())
def test_limit_is_judged_on_the_right_side(figure, bound, case, path, step_run):
    values, parameters = step_run(case)
    limit = LIMITS[figure][bound]
    hand = hand_figures(parameters)[figure][path]
    value = values[figure][path]
    past = case.endswith("past")
    assert abs(hand - limit) < 1.2 * MARGIN[figure]
    assert value == pytest.approx(hand, abs=TOLERANCE[figure])
    assert ((value > limit) if bound == "max" else (value < limit)) is past


# A gain more than 5 % off k = 0.5 also reads the phase length.
def test_gain_past_the_row_reads_unsettled(step_run):
    values, _ = step_run("gain_past")
    assert values["settle_ns"] == [UNSETTLED, UNSETTLED]


@pytest.mark.parametrize("case, rising", [("gain_inside", True), ("gain_past", False)])
def test_paths_print_under_own_names(case, rising, step_run):
    values, parameters = step_run(case)
    input_gain, dac_gain = hand_figures(parameters)["gain"]
    assert (input_gain < dac_gain) is rising
    assert values["gain"] == pytest.approx([input_gain, dac_gain], abs=TOLERANCE["gain"])
    assert values["gain_input"] == pytest.approx([input_gain], abs=TOLERANCE["gain"])
    assert values["gain_dac"] == pytest.approx([dac_gain], abs=TOLERANCE["gain"])


# ------------------------------------------------------------------
# Unsettled, missing and garbled stand-ins
# ------------------------------------------------------------------
@pytest.mark.parametrize("case", [
    "slow",
    "ripple",
    "leak",
])
def test_output_that_never_settles_prints_nothing(case, tmp_path):
    parameters = {**standin_parameters(INTEGRATOR_STANDIN), **NEVER_SETTLES[case]}
    assert tail_move(parameters) > BAND
    with pytest.raises(BenchError, match="printed no settle_ns"):
        run_step(tmp_path, **NEVER_SETTLES[case])
    log = (tmp_path / "bench.log").read_text()
    assert not any(f"{name} = " in log for name in STEP_FIGURES)


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_integrator_standin_fails(garble, tmp_path):
    text = INTEGRATOR_STANDIN.read_text()
    garbled = GARBLES[garble](text)
    assert garbled != text
    path = tmp_path / "garbled.sp"
    path.write_text(garbled)
    shutil.copy(OTA_STANDIN, tmp_path)
    with pytest.raises(BenchError, match="ngspice error"):
        run_bench(STEP_DECK.read_text(), path, tmp_path, STEP_FIGURES)
    log = (tmp_path / "bench.log").read_text()
    assert not any(f"{name} = " in log for name in STEP_FIGURES)


def test_missing_integrator_standin_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice error .*include file"):
        run_bench(STEP_DECK.read_text(), tmp_path / "no_such_standin.sp", tmp_path, STEP_FIGURES)
