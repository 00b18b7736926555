# ------------------------------------------------------------------
# test_nscell_linearity.py   Ns cell linearity bench and its post script
# ------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from test_benches import run_bench, standin_with

ROOT    = Path(__file__).resolve().parent.parent
DECK    = ROOT / "benches" / "nscell_linearity.sp"
POST    = ROOT / "benches" / "nscell_linearity.py"
NS_DECK = ROOT / "benches" / "nscell.sp"
STANDIN = ROOT / "tests" / "cases" / "nscell_cubic_standin.sp"
STUDIES = ROOT / "studies"

VCM       = 1.65
FIGURES   = ("hd3_db", "hd3_fs_db", "gain_ff", "residual_ppm")
TOLERANCE = 0.5     # dB
GAIN_FF   = 500.0

# Hand values for q = 500 fF v + a3 v^3 with a3 = +/-3.3 fC/V^3. At
# -4.2 dBFS, A = 0.4 x 10^(-4.2/20) = 0.246638 V and A^2 = 0.060830 V^2.
# The third is 0.25 x 3.3 x 0.060830 = 0.050185 and the fundamental
# 500 +/- 0.75 x 3.3 x 0.060830 = 500 +/- 0.1506, per volt of A.
CUBIC      = 3.3
HAND_DB    = {+1: 79.970, -1: 79.965}
# At full scale A^2 = 0.16: 0.132 against 500 +/- 0.396
HAND_FS_DB = {+1: 71.575, -1: 71.561}

# Figures printed for a table without a third harmonic
CEILING_DB = 200.0


# ------------------------------------------------------------------
# Synthetic tables
# ------------------------------------------------------------------
def levels(count=17):
    return [VCM - 0.4 + 0.8 * index / (count - 1) for index in range(count)]


def table(charge, count=17, vins=None, printed=None):
    """Log text in the deck's format, charge in fC of v = vin - vcm."""
    vins = levels(count) if vins is None else vins
    lines = ["Circuit: stand-in table", f"level_count = {float(count if printed is None else printed)!r}"]
    for vin in vins:
        lines.append(f"level_vin = {vin!r}")
        lines.append(f"level_fc = {charge(vin - VCM)!r}")
    return "\n".join(lines) + "\n"


def cubic(a3, a1=GAIN_FF, offset=0.0, a2=0.0, a5=0.0):
    return lambda v: offset + a1 * v + a2 * v ** 2 + a3 * v ** 3 + a5 * v ** 5


def post(folder, text):
    """Run the post script the way signoff does; (exit status, figures, stderr)."""
    folder = Path(folder)
    (folder / "run.log").write_text(text)
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)), timeout=60)
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result.returncode, values, result.stderr


def hand_db(a1, a3, amplitude, a5=0.0):
    fundamental = a1 * amplitude + 0.75 * a3 * amplitude ** 3 + 0.625 * a5 * amplitude ** 5
    third = 0.25 * a3 * amplitude ** 3 + 0.3125 * a5 * amplitude ** 5
    return 20 * math.log10(abs(fundamental / third))


@pytest.mark.parametrize("sign", [+1, -1])
def test_cubic_reads_hand_value(sign, tmp_path):
    status, values, _ = post(tmp_path, table(cubic(sign * CUBIC)))
    assert status == 0
    assert values["hd3_db"] == pytest.approx(HAND_DB[sign], abs=TOLERANCE)
    assert values["hd3_fs_db"] == pytest.approx(HAND_FS_DB[sign], abs=TOLERANCE)
    assert values["gain_ff"] == pytest.approx(GAIN_FF, rel=1e-6)


@pytest.mark.parametrize("sign", [+1, -1])
def test_hand_values_follow_the_formula(sign):
    amplitude = 0.4 * 10 ** (-4.2 / 20)
    assert hand_db(GAIN_FF, sign * CUBIC, amplitude) == pytest.approx(HAND_DB[sign], abs=0.005)
    assert hand_db(GAIN_FF, sign * CUBIC, 0.4) == pytest.approx(HAND_FS_DB[sign], abs=0.005)


def test_nine_levels_suffice(tmp_path):
    status, values, _ = post(tmp_path, table(cubic(CUBIC), count=9))
    assert status == 0
    assert values["hd3_db"] == pytest.approx(HAND_DB[+1], abs=TOLERANCE)


