# ------------------------------------------------------------------
# test_ota_benches.py   OTA benches on an ideal stand-in
# ------------------------------------------------------------------
import math
import re

import pytest

from frontend import ota_model, sizing
from test_benches import (BENCHES, CASES, PARAM, BenchError, mim_ff, run_bench, standin_parameters,
                          standin_with, substituted)

LOOP_DECK    = BENCHES / "loop.sp"
STEP_DECK    = BENCHES / "ota_step.sp"
NOISE_DECK   = BENCHES / "ota_noise.sp"
OTA_STANDIN  = CASES / "ota_standin.sp"

LOOP_FIGURES  = ("gain_db", "gain_v_db", "ocm_v")
STEP_FIGURES  = ("settle_ns", "step_v", "supply_ua")
NOISE_FIGURES = ("ota_density_nv", "ota_flicker_uv", "density_nv", "flicker_uv")

DECK_PARAMETERS = ("ci", "cst", "cnext", "cwx", "cwo", "vcm", "ns", "ibias")

# Bench conditions, the same as the OTA model's
PHASE       = ota_model.PHASE
EDGE        = ota_model.EDGE
STEP        = ota_model.STEP
BAND        = ota_model.ACCURACY * ota_model.STEP
UNSETTLED   = ota_model.PHASE * 1e9
BOLTZMANN   = 1.380649e-23
KELVIN      = 300.15
AUDIO_LOW   = 20
AUDIO_HIGH  = 20e3

# Tolerances
GAIN_DB_TOLERANCE = 0.05
OCM_TOLERANCE     = 2e-6
SETTLE_TOLERANCE  = 0.01
STEP_TOLERANCE    = 1e-4
SUPPLY_TOLERANCE  = 1e-3
DENSITY_TOLERANCE = 0.005
FLICKER_TOLERANCE = 0.01
NO_FLICKER_UV     = 0.01

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# ------------------------------------------------------------------
# Deck parameters
# ------------------------------------------------------------------
def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    assert match, f"not a SPICE number: {text}"
    number, suffix = match.groups()
    return float(number) * SUFFIX.get(suffix, 1)


def deck_parameters(path):
    """The .param lines at the top of deck PATH, before its first element."""
    parameters = {}
    for line in path.read_text().splitlines()[1:]:
        match = PARAM.match(line.strip())
        if match and match.group(1) in DECK_PARAMETERS:
            parameters[match.group(1)] = spice_number(match.group(2))
        elif line.strip() and not line.startswith("*") and not line.startswith(".param"):
            break
    return parameters


def common_mode_loop(deck):
    """Gain of the deck's common-mode error source, which starts from v(cmbias)."""
    match = re.search(r"^Berr err 0\s+V = v\(cmbias\) \+ (\S+) \* ", deck, re.M)
    assert match, "no common-mode source Berr on v(cmbias) in the deck"
    return float(match.group(1))


def standin(folder, **changes):
    if not changes:
        return OTA_STANDIN, standin_parameters(OTA_STANDIN)
    return standin_with(OTA_STANDIN, folder, **changes)


def run(deck_path, figures, folder, deck=None, **changes):
    path, parameters = standin(folder, **changes)
    values = run_bench(deck or deck_path.read_text(), path, folder, figures)
    return {name: value for name, [value] in values.items()}, parameters


@pytest.mark.parametrize("deck", [LOOP_DECK, STEP_DECK, NOISE_DECK], ids=lambda path: path.stem)
def test_deck_parameters_are_the_sizing(deck):
    parameters = deck_parameters(deck)
    assert list(parameters) == list(DECK_PARAMETERS)
    sizes = sizing.sizes()
    unit = 1e-15 * mim_ff(sizes["cap_unit_w"])
    order = sizes["ns_order"]
    sampling = (sizes["cap_cs1_units"] + sizes["cap_cs2_units"]) * unit
    assert parameters["ci"] == pytest.approx(sizes["cap_ci_units"] * unit, rel=2e-3)
    assert parameters["cst"] == pytest.approx(sampling / order ** 2, rel=2e-3)
    assert parameters["cst"] == pytest.approx(1e-15 * mim_ff(sizes["ns_unit_w"]) / order, rel=2e-3)
    assert parameters["ns"] == order

    # Integrator design point, bias and the wiring estimates of the OTA model
    design = sizing.INTEGRATOR
    assert parameters["ns"] == design["ns"]
    assert parameters["ci"] == pytest.approx(design["cs"] / (design["k"] * design["ns"]), rel=2e-3)
    assert parameters["cst"] == pytest.approx(design["cs"] / design["ns"] ** 2, rel=2e-3)
    assert parameters["cnext"] == pytest.approx(design["cnext"], rel=1e-9)
    assert parameters["ibias"] == pytest.approx(sizes["ota_ibias_ua"] * 1e-6, rel=1e-9)
    assert parameters["cwx"] == pytest.approx(ota_model.WIRING_SUM_F, rel=1e-9)
    assert parameters["cwo"] == pytest.approx(ota_model.WIRING_OUT_F, rel=1e-9)


