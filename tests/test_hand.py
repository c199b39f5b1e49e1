"""Hand calculation of Gm"""

import math
import pathlib
import shutil

import pytest

from whitefloor import design as parameters
from whitefloor import hand, spice
from whitefloor.model_cards import ModelCardError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "build" / "icfia" / "design.json"
STAND_IN = {"PDK_ROOT": str(ROOT / "tests" / "cases" / "hand_kit")}

# Card values in SI units, written out for the tests of the estimate alone
CARD = {"k1": 0.88, "u0": 0.043, "toxe": 1.16e-8, "epsrox": 3.9, "ndep": 1.7e23, "ute": -1.3, "tnom": 30.0}


def group_design(width_um, length_um, fingers, device="nfet_g5v0d10v5"):
    return {"tail_current_ua": 9.0, "groups": {"nmos_pair": {"device": device, "width_um": width_um, "length_um": length_um, "fingers": fingers}}}


# Sized design

@pytest.mark.parametrize("corner", hand.CORNERS)
def test_sized_design_holds_the_hand_values(corner):
    design = parameters.read(DESIGN, "icfia_gm")
    computed = hand.mid_supply_gm_us(design, corner)
    stored = design["hand"]["gm_us"][corner]
    print(f"{corner}: computed {computed:.2f} uS, design.json {stored} uS")
    assert stored == pytest.approx(computed, abs=0.05)


@pytest.mark.parametrize("group", hand.PAIRS)
def test_pair_of_the_sized_design_takes_the_bin_of_its_finger(group):
    design = parameters.read(DESIGN, "icfia_gm")
    figures = hand.pair_gm(design, group, "tt")
    size = design["groups"][group]
    print(f"{group}: {size['width_um']} x {size['length_um']} um fingers take {figures['model']}, "
          f"Leff {figures['leff_um']:.4f} um, Weff {figures['weff_um']:.4f} um, k1 {figures['k1']:.4f}, u0 {figures['u0']:.5f}")
    assert figures["leff_um"] < size["length_um"] and figures["weff_um"] < size["width_um"]
    assert figures["width_over_length"] == pytest.approx(size["fingers"] * figures["weff_um"] / figures["leff_um"])


# Bins of the stand-in kit

def test_pair_takes_its_bin_and_effective_size():
    figures = hand.pair_gm(group_design(20.0, 4.0, 8), "nmos_pair", "tt", environ=STAND_IN)

    # Leff = 4 um - 2 x 50 nm and Weff = 20 um - 2 x 20 nm, with the bin terms of nhv_model.1
    leff, weff = 3.9e-6, 19.96e-6
    k1 = 0.8 + 4e-7 / leff - 2e-6 / weff + 8e-12 / (leff * weff)
    u0 = 4e-2 + 4e-8 / leff + 1e-7 / weff - 2e-12 / (leff * weff)
    print(f"model {figures['model']}, k1 {figures['k1']}, u0 {figures['u0']}, W/L {figures['width_over_length']}")
    assert figures["model"] == "nhv_model.1"
    assert figures["k1"] == pytest.approx(k1, rel=1e-12)
    assert figures["u0"] == pytest.approx(u0, rel=1e-12)
    assert figures["ndep"] == pytest.approx(1.7e23)
    assert figures["width_over_length"] == pytest.approx(8 * 19.96 / 3.9, rel=1e-12)
    assert figures["drain_current_ua"] == 4.5


def test_finger_just_inside_a_bin_edge_takes_the_bin_below():
    edge = hand.pair_gm(group_design(20.0, 4.0, 8), "nmos_pair", "tt", environ=STAND_IN)
    inside = hand.pair_gm(group_design(20.0, 3.99, 8), "nmos_pair", "tt", environ=STAND_IN)
    print(f"L 4 um: {edge['model']}, k1 {edge['k1']:.4f}; L 3.99 um: {inside['model']}, k1 {inside['k1']:.4f}")
    assert (edge["model"], inside["model"]) == ("nhv_model.1", "nhv_model.2")
    assert inside["k1"] == 0.7


def test_ss_hot_reads_the_ss_section_at_its_temperature():
    figures = hand.pair_gm(group_design(20.0, 4.0, 8), "nmos_pair", "ss_hot", environ=STAND_IN)
    print(f"ss_hot: process {figures['process']}, {figures['celsius']} C, Leff {figures['leff_um']} um")
    assert (figures["process"], figures["celsius"]) == ("ss", 85.0)
    assert figures["leff_um"] == pytest.approx(3.91, rel=1e-12)


