# ------------------------------------------------------------------
# test_noise_startup_benches.py   integrator noise and start-up benches
# ------------------------------------------------------------------
import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from frontend import sizing

from test_benches import (BENCHES, CASES, PARAM, BenchError, deck_unit_side, mim_ff, run_bench,
                          standin_parameters, standin_with, substituted)
from test_ota_benches import (BOLTZMANN, FLICKER_TOLERANCE, KELVIN, OTA_STANDIN, flicker_uv,
                              spice_number, thermal_nv)

NOISE_DECK         = BENCHES / "noise.sp"
STARTUP_DECK       = BENCHES / "startup.sp"
INTEGRATOR_STANDIN = CASES / "integrator_standin.sp"

NOISE_FIGURES   = ("ktc_amp", "ota_amp", "inband_uv", "white_uv", "flicker_uv", "ktc_uv")
STARTUP_FIGURES = ("startup_cycles", "ocm_v", "vgcm_v")

# The deck's reference unit is a kit cap_cmim
CAP_TYPICAL = (("cornerCAP.lib", "cap_typ"),)
TIMEOUT     = 300
WORKERS     = 2


def deck_values(path):
    """Every .param line of deck PATH, as numbers."""
    values = {}
    for line in path.read_text().splitlines():
        match = PARAM.match(line.strip())
        if match:
            values[match.group(1)] = spice_number(match.group(2))
    return values


NOISE   = deck_values(NOISE_DECK)
STARTUP = deck_values(STARTUP_DECK)


# ------------------------------------------------------------------
# Deck parameters against the sizing code
# ------------------------------------------------------------------
def test_noise_deck_is_the_sizing():
    design = sizing.INTEGRATOR
    sizes = sizing.sizes()
    assert NOISE["ibias"] == pytest.approx(sizes["ota_ibias_ua"] * 1e-6, rel=1e-9)
    assert NOISE["cnext"] == pytest.approx(design["cnext"], rel=1e-9)
    assert NOISE["ns"] == design["ns"]
    assert NOISE["k"] == design["k"]
    assert NOISE["osr"] == design["osr"]
    assert NOISE["ci"] == pytest.approx(design["cs"] / (design["k"] * design["ns"]), rel=1e-9)
    assert NOISE["cst"] == pytest.approx(design["cs"] / design["ns"] ** 2, rel=1e-9)
    assert NOISE["ccm"] == pytest.approx(1e-15 * mim_ff(sizes["cmfb_cap_w"]), rel=0.02)
    assert deck_unit_side(NOISE_DECK.read_text()) == sizes["ns_unit_w"]


def test_startup_deck_is_the_sizing():
    assert STARTUP["ibias"] == pytest.approx(sizing.sizes()["ota_ibias_ua"] * 1e-6, rel=1e-9)
    assert STARTUP["cnext"] == pytest.approx(sizing.INTEGRATOR["cnext"], rel=1e-9)


# ------------------------------------------------------------------
# Noise bench conditions
# ------------------------------------------------------------------
# Band of the virtual grounds' spectrum and frequency of the
# transimpedance point
VG_LOW       = 1e3
VG_HIGH      = 10e9
ZT_FREQUENCY = 10e3

# trnoise gives fresh points on every run, so the white figure is a
# variance over the deck's cycles and its rms scatters by 1/sqrt(2 N).
# The tolerance is five of those.
SCATTER         = 1 / math.sqrt(2 * NOISE["cycles"])
WHITE_TOLERANCE = 5 * SCATTER

KTC_TOLERANCE     = 1e-4
PRINTED_TOLERANCE = 1e-5
OTA_TOLERANCE     = 0.01

# A quarter period moves every sampling instant halfway between two
# trnoise points, where the interpolated value holds half the variance.
QUARTER = NOISE["tper"] / 4
SHIFTED = 1 / math.sqrt(2)


# ------------------------------------------------------------------
# Noise hand figures
# ------------------------------------------------------------------
def unit_capacitance():
    return 1e-15 * mim_ff(deck_unit_side(NOISE_DECK.read_text()))


