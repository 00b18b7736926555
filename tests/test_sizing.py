# ------------------------------------------------------------------
# test_sizing.py   integrator equations and OTA predictions by hand
# ------------------------------------------------------------------
import math

import pytest

from frontend import equations, ota_model, sizing
from frontend.equations import SizingError

PF = 1e-12
CS = 1.0 * PF
DESIGN = sizing.INTEGRATOR


# ==================================================================
# Capacitor network, worked by hand for Cs = 1 pF and k = 0.5
# ==================================================================

def test_integration_capacitance():
    assert equations.integration_capacitance(2, 0.5, CS) == pytest.approx(1.0 * PF, rel=1e-9)
    assert equations.integration_capacitance(1, 0.5, CS) == pytest.approx(2.0 * PF, rel=1e-9)


def test_feedback_factors():
    # 2 / 2.5 and 1 / 1.5
    assert equations.feedback_factor(2, 0.5, CS) == pytest.approx(0.8, rel=1e-6)
    assert equations.feedback_factor(1, 0.5, CS) == pytest.approx(0.6667, rel=1e-3)


def test_feedback_factor_tells_ns_from_k():
    # Ns = 3, k = 0.25: 3 / 3.25, where Ns and k swapped would give 0.25 / 3.25
    assert equations.feedback_factor(3, 0.25, CS) == pytest.approx(0.9231, rel=1e-3)


def test_loads_without_parasitics():
    # Stack: 1 pF in series with 0.25 pF; sampling branch: 2 pF with 1 pF
    assert equations.load_capacitance(2, 0.5, CS) == pytest.approx(0.2 * PF, rel=1e-6)
    assert equations.load_capacitance(1, 0.5, CS) == pytest.approx(0.6667 * PF, rel=1e-3)


def test_load_with_parasitics():
    # CI 1 pF against 0.25 + 0.1 + 0.02 pF, then 0.25 + 0.035 pF at the output
    node = 0.37
    hand = (1.0 * node / (1.0 + node) + 0.285) * PF
    found = equations.load_capacitance(2, 0.5, CS, cnext=0.25 * PF, cin=0.1 * PF, csum=0.02 * PF, cout=0.035 * PF)
    assert found == pytest.approx(hand, rel=1e-9)
    assert equations.feedback_factor(2, 0.5, CS, cin=0.1 * PF, csum=0.02 * PF) == pytest.approx(1 / 1.37, rel=1e-9)


def test_current_ratio_with_and_without_next_stage():
    # (0.25 + 0.667) / 0.667 over (0.25 + 0.2) / 0.8, and 4 without Cnext
    loaded = equations.current_ratio(2, 0.5, CS, cnext=0.25 * PF)
    bare = equations.current_ratio(2, 0.5, CS)
    assert loaded == pytest.approx(2.444, rel=1e-3)
    assert bare == pytest.approx(4.0, rel=1e-6)
    assert abs(loaded - bare) > 1


def test_linear_gm_and_slew_current():
    # ln(1000) x 0.2 pF / 0.8 / 150 ns, and 0.2 pF x 0.25 V / 150 ns
    assert equations.linear_gm(2, 0.5, CS, 150e-9) == pytest.approx(11.51e-6, rel=1e-3)
    assert equations.slew_current(2, 0.5, CS, 0.5, 150e-9) == pytest.approx(0.3333e-6, rel=1e-3)


# ==================================================================
# Noise
# ==================================================================

def test_ktc_noise_at_two_temperatures():
    assert equations.ktc_noise(CS, 64, 27) == pytest.approx(16.1e-6, rel=2e-3)
    assert equations.ktc_noise(CS, 64, 85) == pytest.approx(17.6e-6, rel=2e-3)


def test_ota_budget():
    # sqrt(22.5^2 - 17.58^2)
    assert equations.ota_noise_budget(22.5e-6, CS, 64, 85) == pytest.approx(14.04e-6, rel=2e-3)


def test_budget_under_ktc_is_refused():
    with pytest.raises(SizingError, match="already reaches"):
        equations.ota_noise_budget(17.5e-6, CS, 64, 85)


