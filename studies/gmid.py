# ------------------------------------------------------------------
# gmid.py   hv MOS gm/ID, capacitance and flicker table
# ------------------------------------------------------------------
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ngspice_run import CORNERS, StudyError, simulate

ROOT  = Path(__file__).resolve().parent.parent
STUDY = ROOT / "build" / "study" / "gmid"
TABLE = ROOT / "studies" / "hv_devices.csv"

MODELS    = ("sg13_hv_nmos", "sg13_hv_pmos")
LENGTHS   = (0.5, 1.0, 2.0, 4.0)
DENSITIES = (0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 5.0)
WIDTH     = 10.0
SUPPLY    = 3.3
VDS       = 1.0
STEP      = 1e-3
AC_HZ     = 100e3
WORKERS   = 6
COLUMNS   = ("model", "corner", "l_um", "id_ua_per_um", "vgs_v", "gm_id",
             "gds_id", "cgg_ff_um2", "svf_100hz", "af")

# Noise frequencies
# The floor is read at 10 MHz, not higher. At 100 MHz the gate-drain
# capacitance already carries part of the drain current at the lowest
# densities and pulls the gate-referred density under the thermal floor.
# Some flicker is still left at 10 MHz at high density, but there the
# floor is three decades under the 1 kHz density and does not count.
NOISE_SWEEP = "dec 1 100 10meg"
NOISE_INDEX = {"100hz": 0, "1khz": 1, "floor": 5}

# Check limits
GM_AGREEMENT = 0.005
ID_AGREEMENT = 0.001


# ==================================================================
# Decks
# ==================================================================

def device(model, length):
    """Sources and the device. Vgs holds |Vgs| and the drain sits 1 V from the source."""
    if model.endswith("nmos"):
        sources = ["Vs s 0 0", f"Vd d 0 {VDS}", "Vgs g s dc 0 ac 1"]
    else:
        sources = [f"Vs s 0 {SUPPLY}", f"Vd d 0 {SUPPLY - VDS}", "Vgs s g dc 0 ac 1"]
    device = f"XM1 d g s s {model} w={WIDTH}u l={length}u ng=1 m=1"
    output = "Hout out 0 Vd 1"
    return "\n".join(sources + [device, output])


# The tolerances are far tighter than the default, so the sweep's central
# difference carries no solver noise at 1 mV steps.
OPTIONS = ".option reltol=1e-6 abstol=1e-15"


def sweep_deck(model, length):
    return f"""{model} L={length} um, Vgs sweep at |Vds| = {VDS} V
{OPTIONS}
{device(model, length)}
.control
dc Vgs 0 {SUPPLY} {STEP}
let id = abs(i(Vd))
wrdata sweep.txt id
.endc
.end
"""


# Gate capacitance
# Cgg comes from the AC gate current. The model's own cgg output leaves
# out the overlap capacitances, over a third of the total at low density.
def point_lines(index, vgs):
    return f"""
* point {index}
alter Vgs dc = {vgs:.6f}
op
let id_{index} = abs(i(Vd))
print id_{index}

ac lin 1 {AC_HZ:g} {AC_HZ:g}
let gm_{index} = abs(real(i(Vd)))
let cgg_{index} = -imag(i(Vgs)) / (2 * pi * {AC_HZ:g})
print gm_{index}
print cgg_{index}

noise v(out) Vgs {NOISE_SWEEP}
setplot previous
""" + "".join(f"let s{name}_{index} = inoise_spectrum[{position}]^2\nprint s{name}_{index}\n"
              for name, position in NOISE_INDEX.items()) + f"""
alter @Vgs[acmag] = 0
alter @Vd[acmag] = 1
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let gds_{index} = abs(real(i(Vd)))
print gds_{index}
alter @Vgs[acmag] = 1
alter @Vd[acmag] = 0
"""


def points_deck(model, length, biases):
    body = "".join(point_lines(index, vgs) for index, vgs in enumerate(biases))
    return f"""{model} L={length} um, bias points at |Vds| = {VDS} V
{OPTIONS}
{device(model, length)}
.control
{body}
.endc
.end
"""


# ==================================================================
# Bias points from the sweep
# ==================================================================

def read_sweep(path):
    voltages, currents = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields:
            voltages.append(float(fields[0]))
            currents.append(float(fields[1]))
    return voltages, currents


