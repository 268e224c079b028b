# ----------------------------------------------------------------------------
# relations.py  relations of the switched-capacitor notes
# ----------------------------------------------------------------------------
# Every docstring names its section of Switched Capacitor Circuits (lecture
# notes). Values are in SI units throughout.
import math

from ..errors import GonlayError
from ..units import finite, fraction, positive

BOLTZMANN    = 1.380649e-23     # J/K
ZERO_CELSIUS = 273.15           # K


# ----------------------------------------------------------------------------
# argument checks
# ----------------------------------------------------------------------------
def _non_negative(name, value):
    number = finite(value, name)
    if number < 0:
        raise GonlayError(f"{name} must not be negative, not {number:.12g}")
    return number


def _portion(name, value):
    number = finite(value, name)
    if not 0 < number <= 1:
        raise GonlayError(f"{name} must lie above 0 and at most 1, not {number:.12g}")
    return number


# ----------------------------------------------------------------------------
# switches and sampling
# ----------------------------------------------------------------------------
def equivalent_resistance(c, fs):
    """R_eq = 1 / (C fs), section Introduction."""
    return 1 / (positive(c, "c") * positive(fs, "fs"))


def time_constants(eps):
    """ln(1/eps) time constants to settle within eps, section Simple Calculations."""
    return math.log(1 / fraction(eps, "eps"))


def settling_time(ron, c, eps):
    """ts = Ron C ln(1/eps), section Simple Calculations."""
    return positive(ron, "ron") * positive(c, "c") * time_constants(eps)


def ron_max(c, ts, eps):
    """Largest Ron that settles C within eps in ts, section Simple Calculations."""
    return positive(ts, "ts") / (positive(c, "c") * time_constants(eps))


def feedthrough_step(cov, c, swing):
    """Clock step coupled through Cov onto C, section Simple Calculations."""
    cov = positive(cov, "cov")
    return finite(swing, "swing") * cov / (cov + positive(c, "c"))


def injection_step(charge, c, share=0.5):
    """Step on C from its share of the channel charge, section Simple Calculations."""
    return _portion("share", share) * finite(charge, "charge") / positive(c, "c")


# ----------------------------------------------------------------------------
# opamp gain and settling
# ----------------------------------------------------------------------------
def feedback_factor(c1, c2, cin=0.0):
    """alpha = C2 / (C2 + C1 + Cin) in phase 2, section Switched Capacitor OPAMP Requirements."""
    c2 = positive(c2, "c2")
    return c2 / (c2 + positive(c1, "c1") + _non_negative("cin", cin))


def static_gain_min(alpha, eps):
    """A0 > 1 / (alpha eps), section Switched Capacitor OPAMP Requirements."""
    return 1 / (_portion("alpha", alpha) * fraction(eps, "eps"))


def static_error(a0, alpha):
    """Exact static error 1 / (1 + alpha A0), section Switched Capacitor OPAMP Requirements."""
    return 1 / (1 + _portion("alpha", alpha) * positive(a0, "a0"))


def gbw_min(fc, alpha, eps_d):
    """GBW > fc / (pi alpha) ln(1/eps_d), section Switched Capacitor OPAMP Requirements."""
    # settling gets half a clock period, ts = 1 / (2 fc)
    return positive(fc, "fc") / (math.pi * _portion("alpha", alpha)) * time_constants(eps_d)


def dynamic_error(gbw, alpha, ts):
    """eps_d = exp(-alpha 2 pi GBW ts), section Switched Capacitor OPAMP Requirements."""
    return math.exp(-_portion("alpha", alpha) * 2 * math.pi * positive(gbw, "gbw") * positive(ts, "ts"))


# ----------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------
def sampled_noise(c, gbw, fc, temp_c=27.0):
    """Folded noise kT/C GBW / (fc/2) in V^2, section Switched Capacitor Noise."""
    kelvin = finite(temp_c, "temp_c") + ZERO_CELSIUS
    if kelvin <= 0:
        raise GonlayError(f"temp_c must lie above absolute zero, not {temp_c:.12g}")
    return BOLTZMANN * kelvin / positive(c, "c") * positive(gbw, "gbw") / (positive(fc, "fc") / 2)


# ----------------------------------------------------------------------------
# integrator frequency response
# ----------------------------------------------------------------------------
def sinc(x):
    """sin(x) / x, 1 at 0, section Switched Capacitor Integrator."""
    x = finite(x, "x")
    return 1.0 if x == 0 else math.sin(x) / x


def half_delay_magnitude(omega_t):
    """Magnitude (wT/2) / sin(wT/2) of the half-delay integrator, section Switched Capacitor Integrator."""
    # above wT = pi the input lies beyond half the clock frequency and aliases
    omega_t = _non_negative("omega_t", omega_t)
    if omega_t > math.pi:
        raise GonlayError(f"omega_t must not exceed pi (half the clock frequency), not {omega_t:.12g}")
    return 1 / sinc(omega_t / 2)
