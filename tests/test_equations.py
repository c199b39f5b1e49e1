"""Design equations against hand calculations"""

import math

import numpy as np
import pytest

from whitefloor import equations

# Flicker case: 5 x 1 um finger at 68.4 uS and 300 K
GM = 68.4e-6
NF = 3e-23
WIDTH_M = 5e-6
LENGTH_M = 1e-6


def approx(expected, rel):
    """Compare on relative error alone, because pytest's default 1e-12 absolute bar would pass any noise density."""
    return pytest.approx(expected, rel=rel, abs=0)


def test_constants_match_the_hand_calculation():
    from whitefloor import hand

    print(f"k {equations.BOLTZMANN}, q {equations.CHARGE}")
    assert (equations.BOLTZMANN, equations.CHARGE) == (hand.BOLTZMANN, hand.CHARGE)


def test_temperature_and_thermal_voltage():
    # 27 C = 300.15 K, kT/q = 1.380649e-23 x 300.15 / 1.602176634e-19 = 25.865 mV
    print(f"{equations.kelvin(27.0)} K, {equations.thermal_voltage(300.15) * 1e3:.4f} mV")
    assert equations.kelvin(27.0) == approx(300.15, rel=1e-9)
    assert isinstance(equations.kelvin(27.0), float)
    assert equations.thermal_voltage(300.15) == approx(25.865e-3, rel=1e-5)


def test_transconductance():
    # 15.2 /V x 4.5 uA = 68.4 uS
    gm = equations.transconductance(15.2, 4.5e-6)
    print(f"gm {gm * 1e6:.3f} uS")
    assert gm == approx(68.4e-6, rel=1e-6)


def test_thermal_noise_in_current_and_at_the_input():
    # 4 k T = 4 x 1.380649e-23 x 358.15 = 1.97792e-20, x 0.9 = 1.78013e-20
    # current: x 68.4e-6 = 1.21761e-24 A^2/Hz, input: / 68.4e-6 = 2.60252e-16 V^2/Hz
    current = equations.thermal_current_noise(68.4e-6, 0.9, 358.15)
    voltage = equations.input_thermal_noise(68.4e-6, 0.9, 358.15)
    print(f"{current:.5e} A^2/Hz, {voltage:.5e} V^2/Hz")
    assert current == approx(1.21761e-24, rel=1e-5)
    assert voltage == approx(2.60252e-16, rel=1e-5)


@pytest.mark.parametrize("gmb, gamma", [(0.0, 0.666667), (0.3 * 68.4e-6, 0.866667)])
def test_thesis_gamma(gmb, gamma):
    # (2/3)(1 + m): 2/3 at m = 0 and 2/3 x 1.3 = 0.866667 at m = 0.3
    value = equations.thesis_gamma(gmb, 68.4e-6)
    print(f"m {gmb / 68.4e-6:.1f}: gamma {value:.6f}")
    assert value == approx(gamma, rel=1e-5)


def test_thesis_form_is_a_special_case():
    # (8/3) k T gm (1 + m) at m = 0.3, 300 K: 8/3 x 4.14195e-21 = 1.10452e-20, x 68.4e-6 x 1.3 = 9.82138e-25 A^2/Hz
    gamma = equations.thesis_gamma(0.3 * GM, GM)
    value = equations.thermal_current_noise(GM, gamma, 300.0)
    print(f"{value:.5e} A^2/Hz")
    assert value == approx(9.82138e-25, rel=1e-5)


@pytest.mark.parametrize(
    "frequency, exponent, expected",
    [
        # nf gm^2 / (W L f_ref) = 3e-23 x 4.67856e-9 / (5e-12 x 1e3) = 2.80714e-23 A^2/Hz
        (1e3, 1.0, 2.80714e-23),
        (1e3, 0.9, 2.80714e-23),
        # one decade up: / 10 = 2.80714e-24, x 10^-0.9 = x 0.125893 = 3.53397e-24
        (1e4, 1.0, 2.80714e-24),
        (1e4, 0.9, 3.53397e-24),
    ],
)
def test_flicker_noise(frequency, exponent, expected):
    value = equations.flicker_current_noise(GM, NF, WIDTH_M, LENGTH_M, frequency, exponent)
    print(f"{frequency:g} Hz, exponent {exponent}: {value:.5e} A^2/Hz")
    assert value == approx(expected, rel=1e-5)


