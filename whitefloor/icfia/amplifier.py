"""Noise and supply model of the whole amplifier"""

import dataclasses
import math
import pathlib

from scipy.optimize import brentq

from whitefloor import corners as corner_file
from whitefloor import design as parameters
from whitefloor import devices, equations, spice, templating
from whitefloor.icfia import gm_cell
from whitefloor.mismatch import constants as mismatch_constants

UNIT_DECK = spice.ROOT / "benches" / "divider_unit.spice.j2"
RESISTOR = "res_high_po"
DRIVE_V = 1.0
CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")

# Folding nodes are set in 10 mV steps, rounded toward more headroom
FOLDING_STEP = 0.01

# Resistor libraries of the kit
#
# The unit's resistance depends only on the resistor corner and the
# temperature, so the devices stay at tt in these runs.
RESISTOR_LIBRARIES = {None: "tt", "high": "hh", "low": "ll"}

NOISE_LINES = ("gm_input", "gm_feedback", "folding", "divider", "ota1_cmda_switches")
SUPPLY_LINES = ("transconductors", "summing_stage", "ota1_input", "ota1_output", "cmfb", "cmda_amplifier", "cmda_shift", "bias", "clock")
LEVER_KEYS = ("body", "cell_supply_ua", "pair_length_um", "unit_length_scale", "output_shift_v")
INPUT_KEYS = (
    "noise_corner", "supply_corner", "common_modes_v", "noise_target_nv", "supply_target_ua", "supply_bookings_ua",
    "noise_bookings_nv2", "summing_stage", "divider", "full_scale_mv", "gain", "output_headroom_v",
    "bandwidth_target_hz", "tap_phase_limit_deg", "flicker_corner_limit_hz", "offset_limit_mv", "levers",
)


class ModelError(ValueError):
    """Inputs that cannot be read, or a point that the model cannot evaluate."""


# Inputs

def read_inputs(path):
    """Read the model's inputs and check that every key is there."""
    path = pathlib.Path(path)
    try:
        inputs = parameters.read_mapping(path, "amplifier inputs", INPUT_KEYS)
    except ValueError as error:
        raise ModelError(str(error)) from error
    for key in LEVER_KEYS:
        if not inputs["levers"].get(key):
            raise ModelError(f"{path}: lever {key} has no values")
    for key in ("ota1_input", "ota1_output", "cmfb", "cmda_amplifier", "bias", "clock"):
        if key not in inputs["supply_bookings_ua"]:
            raise ModelError(f"{path}: supply booking {key} is missing")
    if "ota1_cmda_switches" not in inputs["noise_bookings_nv2"]:
        raise ModelError(f"{path}: noise booking ota1_cmda_switches is missing")
    return inputs


# Divider unit

def unit_lengths(divider, scales):
    return {float(scale): round(float(divider["unit_length_um"]) * float(scale), 4) for scale in scales}


def unit_deck(corner, lengths, divider, models):
    return templating.render(
        UNIT_DECK,
        corner=corner["name"],
        models=pathlib.Path(models).as_posix(),
        library=RESISTOR_LIBRARIES[corner.get("res")],
        temp=corner["temp"],
        drive_v=DRIVE_V,
        model=devices.KIT_PREFIX + RESISTOR,
        width_um=divider["unit_width_um"],
        lengths=sorted(set(lengths.values())),
    )


def unit_resistances(divider, scales, corners, folder, limits=corner_file.LIMITS, environ=None):
    """Return the unit resistance in ohm at each corner and length scale.

    Corners that share a resistor library and a temperature share one
    ngspice run.
    """
    lengths = unit_lengths(divider, scales)
    models = spice.models_path(environ)
    entries = corner_file.load_corners(limits, list(corners))
    runs = {}
    for entry in entries:
        if entry.get("res") not in RESISTOR_LIBRARIES:
            raise ModelError(f"corner {entry['name']}: no resistor library for res = {entry.get('res')!r}")
        runs.setdefault((RESISTOR_LIBRARIES[entry.get("res")], float(entry["temp"])), entry)
    jobs = {
        key: spice.Job(
            name=f"divider unit {entry['name']}",
            bench="divider_unit",
            deck=unit_deck(entry, lengths, divider, models),
            folder=pathlib.Path(folder) / entry["name"],
            kinds=("unit",),
            points=len(set(lengths.values())),
        )
        for key, entry in runs.items()
    }
    outputs = spice.run_all(list(jobs.values()), environ=environ)
    found = {}
    for entry in entries:
        job = jobs[(RESISTOR_LIBRARIES[entry.get("res")], float(entry["temp"]))]
        by_length = {round(record[0], 4): record[1] for record in outputs[job.name].records["unit"]}
        resistance = {}
        for scale, length in lengths.items():
            value = by_length.get(length)
            if value is None or not value > 0:
                raise ModelError(f"divider unit at {entry['name']}: no positive resistance for l = {length:g} um")
            resistance[scale] = float(value)
        found[entry["name"]] = resistance
    return found