def test_decks_share_parameters():
    assert deck_parameters(LOOP_DECK) == deck_parameters(STEP_DECK) == deck_parameters(NOISE_DECK)


# ------------------------------------------------------------------
# Loop bench
# ------------------------------------------------------------------
# With the probe's sources shorted, the OTA pins are the virtual grounds.
# Each gm drives its output through rout, and CI returns beta of the
# output to the virtual ground, where cst, cwx and the stand-in's cin
# load it: beta = CI / (CI + cst + cwx + cin). The true loop gain is
# gm rout beta. Voltage injection alone leaves cin out of the divider
# and adds cin / (CI + cst + cwx), the ratio of the two sides'
# admittances.
def loop_hand(deck, parameters):
    network = deck["ci"] + deck["cst"] + deck["cwx"]
    gain = parameters["gm"] * parameters["rout"]
    loop = gain * deck["ci"] / (network + parameters["cin"])
    voltage = gain * deck["ci"] / network + parameters["cin"] / network
    return 20 * math.log10(loop), 20 * math.log10(voltage)


# The error source sets cmc = cmbias + gain (ocm - vcm) and the stand-in's
# output common mode is cm_top - cmc.
def ocm_hand(deck_text, deck, parameters, sense=1):
    gain = common_mode_loop(deck_text)
    start = parameters["cmbias"]
    return (parameters["cm_top"] - start + sense * gain * deck["vcm"]) / (1 + sense * gain)


LOOP_CASES = {
    "standin":     {},
    "gm_doubled":  {"gm": 200e-6},
    "cin_tripled": {"cin": 300e-15},
}


# Faults
def current_sense_flipped(deck):
    return substituted(deck, "let ti = (1 - into_ota) / into_ota", "let ti = -(1 - into_ota) / into_ota")


def voltage_injection_only(deck):
    return substituted(deck, "let gain_db = db(loop)", "let gain_db = db(tv)")


def common_mode_flipped(deck):
    return substituted(deck, "V = v(cmbias) + 1000 *", "V = v(cmbias) - 1000 *")


@pytest.mark.parametrize("case", LOOP_CASES)
def test_loop_gain_matches_hand(case, tmp_path):
    values, parameters = run(LOOP_DECK, LOOP_FIGURES, tmp_path, **LOOP_CASES[case])
    deck = deck_parameters(LOOP_DECK)
    loop_db, voltage_db = loop_hand(deck, parameters)
    assert values["gain_db"] == pytest.approx(loop_db, abs=GAIN_DB_TOLERANCE)
    assert values["gain_v_db"] == pytest.approx(voltage_db, abs=GAIN_DB_TOLERANCE)
    assert values["ocm_v"] == pytest.approx(ocm_hand(LOOP_DECK.read_text(), deck, parameters), abs=OCM_TOLERANCE)


# The stand-in's 100 fF must move voltage injection alone out of the
# tolerance, or the combination of the two runs would go untested.
def test_voltage_injection_alone_differs():
    loop_db, voltage_db = loop_hand(deck_parameters(LOOP_DECK), standin_parameters(OTA_STANDIN))
    assert voltage_db - loop_db > 10 * GAIN_DB_TOLERANCE


@pytest.mark.parametrize("fault", [current_sense_flipped, voltage_injection_only])
def test_loop_fault_is_caught(fault, tmp_path):
    values, parameters = run(LOOP_DECK, LOOP_FIGURES, tmp_path, deck=fault(LOOP_DECK.read_text()))
    loop_db, _ = loop_hand(deck_parameters(LOOP_DECK), parameters)
    assert values["gain_db"] != pytest.approx(loop_db, abs=GAIN_DB_TOLERANCE)


