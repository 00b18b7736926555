# ------------------------------------------------------------------
# sizing.py   device sizes of every cell, one source
# ------------------------------------------------------------------
"""Sizes for schematics and layouts.

Widths and lengths are in micrometres. A MOS width is the total width
of all fingers, as the kit's xschem symbols take it; the layout divides
it by the finger count. The same values are written as the Tcl array
``size`` that xschem reads at netlist time.
"""

import argparse
import math
import sys
from pathlib import Path

from frontend import equations, ota_model

from sg13hv.caparray import dummy_units
from sg13hv.mim import side_for
from sg13hv.mirror import reference_units
from sg13hv.pair import UNIT_FINGERS

# Transmission-gate switch, sampling-switch size
# The dummies are half the main devices on the output side, so each
# takes half the channel charge that the main device releases. The
# widths trade the hold step's spread over the signal range, which grows
# faster than the width, against the on-resistance at slow-hot.
SWITCH = {
    "switch_nmos_w":          1.04,
    "switch_nmos_l":          0.45,
    "switch_nmos_fingers":    2,
    "switch_pmos_w":          2.08,
    "switch_pmos_l":          0.40,
    "switch_pmos_fingers":    2,
}

# Guard-ring test cells
GUARD = {
    "guard_ptap_nmos_w":        4.0,
    "guard_ptap_nmos_l":        1.0,
    "guard_ptap_nmos_fingers":  4,
    "guard_nwell_pmos_w":       4.0,
    "guard_nwell_pmos_l":       1.0,
    "guard_nwell_pmos_fingers": 4,
}

# Differential pair test cell, the size expected for the OTA's input pair
# Widths are per side. One dummy finger sits at each end of the row.
PAIR = {
    "pair_w":        40.0,
    "pair_l":        1.0,
    "pair_fingers":  8,
}

# Cascoded mirror test cell, hv NMOS 1:4
# Widths are the reference device's. The output device is ratio times as
# wide, in the mirror row and in the cascode row.
MIRROR = {
    "mirror_w":      4.0,
    "mirror_l":      2.0,
    "cascode_w":     4.0,
    "cascode_l":     1.0,
    "mirror_ratio":  4,
}


# Unit-capacitor array test cell: one side of the integrator
# Two 0.5 pF sampling capacitors and the 1 pF integration capacitor, from
# 0.125 pF units. The unit side holds 125 fF at cap_typ with the model's
# perimeter term.
CAP_ARRAY = {
    "cap_unit_w":     side_for(125.0),
    "cap_cs1_units":  4,
    "cap_cs2_units":  4,
    "cap_ci_units":   8,
}

# Series-parallel Ns cell test cell: Ns = 2 units of 0.5 pF
NS_CAP = {
    "ns_order":   2,
    "ns_unit_w":  side_for(500.0),
}

ARRAY_CAPACITORS = ("cs1", "cs2", "ci")

# Low-power integrator cell
# CI is drawn as units of the Ns cell's size, so the gain Cs/(Ns CI) is
# a ratio of equal units. The CMFB's coupling and refresh capacitors are
# one small unit each, on every side.
INTEGRATOR_CELL = {
    "int_ci_units":  2,
    "int_ci_w":      NS_CAP["ns_unit_w"],
    "cmfb_cap_w":    side_for(50.0),
}

# Operating point of the integrators
# Capacitances in farads. The specification's noise is 25 uVrms, and the
# design keeps 10 % under it.
INTEGRATOR = {
    "ns":        2,
    "k":         0.5,
    "cs":        1e-12,
    "cnext":     0.25e-12,
    "osr":       64,
    "settle_s":  150e-9,
    "noise_v":   22.5e-6,
}

CORNER_TEMPERATURES = {"typical": 27, "slow_hot": 85, "fast_cold": -40}

# Folded-cascode OTA of the low-power integrator
# Every current is a multiple of ibias. The NMOS reference and its
# cascode set the tail, the sinks and the leg that feeds the PMOS
# reference; the PMOS sources are a multiple of that reference and take
# cmc, the common-mode control, on their gates. The two long diodes set
# the cascode gates (vbnc, vbpc) from legs at half the reference current.
OTA = {
    "ota_ibias_ua":     1.05,
    "ota_in_w":         40.0,
    "ota_in_l":         1.0,
    "ota_in_fingers":   8,
    "ota_ref_w":        2.0,
    "ota_ref_l":        4.0,
    "ota_refc_w":       1.0,
    "ota_refc_l":       1.0,
    "ota_tail_ratio":   8,
    "ota_sink_ratio":   4,
    "ota_pref_w":       3.0,
    "ota_pref_l":       4.0,
    "ota_prefc_w":      0.75,
    "ota_prefc_l":      1.0,
    "ota_src_ratio":    8,
    "ota_vbnc_w":       0.5,
    "ota_vbnc_l":       16.0,
    "ota_vbpc_w":       0.5,
    "ota_vbpc_l":       16.0,
    "ota_feed_ratio":   0.5,
    "ota_start_w":      0.5,
    "ota_start_l":      2.0,
}