# Cell figures

@dataclasses.dataclass
class CellFigures:
    """What the amplifier model needs of one sized icfia_gm."""

    design: dict
    noise_nv2: dict
    gm_us: dict
    top_current_ua: dict
    bottom_current_ua: dict
    supply_ua: dict
    tail_ua: float
    headroom_top_v: float
    headroom_bottom_v: float
    input_capacitance_pf: dict
    flicker_corner_hz: dict
    offset_mv: dict
    rails: dict
    vdd: float
    folding_n_v: float = None
    folding_p_v: float = None
    saturation_v: tuple = None


def pair_offset_mv(design, tables, mismatch, group, common_mode, corner):
    """Return the one-sigma offset of a pair at a common mode, from C_os at its gm/ID."""
    entry = design["groups"][group]
    model = gm_cell.GmCell(design, tables, corner)
    point = model.operating_point(common_mode)
    side = point.nmos_side_current if group == "nmos_pair" else point.pmos_side_current
    gm = point.gm_nmos if group == "nmos_pair" else point.gm_pmos
    held = min(gm / side, float(mismatch["offset_gm_id"][-1]))
    constant = mismatch_constants.offset_constant(mismatch, entry["device"], entry["width_um"], entry["length_um"], held)
    return float(equations.offset_sigma(constant, entry["width_um"], entry["length_um"], entry["fingers"])) * 1e3


def cell_figures(design, tables, mismatch, inputs, corners=CORNERS, rails=None, rail_limit_pct=None):
    """Solve a sized cell at every corner and common mode.

    With a rail limit, the folding nodes go where the rail changes reach it
    at the worst corner, and the degeneration follows from there. Without
    one, the folding nodes stay where the cell bench holds them.
    """
    noise_corner = inputs["noise_corner"]
    common_modes = [float(value) for value in inputs["common_modes_v"]]
    figures = {key: {} for key in ("noise", "gm", "top", "bottom", "supply", "capacitance", "corner")}
    tail = None
    for corner in corners:
        model = gm_cell.GmCell(design, tables, corner)
        for vcm in common_modes:
            point = model.operating_point(vcm, noise=True)
            key = (corner, vcm)
            figures["gm"][key] = point.gm * 1e6
            figures["supply"][key] = point.supply_current * 1e6
            figures["capacitance"][key] = model.input_capacitance(point) * 1e12
            figures["corner"][key] = model.flicker_corner(point)
            figures["top"][key] = 2 * point.nmos_side_current * 1e6
            figures["bottom"][key] = 2 * point.pmos_side_current * 1e6
            if corner == noise_corner:
                figures["noise"][vcm] = point.input_noise * 1e18
            if corner == inputs["supply_corner"]:
                tail = max(tail or 0.0, point.tail_current * 1e6)
    if not figures["noise"] or tail is None:
        raise ModelError("the cell figures need the noise corner and the supply corner")
    worst = gm_cell.GmCell(design, tables, noise_corner)
    folding_n, folding_p = worst.folding_n, worst.folding_p
    if rail_limit_pct is not None:
        models = [gm_cell.GmCell(design, tables, corner) for corner in corners]
        folding_n = math.ceil(max(model.folding_top(rail_limit_pct) for model in models) / FOLDING_STEP - 1e-9) * FOLDING_STEP
        folding_p = math.floor(min(model.folding_bottom(rail_limit_pct) for model in models) / FOLDING_STEP + 1e-9) * FOLDING_STEP
    saturation = tuple(saturation_voltage(tables, inputs["summing_stage"], device, noise_corner) for device in ("top_device", "bottom_device"))
    offsets = {group: pair_offset_mv(design, tables, mismatch, group, vcm, "tt") for group, vcm in (("nmos_pair", common_modes[-1]), ("pmos_pair", common_modes[0]))}
    return CellFigures(
        design=design,
        noise_nv2=figures["noise"],
        gm_us=figures["gm"],
        top_current_ua=figures["top"],
        bottom_current_ua=figures["bottom"],
        supply_ua=figures["supply"],
        tail_ua=tail,
        headroom_top_v=worst.headroom_top(),
        headroom_bottom_v=worst.headroom_bottom(),
        input_capacitance_pf=figures["capacitance"],
        flicker_corner_hz=figures["corner"],
        offset_mv=offsets,
        rails=rails,
        vdd=worst.vdd,
        folding_n_v=folding_n,
        folding_p_v=folding_p,
        saturation_v=saturation,
    )