def ktc_amp_hand():
    return math.sqrt(BOLTZMANN * KELVIN / (2 * unit_capacitance()))


def ktc_uv_hand():
    return 1e6 * math.sqrt(4 * BOLTZMANN * KELVIN / (NOISE["osr"] * 2 * unit_capacitance()))


# Differential network around the OTA stand-in
# With en the differential input noise, which sits ahead of cin, and
# load = cnext + ccm on each output, the two nodes of each side give
#   vg / en = (a + s b) / (c + s d)
#   a = gm + cin / (ci rout)         b = cin (1 + load / ci)
#   c = gm + total / (ci rout)       d = load total / ci + cst + cin
# with total = ci + cst + cin. A current of 1 across the outputs gives
# vg = 2 / (c + s d). The squared magnitude is a floor (b / d)^2 plus a
# single pole, which integrate in closed form.
def network(ota):
    ci, cst, cin = NOISE["ci"], NOISE["cst"], ota["cin"]
    load = NOISE["cnext"] + NOISE["ccm"]
    total = ci + cst + cin
    conductance = 1 / ota["rout"]
    return (ota["gm"] + conductance * cin / ci,
            cin * (1 + load / ci),
            ota["gm"] + conductance * total / ci,
            load * total / ci + cst + cin)


def transimpedance(ota):
    _, _, c, d = network(ota)
    return 2 / abs(complex(c, 2 * math.pi * ZT_FREQUENCY * d))


def ota_amp_hand(ota):
    a, b, c, d = network(ota)
    floor = (b / d) ** 2
    weight = a ** 2 - (c * b / d) ** 2

    def angle(frequency):
        return math.atan(2 * math.pi * frequency * d / c)

    bandwidth = floor * (VG_HIGH - VG_LOW) + weight / (2 * math.pi * c * d) * (angle(VG_HIGH) - angle(VG_LOW))
    thermal = (1e-9 * thermal_nv(ota)) ** 2
    return math.sqrt(thermal * bandwidth) / transimpedance(ota)


def single_pole_amp(ota):
    _, _, c, d = network(ota)
    thermal = (1e-9 * thermal_nv(ota)) ** 2
    return math.sqrt(thermal * c / (4 * d)) / transimpedance(ota)


# ------------------------------------------------------------------
# Noise deck copies
# ------------------------------------------------------------------
# The stand-in's outputs are ideal sources, which take the OTA's current
# source without a trace. It is turned off anyway so that only kT/C is
# read.
def ota_source_off(deck):
    return substituted(deck, "alterparam ota_amp = $&ota_amp", "alterparam ota_amp = 0")


CLOCK_DELAY = re.compile(r"^(Vp\w*\s.*\s)([\d.]+)n( 1n 1n [\d.]+n \{tper\}\))$", re.M)


def clocks_shifted(deck, shift):
    def moved(match):
        return f"{match.group(1)}{float(match.group(2)) + 1e9 * shift:.6f}n{match.group(3)}"

    shifted, count = CLOCK_DELAY.subn(moved, deck)
    assert count == 8, f"{count} clock pulses in the deck, not 8"
    return shifted


def spectrum_cut(deck):
    return substituted(deck, "Vprobe dec 10 1 100meg", "Vprobe dec 10 1 10meg")


NOISE_CASES = {
    "aligned":    (ota_source_off, {"k": 0.5}),
    "lower_gain": (ota_source_off, {"k": 0.45}),
    "shifted":    (lambda deck: clocks_shifted(ota_source_off(deck), QUARTER), {"k": 0.5}),
    "cut":        (spectrum_cut, {}),
}


# ------------------------------------------------------------------
# Runners
# ------------------------------------------------------------------
# The stand-in includes the OTA stand-in by a relative name, so every
# copy gets its own OTA stand-in beside it.
def standin(folder, **changes):
    shutil.copy(OTA_STANDIN, folder)
    return standin_with(INTEGRATOR_STANDIN, folder, **changes)


def run_noise(folder, deck, **changes):
    path, parameters = standin(folder, **changes)
    values = run_bench(deck, path, folder, NOISE_FIGURES, timeout=TIMEOUT, sections=CAP_TYPICAL)
    return {name: value for name, [value] in values.items()}, parameters