# Fingers of the wide devices, for finger widths of 8 um at most
OTA_FINGERS = {"tail": 2, "src": 4}


def _with_dummies(sizes):
    result = dict(sizes)
    for kind in ("nmos", "pmos"):
        fingers = sizes[f"switch_{kind}_fingers"]
        if fingers % 2:
            raise ValueError(f"switch {kind} needs an even finger count for a half-size dummy, got {fingers}")
        result[f"switch_dummy_{kind}_w"] = sizes[f"switch_{kind}_w"] / 2
        result[f"switch_dummy_{kind}_l"] = sizes[f"switch_{kind}_l"]
        result[f"switch_dummy_{kind}_fingers"] = fingers // 2
    return result


def _pair(sizes):
    result = dict(sizes)
    fingers = sizes["pair_fingers"]
    result["pair_dummy_w"] = 2 * sizes["pair_w"] / fingers
    result["pair_dummy_l"] = sizes["pair_l"]
    result["pair_dummy_fingers"] = 2
    return result


def _mirror(sizes):
    """Schematic devices of the mirror: reference, output and end dummies."""
    result = dict(sizes)
    ratio = sizes["mirror_ratio"]
    units = reference_units(ratio)
    for row in ("mirror", "cascode"):
        unit = sizes[f"{row}_w"] / units
        length = sizes[f"{row}_l"]
        for device, count in (("ref", units), ("out", units * ratio)):
            result[f"{row}_{device}_w"] = unit * count
            result[f"{row}_{device}_l"] = length
            result[f"{row}_{device}_fingers"] = UNIT_FINGERS * count
        result[f"{row}_dummy_w"] = 2 * unit / UNIT_FINGERS
        result[f"{row}_dummy_l"] = length
        result[f"{row}_dummy_fingers"] = 2
    return result


def array_capacitors(sizes=None):
    """Capacitors of the array test cell as (name, units) pairs."""
    sizes = sizes or CAP_ARRAY
    return [(name, sizes[f"cap_{name}_units"]) for name in ARRAY_CAPACITORS]


def _array(sizes):
    result = dict(sizes)
    result["cap_dummy_units"] = dummy_units(array_capacitors(sizes))
    return result


def _ota(sizes):
    """Schematic devices of the OTA: every width follows from the reference rows."""
    result = dict(sizes)
    rows = {
        # name: (reference row, multiple)
        "tail":   ("ref",   sizes["ota_tail_ratio"]),
        "sink":   ("ref",   sizes["ota_sink_ratio"]),
        "nleg":   ("ref",   1),
        "nfeed":  ("ref",   sizes["ota_feed_ratio"]),
        "src":    ("pref",  sizes["ota_src_ratio"]),
        "pfeed":  ("pref",  sizes["ota_feed_ratio"]),
    }
    cascodes = {"tail": "ref", "sink": "ref", "nleg": "ref", "src": "pref"}
    for name, (reference, multiple) in rows.items():
        result[f"ota_{name}_w"] = sizes[f"ota_{reference}_w"] * multiple
        result[f"ota_{name}_l"] = sizes[f"ota_{reference}_l"]
        result[f"ota_{name}_fingers"] = OTA_FINGERS.get(name, 1)
        if name in cascodes:
            result[f"ota_{name}c_w"] = sizes[f"ota_{reference}c_w"] * multiple
            result[f"ota_{name}c_l"] = sizes[f"ota_{reference}c_l"]
            result[f"ota_{name}c_fingers"] = 1
    for name in ("ref", "refc", "pref", "prefc", "vbnc", "vbpc", "start"):
        result[f"ota_{name}_fingers"] = 1
    return result


def sizes():
    """Every size of the project, by name."""
    result = {}
    result.update(_with_dummies(SWITCH))
    result.update(GUARD)
    result.update(_pair(PAIR))
    result.update(_mirror(MIRROR))
    result.update(_array(CAP_ARRAY))
    result.update(NS_CAP)
    result.update(_ota(OTA))
    result.update(INTEGRATOR_CELL)
    return result


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.4g}"