# Lines

def saturation_voltage(tables, stage, device_key, corner):
    """Return the drain-source voltage from which a folding device's gds stays below its share of gm.

    The device is biased at the stage's gm/ID with 1 V across it, and the
    voltage is where gds/gm falls to the stage's ratio.
    """
    device = stage[device_key]
    width, length = float(stage["device_width_um"]), float(stage["device_length_um"])
    target, ratio = float(stage["device_gm_id"]), float(stage["saturation_gds_ratio"])

    def point(vgs, vds):
        return tables.lookup(device, corner, length, width, vgs, vds, 0.0)

    def efficiency(vgs):
        found = point(vgs, 1.0)
        return float(found.gm / found.id) - target

    try:
        vgs = brentq(efficiency, 0.2, 3.3, xtol=1e-4)
        return float(brentq(lambda vds: float(point(vgs, vds).gds / point(vgs, vds).gm) - ratio, 0.02, 1.0, xtol=1e-4))
    except ValueError as error:
        raise ModelError(f"{device} {width:g} x {length:g} um at {corner}: no bias at gm/ID {target:g} /V with gds/gm down to {ratio:g} ({error})") from error


def folding_source_noise(current, resistance, stage, kelvin):
    """Return the drain current noise of one folding source with a fixed degeneration resistor, in A^2/Hz.

    The resistor gives 4 k T / R at any current, and the device's channel
    noise 4 k T gamma gm is divided by (1 + gm R)^2, with gm at the stage's
    gm/ID and the source's present current.
    """
    if resistance <= 0:
        raise ModelError("a folding source without degeneration leaves no room for its resistor")
    device = float(stage["device_gm_id"]) * current
    channel = float(stage["device_gamma"]) * device / (1 + device * resistance) ** 2
    return 4 * equations.BOLTZMANN * kelvin * (1 / resistance + channel)


def degeneration(cell):
    """Return the degeneration of the top and bottom folding sources at the cell's folding nodes."""
    top, bottom = cell.saturation_v
    return cell.vdd - cell.folding_n_v - top, cell.folding_p_v - bottom


def divider_ohm(resistance, units):
    return float(units) * resistance


@dataclasses.dataclass
class Point:
    """One set of levers and the amplifier's lines there."""

    levers: dict
    noise_nv2: dict
    supply_ua: dict
    noise_worst_common_mode: float
    tap_phase_deg: float
    tap_corner: str
    degeneration_v: tuple
    cell: CellFigures = None

    @property
    def noise_total_nv2(self):
        return sum(self.noise_nv2.values())

    @property
    def noise_nv(self):
        return math.sqrt(self.noise_total_nv2)

    @property
    def supply_total_ua(self):
        return sum(self.supply_ua.values())


