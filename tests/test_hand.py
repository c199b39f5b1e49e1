"""Hand calculation of Gm and the sign-off deck's operating point"""

import pathlib
import re

import pytest

from whitefloor import design as parameters
from whitefloor import hand
from whitefloor.characterise import gm

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "icfia_gm.yaml"
PORTS_DECK = ROOT / "benches" / "icfia_gm_ports.sp"
CARD = hand.CARDS["nfet_g5v0d10v5"]


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_parameter_file_holds_the_hand_values(corner):
    design = parameters.read(DESIGN)
    computed = hand.mid_supply_gm_us(design, corner)
    stored = design["hand"]["gm_us"][corner]
    print(f"{corner}: computed {computed:.2f} uS, parameter file {stored} uS")
    assert stored == pytest.approx(computed, abs=0.05)


def test_weak_inversion_reaches_one_over_n_ut():
    values = hand.device_gm(CARD, 1e6, 1e-9, 27.0)
    thermal_voltage = hand.BOLTZMANN * 300.15 / hand.CHARGE
    limit = 1 / (values["slope"] * thermal_voltage)
    print(f"gm/ID {values['gm_over_id']:.3f} 1/V against 1/(n UT) {limit:.3f} 1/V")
    assert values["gm_over_id"] == pytest.approx(limit, rel=1e-3)


def test_inversion_coefficient_two_halves_the_weak_inversion_value():
    probe = hand.device_gm(CARD, 1.0, 1e-6, 27.0)
    current = 2 * probe["specific_current_ua"] * 1e-6
    values = hand.device_gm(CARD, 1.0, current, 27.0)
    weak = hand.device_gm(CARD, 1.0, 1e-12, 27.0)["gm_over_id"]
    print(f"IC {values['inversion']:.3f}: gm/ID {values['gm_over_id']:.3f} 1/V, weak limit {weak:.3f} 1/V")
    assert values["inversion"] == pytest.approx(2.0)
    assert values["gm_over_id"] == pytest.approx(weak / 2, rel=1e-3)


def test_hotter_device_has_lower_gm_over_id():
    cold = hand.device_gm(CARD, 40.0, 4.5e-6, 27.0)["gm_over_id"]
    hot = hand.device_gm(CARD, 40.0, 4.5e-6, 85.0)["gm_over_id"]
    print(f"gm/ID {cold:.2f} 1/V at 27 C, {hot:.2f} 1/V at 85 C")
    assert hot < cold


def source_values(text):
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and re.fullmatch(r"[VI][A-Z]+", fields[0]):
            values[fields[0]] = fields[3]
    return values


def spice_number(text):
    scale = {"m": 1e-3, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_sign_off_deck_uses_the_characterisation_operating_point():
    design = parameters.read(DESIGN)
    values = source_values(PORTS_DECK.read_text())
    print(f"sources of {PORTS_DECK.name}: {values}")
    assert spice_number(values["VONP"]) == spice_number(values["VONN"]) == gm.N_DRAIN_V
    assert spice_number(values["VOPP"]) == spice_number(values["VOPN"]) == gm.P_DRAIN_V
    assert spice_number(values["IBIAS"]) == pytest.approx(design["bias_current_ua"] * 1e-6)
    assert spice_number(values["VREF"]) == design["switch_reference_v"]
    differential = spice_number(values["VINP"]) - spice_number(values["VINN"])
    assert differential == pytest.approx(gm.DIFFERENTIAL_V)
