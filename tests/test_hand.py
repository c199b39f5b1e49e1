"""Hand calculation of Gm"""

import pathlib

import pytest

from whitefloor import design as parameters
from whitefloor import hand

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "build" / "icfia" / "design.json"
CARD = hand.CARDS["nfet_g5v0d10v5"]


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_sized_design_holds_the_hand_values(corner):
    design = parameters.read(DESIGN, "icfia_gm")
    computed = hand.mid_supply_gm_us(design, corner)
    stored = design["hand"]["gm_us"][corner]
    print(f"{corner}: computed {computed:.2f} uS, design.json {stored} uS")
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