def evaluate(cell, inputs, resistances, scale, shift, levers):
    """Return the amplifier's noise and supply lines at one unit length and output shift."""
    stage = inputs["summing_stage"]
    divider = inputs["divider"]
    noise_corner = inputs["noise_corner"]
    supply_corner = inputs["supply_corner"]
    cascode = float(stage["cascode_current_ua"]) * 1e-6
    kelvin = equations.kelvin(float(corner_file.load_corners(corner_file.LIMITS, [noise_corner])[0]["temp"]))
    top_v, bottom_v = degeneration(cell)
    if top_v <= 0 or bottom_v <= 0:
        raise ModelError(f"the folding nodes at {cell.folding_n_v:.3f} V and {cell.folding_p_v:.3f} V leave no degeneration")

    # Size the resistors for each source's largest current. The top sources
    # are fixed at the tail and the cascode current, so the bottom ones carry
    # the cascode current and the PMOS pairs' tail at 0 V besides.
    tail = max(cell.top_current_ua[(noise_corner, vcm)] + cell.bottom_current_ua[(noise_corner, vcm)] for vcm in cell.noise_nv2) * 1e-6
    top_resistance = top_v / (tail + cascode)
    bottom_resistance = bottom_v / (2 * tail + cascode)

    # Noise at the noise corner, at the common mode where the total is worst
    unit = resistances[noise_corner][scale]
    r1 = divider_ohm(unit, divider["r1_units"])
    r2 = divider_ohm(unit, divider["r2_units"])
    feedback = r1 / (r1 + 2 * r2)
    divider_noise = 4 * equations.BOLTZMANN * kelvin * r1 * (1 - feedback) * 1e18
    worst = None
    for vcm, cell_noise in cell.noise_nv2.items():
        gm = cell.gm_us[(noise_corner, vcm)] * 1e-6
        top = tail + cascode
        bottom = top - cell.top_current_ua[(noise_corner, vcm)] * 1e-6 + cell.bottom_current_ua[(noise_corner, vcm)] * 1e-6
        folding = 2 * (folding_source_noise(top, top_resistance, stage, kelvin) + folding_source_noise(bottom, bottom_resistance, stage, kelvin)) / gm**2 * 1e18
        lines = {
            "gm_input": cell_noise,
            "gm_feedback": cell_noise,
            "folding": folding,
            "divider": divider_noise,
            "ota1_cmda_switches": float(inputs["noise_bookings_nv2"]["ota1_cmda_switches"]),
        }
        if worst is None or sum(lines.values()) > sum(worst[1].values()):
            worst = (vcm, lines)

    # Supply at the supply corner, at the common mode where each line peaks
    common_modes = list(cell.noise_nv2)
    transconductors = 2 * max(cell.supply_ua[(supply_corner, vcm)] for vcm in common_modes)
    summing = 2 * max(cascode * 1e6 + cell.top_current_ua[(supply_corner, vcm)] for vcm in common_modes)
    # Move the feedback taps, which sit R2 from the outputs, by the shift
    half = divider_ohm(resistances[supply_corner][scale], float(divider["r2_units"]))
    shift_voltage = cell.vdd / 2 - shift
    supply = {"transconductors": transconductors, "summing_stage": summing}
    supply.update({key: float(value) for key, value in inputs["supply_bookings_ua"].items()})
    supply["cmda_shift"] = 2 * shift_voltage / half * 1e6

    # Tap pole at gain 5, at every corner and common mode
    gain5_r2 = float(divider["r2_units"]) - float(divider["gain5_tap_units"])
    gain5_half = float(divider["gain5_tap_units"]) + 1
    tap_units = gain5_r2 * gain5_half / (gain5_r2 + gain5_half)
    reference = cell.gm_us[("tt", 1.65)] if ("tt", 1.65) in cell.gm_us else max(cell.gm_us.values())
    phase, phase_corner = -1.0, None
    for (corner, vcm), capacitance in cell.input_capacitance_pf.items():
        tap = tap_units * resistances[corner][scale]
        pole = 1 / (2 * math.pi * tap * capacitance * 1e-12)
        crossover = float(inputs["gain"]) / 5 * float(inputs["bandwidth_target_hz"]) * cell.gm_us[(corner, vcm)] / reference
        angle = math.degrees(math.atan(crossover / pole))
        if angle > phase:
            phase, phase_corner = angle, corner

    return Point(
        levers=dict(levers, unit_length_scale=scale, output_shift_v=shift),
        noise_nv2=worst[1],
        supply_ua=supply,
        noise_worst_common_mode=worst[0],
        tap_phase_deg=phase,
        tap_corner=phase_corner,
        degeneration_v=(top_v, bottom_v),
        cell=cell,
    )


def shortfalls(point, inputs):
    """Return the targets that a point misses, each with its figure."""
    missed = []
    if point.noise_nv > float(inputs["noise_target_nv"]):
        missed.append(f"noise target of {float(inputs['noise_target_nv']):g} nV/rtHz, at {point.noise_nv:.2f}")
    if point.tap_phase_deg > float(inputs["tap_phase_limit_deg"]):
        missed.append(f"tap pole limit of {float(inputs['tap_phase_limit_deg']):g} degrees, at {point.tap_phase_deg:.1f} at {point.tap_corner}")
    return missed