# With the sense flipped the loop is positive feedback. Its operating
# point still solves, a millivolt away.
def test_loop_common_mode_sense_is_caught(tmp_path):
    text = common_mode_flipped(LOOP_DECK.read_text())
    values, parameters = run(LOOP_DECK, LOOP_FIGURES, tmp_path, deck=text)
    deck = deck_parameters(LOOP_DECK)
    assert values["ocm_v"] == pytest.approx(ocm_hand(LOOP_DECK.read_text(), deck, parameters, sense=-1),
                                            abs=OCM_TOLERANCE)
    assert values["ocm_v"] != pytest.approx(ocm_hand(LOOP_DECK.read_text(), deck, parameters),
                                            abs=OCM_TOLERANCE)


# ------------------------------------------------------------------
# Step bench
# ------------------------------------------------------------------
# Half circuit: the far plate steps by lift into cst. The virtual ground
# x holds cst, cwx and cin to ground (cx in all) and CI to the output,
# which holds cload = Cnext + cwo and takes -gm x. No charge leaves x, so
# the response is first order:
#   tau  = (cload + CI cx / (CI + cx)) / (beta gm) / (1 + 1/T)
#   zero = CI / gm, a right-half-plane zero from CI's feedthrough
# with T = gm rout beta. After a ramp of length edge, the distance from
# the settled step is step (1 + zero / tau) ramp exp(-t / tau), where
# ramp = tau / edge (exp(edge / tau) - 1). The bench's band is about the
# value at the phase end, so what is left there is added to the band and
# taken off the step.
def step_hand(deck, parameters):
    load = deck["cnext"] + deck["cwo"]
    ground = deck["cst"] + deck["cwx"] + parameters["cin"]
    beta = deck["ci"] / (deck["ci"] + ground)
    loop = parameters["gm"] * parameters["rout"] * beta
    tau = (load + deck["ci"] * ground / (deck["ci"] + ground)) / (beta * parameters["gm"]) / (1 + 1 / loop)
    zero = deck["ci"] / parameters["gm"]
    step = STEP * loop / (1 + loop)
    ramp = tau / EDGE * math.expm1(EDGE / tau)
    distance = step * (1 + zero / tau) * ramp
    left = distance * math.exp(-PHASE / tau)
    return 1e9 * tau * math.log(distance / (BAND + left)), step - left


def supply_hand(deck, parameters):
    return 1e6 * (parameters["isupply"] + deck["ibias"])


STEP_CASES = {
    "standin": {},
    "slow":    {"gm": 40e-6},
    "supply":  {"isupply": 50e-6},
}


# Faults
def phase_end_moved(deck):
    return substituted(deck, "final find vod at=195n", "final find vod at=120n")


def run_cut_short(deck):
    return substituted(deck, "tran 0.1n 195n 0 0.1n", "tran 0.1n 150n 0 0.1n")


def sense_swapped(deck):
    deck = substituted(deck, "{vcm + lift}", "{vcm + swapped}")
    deck = substituted(deck, "{vcm - lift}", "{vcm + lift}")
    return substituted(deck, "{vcm + swapped}", "{vcm - lift}")


def test_step_cases_reach_into_the_phase():
    deck = deck_parameters(STEP_DECK)
    times = {case: step_hand(deck, {**standin_parameters(OTA_STANDIN), **changes})[0]
             for case, changes in STEP_CASES.items()}
    assert 40 < times["standin"] < 80
    assert 120 < times["slow"] < 150


@pytest.mark.parametrize("case", STEP_CASES)
def test_step_matches_hand(case, tmp_path):
    values, parameters = run(STEP_DECK, STEP_FIGURES, tmp_path, **STEP_CASES[case])
    deck = deck_parameters(STEP_DECK)
    settle, step = step_hand(deck, parameters)
    assert values["settle_ns"] == pytest.approx(settle, rel=SETTLE_TOLERANCE)
    assert values["step_v"] == pytest.approx(step, abs=STEP_TOLERANCE)
    assert values["supply_ua"] == pytest.approx(supply_hand(deck, parameters), rel=SUPPLY_TOLERANCE)