def test_flicker_with_exponent_one_is_the_thesis_form():
    # nf gm^2 / (W L f) at 37 Hz: 3e-23 x 4.67856e-9 / (5e-12 x 37) = 7.58685e-22 A^2/Hz
    value = equations.flicker_current_noise(GM, NF, WIDTH_M, LENGTH_M, 37.0)
    print(f"{value:.5e} A^2/Hz")
    assert value == approx(7.58685e-22, rel=1e-5)


@pytest.mark.parametrize(
    "exponent, expected",
    [
        # thermal 4 k T gamma gm = 1.65678e-20 x 0.9 x 68.4e-6 = 1.01991e-24, flicker / thermal at 1 kHz = 27.5233
        # exponent 1: 1 kHz x 27.5233 = 27523 Hz, exponent 0.9: 1 kHz x 27.5233^(1/0.9) = 39780 Hz
        (1.0, 27523.3),
        (0.9, 39780.2),
    ],
)
def test_flicker_corner(exponent, expected):
    corner = equations.flicker_corner_hz(GM, 0.9, NF, WIDTH_M, LENGTH_M, 300.0, exponent)
    flicker = equations.flicker_current_noise(GM, NF, WIDTH_M, LENGTH_M, corner, exponent)
    thermal = equations.thermal_current_noise(GM, 0.9, 300.0)
    print(f"exponent {exponent}: corner {corner:.1f} Hz, flicker {flicker:.5e}, thermal {thermal:.5e} A^2/Hz")
    assert corner == approx(expected, rel=1e-5)
    assert flicker == approx(thermal, rel=1e-9)


def test_pair_noise_is_twice_one_device():
    # 8 k T gamma / gm = 2 x 2.60252e-16 = 5.20505e-16 V^2/Hz
    value = equations.pair_input_noise(68.4e-6, 0.9, 358.15)
    print(f"pair {value:.5e} V^2/Hz")
    assert value == approx(5.20505e-16, rel=1e-5)
    assert value == approx(2 * equations.input_thermal_noise(68.4e-6, 0.9, 358.15), rel=1e-12)


def test_amplifier_at_the_reference_has_nef_one():
    # 10 uA, 10 kHz, 300 K: 4 k T U_T / I = 1.65678e-20 x 25.852e-3 / 1e-5 = 4.28311e-17 V^2/Hz,
    # x pi x 1e4 / 2 = 6.72788e-13 V^2, sqrt = 820.237 nV
    value = equations.noise_efficiency_factor(820.237e-9, 10e-6, 1e4, 300.0)
    print(f"NEF {value:.6f}")
    assert value == approx(1.0, rel=1e-5)


def test_nef_of_a_worked_case():
    # 2 uV rms at 5 uA, 1 kHz, 300 K: reference 4.28311e-17 x 2 x pi x 1e3 / 2 = 1.34558e-13 V^2,
    # sqrt = 366.821 nV, NEF = 2 / 0.366821 = 5.45225
    value = equations.noise_efficiency_factor(2e-6, 5e-6, 1e3, 300.0)
    print(f"NEF {value:.5f}")
    assert value == approx(5.45225, rel=1e-5)


def test_offset_of_equal_sides():
    # 11.58 mV um / sqrt(8 x 5 um x 1 um) = 11.58 / 6.32456 = 1.83096 mV
    value = equations.offset_sigma(11.58, 5.0, 1.0, 8)
    print(f"sigma {value * 1e3:.5f} mV")
    assert value == approx(1.83096e-3, rel=1e-5)