def test_mobility_in_cm2_is_read_in_m2():
    figures = hand.pair_gm(group_design(5.0, 1.0, 4, "pfet_g5v0d10v5"), "nmos_pair", "tt", environ=STAND_IN)
    print(f"u0 {figures['u0']} m^2/Vs, ute {figures['ute']}, tnom {figures['tnom']}")
    assert figures["u0"] == pytest.approx((200 + 10 / 0.8) / 1e4, rel=1e-12)
    assert (figures["ute"], figures["tnom"], figures["epsrox"]) == (-1.5, 27.0, 3.9)


def test_simulated_current_replaces_half_the_tail():
    design = group_design(20.0, 4.0, 8)
    nominal = hand.pair_gm(design, "nmos_pair", "tt", environ=STAND_IN)
    given = hand.pair_gm(design, "nmos_pair", "tt", drain_current=4.0e-6, environ=STAND_IN)
    print(f"gm {nominal['gm_us']:.3f} uS at 4.5 uA, {given['gm_us']:.3f} uS at 4.0 uA")
    assert given["drain_current_ua"] == pytest.approx(4.0)
    assert given["gm_us"] == pytest.approx(hand.device_gm(nominal, nominal["width_over_length"], 4.0e-6, 27.0)["gm_us"])


def test_missing_kit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="kit sky130A is not installed under PDK_ROOT"):
        hand.pair_gm(group_design(20.0, 4.0, 8), "nmos_pair", "tt", environ={"PDK_ROOT": str(tmp_path)})


def test_geometry_without_a_bin_fails():
    with pytest.raises(ModelCardError, match="no bin holds W = 5 um, L = 0.5 um"):
        hand.pair_gm(group_design(5.0, 0.5, 8), "nmos_pair", "tt", environ=STAND_IN)


def test_card_with_no_doping_fails(tmp_path):
    kit = tmp_path / "kit"
    shutil.copytree(STAND_IN["PDK_ROOT"], kit)
    cards = kit / spice.MODELS.parent / "continuous" / "models_fet.spice"
    cards.write_text(cards.read_text().replace("ndep = 1.7E17 tnom = 30", "ndep = -1.7E17 tnom = 30"))
    with pytest.raises(ModelCardError, match="card nhv_model.1: ndep is -1.7e\\+17, not positive"):
        hand.pair_gm(group_design(20.0, 4.0, 8), "nmos_pair", "tt", environ={"PDK_ROOT": str(kit)})


# EKV estimate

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


def test_mobility_follows_the_card_exponent_from_its_nominal_temperature():
    at_tnom = hand.device_gm(CARD, 1.0, 1e-6, 30.0)["mu_cox_ua"]
    hot = hand.device_gm(CARD, 1.0, 1e-6, 85.0)["mu_cox_ua"]
    oxide = 3.9 * hand.VACUUM_PERMITTIVITY / 1.16e-8
    print(f"mu Cox {at_tnom:.2f} uA/V^2 at 30 C, {hot:.2f} uA/V^2 at 85 C")
    assert at_tnom == pytest.approx(0.043 * oxide * 1e6, rel=1e-12)
    assert hot == pytest.approx(at_tnom * (358.15 / 303.15) ** -1.3, rel=1e-12)


def test_slope_factor_against_a_hand_calculation():
    values = hand.device_gm(CARD, 1.0, 1e-6, 27.0)
    thermal_voltage = hand.BOLTZMANN * 300.15 / hand.CHARGE
    fermi = 2 * thermal_voltage * math.log(1.7e23 / 1.0e16)
    print(f"2 phiF {values['fermi_potential_v']:.4f} V, n {values['slope']:.4f}")
    assert values["fermi_potential_v"] == pytest.approx(fermi, rel=1e-3)
    assert values["slope"] == pytest.approx(1 + 0.88 / (2 * math.sqrt(fermi)), rel=1e-3)


def test_hotter_device_has_lower_gm_over_id():
    cold = hand.device_gm(CARD, 40.0, 4.5e-6, 27.0)["gm_over_id"]
    hot = hand.device_gm(CARD, 40.0, 4.5e-6, 85.0)["gm_over_id"]
    print(f"gm/ID {cold:.2f} 1/V at 27 C, {hot:.2f} 1/V at 85 C")
    assert hot < cold


def test_design_figures_hold_both_pairs_and_their_mean():
    design = group_design(20.0, 4.0, 8)
    design["groups"]["pmos_pair"] = dict(design["groups"]["nmos_pair"], device="pfet_g5v0d10v5")
    figures = hand.design_figures(design, ("tt",), environ=STAND_IN)
    print(figures)
    nmos = figures["pairs"]["nmos_pair"]["tt"]
    pmos = figures["pairs"]["pmos_pair"]["tt"]
    assert (nmos["model"], pmos["model"]) == ("nhv_model.1", "phv_model.1")
    assert nmos["gm_us"] != pmos["gm_us"]
    assert figures["gm_us"]["tt"] == pytest.approx((nmos["gm_us"] + pmos["gm_us"]) / 2, abs=0.05)