def largest_shift(inputs, vdd):
    """Return the largest output common-mode shift that keeps the full-scale swing."""
    swing = float(inputs["gain"]) * float(inputs["full_scale_mv"]) * 1e-3 / 2
    return vdd / 2 - swing - float(inputs["output_headroom_v"])


def least_supply(inputs, resistances, cell_supply_ua, top_current_ua, vdd):
    """Return the least total supply that any unit length and output shift allows for a cell, in uA."""
    stage = inputs["summing_stage"]
    half_units = float(inputs["divider"]["r2_units"])
    shift = min(largest_shift(inputs, vdd), max(float(value) for value in inputs["levers"]["output_shift_v"]))
    longest = max(float(value) for value in inputs["levers"]["unit_length_scale"])
    cmda = 2 * (vdd / 2 - shift) / (half_units * resistances[inputs["supply_corner"]][longest]) * 1e6
    fixed = sum(float(value) for value in inputs["supply_bookings_ua"].values())
    return 2 * cell_supply_ua + 2 * (float(stage["cascode_current_ua"]) + top_current_ua) + fixed + cmda


def best_point(cell, inputs, resistances, levers):
    """Return the point of most noise margin within the supply target, with every point tried."""
    limit = largest_shift(inputs, cell.vdd)
    tried, best = [], None
    for scale in inputs["levers"]["unit_length_scale"]:
        for shift in inputs["levers"]["output_shift_v"]:
            if float(shift) > limit + 1e-9:
                continue
            point = evaluate(cell, inputs, resistances, float(scale), float(shift), levers)
            tried.append(point)
            if point.supply_total_ua > float(inputs["supply_target_ua"]):
                continue
            if best is None or point.noise_total_nv2 < best.noise_total_nv2:
                best = point
    return best, tried


# Report

NOISE_NAMES = {
    "gm_input": "Transconductor on the input port",
    "gm_feedback": "Transconductor on the feedback port",
    "folding": "Summing-stage folding sources, referred to the input",
    "divider": "Divider, R1'",
    "ota1_cmda_switches": "OTA1, CMDA injector, switches (booked)",
}

SUPPLY_NAMES = {
    "transconductors": "Two transconductors with their IBP branches",
    "summing_stage": "Summing-stage folding sources",
    "ota1_input": "OTA1 input stage (booked)",
    "ota1_output": "Class-AB Miller output stage (booked)",
    "cmfb": "CMFB (booked)",
    "cmda_amplifier": "CMDA amplifier (booked)",
    "cmda_shift": "CMDA shift current",
    "bias": "Bias (booked)",
    "clock": "Clock block (booked)",
}


def noise_table_of(found):
    """Return the noise lines of a recorded point as a table."""
    lines = ["| Source | nV^2/Hz |", "| --- | --- |"]
    lines += [f"| {NOISE_NAMES[key]} | {found['noise_nv2'][key]:.0f} |" for key in NOISE_LINES]
    lines.append(f"| Total | {found['noise_total_nv2']:.0f}, so {found['noise_nv']:.2f} nV/rtHz |")
    return "\n".join(lines)


def supply_table_of(found):
    """Return the supply lines of a recorded point as a table."""
    lines = ["| Part | uA |", "| --- | --- |"]
    lines += [f"| {SUPPLY_NAMES[key]} | {found['supply_ua'][key]:.2f} |" for key in SUPPLY_LINES]
    lines.append(f"| Total | {found['supply_total_ua']:.2f} |")
    return "\n".join(lines)


def record(point):
    """Return a point as plain numbers for design.json."""
    return {
        "levers": point.levers,
        "noise_nv2": point.noise_nv2,
        "noise_total_nv2": point.noise_total_nv2,
        "noise_nv": point.noise_nv,
        "noise_common_mode_v": point.noise_worst_common_mode,
        "supply_ua": point.supply_ua,
        "supply_total_ua": point.supply_total_ua,
        "tap_phase_deg": point.tap_phase_deg,
        "tap_corner": point.tap_corner,
        "degeneration_v": {"top": point.degeneration_v[0], "bottom": point.degeneration_v[1]},
        "folding_v": {"top": point.cell.folding_n_v, "bottom": point.cell.folding_p_v},
        "saturation_v": {"top": point.cell.saturation_v[0], "bottom": point.cell.saturation_v[1]},
    }