def run_startup(folder, deck=None, **changes):
    path, parameters = standin(folder, **changes)
    values = run_bench(deck or STARTUP_DECK.read_text(), path, folder, STARTUP_FIGURES)
    return {name: values[name][0] for name in STARTUP_FIGURES}, parameters


class NoiseRuns:
    """Noise cases started together, read by name."""

    def __init__(self, pool, factory):
        self.runs = {}
        for case, (patch, changes) in NOISE_CASES.items():
            folder = factory.mktemp(case)
            self.runs[case] = (pool.submit(run_noise, folder, patch(NOISE_DECK.read_text()), **changes), folder)

    def __call__(self, case):
        future, _ = self.runs[case]
        return future.result()

    def log(self, case):
        _, folder = self.runs[case]
        return (folder / "bench.log").read_text()


# Each noise transient takes about 13 s, so the cases run two at a time
# from the first test that needs one.
@pytest.fixture(scope="module")
def noise_run(tmp_path_factory):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        yield NoiseRuns(pool, tmp_path_factory)


# ------------------------------------------------------------------
# kT/C part
# ------------------------------------------------------------------
def test_ktc_amplitude_is_the_drawn_unit(noise_run):
    values, _ = noise_run("aligned")
    assert values["ktc_amp"] == pytest.approx(ktc_amp_hand(), rel=KTC_TOLERANCE)
    assert values["ktc_uv"] == pytest.approx(ktc_uv_hand(), rel=KTC_TOLERANCE)


@pytest.mark.parametrize("case", ["aligned", "lower_gain"])
def test_white_noise_is_ktc_through_the_gain(case, noise_run):
    values, parameters = noise_run(case)
    hand = values["ktc_uv"] * parameters["k"] / NOISE["k"]
    assert values["white_uv"] == pytest.approx(hand, rel=WHITE_TOLERANCE)


# Reading the white part through the stand-in's own gain would give
# ktc_uv at any gain, and a sampling instant between trnoise points
# would give ktc_uv / sqrt(2).
def test_tolerance_rejects_wrong_white_figure():
    assert abs(0.45 / NOISE["k"] - 1) > 1.5 * WHITE_TOLERANCE
    assert abs(SHIFTED - 1) > 3 * WHITE_TOLERANCE


def test_sampling_off_the_trnoise_points_reads_low(noise_run):
    aligned, _ = noise_run("aligned")
    shifted, parameters = noise_run("shifted")
    hand = shifted["ktc_uv"] * parameters["k"] / NOISE["k"]
    assert shifted["white_uv"] == pytest.approx(SHIFTED * hand, rel=WHITE_TOLERANCE)
    assert shifted["white_uv"] != pytest.approx(hand, rel=WHITE_TOLERANCE)
    assert shifted["white_uv"] < aligned["white_uv"]


# ------------------------------------------------------------------
# In-band sum and OTA parts
# ------------------------------------------------------------------
def test_inband_is_the_sum_of_its_parts(noise_run):
    values, _ = noise_run("aligned")
    total = math.hypot(values["white_uv"], values["flicker_uv"])
    assert values["inband_uv"] == pytest.approx(total, rel=PRINTED_TOLERANCE)


def test_flicker_is_the_ota_flicker_over_ns(noise_run):
    values, _ = noise_run("aligned")
    hand = flicker_uv(standin_parameters(OTA_STANDIN)) / NOISE["ns"]
    assert values["flicker_uv"] == pytest.approx(hand, rel=FLICKER_TOLERANCE)


def test_ota_amplitude_matches_hand(noise_run):
    values, _ = noise_run("aligned")
    assert values["ota_amp"] == pytest.approx(ota_amp_hand(standin_parameters(OTA_STANDIN)), rel=OTA_TOLERANCE)


# The stand-in's noise sits ahead of cin, so above the loop's bandwidth
# it still reaches the virtual grounds through cin. Integrated to 10 GHz
# this floor holds about 90 % of the variance, and the single pole alone
# reads a third of the figure.
def test_ota_hand_holds_the_input_floor():
    ota = standin_parameters(OTA_STANDIN)
    assert single_pole_amp(ota) < 0.5 * ota_amp_hand(ota)