def bias_points(voltages, currents):
    """|Vgs| and gm/ID at each density, interpolated in log ID between sweep steps."""
    points = []
    for density in DENSITIES:
        target = density * 1e-6 * WIDTH
        high = next((index for index, current in enumerate(currents) if current >= target), None)
        if high is None or high < 2 or high > len(currents) - 2:
            raise StudyError(f"{density} uA/um is not inside the Vgs sweep")
        low = high - 1

        # gm is the sweep's central difference. The AC drain current, which is
        # the model's own gm, agrees within 0.02 % and is checked at every point.
        ratios = [(currents[index + 1] - currents[index - 1])
                  / (voltages[index + 1] - voltages[index - 1]) / currents[index]
                  for index in (low, high)]
        step = (math.log(target) - math.log(currents[low])) / (math.log(currents[high]) - math.log(currents[low]))
        vgs = voltages[low] + step * (voltages[high] - voltages[low])
        points.append((vgs, ratios[0] + step * (ratios[1] - ratios[0])))
    return points


# ==================================================================
# One device at one corner
# ==================================================================

def measure(model, corner, length):
    folder = STUDY / model / corner / f"l{length:g}"
    _, sweep_seconds = simulate(folder / "sweep", sweep_deck(model, length), "", corner, [])
    points = bias_points(*read_sweep(folder / "sweep" / "sweep.txt"))

    names = ["id", "gm", "cgg", "gds"] + [f"s{name}" for name in NOISE_INDEX]
    figures = [f"{name}_{index}" for index in range(len(points)) for name in names]
    deck = points_deck(model, length, [vgs for vgs, _ in points])
    values, point_seconds = simulate(folder / "points", deck, "", corner, figures)

    rows = []
    area = WIDTH * length
    where = f"{model} L={length:g} um at {corner}"
    for index, (density, (vgs, gm_id)) in enumerate(zip(DENSITIES, points)):
        value = {name: values[f"{name}_{index}"] for name in names}
        target = density * 1e-6 * WIDTH
        if abs(value["id"] / target - 1) > ID_AGREEMENT:
            raise StudyError(f"{where}: {value['id']:.4g} A at Vgs {vgs:.4f} V, {target:.4g} A wanted")
        if abs(value["gm"] / (gm_id * value["id"]) - 1) > GM_AGREEMENT:
            raise StudyError(f"{where}, {density} uA/um: AC gm {value['gm']:.4g} S, "
                             f"sweep gm {gm_id * value['id']:.4g} S")

        flicker = [value[name] - value["sfloor"] for name in ("s100hz", "s1khz")]
        if min(flicker) <= 0 or value["cgg"] <= 0:
            raise StudyError(f"{where}, {density} uA/um: no flicker above the floor or no gate capacitance")
        rows.append((model, corner, length, density, vgs, gm_id, value["gds"] / value["id"],
                     value["cgg"] * 1e15 / area, flicker[0] * area, math.log10(flicker[0] / flicker[1])))
    return rows, sweep_seconds + point_seconds


# ==================================================================
# Table
# ==================================================================

def text(value):
    return value if isinstance(value, str) else f"{value:.4g}"


def main():
    start = time.monotonic()
    jobs = [(model, corner, length) for model in MODELS for corner in CORNERS for length in LENGTHS]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: measure(*job), jobs))
    rows = [row for found, _ in results for row in found]

    lines = ["# Generated by studies/gmid.py; do not edit", ",".join(COLUMNS)]
    lines += [",".join(text(value) for value in row) for row in rows]
    TABLE.write_text("\n".join(lines) + "\n")

    print(f"{'model':<13} {'corner':<10} {'L':>4} {'ID/W':>5} {'Vgs':>7} {'gm/ID':>7} {'gds/ID':>8} "
          f"{'Cgg':>6} {'Svf*WL':>10} {'af':>6}")
    for row in rows:
        print(f"{row[0]:<13} {row[1]:<10} {row[2]:4g} {row[3]:5g} {row[4]:7.4f} {row[5]:7.3f} {row[6]:8.4f} "
              f"{row[7]:6.3f} {row[8]:10.4g} {row[9]:6.3f}")
    ngspice = sum(seconds for _, seconds in results)
    print(f"wrote {TABLE.relative_to(ROOT)}: {len(rows)} rows, {len(jobs) * 2} ngspice runs "
          f"({ngspice:.1f} s in ngspice, {time.monotonic() - start:.1f} s wall, {WORKERS} workers)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, subprocess.TimeoutExpired) as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        sys.exit(1)