def test_sampled_thermal_noise():
    # 27 nV/rtHz, 70 uS, CL / beta of 0.3125 pF: bandwidth 56 MHz, over 64, over Ns = 2
    density, gm = 27e-9, 70e-6
    found = equations.sampled_thermal_noise(density, gm, 2, 0.5, CS, 64, cnext=0.05 * PF)
    over = (0.2 + 0.05) / 0.8 * PF
    hand = density * math.sqrt(gm / (4 * over) / 64) / 2
    assert found == pytest.approx(hand, rel=1e-9)
    assert found == pytest.approx(12.6e-6, rel=1e-2)


@pytest.mark.parametrize("parts, total", [((3.0, 4.0), 5.0), ((4.0, 3.0), 5.0), ((0.0, 2.0, 0.0), 2.0)])
def test_total_noise(parts, total):
    assert equations.total_noise(*parts) == pytest.approx(total)


# ==================================================================
# Refused inputs
# ==================================================================

@pytest.mark.parametrize("ns", [0, -1, 2.0, 1.5, True, None, "2"])
def test_bad_order_is_refused(ns):
    with pytest.raises(SizingError, match="Ns"):
        equations.feedback_factor(ns, 0.5, CS)


@pytest.mark.parametrize("k", [0, -0.5, math.nan, math.inf, None, "0.5"])
def test_bad_gain_is_refused(k):
    with pytest.raises(SizingError, match="k"):
        equations.load_capacitance(2, k, CS)


@pytest.mark.parametrize("name", ["cnext", "cin", "csum", "cout"])
def test_negative_capacitance_is_refused(name):
    with pytest.raises(SizingError, match=name):
        equations.load_capacitance(2, 0.5, CS, **{name: -1e-15})


@pytest.mark.parametrize("cs", [0, -CS, math.nan, None])
def test_bad_sampling_capacitance_is_refused(cs):
    with pytest.raises(SizingError, match="Cs"):
        equations.integration_capacitance(2, 0.5, cs)


def test_bad_accuracy_and_temperature_are_refused():
    with pytest.raises(SizingError, match="accuracy"):
        equations.linear_gm(2, 0.5, CS, 150e-9, accuracy=1.0)
    with pytest.raises(SizingError, match="absolute zero"):
        equations.ktc_noise(CS, 64, -300)
    with pytest.raises(SizingError, match="time"):
        equations.linear_gm(2, 0.5, CS, 0)


# ==================================================================
# OTA model
# ==================================================================

def _point(gm, tail, cin=0.0):
    return {"gm": gm, "tail": tail, "cin": cin}


def test_linear_settling_matches_single_pole():
    # No slewing with a huge tail: after the instant jump through the
    # capacitors, one side relaxes to -Cst rise / CI with tau = det / (CI gm).
    gm, ci, stack, node, load = 100e-6, 1.0 * PF, 0.25 * PF, 0.27 * PF, 0.285 * PF
    rise = 1.0
    determinant = (node + ci) * (load + ci) - ci * ci
    tau = determinant / (ci * gm)
    jump = ci * stack * rise / determinant
    final = -stack * rise / ci
    hand = tau * math.log(2 * abs(jump - final) / 0.5e-3) + ota_model.EDGE / 2
    found = ota_model.settling_time(_point(gm, 1.0), DESIGN, csum=0.02 * PF, cout=0.035 * PF)
    assert found == pytest.approx(hand, rel=0.01)


def test_slewing_settles_later_than_linear():
    linear = ota_model.settling_time(_point(70e-6, 1.0), DESIGN)
    slewing = ota_model.settling_time(_point(70e-6, 7.2e-6), DESIGN)
    assert slewing > linear + 10e-9


def test_unsettled_step_gives_end_of_phase():
    assert ota_model.settling_time(_point(1e-6, 1e-9), DESIGN) == ota_model.PHASE


@pytest.mark.parametrize("gm", [(50e-6, 100e-6), (100e-6, 50e-6)])
def test_more_gm_settles_sooner(gm):
    first, second = (ota_model.settling_time(_point(value, 1.0), DESIGN) for value in gm)
    assert (first < second) == (gm[0] > gm[1])


