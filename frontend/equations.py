# ------------------------------------------------------------------
# equations.py   switched-capacitor integrator sizing equations
# ------------------------------------------------------------------
"""Feedback factor, load and noise of the low-power and conventional integrators.

The expressions are those of "Low-Power Switched-Capacitor Integrator
for Delta-Sigma ADCs" (Wang and Temes, sections II and III), with the
OTA's own input and output capacitance and the next stage's load added.
Ns = 1 is the conventional integrator, so every function serves both.
Capacitances are in farads, times in seconds, temperatures in degrees
Celsius and noise in volts rms, referred to the differential input.
"""

import math

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15


class SizingError(ValueError):
    pass


# ==================================================================
# Inputs
# ==================================================================

def _order(ns):
    if isinstance(ns, bool) or not isinstance(ns, int):
        raise SizingError(f"Ns must be a whole number, got {ns!r}")
    if ns < 1:
        raise SizingError(f"Ns must be at least 1, got {ns}")
    return ns


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise SizingError(f"{name} must be above 0, got {value!r}")
    return value


def _capacitance(name, value):
    value = _number(name, value)
    if value < 0:
        raise SizingError(f"{name} must not be negative, got {value!r}")
    return value


def _accuracy(value):
    value = _positive("accuracy", value)
    if value >= 1:
        raise SizingError(f"accuracy must lie under 1, got {value!r}")
    return value


# ==================================================================
# Capacitor network on phase 2
# ==================================================================

def integration_capacitance(ns, k, cs):
    """CI = Cs / (k Ns)."""
    return _positive("Cs", cs) / (_positive("k", k) * _order(ns))


def stack_capacitance(ns, cs):
    """The series stack of Ns units of Cs / Ns, Cs / Ns^2."""
    return _positive("Cs", cs) / _order(ns) ** 2


def _network(ns, k, cs, cin, csum):
    """CI and the virtual ground's capacitance: the stack, the OTA input and wiring."""
    ci = integration_capacitance(ns, k, cs)
    node = stack_capacitance(ns, cs) + _capacitance("cin", cin) + _capacitance("csum", csum)
    return ci, node


def feedback_factor(ns, k, cs, cin=0.0, csum=0.0):
    """CI over all the capacitance on the virtual ground.

    CIN is the OTA's input capacitance and CSUM the wiring on the
    virtual ground. Without them this is Ns / (Ns + k).
    """
    ci, node = _network(ns, k, cs, cin, csum)
    return ci / (ci + node)


def load_capacitance(ns, k, cs, cnext=0.0, cin=0.0, csum=0.0, cout=0.0):
    """Capacitance that the OTA output drives on phase 2.

    CI in series with the virtual ground's capacitance, plus the next
    stage's CNEXT and the OTA's own COUT. Without them this is
    Cs / (Ns (Ns + k)).
    """
    ci, node = _network(ns, k, cs, cin, csum)
    return ci * node / (ci + node) + _capacitance("cnext", cnext) + _capacitance("cout", cout)


def load_over_feedback(ns, k, cs, cnext=0.0, cin=0.0, csum=0.0, cout=0.0):
    """CL / beta, to which the gm that a settling time needs is proportional."""
    return (load_capacitance(ns, k, cs, cnext, cin, csum, cout)
            / feedback_factor(ns, k, cs, cin, csum))


# ==================================================================
# Settling
# ==================================================================

def linear_gm(ns, k, cs, time, cnext=0.0, cin=0.0, csum=0.0, cout=0.0, accuracy=1e-3):
    """gm that settles to ACCURACY in TIME by a single pole alone."""
    time = _positive("time", time)
    constants = -math.log(_accuracy(accuracy))
    return constants * load_over_feedback(ns, k, cs, cnext, cin, csum, cout) / time


def slew_current(ns, k, cs, step, time, cnext=0.0, cin=0.0, csum=0.0, cout=0.0):
    """Current of one output that slews its share of STEP in TIME alone.

    STEP is the differential output step, so each output moves half of
    it through the phase-2 load.
    """
    step = _positive("step", step)
    time = _positive("time", time)
    return load_capacitance(ns, k, cs, cnext, cin, csum, cout) * step / 2 / time


def current_ratio(ns, k, cs, cnext=0.0, cin=0.0, csum=0.0, cout=0.0):
    """gm of the conventional integrator over that of the Ns one, for linear settling.

    Both have the same Cs, k, next-stage load and parasitics. Without
    them this is Ns^2.
    """
    conventional = load_over_feedback(1, k, cs, cnext, cin, csum, cout)
    return conventional / load_over_feedback(ns, k, cs, cnext, cin, csum, cout)


# ==================================================================
# Noise
# ==================================================================

def _temperature(celsius):
    celsius = _number("temperature", celsius)
    if celsius <= -KELVIN:
        raise SizingError(f"temperature must lie above absolute zero, got {celsius!r} C")
    return celsius + KELVIN


def ktc_noise(cs, osr, celsius):
    """In-band kT/C noise, sqrt(4 kT / (OSR Cs)), both sides and both phases."""
    osr = _positive("OSR", osr)
    return math.sqrt(4 * BOLTZMANN * _temperature(celsius) / (osr * _positive("Cs", cs)))


def ota_noise_budget(total, cs, osr, celsius):
    """OTA noise left under TOTAL after the kT/C part."""
    total = _positive("total", total)
    ktc = ktc_noise(cs, osr, celsius)
    if ktc >= total:
        raise SizingError(f"kT/C noise {ktc * 1e6:.2f} uVrms already reaches the total {total * 1e6:.2f} uVrms")
    return math.sqrt(total ** 2 - ktc ** 2)


def sampled_thermal_noise(density, gm, ns, k, cs, osr, cnext=0.0, cin=0.0, csum=0.0, cout=0.0):
    """In-band input-referred part of the OTA's white noise.

    DENSITY is the OTA's differential input-referred density in V/rtHz.
    The virtual ground follows it through the closed loop, whose noise
    bandwidth is beta gm / (4 CL), and the stack charges with it at the
    end of phase 2. That charge is Cs / Ns^2 times the sample against
    Ns times the input for the signal, so the sample is divided by Ns,
    and the white samples keep 1 / OSR of their power in band.
    """
    density = _positive("density", density)
    gm = _positive("gm", gm)
    osr = _positive("OSR", osr)
    bandwidth = gm / (4 * load_over_feedback(ns, k, cs, cnext, cin, csum, cout))
    return density * math.sqrt(bandwidth / osr) / _order(ns)


def total_noise(*parts):
    """Root of the sum of squares."""
    return math.sqrt(sum(_capacitance("noise", part) ** 2 for part in parts))