def test_offset_of_a_ratioed_mirror():
    # 9:1 of 5 x 1 um: 11.58 x sqrt((1/45 + 1/5) / 2) = 11.58 x sqrt(1/9) = 3.86 mV
    value = equations.offset_sigma(11.58, 5.0, 1.0, 9, 1)
    swapped = equations.offset_sigma(11.58, 5.0, 1.0, 1, 9)
    print(f"sigma {value * 1e3:.5f} mV, sides swapped {swapped * 1e3:.5f} mV")
    assert value == approx(3.86e-3, rel=1e-6)
    assert swapped == approx(value, rel=1e-12)


def test_unequal_formula_reduces_to_the_equal_one():
    fingers = np.array([1, 2, 8, 12])
    equal = equations.offset_sigma(11.58, 5.0, 1.0, fingers)
    both = equations.offset_sigma(11.58, 5.0, 1.0, fingers, fingers)
    print(f"equal sides {np.round(equal * 1e3, 5)} mV")
    assert np.allclose(both, equal, rtol=1e-12, atol=0)
    assert np.allclose(equal, 11.58e-3 / np.sqrt(fingers * 5.0), rtol=1e-12, atol=0)


def test_arrays_broadcast():
    currents = np.array([1e-6, 4.5e-6, 10e-6])
    gm = equations.transconductance(np.array([[15.2], [10.0]]), currents)
    print(f"gm shape {gm.shape}")
    assert gm.shape == (2, 3)
    assert gm[1, 2] == approx(1e-4, rel=1e-12)


@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan, math.inf])
@pytest.mark.parametrize(
    "name, call",
    [
        ("drain current", lambda bad: equations.transconductance(15.2, bad)),
        ("supply current", lambda bad: equations.noise_efficiency_factor(2e-6, bad, 1e3, 300.0)),
        ("width", lambda bad: equations.flicker_current_noise(GM, NF, bad, LENGTH_M, 1e3)),
        ("length", lambda bad: equations.flicker_current_noise(GM, NF, WIDTH_M, bad, 1e3)),
        ("frequency", lambda bad: equations.flicker_current_noise(GM, NF, WIDTH_M, LENGTH_M, bad)),
        ("bandwidth", lambda bad: equations.noise_efficiency_factor(2e-6, 5e-6, bad, 300.0)),
        ("temperature", lambda bad: equations.thermal_current_noise(GM, 0.9, bad)),
        ("temperature", lambda bad: equations.thermal_voltage(bad)),
        ("gm", lambda bad: equations.input_thermal_noise(bad, 0.9, 300.0)),
        ("width", lambda bad: equations.offset_sigma(11.58, bad, 1.0, 8)),
        ("length", lambda bad: equations.offset_sigma(11.58, 5.0, bad, 8)),
        ("fingers of side b", lambda bad: equations.offset_sigma(11.58, 5.0, 1.0, 8, bad)),
    ],
)
def test_bad_input_fails_with_its_name(name, call, bad):
    with pytest.raises(ValueError, match=name) as caught:
        call(bad)
    print(caught.value)


def test_failing_element_of_an_array_is_refused():
    with pytest.raises(ValueError, match="drain current") as caught:
        equations.transconductance(15.2, np.array([1e-6, 0.0, 2e-6]))
    print(caught.value)


@pytest.mark.parametrize(
    "name, call",
    [
        ("temperature in kelvin", lambda: equations.kelvin(-300.0)),
        ("temperature in Celsius", lambda: equations.kelvin("warm")),
        ("fingers of side a", lambda: equations.offset_sigma(11.58, 5.0, 1.0, 2.5)),
        ("gmb", lambda: equations.thesis_gamma(-1e-6, GM)),
    ],
)
def test_other_bad_inputs(name, call):
    with pytest.raises(ValueError, match=name) as caught:
        call()
    print(caught.value)


def test_shot_noise_of_a_weakly_inverted_device():
    # 2 x 1.602176634e-19 C x 4.5e-6 A = 1.44195897e-24 A^2/Hz
    value = equations.shot_current_noise(4.5e-6)
    print(f"2qI at 4.5 uA: {value:.6e} A^2/Hz")
    assert value == pytest.approx(1.44195897e-24, rel=1e-8, abs=0)
    for bad in (0.0, -1e-6, float("nan")):
        with pytest.raises(ValueError, match="drain current"):
            equations.shot_current_noise(bad)
