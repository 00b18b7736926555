# ------------------------------------------------------------------
# ota_model.py   OTA settling, current and noise predictions
# ------------------------------------------------------------------
"""Predictions for the folded-cascode OTA from its sizes and the hv MOS table.

Currents follow from ibias and the mirror ratios, gm and gate
capacitance from the table of studies/gmid.py at each device's current
density, and settling from a half-circuit model of the phase-2 network
with a tanh-limited input pair. The model has one pole, so the folding
node's pole and the output conductance are left out.
"""

import math

from frontend import devices_table, equations

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# Thermal noise factor of a saturated device, drain current noise 4 kT gamma gm
GAMMA = 2 / 3

# Flicker band
BAND = (20.0, 20e3)

# Parasitic estimates, per side, before any layout
# The wiring values are the loop bench's cwx and cwo. The output's own
# 5.3 fF is the schematic's drain capacitance at slow-hot from an AC
# current into outp with every other net held.
WIRING_SUM_F = 20e-15
WIRING_OUT_F = 30e-15
DEVICE_OUT_F = 5.3e-15

# Phase-2 step and timing of the step bench
PHASE     = 175e-9
EDGE      = 1e-9
STEP      = 0.5
ACCURACY  = 1e-3
TIME_STEP = 10e-12
DEADLINE  = 150e-9


# ==================================================================
# Operating point
# ==================================================================

def _device(model, corner, length, current, width):
    """gm, gate capacitance and flicker of one device at its density."""
    density = current * 1e6 / width
    look = lambda column: devices_table.lookup(model, corner, length, density, column)
    return {
        "gm":      look("gm_id") * current,
        "cgg":     look("cgg_ff_um2") * 1e-15 * width * length,
        "svf":     look("svf_100hz") / (width * length),
        "af":      look("af"),
        "density": density,
    }


def operating_point(sizes, corner, in_width_scale=1.0):
    """Currents, gm and input capacitance of the OTA at CORNER.

    IN_WIDTH_SCALE scales the input pair's width (0.5 for the
    half-width pair).
    """
    ibias = sizes["ota_ibias_ua"] * 1e-6
    feed = sizes["ota_feed_ratio"] * ibias
    tail = sizes["ota_tail_ratio"] * ibias
    sink = sizes["ota_sink_ratio"] * ibias
    source = sizes["ota_src_ratio"] * ibias
    width = sizes["ota_in_w"] * in_width_scale

    pair = _device(NMOS, corner, sizes["ota_in_l"], tail / 2, width)
    sources = _device(PMOS, corner, sizes["ota_src_l"], source, sizes["ota_src_w"])
    sinks = _device(NMOS, corner, sizes["ota_sink_l"], sink, sizes["ota_sink_w"])
    return {
        "ibias":   ibias,
        "tail":    tail,
        "sink":    sink,
        "source":  source,
        "supply":  2 * source + 2 * ibias + 2 * feed,
        "gm":      pair["gm"],
        "cin":     pair["cgg"],
        "pair":    pair,
        "sources": sources,
        "sinks":   sinks,
    }


# ==================================================================
# Settling
# ==================================================================