# ------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------
def test_cut_spectrum_prints_no_inband_noise(noise_run):
    with pytest.raises(BenchError):
        noise_run("cut")
    log = noise_run.log("cut")
    assert not any(f"{name} = " in log for name in ("inband_uv", "white_uv", "flicker_uv"))


def test_cut_spectrum_prints_no_ota_amplitude(noise_run):
    with pytest.raises(BenchError, match="printed no .*inband_uv"):
        noise_run("cut")
    assert "ota_amp = " not in noise_run.log("cut")


def test_missing_standin_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice error .*include file"):
        run_bench(NOISE_DECK.read_text(), tmp_path / "no_such_standin.sp", tmp_path, NOISE_FIGURES,
                  sections=CAP_TYPICAL)


# ------------------------------------------------------------------
# Start-up bench conditions
# ------------------------------------------------------------------
READ        = 374e-9
OCM_BAND    = 10e-3
VG_BAND     = 1e-3
LEAST_DRAWN = 10e-6
HELD        = 10

OCM_TOLERANCE = 2e-6
OFFSET_MARGIN = 0.1e-3
DRAWN_MARGIN  = 0.1e-6


# ------------------------------------------------------------------
# Start-up hand figures
# ------------------------------------------------------------------
# The stand-in moves no charge with every input at vcm, so its outputs
# are vcm + cm_offset and its virtual grounds are vcm, all following the
# supply ramp. The fraction of the ramp reached is averaged over each
# cycle in closed form.
def ramp_fraction(time, ramp):
    return min(time / ramp, 1.0)


def ramp_mean(start, finish, ramp):
    if finish <= ramp:
        return (start + finish) / (2 * ramp)
    if start >= ramp:
        return 1.0
    rising = ramp - start
    return (rising * (start + ramp) / (2 * ramp) + (finish - ramp)) / (finish - start)


# The walk goes back from the last cycle and stops at the last one
# outside either band. The count is that cycle's index plus two.
def startup_hand(offset=0.0, ramp=STARTUP["tramp"], vg_band=VG_BAND):
    vcm, period, cycles = STARTUP["vcm"], STARTUP["tper"], int(STARTUP["ncyc"])
    vg_end = vcm * ramp_fraction((cycles - 1) * period + READ, ramp)
    index = cycles - 1
    while index >= 0:
        start = index * period
        ocm = vcm * ramp_mean(start, start + period, ramp) + offset
        vg = vcm * ramp_fraction(start + READ, ramp)
        if abs(ocm - vcm) > OCM_BAND or abs(vg - vg_end) > vg_band:
            break
        index -= 1
    return index + 2


def drawn_hand(parameters):
    return parameters["isupply"] + STARTUP["ibias"]


def prints_hand(parameters, ramp=STARTUP["tramp"]):
    return (abs(parameters["cm_offset"]) < OCM_BAND and drawn_hand(parameters) > LEAST_DRAWN
            and startup_hand(parameters["cm_offset"], ramp) <= STARTUP["ncyc"] - HELD)


# ------------------------------------------------------------------
# Start-up cases
# ------------------------------------------------------------------
def supply_for(drawn):
    return drawn - STARTUP["ibias"]


LIMIT_CASES = {
    "offset_inside":        {"cm_offset": OCM_BAND - OFFSET_MARGIN},
    "offset_past":          {"cm_offset": OCM_BAND + OFFSET_MARGIN},
    "offset_negative_past": {"cm_offset": -OCM_BAND - OFFSET_MARGIN},
    "drawn_inside":         {"isupply": supply_for(LEAST_DRAWN + DRAWN_MARGIN)},
    "drawn_past":           {"isupply": supply_for(LEAST_DRAWN - DRAWN_MARGIN)},
}


# The 1 us ramp leaves the stand-in settled in its fourth cycle, far
# from the rule on the last 10 cycles. A slow ramp that ends 200 ns into
# a cycle settles in that cycle, because the virtual grounds are read at
# 374 ns and the average of the output common mode is then 4 mV short.
def ramp_settling_in(cycle):
    return cycle * STARTUP["tper"] + 200e-9


