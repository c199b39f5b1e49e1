"""Hand calculation of icfia_gm's Gm."""

import argparse
import math
import sys

from whitefloor import corners as corner_file
from whitefloor import design as parameters
from whitefloor import devices, model_cards, spice

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
VACUUM_PERMITTIVITY = 8.854e-12
INTRINSIC_DENSITY_300K = 1.0e16
SILICON_BANDGAP_V = 1.12

# Card parameters of the estimate, with the BSIM4 default where a card may leave one out
CARD_PARAMETERS = {
    "k1": None,
    "u0": None,
    "toxe": None,
    "ndep": None,
    "epsrox": 3.9,
    "ute": -1.5,
    "tnom": 27.0,
    "up": 0.0,
    "lp": 1e-8,
}

PAIRS = ("nmos_pair", "pmos_pair")

# Corners whose hand figures design.json holds
CORNERS = ("tt", "ss_hot")
TEMPERATURES_C = {corner["name"]: float(corner["temp"]) for corner in corner_file.load_corners(corner_file.LIMITS, CORNERS)}


def intrinsic_density(kelvin):
    """Return the intrinsic carrier density of silicon in 1/m^3."""
    scale = (kelvin / 300.0) ** 1.5
    return INTRINSIC_DENSITY_300K * scale * math.exp(
        -SILICON_BANDGAP_V * CHARGE / (2 * BOLTZMANN) * (1 / kelvin - 1 / 300.0)
    )


def corner_definition(corner, limits=corner_file.LIMITS):
    """Return the process section and temperature of a corner of the limits file."""
    (definition,) = corner_file.load_corners(limits, [corner])
    return definition["process"], float(definition["temp"])


def device_card(device, width_um, length_um, process, environ=None):
    """Return the card values of one finger in SI units, from the bin that its size selects.

    The bin, its length and width offsets and its bin terms come from the
    kit's model library, the one that the benches load, in the process section.
    """
    library = spice.models_path(environ)
    binned = model_cards.device_card(
        library, process, devices.model_name(device), width_um, length_um, CARD_PARAMETERS
    )
    values = binned.values

    # Take u0 in m^2/Vs and ndep in 1/cm^3, as BSIM4 reads them.
    u0 = values["u0"] / 1e4 if values["u0"] > 1 else values["u0"]
    mobility = u0 * (1 - values["up"] * math.exp(-binned.leff_m / values["lp"]))
    for name in ("k1", "toxe", "ndep"):
        if values[name] <= 0:
            raise model_cards.ModelCardError(f"{binned.where}: {name} is {values[name]:g}, not positive")
    if mobility <= 0:
        raise model_cards.ModelCardError(f"{binned.where}: the mobility at Leff is {mobility:g} m^2/Vs, not positive")
    return {
        "model": binned.model,
        "leff_um": binned.leff_m * 1e6,
        "weff_um": binned.weff_m * 1e6,
        "k1": values["k1"],
        "u0": mobility,
        "toxe": values["toxe"],
        "epsrox": values["epsrox"],
        "ndep": values["ndep"] * 1e6,
        "ute": values["ute"],
        "tnom": values["tnom"],
    }


def device_gm(card, width_over_length, drain_current, celsius):
    """Return the EKV estimate of one device's gm and its intermediate values."""
    kelvin = celsius + 273.15
    thermal_voltage = BOLTZMANN * kelvin / CHARGE
    fermi_potential = 2 * thermal_voltage * math.log(card["ndep"] / intrinsic_density(kelvin))
    slope = 1 + card["k1"] / (2 * math.sqrt(fermi_potential))
    mobility = card["u0"] * (kelvin / (card["tnom"] + 273.15)) ** card["ute"]
    oxide_capacitance = card["epsrox"] * VACUUM_PERMITTIVITY / card["toxe"]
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


def pair_gm(design, group_name, corner, drain_current=None, environ=None):
    """Return the hand figures of one side of an input pair at a corner.

    The side carries drain_current in amperes, half the design's tail current
    unless given. Its width over length is the fingers' Weff over Leff.
    """
    group = design["groups"][group_name]
    process, celsius = corner_definition(corner)
    card = device_card(group["device"], group["width_um"], group["length_um"], process, environ)
    ratio = group["fingers"] * card["weff_um"] / card["leff_um"]
    current = design["tail_current_ua"] * 1e-6 / 2 if drain_current is None else drain_current
    figures = dict(card, process=process, celsius=celsius, width_over_length=ratio, drain_current_ua=current * 1e6)
    figures.update(device_gm(card, ratio, current, celsius))
    return figures


def mid_supply_gm_us(design, corner, environ=None):
    """Return the hand Gm at the pair handover, the mean of both pairs' gm at half the tail each."""
    nmos = pair_gm(design, "nmos_pair", corner, environ=environ)
    pmos = pair_gm(design, "pmos_pair", corner, environ=environ)
    return (nmos["gm_us"] + pmos["gm_us"]) / 2


def design_figures(design, corners=CORNERS, environ=None):
    """Return the hand figures that design.json holds: the handover Gm and each pair's side."""
    pairs = {}
    for group in PAIRS:
        pairs[group] = {}
        for corner in corners:
            figures = pair_gm(design, group, corner, environ=environ)
            pairs[group][corner] = {
                "model": figures["model"],
                "width_over_length": round(figures["width_over_length"], 3),
                "drain_current_ua": round(figures["drain_current_ua"], 4),
                "gm_over_id": round(figures["gm_over_id"], 3),
                "gm_us": round(figures["gm_us"], 2),
            }
    gm_us = {corner: round((pairs["nmos_pair"][corner]["gm_us"] + pairs["pmos_pair"][corner]["gm_us"]) / 2, 1) for corner in corners}
    return {"gm_us": gm_us, "pairs": pairs}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand calculation of icfia_gm's Gm.")
    parser.add_argument("design", help="design.json that the sizing tool wrote")
    parser.add_argument("--corner", action="append", help="corner of the limits file (default: tt and ss_hot)")
    args = parser.parse_args(argv)
    try:
        design = parameters.read(args.design, "icfia_gm")
        for corner in args.corner or CORNERS:
            for group in PAIRS:
                values = pair_gm(design, group, corner)
                text = ", ".join(f"{key} {value}" if isinstance(value, str) else f"{key} {value:.4g}" for key, value in values.items())
                print(f"{corner:>8} {group}: {text}", flush=True)
            print(f"{corner:>8} Gm at the handover: {mid_supply_gm_us(design, corner):.1f} uS", flush=True)
    except (ValueError, KeyError, model_cards.ModelCardError, corner_file.CornerError, spice.SpiceError) as error:
        print(f"hand: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