def tcl_array(values):
    lines = ["# Generated by frontend/sizing.py; do not edit"]
    for name in sorted(values):
        lines.append(f"set ::size({name}) {format_value(values[name])}")
    return "\n".join(lines) + "\n"


# ==================================================================
# OTA checks and the sizing report
# ==================================================================

def ota_parasitics(point):
    """Input, virtual-ground wiring and output capacitance of one side."""
    return {"cin": point["cin"], "csum": ota_model.WIRING_SUM_F,
            "cout": ota_model.WIRING_OUT_F + ota_model.DEVICE_OUT_F}


def check_ota(values=None):
    """Return the OTA's problems against its currents, settling and noise; empty when sound."""
    values = values or sizes()
    design = INTEGRATOR
    problems = []

    # Current balance at the folding nodes
    source = values["ota_src_ratio"]
    needed = values["ota_tail_ratio"] / 2 + values["ota_sink_ratio"]
    if not math.isclose(source, needed):
        problems.append(f"PMOS sources carry {source} ibias, the tail half and a sink {needed}")
    if values["ota_sink_ratio"] < values["ota_tail_ratio"] / 2:
        problems.append("sinks under half the tail cut the output branch off while slewing")

    # Settling and noise at slow-hot
    point = ota_model.operating_point(values, "slow_hot")
    settle = ota_model.settling_time(point, design)
    if settle >= design["settle_s"]:
        problems.append(f"predicted settling {settle * 1e9:.1f} ns at slow_hot reaches {design['settle_s'] * 1e9:.0f} ns")
    hot = CORNER_TEMPERATURES["slow_hot"]
    parts = ota_model.noise(point, hot, design)
    budget = equations.ota_noise_budget(design["noise_v"], design["cs"], design["osr"], hot)
    ota = equations.total_noise(parts["thermal"], parts["flicker"])
    if ota > budget:
        problems.append(f"predicted OTA noise {ota * 1e6:.2f} uVrms at slow_hot over its budget {budget * 1e6:.2f}")
    return problems