# Offset and even terms must not reach the odd fit
def test_even_part_is_removed(tmp_path):
    status, values, _ = post(tmp_path, table(cubic(CUBIC, offset=-0.3, a2=40.0)))
    assert status == 0
    assert values["hd3_db"] == pytest.approx(HAND_DB[+1], abs=0.01)
    assert values["residual_ppm"] < 1e-3


def test_fifth_order_term_is_fitted(tmp_path):
    a5 = -20.0
    status, values, _ = post(tmp_path, table(cubic(CUBIC, a5=a5)))
    assert status == 0
    assert values["hd3_db"] == pytest.approx(hand_db(GAIN_FF, CUBIC, 0.4 * 10 ** (-4.2 / 20), a5), abs=0.01)
    assert values["hd3_fs_db"] == pytest.approx(hand_db(GAIN_FF, CUBIC, 0.4, a5), abs=0.01)


# A figure ten times larger in amplitude is 20 dB lower
def test_figure_scales_with_the_cubic(tmp_path):
    status, small, _ = post(tmp_path, table(cubic(CUBIC)))
    status_large, large, _ = post(tmp_path, table(cubic(10 * CUBIC)))
    assert status == status_large == 0
    assert small["hd3_db"] - large["hd3_db"] == pytest.approx(20, abs=0.1)


# A linear table has no third harmonic, and its figure is the ceiling
@pytest.mark.parametrize("offset", [0.0, 0.25])
def test_linear_table_reads_ceiling(offset, tmp_path):
    status, values, _ = post(tmp_path, table(cubic(0.0, offset=offset)))
    assert status == 0
    assert values["hd3_db"] == CEILING_DB
    assert values["hd3_fs_db"] == CEILING_DB


# ------------------------------------------------------------------
# Tables that must print no figure
# ------------------------------------------------------------------
def garbled(text):
    return text.replace("level_fc = ", "level_fc = 1.2.3e", 1)


def cut(pattern):
    def change(text):
        lines = text.splitlines()
        index = next(number for number, line in enumerate(lines) if re.match(pattern, line))
        return "\n".join(lines[:index] + lines[index + 1:]) + "\n"
    return change


def replaced_value(name, value, occurrence=5):
    def change(text):
        lines = text.splitlines()
        numbers = [number for number, line in enumerate(lines) if line.startswith(f"{name} = ")]
        lines[numbers[occurrence]] = f"{name} = {value}"
        return "\n".join(lines) + "\n"
    return change


def level_dropped(text):
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("level_vin = "))
    return "\n".join(lines[:index] + lines[index + 2:]) + "\n"


BROKEN = {
    "garbled":        garbled,
    "charge_missing": cut(r"level_fc = "),
    "vin_missing":    cut(r"level_vin = "),
    "level_missing":  level_dropped,
    "count_missing":  cut(r"level_count = "),
    "nan":            replaced_value("level_fc", "nan"),
    "inf":            replaced_value("level_fc", "inf"),
    "vin_nan":        replaced_value("level_vin", "nan"),
    "empty":          lambda text: "",
}


@pytest.mark.parametrize("change", BROKEN)
def test_broken_table_fails(change, tmp_path):
    status, values, stderr = post(tmp_path, BROKEN[change](table(cubic(CUBIC))))
    assert status != 0
    assert values == {}
    assert "nscell_linearity:" in stderr


@pytest.mark.parametrize("count", [7, 8])
def test_too_few_levels_fail(count, tmp_path):
    status, values, _ = post(tmp_path, table(cubic(CUBIC), count=count))
    assert status != 0
    assert values == {}


# A count that claims nine levels over seven printed ones
def test_count_above_printed_levels_fails(tmp_path):
    status, values, _ = post(tmp_path, table(cubic(CUBIC), count=7, printed=9))
    assert status != 0
    assert values == {}


