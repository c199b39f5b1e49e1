"""Design equations of the sizing tool, in SI units"""

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
FLICKER_REFERENCE_HZ = 1e3


def number(name, value):
    """Return value as a float array of finite numbers, or raise ValueError."""
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number, not {value!r}") from error
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return array


def checked(name, value, allow_zero=False):
    """Return value as a float array, or raise ValueError unless every element is finite and above zero."""
    array = number(name, value)
    if np.any(array < 0) or (not allow_zero and np.any(array == 0)):
        bound = "zero or above" if allow_zero else "above zero"
        raise ValueError(f"{name} must be {bound}, got {value!r}")
    return array


def whole(name, value):
    """Return a finger count as a float array, or raise ValueError unless it is a whole number above zero."""
    array = checked(name, value)
    if np.any(array != np.round(array)):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    return array


# Temperature

def kelvin(celsius):
    """Return the absolute temperature of a temperature in degrees Celsius."""
    return checked("temperature in kelvin", number("temperature in Celsius", celsius) + ZERO_CELSIUS)[()]


def thermal_voltage(kelvin):
    """Return kT/q in V."""
    return BOLTZMANN * checked("temperature", kelvin) / CHARGE


# Transconductance

def transconductance(gm_over_id, drain_current):
    """Return gm in S from gm/ID in 1/V and the drain current in A."""
    return checked("gm/ID", gm_over_id) * checked("drain current", drain_current)


# Channel thermal noise

def thermal_current_noise(gm, gamma, kelvin):
    """Return the drain current noise 4 k T gamma gm in A^2/Hz."""
    return 4 * BOLTZMANN * checked("temperature", kelvin) * checked("gamma", gamma) * checked("gm", gm)


def shot_current_noise(drain_current):
    """Return the shot noise 2 q ID in A^2/Hz, the channel noise of a device in weak inversion."""
    return 2 * CHARGE * checked("drain current", drain_current)


def thesis_gamma(gmb, gm):
    """Return the gamma of the thesis form (8/3) k T gm (1 + gmb/gm), which is (2/3)(1 + gmb/gm)."""
    return 2 / 3 * (1 + checked("gmb", gmb, allow_zero=True) / checked("gm", gm))


def input_thermal_noise(gm, gamma, kelvin):
    """Return one device's thermal noise referred to its gate, 4 k T gamma / gm in V^2/Hz."""
    return thermal_current_noise(gm, gamma, kelvin) / checked("gm", gm) ** 2


def pair_input_noise(gm, gamma, kelvin):
    """Return the white input noise of a differential pair, 8 k T gamma / gm in V^2/Hz, for one device's gm."""
    return 2 * input_thermal_noise(gm, gamma, kelvin)


# Flicker noise

def flicker_current_noise(gm, nf, width_m, length_m, frequency_hz, exponent=1.0, reference_hz=FLICKER_REFERENCE_HZ):
    """Return the drain current flicker noise in A^2/Hz.

    The tables store nf at the reference frequency, so the noise is
    nf gm^2 / (W L f_ref) (f_ref / f)^exponent, and with exponent 1 it is
    nf gm^2 / (W L f) at every frequency.
    """
    area = checked("width", width_m) * checked("length", length_m)
    reference = checked("reference frequency", reference_hz)
    scale = (reference / checked("frequency", frequency_hz)) ** checked("flicker exponent", exponent)
    return checked("nf", nf) * checked("gm", gm) ** 2 / (area * reference) * scale


def flicker_corner_hz(gm, gamma, nf, width_m, length_m, kelvin, exponent=1.0, reference_hz=FLICKER_REFERENCE_HZ):
    """Return the frequency where one device's flicker and thermal drain current noise are equal."""
    reference = checked("reference frequency", reference_hz)
    flicker = flicker_current_noise(gm, nf, width_m, length_m, reference, exponent, reference)
    thermal = thermal_current_noise(gm, gamma, kelvin)
    return reference * (flicker / thermal) ** (1 / checked("flicker exponent", exponent))


# Noise efficiency factor

def noise_efficiency_factor(input_noise_rms_v, supply_current_a, bandwidth_hz, kelvin):
    """Return the NEF, the input RMS noise over that of the reference BJT at the same supply current.

    The reference is sqrt(4 k T U_T / I_supply x pi B / 2), where pi B / 2 is
    the noise bandwidth of a first-order low pass with a -3 dB bandwidth B.
    """
    temperature = checked("temperature", kelvin)
    reference = (
        4 * BOLTZMANN * temperature * thermal_voltage(temperature) / checked("supply current", supply_current_a)
        * np.pi * checked("bandwidth", bandwidth_hz) / 2
    )
    return checked("input noise", input_noise_rms_v) / np.sqrt(reference)


# Offset

def offset_sigma(c_os_mv_um, width_um, length_um, fingers_a, fingers_b=None):
    """Return the one-sigma gate offset in V between two sides of fingers of W x L."""
    fingers_a = whole("fingers of side a", fingers_a)
    fingers_b = fingers_a if fingers_b is None else whole("fingers of side b", fingers_b)
    area = checked("width", width_um) * checked("length", length_um)

    # C_os is the sigma of the difference of two equal devices, so each side
    # adds half its square, which leaves C_os / sqrt(n W L) for equal sides.
    variance = (1 / (fingers_a * area) + 1 / (fingers_b * area)) / 2
    return checked("C_os", c_os_mv_um) * np.sqrt(variance) * 1e-3