def settling_time(point, design, csum=WIRING_SUM_F, cout=WIRING_OUT_F + DEVICE_OUT_F):
    """Time from phase-2 start until the differential output stays within 0.1 % of STEP.

    One side of the phase-2 network: the stack's far plate rises by
    Ns STEP / (2 k) over EDGE, the virtual ground carries the stack, the
    OTA's input capacitance and CSUM, and CI joins it to the output,
    which carries CNEXT and COUT. The OTA gives -(Itail / 2) tanh(2 gm
    x / Itail) into the output for a virtual-ground deviation x.
    DESIGN holds ns, k, cs and cnext (frontend.sizing.INTEGRATOR).
    Returns the time in seconds, or PHASE when the output has not
    reached STEP within 5 %.
    """
    ns, k, cs, cnext = design["ns"], design["k"], design["cs"], design["cnext"]
    ci = equations.integration_capacitance(ns, k, cs)
    stack = equations.stack_capacitance(ns, cs)
    node = stack + point["cin"] + csum
    load = cnext + cout
    limit = point["tail"] / 2
    gm = point["gm"]
    rise = ns * STEP / (2 * k)

    # Node equations, solved for the two derivatives
    determinant = (node + ci) * (load + ci) - ci * ci
    x = out = 0.0
    trace = []
    steps = round(PHASE / TIME_STEP)

    def slopes(x, t):
        drive = rise / EDGE if t < EDGE else 0.0
        current = -limit * math.tanh(gm * x / limit)
        dx = ((load + ci) * stack * drive + ci * current) / determinant
        dout = (ci * stack * drive + (node + ci) * current) / determinant
        return dx, dout

    for index in range(steps):
        t = index * TIME_STEP
        k1 = slopes(x, t)
        k2 = slopes(x + k1[0] * TIME_STEP / 2, t + TIME_STEP / 2)
        k3 = slopes(x + k2[0] * TIME_STEP / 2, t + TIME_STEP / 2)
        k4 = slopes(x + k3[0] * TIME_STEP, t + TIME_STEP)
        x += TIME_STEP * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0]) / 6
        out += TIME_STEP * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1]) / 6
        trace.append(out)

    # The differential output is twice one side's
    final = 2 * abs(trace[-1])
    if abs(final - STEP) > 0.05 * STEP:
        return PHASE
    band = ACCURACY * STEP
    last = 0
    for index, value in enumerate(trace):
        if abs(2 * abs(value) - final) > band:
            last = index + 1
    return last * TIME_STEP


def least_ibias(sizes, corner, target, design, low=0.3, high=3.0):
    """ibias in uA at which the predicted settling time at CORNER equals TARGET."""
    def time(ibias):
        return settling_time(operating_point(dict(sizes, ota_ibias_ua=ibias), corner), design)

    if time(high) > target:
        raise equations.SizingError(f"ibias {high} uA does not settle in {target * 1e9:.0f} ns at {corner}")
    if time(low) <= target:
        raise equations.SizingError(f"ibias {low} uA already settles in {target * 1e9:.0f} ns at {corner}")
    for _ in range(30):
        middle = (low + high) / 2
        if time(middle) > target:
            low = middle
        else:
            high = middle
    return high


# ==================================================================
# Noise
# ==================================================================

def thermal_density(point, celsius):
    """Differential input-referred white density in V/rtHz.

    The input pair, the PMOS sources and the NMOS sinks count, each
    pair referred to the input through its gm over the pair's; the
    cascodes add little.
    """
    gm = point["gm"]
    factor = 1 + point["sources"]["gm"] / gm + point["sinks"]["gm"] / gm
    kelvin = celsius + equations.KELVIN
    return math.sqrt(2 * 4 * equations.BOLTZMANN * kelvin * GAMMA / gm * factor)


def _band_integral(svf, af):
    low, high = BAND
    if abs(af - 1) < 1e-6:
        return svf * 100 * math.log(high / low)
    return svf * 100 ** af * (high ** (1 - af) - low ** (1 - af)) / (1 - af)


def flicker_noise(point):
    """Differential input-referred flicker from 20 Hz to 20 kHz, in V rms."""
    gm = point["gm"]
    power = 0.0
    for name in ("pair", "sources", "sinks"):
        device = point[name]
        weight = (device["gm"] / gm) ** 2
        power += 2 * weight * _band_integral(device["svf"], device["af"])
    return math.sqrt(power)


def noise(point, celsius, design, csum=WIRING_SUM_F, cout=WIRING_OUT_F + DEVICE_OUT_F):
    """In-band noise parts referred to the integrator's differential input, in V rms."""
    ns, k, cs, osr, cnext = design["ns"], design["k"], design["cs"], design["osr"], design["cnext"]
    density = thermal_density(point, celsius)
    ktc = equations.ktc_noise(cs, osr, celsius)
    thermal = equations.sampled_thermal_noise(density, point["gm"], ns, k, cs, osr,
                                              cnext, point["cin"], csum, cout)
    flicker = flicker_noise(point) / ns
    return {
        "density": density,
        "ktc":     ktc,
        "thermal": thermal,
        "flicker": flicker,
        "total":   equations.total_noise(ktc, thermal, flicker),
    }