# The bare single-pole figure tau ln(step / band) is 12 % short.
def test_step_hand_holds_the_zero_and_edge():
    deck = deck_parameters(STEP_DECK)
    parameters = standin_parameters(OTA_STANDIN)
    settle, step = step_hand(deck, parameters)
    ground = deck["cst"] + deck["cwx"] + parameters["cin"]
    beta = deck["ci"] / (deck["ci"] + ground)
    load = deck["cnext"] + deck["cwo"] + deck["ci"] * ground / (deck["ci"] + ground)
    bare = 1e9 * load / (beta * parameters["gm"]) * math.log(step / BAND)
    assert bare != pytest.approx(settle, rel=SETTLE_TOLERANCE)


def test_half_step_reads_unsettled(tmp_path):
    values, _ = run(STEP_DECK, STEP_FIGURES, tmp_path, half=1)
    assert values["settle_ns"] == UNSETTLED
    assert values["step_v"] == pytest.approx(STEP / 2, abs=0.01)


def test_swapped_sense_reads_unsettled(tmp_path):
    values, _ = run(STEP_DECK, STEP_FIGURES, tmp_path, deck=sense_swapped(STEP_DECK.read_text()))
    assert values["settle_ns"] == UNSETTLED
    assert values["step_v"] == pytest.approx(-STEP, abs=0.01)


def test_phase_end_moved_is_caught(tmp_path):
    values, parameters = run(STEP_DECK, STEP_FIGURES, tmp_path, deck=phase_end_moved(STEP_DECK.read_text()),
                             **STEP_CASES["slow"])
    settle, _ = step_hand(deck_parameters(STEP_DECK), parameters)
    assert values["settle_ns"] != pytest.approx(settle, rel=SETTLE_TOLERANCE)


def test_run_cut_short_prints_nothing(tmp_path):
    with pytest.raises(BenchError, match="ngspice error .*out of interval"):
        run(STEP_DECK, STEP_FIGURES, tmp_path, deck=run_cut_short(STEP_DECK.read_text()))
    log = (tmp_path / "bench.log").read_text()
    assert not any(f"{name} = " in log for name in STEP_FIGURES)


# A ripple on outp keeps the output moving to the phase end.
def test_output_that_never_settles_prints_nothing(tmp_path):
    with pytest.raises(BenchError, match="printed no settle_ns"):
        run(STEP_DECK, STEP_FIGURES, tmp_path, ripple=2e-6)
    log = (tmp_path / "bench.log").read_text()
    assert not any(f"{name} = " in log for name in STEP_FIGURES)


# With rout at 0.1 ohm the outputs are held, and the difference never
# leaves the band.
def test_output_that_never_crosses_prints_nothing(tmp_path):
    with pytest.raises(BenchError, match="ngspice error .*when"):
        run(STEP_DECK, STEP_FIGURES, tmp_path, rout=0.1)
    log = (tmp_path / "bench.log").read_text()
    assert not any(f"{name} = " in log for name in STEP_FIGURES)


# ------------------------------------------------------------------
# Noise bench
# ------------------------------------------------------------------
# Each input carries the thermal noise of rin and of the 1 ohm flicker
# resistor, 4kT (rin + rflicker), and the two inputs add. The flicker
# resistor's current noise kf I^af / f^ef flows in rflicker, so each
# input adds kf I^af rflicker^2 / f^ef.
def thermal_nv(parameters):
    return 1e9 * math.sqrt(2 * 4 * BOLTZMANN * KELVIN * (parameters["rin"] + parameters["rflicker"]))


def flicker_uv(parameters):
    scale = 2 * parameters["kflicker"] * parameters["iflicker"] ** 2 * parameters["rflicker"] ** 2
    exponent = parameters["eflicker"]
    if exponent == 1:
        power = scale * math.log(AUDIO_HIGH / AUDIO_LOW)
    else:
        power = scale * (AUDIO_HIGH ** (1 - exponent) - AUDIO_LOW ** (1 - exponent)) / (1 - exponent)
    return 1e6 * math.sqrt(power)


NOISE_CASES = {
    "standin":    {},
    "steeper":    {"eflicker": 1.2},
    "rin_halved": {"rin": 5e3},
}