SLOW_COUNTS = {
    "inside": STARTUP["ncyc"] - HELD,
    "past":   STARTUP["ncyc"] - HELD + 1,
}

# A ramp that ends 30 ns after a cycle's read leaves the virtual grounds
# 2.6 mV short there, while an output 9.5 mV high brings that cycle's
# average inside its band. The virtual grounds alone then set the count.
VG_RAMP   = (STARTUP["ncyc"] - HELD - 2) * STARTUP["tper"] + READ + 30e-9
VG_OFFSET = OCM_BAND - 0.5e-3


def ramp_slowed(deck, ramp):
    return substituted(deck, ".param tramp = 1u\n", f".param tramp = {ramp!r}\n")


def startup_is_silent(folder, deck=None, **changes):
    with pytest.raises(BenchError, match="printed no startup_cycles"):
        run_startup(folder, deck, **changes)
    log = (Path(folder) / "bench.log").read_text()
    return not any(f"{name} = " in log for name in STARTUP_FIGURES)


# ------------------------------------------------------------------
# Start-up on the stand-in
# ------------------------------------------------------------------
# The supply is up 1 us in, during cycle 2, whose average is still
# 100 mV short. Cycle 3 is the first settled one, so the count is 4.
def test_standin_settles_with_the_supply(tmp_path):
    values, parameters = run_startup(tmp_path)
    assert startup_hand() == 4
    assert values["startup_cycles"] == startup_hand()
    assert values["ocm_v"] == pytest.approx(STARTUP["vcm"], abs=OCM_TOLERANCE)
    assert values["vgcm_v"] == pytest.approx(STARTUP["vcm"], abs=OCM_TOLERANCE)
    assert drawn_hand(parameters) > LEAST_DRAWN


@pytest.mark.parametrize("case", LIMIT_CASES)
def test_startup_limit_is_judged_on_the_right_side(case, tmp_path):
    changes = LIMIT_CASES[case]
    parameters = {**standin_parameters(INTEGRATOR_STANDIN), **changes}
    prints = prints_hand(parameters)
    assert prints is case.endswith("inside")
    if not prints:
        assert startup_is_silent(tmp_path, **changes)
        return
    values, _ = run_startup(tmp_path, **changes)
    assert values["startup_cycles"] == startup_hand(parameters["cm_offset"])
    assert values["ocm_v"] == pytest.approx(STARTUP["vcm"] + parameters["cm_offset"], abs=OCM_TOLERANCE)


@pytest.mark.parametrize("case", SLOW_COUNTS)
def test_late_settling_is_judged_on_the_count(case, tmp_path):
    count = SLOW_COUNTS[case]
    ramp = ramp_settling_in(count - 1)
    deck = ramp_slowed(STARTUP_DECK.read_text(), ramp)
    assert startup_hand(ramp=ramp) == count
    assert prints_hand(standin_parameters(INTEGRATOR_STANDIN), ramp) is (case == "inside")
    if case == "past":
        assert startup_is_silent(tmp_path, deck)
        return
    values, _ = run_startup(tmp_path, deck)
    assert values["startup_cycles"] == count


def test_virtual_ground_band_sets_the_count(tmp_path):
    count = startup_hand(VG_OFFSET, VG_RAMP)
    assert count == STARTUP["ncyc"] - HELD
    assert startup_hand(VG_OFFSET, VG_RAMP, vg_band=math.inf) == count - 1
    values, _ = run_startup(tmp_path, ramp_slowed(STARTUP_DECK.read_text(), VG_RAMP), cm_offset=VG_OFFSET)
    assert values["startup_cycles"] == count
    assert values["ocm_v"] == pytest.approx(STARTUP["vcm"] + VG_OFFSET, abs=OCM_TOLERANCE)


def test_missing_standin_fails_startup(tmp_path):
    with pytest.raises(BenchError, match="ngspice error .*include file"):
        run_bench(STARTUP_DECK.read_text(), tmp_path / "no_such_standin.sp", tmp_path, STARTUP_FIGURES)