def report():
    """The sizing table as text."""
    design = INTEGRATOR
    values = sizes()
    ns, k, cs, cnext = design["ns"], design["k"], design["cs"], design["cnext"]
    lines = []

    def row(name, low_power, conventional, unit):
        lines.append(f"{name:<40} {low_power:>12} {conventional:>12}  {unit}")

    point = ota_model.operating_point(values, "slow_hot")
    strays = ota_parasitics(point)

    # Capacitor network
    lines.append(f"{'Integrators':<40} {'Ns = ' + str(ns):>12} {'Ns = 1':>12}")
    row("CI", f"{equations.integration_capacitance(ns, k, cs) * 1e12:.3f}",
        f"{equations.integration_capacitance(1, k, cs) * 1e12:.3f}", "pF")
    row("feedback factor, no parasitics", f"{equations.feedback_factor(ns, k, cs):.3f}",
        f"{equations.feedback_factor(1, k, cs):.3f}", "")
    row("feedback factor, OTA and wiring", f"{equations.feedback_factor(ns, k, cs, strays['cin'], strays['csum']):.3f}",
        f"{equations.feedback_factor(1, k, cs, strays['cin'], strays['csum']):.3f}", "")
    row("load, no parasitics", f"{equations.load_capacitance(ns, k, cs) * 1e12:.3f}",
        f"{equations.load_capacitance(1, k, cs) * 1e12:.3f}", "pF")
    row("load with Cnext, OTA and wiring", f"{equations.load_capacitance(ns, k, cs, cnext, **strays) * 1e12:.3f}",
        f"{equations.load_capacitance(1, k, cs, cnext, **strays) * 1e12:.3f}", "pF")
    time = design["settle_s"]
    row("gm for 0.1 % in 150 ns, linear only", f"{equations.linear_gm(ns, k, cs, time, cnext, **strays) * 1e6:.1f}",
        f"{equations.linear_gm(1, k, cs, time, cnext, **strays) * 1e6:.1f}", "uS")
    row("slew current for 0.5 V in 150 ns, alone", f"{equations.slew_current(ns, k, cs, 0.5, time, cnext, **strays) * 1e6:.2f}",
        f"{equations.slew_current(1, k, cs, 0.5, time, cnext, **strays) * 1e6:.2f}", "uA")
    lines.append("")
    lines.append(f"{'predicted current ratio, no load':<40} {equations.current_ratio(ns, k, cs):>12.3f}")
    lines.append(f"{'predicted current ratio, Cnext':<40} {equations.current_ratio(ns, k, cs, cnext):>12.3f}")
    lines.append(f"{'predicted current ratio, Cnext and OTA':<40} {equations.current_ratio(ns, k, cs, cnext, **strays):>12.3f}")

    # Noise budget
    lines.append("")
    for celsius in (CORNER_TEMPERATURES["typical"], CORNER_TEMPERATURES["slow_hot"]):
        lines.append(f"{f'kT/C noise at {celsius} C':<40} {equations.ktc_noise(cs, design['osr'], celsius) * 1e6:>12.2f}  uVrms")
    budget = equations.ota_noise_budget(design["noise_v"], cs, design["osr"], CORNER_TEMPERATURES["slow_hot"])
    lines.append(f"{'OTA budget under 22.5 uVrms at 85 C':<40} {budget * 1e6:>12.2f}  uVrms")

    # OTA at the three corners
    lines.append("")
    lines.append(f"{'OTA':<40} {'typical':>12} {'slow_hot':>12} {'fast_cold':>12}")
    points = {corner: ota_model.operating_point(values, corner) for corner in CORNER_TEMPERATURES}
    parts = {corner: ota_model.noise(points[corner], celsius, design) for corner, celsius in CORNER_TEMPERATURES.items()}

    def corner_row(name, figure, unit):
        cells = " ".join(f"{figure(corner):>12.2f}" for corner in CORNER_TEMPERATURES)
        lines.append(f"{name:<40} {cells}  {unit}")

    corner_row("supply, bias branches included", lambda corner: points[corner]["supply"] * 1e6, "uA")
    corner_row("tail current", lambda corner: points[corner]["tail"] * 1e6, "uA")
    corner_row("input pair gm", lambda corner: points[corner]["gm"] * 1e6, "uS")
    corner_row("input capacitance", lambda corner: points[corner]["cin"] * 1e15, "fF")
    corner_row("settling, full-width pair", lambda corner: ota_model.settling_time(points[corner], design) * 1e9, "ns")
    corner_row("settling, half-width pair",
               lambda corner: ota_model.settling_time(ota_model.operating_point(values, corner, 0.5), design) * 1e9, "ns")
    corner_row("thermal density, OTA input", lambda corner: parts[corner]["density"] * 1e9, "nV/rtHz")
    corner_row("flicker 20 Hz to 20 kHz, OTA input", lambda corner: ota_model.flicker_noise(points[corner]) * 1e6, "uVrms")
    corner_row("kT/C in band", lambda corner: parts[corner]["ktc"] * 1e6, "uVrms")
    corner_row("OTA thermal in band, input", lambda corner: parts[corner]["thermal"] * 1e6, "uVrms")
    corner_row("OTA flicker in band, input", lambda corner: parts[corner]["flicker"] * 1e6, "uVrms")
    corner_row("in-band noise, input", lambda corner: parts[corner]["total"] * 1e6, "uVrms")
    hot = CORNER_TEMPERATURES["slow_hot"]
    half = ota_model.noise(ota_model.operating_point(values, "slow_hot", 0.5), hot, design)
    lines.append(f"{'in-band noise, half-width pair, slow_hot':<40} {half['total'] * 1e6:>25.2f}  uVrms")

    # Least current
    lines.append("")
    least = ota_model.least_ibias(values, "slow_hot", time, design)
    margin = ota_model.least_ibias(values, "slow_hot", time * 0.85, design)
    lines.append(f"{'ibias, design':<40} {values['ota_ibias_ua']:>12.3f}  uA")
    lines.append(f"{'ibias predicted for 150 ns at slow_hot':<40} {least:>12.3f}  uA")
    lines.append(f"{'ibias predicted for 127.5 ns (15 %)':<40} {margin:>12.3f}  uA")
    problems = check_ota(values)
    lines.append("")
    lines.append("OTA checks: " + ("pass" if not problems else "; ".join(problems)))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the size array for xschem, or print the sizing report")
    parser.add_argument("output", type=Path, nargs="?")
    parser.add_argument("--report", action="store_true", help="print the integrator and OTA sizing table")
    arguments = parser.parse_args(argv)
    if arguments.report:
        sys.stdout.write(report())
    if arguments.output is not None:
        arguments.output.parent.mkdir(parents=True, exist_ok=True)
        arguments.output.write_text(tcl_array(sizes()))
    if arguments.output is None and not arguments.report:
        parser.error("give an output file, --report, or both")
    return 0


if __name__ == "__main__":
    sys.exit(main())