@pytest.mark.parametrize("vins", [
    [VCM + 0.05 * step for step in range(-8, 9) if step != -3] + [VCM - 0.17],
    [VCM + 0.04 * step for step in range(-8, 9)],
    levels(17)[:8] + levels(17)[7:],
], ids=["unmirrored", "short_of_full_scale", "repeated"])
def test_bad_level_set_fails(vins, tmp_path):
    status, values, _ = post(tmp_path, table(cubic(CUBIC), count=len(vins), vins=vins))
    assert status != 0
    assert values == {}


# A cell that moves no charge has no fundamental
def test_dead_cell_fails(tmp_path):
    status, values, _ = post(tmp_path, table(lambda v: 0.0))
    assert status != 0
    assert values == {}


# ------------------------------------------------------------------
# Whole deck on the cubic stand-in
# ------------------------------------------------------------------
STANDIN_CUBIC  = 0.05     # 1/V^2
STANDIN_SQUARE = 0.2      # 1/V


def deck_run(folder, **changes):
    standin, parameters = standin_with(STANDIN, folder, **changes)
    run_bench(DECK.read_text(), standin, folder, ("level_count", "level_vin", "level_fc"))
    return post(folder, (Path(folder) / "bench.log").read_text()), parameters


@pytest.mark.parametrize("sign", [+1, -1])
def test_deck_reads_standin_cubic(sign, tmp_path):
    (status, values, stderr), parameters = deck_run(tmp_path, cubic=sign * STANDIN_CUBIC, square=STANDIN_SQUARE)
    assert status == 0, stderr
    unit_ff = 1e15 * parameters["unit"]
    for name, amplitude in (("hd3_db", 0.4 * 10 ** (-4.2 / 20)), ("hd3_fs_db", 0.4)):
        hand = hand_db(unit_ff, sign * STANDIN_CUBIC * unit_ff, amplitude)
        assert values[name] == pytest.approx(hand, abs=TOLERANCE)
    assert values["gain_ff"] == pytest.approx(unit_ff, rel=1e-4)


# By hand, 0.25 x 0.05 x 0.060830 = 7.604e-4 against 1.00228, 62.40 dB
def test_standin_hand_value():
    assert hand_db(1.0, STANDIN_CUBIC, 0.4 * 10 ** (-4.2 / 20)) == pytest.approx(62.40, abs=0.01)


def test_deck_prints_seventeen_levels(tmp_path):
    standin, _ = standin_with(STANDIN, tmp_path)
    values = run_bench(DECK.read_text(), standin, tmp_path, ("level_count", "level_vin", "level_fc"))
    assert values["level_count"] == [17.0]
    assert values["level_vin"] == pytest.approx(levels(17), abs=1e-12)
    assert len(values["level_fc"]) == 17


# ------------------------------------------------------------------
# Deck against benches/nscell.sp
# ------------------------------------------------------------------
def clock_sources(path):
    return re.findall(r"^Vp[12]d?b?\s.*$", path.read_text(), re.M)


def test_clocks_are_those_of_the_ns_bench():
    assert len(clock_sources(DECK)) == 8
    assert clock_sources(DECK) == clock_sources(NS_DECK)


def test_window_is_that_of_the_ns_bench():
    window = re.search(r"from=(\S+)\s+to=(\S+)", NS_DECK.read_text()).groups()
    counter = re.search(r"^Bcount .*u\(time - (\S+)\) \* u\((\S+) - time\)\s*$", DECK.read_text(), re.M)
    assert counter, "no gated charge counter in the deck"
    assert counter.groups() == window


def pulses(text):
    return dict(re.findall(r"^(Vp[12]d?b?)\s+\S+\s+0\s+(pulse\(.*\))\s*$", text, re.M))


def test_vdac_first_copy_swaps_the_phase1_waveforms():
    sys.path.insert(0, str(STUDIES))
    try:
        import nscell_switch_order
    finally:
        sys.path.remove(str(STUDIES))
    before = pulses(DECK.read_text())
    after = pulses(nscell_switch_order.phase1_swapped(DECK.read_text()))
    assert len(before) == len(after) == 8
    for first, second in (("Vp1", "Vp1d"), ("Vp1b", "Vp1db")):
        assert (after[first], after[second]) == (before[second], before[first])
    for name in ("Vp2", "Vp2b", "Vp2d", "Vp2db"):
        assert after[name] == before[name]
    assert " 185n " in after["Vp1"] and " 180n " in after["Vp1d"]
