"""Hand calculation of icfia_gm's Gm."""

import argparse
import math
import sys

from whitefloor import design as parameters

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
VACUUM_PERMITTIVITY = 8.854e-12
OXIDE_PERMITTIVITY = 3.9 * VACUUM_PERMITTIVITY
INTRINSIC_DENSITY_300K = 1.0e16
SILICON_BANDGAP_V = 1.12
MOBILITY_EXPONENT = -1.5

# Model card values of the 5 um by 1 um bin, model.36 of the kit's tt cards
CARDS = {
    "nfet_g5v0d10v5": {"k1": 0.88325, "u0": 0.0374133, "toxe": 1.16e-8, "ndep": 1.7e23},
    "pfet_g5v0d10v5": {"k1": 0.5590565, "u0": 0.0298784, "toxe": 1.175e-8, "ndep": 1.7e23},
}

TEMPERATURES_C = {"tt": 27.0, "ss_hot": 85.0}


def intrinsic_density(kelvin):
    """Return the intrinsic carrier density of silicon in 1/m^3."""
    scale = (kelvin / 300.0) ** 1.5
    return INTRINSIC_DENSITY_300K * scale * math.exp(
        -SILICON_BANDGAP_V * CHARGE / (2 * BOLTZMANN) * (1 / kelvin - 1 / 300.0)
    )


def device_gm(card, width_over_length, drain_current, celsius):
    """Return the EKV estimate of one device's gm and its intermediate values."""
    kelvin = celsius + 273.15
    thermal_voltage = BOLTZMANN * kelvin / CHARGE
    fermi_potential = 2 * thermal_voltage * math.log(card["ndep"] / intrinsic_density(kelvin))
    slope = 1 + card["k1"] / (2 * math.sqrt(fermi_potential))
    mobility = card["u0"] * (kelvin / 300.15) ** MOBILITY_EXPONENT
    oxide_capacitance = OXIDE_PERMITTIVITY / card["toxe"]
    specific_current = 2 * slope * mobility * oxide_capacitance * thermal_voltage**2 * width_over_length
    inversion = drain_current / specific_current
    gm_over_id = 2 / (slope * thermal_voltage * (1 + math.sqrt(1 + 4 * inversion)))
    return {
        "fermi_potential_v": fermi_potential,
        "slope": slope,
        "mu_cox_ua": mobility * oxide_capacitance * 1e6,
        "specific_current_ua": specific_current * 1e6,
        "inversion": inversion,
        "gm_over_id": gm_over_id,
        "gm_us": gm_over_id * drain_current * 1e6,
    }


def pair_gm(design, group_name, corner):
    """Return the hand estimate of one input pair at half the tail current."""
    group = design["groups"][group_name]
    card = CARDS[group["device"]]
    ratio = group["fingers"] * group["width_um"] / group["length_um"]
    current = design["tail_current_ua"] * 1e-6 / 2
    return device_gm(card, ratio, current, TEMPERATURES_C[corner])


def mid_supply_gm_us(design, corner):
    """Return the hand Gm at the pair handover, the mean of both pairs' gm."""
    nmos = pair_gm(design, "nmos_pair", corner)
    pmos = pair_gm(design, "pmos_pair", corner)
    return (nmos["gm_us"] + pmos["gm_us"]) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand calculation of icfia_gm's Gm.")
    parser.add_argument("design", help="design.json that the sizing tool wrote")
    args = parser.parse_args(argv)
    design = parameters.read(args.design, "icfia_gm")
    for corner in TEMPERATURES_C:
        for group in ("nmos_pair", "pmos_pair"):
            values = pair_gm(design, group, corner)
            print(f"{corner:>6} {group}: " + ", ".join(f"{key} {value:.3f}" for key, value in values.items()))
        print(f"{corner:>6} Gm at the handover: {mid_supply_gm_us(design, corner):.1f} uS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