def test_currents_follow_ibias():
    point = ota_model.operating_point(sizing.sizes(), "typical")
    # 1.05 uA: tail 8 x, sinks 4 x, sources 8 x, and ibias, the PMOS
    # reference leg and the two half feeds
    assert point["tail"] == pytest.approx(8.4e-6)
    assert point["sink"] == pytest.approx(4.2e-6)
    assert point["supply"] == pytest.approx(2 * 8.4e-6 + 2 * 1.05e-6 + 2 * 0.525e-6)


def test_thermal_density_by_hand():
    point = {"gm": 70e-6, "sources": {"gm": 35e-6}, "sinks": {"gm": 14e-6}}
    # 2 x 4 kT (2/3) / gm x (1 + 0.5 + 0.2) at 85 C
    hand = math.sqrt(2 * 4 * 1.380649e-23 * 358.15 * (2 / 3) / 70e-6 * 1.7)
    assert ota_model.thermal_density(point, 85) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(25.3e-9, rel=0.01)


def test_flicker_by_hand():
    device = {"gm": 70e-6, "svf": 1e-13, "af": 1.0}
    quiet = {"gm": 0.0, "svf": 1e-13, "af": 1.0}
    point = {"gm": 70e-6, "pair": device, "sources": quiet, "sinks": quiet}
    # Two devices of 1e-13 V^2/Hz at 100 Hz over 20 Hz to 20 kHz: 2 x 1e-11 x ln(1000)
    assert ota_model.flicker_noise(point) == pytest.approx(math.sqrt(2e-11 * math.log(1000)), rel=1e-9)


def test_half_width_pair_doubles_flicker_density():
    values = sizing.sizes()
    full = ota_model.operating_point(values, "slow_hot")
    half = ota_model.operating_point(values, "slow_hot", 0.5)
    assert half["pair"]["svf"] / full["pair"]["svf"] == pytest.approx(2.0, rel=0.05)
    assert half["cin"] == pytest.approx(full["cin"] / 2, rel=0.1)


def test_least_ibias_brackets_the_deadline():
    values = sizing.sizes()
    least = ota_model.least_ibias(values, "slow_hot", 150e-9, DESIGN)
    above = ota_model.operating_point(dict(values, ota_ibias_ua=least * 1.02), "slow_hot")
    below = ota_model.operating_point(dict(values, ota_ibias_ua=least * 0.98), "slow_hot")
    assert ota_model.settling_time(above, DESIGN) <= 150e-9 < ota_model.settling_time(below, DESIGN)


def test_least_ibias_out_of_range_is_refused():
    with pytest.raises(SizingError, match="does not settle"):
        ota_model.least_ibias(sizing.sizes(), "slow_hot", 20e-9, DESIGN)


# ==================================================================
# The design against its own checks
# ==================================================================

def test_design_passes_its_checks():
    assert sizing.check_ota() == []


def test_unbalanced_sources_are_caught():
    values = dict(sizing.sizes(), ota_src_ratio=6)
    assert any("PMOS sources" in problem for problem in sizing.check_ota(values))


def test_starved_ota_is_caught():
    values = dict(sizing.sizes(), ota_ibias_ua=0.6)
    assert any("predicted settling" in problem for problem in sizing.check_ota(values))


def test_noisy_pair_is_caught():
    values = dict(sizing.sizes(), ota_in_w=10.0, ota_in_l=0.5)
    assert any("OTA noise" in problem for problem in sizing.check_ota(values))


def test_report_prints_the_table(capsys):
    assert sizing.main(["--report"]) == 0
    text = capsys.readouterr().out
    for label in ("feedback factor, no parasitics", "predicted current ratio, Cnext",
                  "kT/C noise at 85 C", "settling, half-width pair", "OTA checks: pass"):
        assert label in text
    assert "0.800" in text and "0.667" in text and "2.444" in text


def test_main_without_output_or_report_fails():
    with pytest.raises(SystemExit):
        sizing.main([])


# ------------------------------------------------------------------
# Integrator cell
# ------------------------------------------------------------------
def test_ci_units_make_ci_of_the_equations():
    design = sizing.INTEGRATOR
    values = sizing.sizes()
    ci = equations.integration_capacitance(design["ns"], design["k"], design["cs"])
    unit = design["cs"] / values["ns_order"]
    assert values["int_ci_units"] * unit == pytest.approx(ci, rel=1e-12)
    assert values["int_ci_w"] == values["ns_unit_w"]