# Fault: the floor read at 1 MHz with its flicker left in
def flicker_left_in(deck):
    return substituted(deck, "let thermal = high - (mid - high) / (10 ^ (3 * slope) - 1)", "let thermal = high")


def order_three(deck):
    return substituted(deck, ".param ns    = 2\n", ".param ns    = 3\n")


def test_standin_flicker_corner_is_near_100_khz():
    parameters = standin_parameters(OTA_STANDIN)
    thermal = (1e-9 * thermal_nv(parameters)) ** 2
    scale = 2 * parameters["kflicker"] * parameters["iflicker"] ** 2 * parameters["rflicker"] ** 2
    assert 50e3 < scale / thermal < 200e3


@pytest.mark.parametrize("case", NOISE_CASES)
def test_noise_matches_hand(case, tmp_path):
    values, parameters = run(NOISE_DECK, NOISE_FIGURES, tmp_path, **NOISE_CASES[case])
    order = deck_parameters(NOISE_DECK)["ns"]
    density, flicker = thermal_nv(parameters), flicker_uv(parameters)
    assert values["ota_density_nv"] == pytest.approx(density, rel=DENSITY_TOLERANCE)
    assert values["ota_flicker_uv"] == pytest.approx(flicker, rel=FLICKER_TOLERANCE)
    assert values["density_nv"] == pytest.approx(density / order, rel=DENSITY_TOLERANCE)
    assert values["flicker_uv"] == pytest.approx(flicker / order, rel=FLICKER_TOLERANCE)


def test_noise_without_flicker_reads_floor(tmp_path):
    values, parameters = run(NOISE_DECK, NOISE_FIGURES, tmp_path, kflicker=0)
    assert values["ota_density_nv"] == pytest.approx(thermal_nv(parameters), rel=DENSITY_TOLERANCE)
    assert 0 <= values["ota_flicker_uv"] < NO_FLICKER_UV
    assert 0 <= values["flicker_uv"] < NO_FLICKER_UV / 2


def test_noise_is_referred_through_the_deck_order(tmp_path):
    values, parameters = run(NOISE_DECK, NOISE_FIGURES, tmp_path, deck=order_three(NOISE_DECK.read_text()))
    assert values["density_nv"] == pytest.approx(thermal_nv(parameters) / 3, rel=DENSITY_TOLERANCE)
    assert values["flicker_uv"] == pytest.approx(flicker_uv(parameters) / 3, rel=FLICKER_TOLERANCE)


def test_noise_flicker_left_in_is_caught(tmp_path):
    values, parameters = run(NOISE_DECK, NOISE_FIGURES, tmp_path, deck=flicker_left_in(NOISE_DECK.read_text()))
    assert values["ota_density_nv"] != pytest.approx(thermal_nv(parameters), rel=DENSITY_TOLERANCE)


# ------------------------------------------------------------------
# Missing and garbled stand-ins
# ------------------------------------------------------------------
BENCH_FIGURES = {"loop":  (LOOP_DECK, LOOP_FIGURES),
                 "step":  (STEP_DECK, STEP_FIGURES),
                 "noise": (NOISE_DECK, NOISE_FIGURES)}

GARBLES = {
    "no_ota": lambda text: text.replace(".subckt ota ", ".subckt ota_old ").replace(".ends ota\n", ".ends ota_old\n"),
    "cut":    lambda text: text[:len(text) // 2],
    "empty":  lambda text: "",
}


@pytest.mark.parametrize("bench", BENCH_FIGURES)
@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_ota_standin_fails(bench, garble, tmp_path):
    deck, figures = BENCH_FIGURES[bench]
    text = OTA_STANDIN.read_text()
    garbled = GARBLES[garble](text)
    assert garbled != text
    path = tmp_path / "garbled.sp"
    path.write_text(garbled)
    with pytest.raises(BenchError, match="ngspice error"):
        run_bench(deck.read_text(), path, tmp_path, figures)
    log = (tmp_path / "bench.log").read_text()
    assert not any(f"{name} = " in log for name in figures)


@pytest.mark.parametrize("bench", BENCH_FIGURES)
def test_missing_ota_standin_fails(bench, tmp_path):
    deck, figures = BENCH_FIGURES[bench]
    with pytest.raises(BenchError, match="ngspice error .*include file"):
        run_bench(deck.read_text(), tmp_path / "no_such_standin.sp", tmp_path, figures)
