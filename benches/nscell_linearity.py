# ------------------------------------------------------------------
# nscell_linearity.py   third harmonic from the Ns cell charge table
# ------------------------------------------------------------------
import math
import os
import re
import sys
from fractions import Fraction
from pathlib import Path

VCM        = 1.65
FULL_SCALE = 0.4      # V per side
AMPLITUDE  = FULL_SCALE * 10 ** (-4.2 / 20)
MIN_LEVELS = 9
MATCH      = 1e-6     # V, how near a level's mirror image must lie

# A third harmonic more than 200 dB down is below any simulator's floor,
# and a table without one (a linear stand-in) would divide by zero, so
# the figure is capped there.
CEILING_DB = 200.0

LINE = re.compile(r"^\s*(level_count|level_vin|level_fc)\s*=\s*(\S+)\s*$")


class TableError(ValueError):
    pass


# ------------------------------------------------------------------
# Charge table
# ------------------------------------------------------------------
def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{name} = {text} is not finite")
    return value


def read_table(text):
    """(vin, charge in fC) of every level that the deck printed, in order."""
    count = None
    levels = []
    pending = None
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), number(match.group(2), match.group(1))
        if name == "level_count":
            if count is not None:
                raise TableError("level_count is printed twice")
            count = value
        elif name == "level_vin":
            if pending is not None:
                raise TableError(f"level at vin = {pending} V has no charge")
            pending = value
        else:
            if pending is None:
                raise TableError(f"charge {value} fC has no level")
            levels.append((pending, value))
            pending = None
    if pending is not None:
        raise TableError(f"level at vin = {pending} V has no charge")

    if count is None:
        raise TableError("no level_count")
    if count != round(count) or count < MIN_LEVELS:
        raise TableError(f"level_count = {count:g}, at least {MIN_LEVELS} are needed")
    if len(levels) != count:
        raise TableError(f"{len(levels)} of {count:g} levels were printed")
    return levels


def odd_part(levels):
    """(v, odd charge) for every level above vcm, v = vin - vcm."""
    swings = [(vin - VCM, charge) for vin, charge in levels]
    for index, (v, _) in enumerate(swings):
        if any(abs(v - other) < MATCH for other, _ in swings[:index]):
            raise TableError(f"level vin = {v + VCM:.6f} V is printed twice")

    result = []
    for v, charge in swings:
        if v < MATCH:
            continue
        mirror = [other for u, other in swings if abs(u + v) < MATCH]
        if not mirror:
            raise TableError(f"level vin = {v + VCM:.6f} V has no mirror at {VCM - v:.6f} V")
        result.append((v, (charge - mirror[0]) / 2))
    lows = sum(1 for v, _ in swings if v <= -MATCH)
    if lows != len(result):
        raise TableError("levels below vcm do not mirror those above")
    if not result or max(v for v, _ in result) < FULL_SCALE - MATCH:
        raise TableError(f"levels do not reach full scale, {FULL_SCALE} V from vcm")
    return result


# ------------------------------------------------------------------
# Odd polynomial fit
# ------------------------------------------------------------------
def solve(matrix, vector):
    """Exact Gauss-Jordan solution of a small system of Fractions."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = next((row for row in range(column, size) if rows[row][column] != 0), None)
        if pivot is None:
            raise TableError("levels too few or too alike for the fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column and rows[row][column] != 0:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def fit(points):
    """Coefficients of u, u^3 (and u^5 where the points allow) with u = v / full scale.

    The least-squares normal equations are solved in exact fractions, so
    the fit adds no rounding of its own to the printed charges.
    """
    terms = 3 if len(points) > 3 else 2
    powers = [2 * index + 1 for index in range(terms)]
    scaled = [(Fraction(v) / Fraction(FULL_SCALE), Fraction(charge)) for v, charge in points]
    matrix = [[sum(u ** (p + q) for u, _ in scaled) for q in powers] for p in powers]
    vector = [sum(u ** p * charge for u, charge in scaled) for p in powers]
    return solve(matrix, vector)


def harmonics(coefficients, amplitude):
    """Fundamental and third harmonic of the fitted odd polynomial for a sine of AMPLITUDE volts."""
    u = Fraction(amplitude) / Fraction(FULL_SCALE)
    c1, c3, c5 = (list(coefficients) + [0, 0])[:3]
    fundamental = c1 * u + Fraction(3, 4) * c3 * u ** 3 + Fraction(5, 8) * c5 * u ** 5
    third = Fraction(1, 4) * c3 * u ** 3 + Fraction(5, 16) * c5 * u ** 5
    return fundamental, third


def attenuation_db(coefficients, amplitude):
    fundamental, third = harmonics(coefficients, amplitude)
    if fundamental == 0:
        raise TableError("the odd charge has no fundamental")
    if abs(third) <= abs(fundamental) * Fraction(10) ** -10:
        return CEILING_DB
    return min(CEILING_DB, 20 * math.log10(abs(fundamental / third)))


def residual_ppm(coefficients, points):
    """rms misfit of the odd charge, in ppm of the fitted charge at full scale."""
    scale = abs(sum(coefficients))
    if scale == 0:
        raise TableError("the odd charge is zero at full scale")
    misfits = []
    for v, charge in points:
        u = Fraction(v) / Fraction(FULL_SCALE)
        model = sum(c * u ** (2 * index + 1) for index, c in enumerate(coefficients))
        misfits.append(float(Fraction(charge) - model) ** 2)
    return 1e6 * math.sqrt(sum(misfits) / len(misfits)) / float(scale)


def figures(text):
    points = odd_part(read_table(text))
    coefficients = fit(points)
    gain_ff = float(coefficients[0]) / FULL_SCALE
    return {
        "hd3_db":       attenuation_db(coefficients, AMPLITUDE),
        "hd3_fs_db":    attenuation_db(coefficients, FULL_SCALE),
        "gain_ff":      gain_ff,
        "residual_ppm": residual_ppm(coefficients, points),
    }


def main(arguments):
    if arguments:
        log = Path(arguments[0])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("nscell_linearity: SIGNOFF_DIR is not set and no log was given", file=sys.stderr)
            return 2
        log = Path(folder) / "run.log"
    try:
        values = figures(log.read_text())
    except (OSError, TableError) as problem:
        print(f"nscell_linearity: {problem}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
