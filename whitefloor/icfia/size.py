"""Sizing of icfia_gm from the gm/ID tables"""

import argparse
import copy
import json
import math
import pathlib
import sys
import tomllib

from scipy.optimize import brentq

from whitefloor import design as parameters
from whitefloor import devices, hand, spice
from whitefloor import corners as corner_file
from whitefloor.icfia import amplifier, gm_cell
from whitefloor.mismatch import constants as mismatch_constants
from whitefloor.tables.errors import TableError
from whitefloor.tables.lookup import Tables

GENERATOR = "whitefloor.icfia.size"
FORMAT = 1
DEFAULT_OUTPUT = spice.ROOT / "build" / "icfia" / "design.json"
DEFAULT_AMPLIFIER = spice.ROOT / "design" / "icfia_amplifier.yaml"
CONFIG = spice.ROOT / "signoff" / "icfia.toml"
CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")
RAIL_ROWS = {"rail_gap_top_pct": "gm_rail_gap_top", "rail_gap_bottom_pct": "gm_rail_gap_bottom"}
SIZED = {"nmos_pair": ("fingers",), "pmos_pair": ("fingers",), "pmos_tail": ("fingers", "length_um"), "pmos_bias": ("length_um",), "nmos_mirror": ("length_um",)}

# Common modes of the cell bench's rows
ROW_COMMON_MODES = (0.0, 1.65, 3.3)

# Search bounds of the continuous finger counts
FINGER_RANGE = (1.0, 64.0)
PASSES = 4


class SizingError(ValueError):
    """Inputs that cannot be read, or targets that no candidate meets."""


# Inputs

def read_inputs(path):
    """Read the sizing inputs of icfia_gm."""
    path = pathlib.Path(path)
    keys = ("cell", "ports", "bias_current_ua", "switch_reference_v", "bench", "targets", "bias_lengths_um", "groups", "pair_finger_step", "matched_pairs")
    try:
        inputs = parameters.read_mapping(path, "sizing inputs", keys)
    except ValueError as error:
        raise SizingError(str(error)) from error
    for name in gm_cell_groups():
        if name not in inputs["groups"]:
            raise SizingError(f"{path}: group {name} is missing")
    for key in ("supply_corner", "match_corner", "rail_margin", "flicker_margin"):
        if key not in inputs["targets"]:
            raise SizingError(f"{path}: targets have no {key}")
    return inputs


def gm_cell_groups():
    return ("nmos_pair", "pmos_pair", "pmos_tail", "tail_cascode", "pmos_bias", "current_switch", "nmos_mirror")


def row_limit(name, config=CONFIG, limits=corner_file.LIMITS):
    """Return the max of a sign-off row from the project's configuration or the locked limits."""
    for path in (config, limits):
        try:
            rows = tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SizingError(f"{path}: cannot read the sign-off rows: {error}") from error
        for row in rows:
            if row.get("name") == name:
                if "max" not in row:
                    raise SizingError(f"{path}: row {name} has no max")
                return float(row["max"])
    raise SizingError(f"no sign-off row {name} in {config} or {limits}")


# Candidate design

def start_design(inputs):
    """Return the parameter mapping with the fixed choices of the inputs."""
    design = {key: copy.deepcopy(inputs[key]) for key in ("cell", "ports", "bias_current_ua", "switch_reference_v", "bench", "matched_pairs")}
    design["groups"] = copy.deepcopy(inputs["groups"])
    for group in design["groups"].values():
        group.setdefault("dummies", 0)
    return design


def with_lengths(design, length_um):
    design = copy.deepcopy(design)
    for name in ("pmos_tail", "pmos_bias", "nmos_mirror"):
        devices.check_geometry(design["groups"][name]["device"], design["groups"][name]["width_um"], length_um)
        design["groups"][name]["length_um"] = length_um
    return design


def cell(design, tables, corner, **changes):
    """Return the table model of a candidate with some finger counts changed."""
    trial = copy.deepcopy(design)
    for name, fingers in changes.items():
        trial["groups"][name]["fingers"] = fingers
    return gm_cell.GmCell(trial, tables, corner)


# Steps

def tail_fingers(design, tables, targets, booking_ua, say):
    """Return the most tail fingers whose supply current at the supply corner stays within the booking."""
    booking = float(booking_ua) * 1e-6
    corner = targets["supply_corner"]

    def supply(fingers):
        model = cell(design, tables, corner, pmos_tail=fingers)
        return max(model.operating_point(vcm).supply_current for vcm in (0.0, model.vdd / 2, model.vdd))

    fingers = max(1, math.floor(booking / (design["bias_current_ua"] * 1e-6)))
    while fingers >= 1:
        current = supply(fingers)
        say(f"  tail of {fingers} fingers draws {current * 1e6:.2f} uA at {corner} against {booking * 1e6:.2f} uA")
        if current <= booking:
            return fingers, current
        fingers -= 1
    raise SizingError(f"no tail meets the supply booking of {booking * 1e6:.2f} uA at {corner}")


def rule_figures(design, tables, mismatch, group, common_mode, corners):
    """Return the worst 1/f corner over the corners and the offset sigma at tt of one pair."""
    worst = 0.0
    for corner in corners:
        model = gm_cell.GmCell(design, tables, corner)
        worst = max(worst, model.flicker_corner(model.operating_point(common_mode, noise=True)))
    return worst, amplifier.pair_offset_mv(design, tables, mismatch, group, common_mode, "tt")


def rule_fingers(design, tables, mismatch, group, common_mode, rules, step, say, corners=CORNERS, cache=None):
    """Return the fewest fingers of a pair, in whole units, that keep its 1/f corner and offset within the rules.

    A cache, if given, keeps the figures of every candidate across the
    passes of the sizing, keyed by the candidate's groups.
    """
    corner_limit = float(rules["flicker_corner_limit_hz"]) * float(rules["flicker_margin"])
    offset_limit = float(rules["offset_limit_mv"])
    cache = {} if cache is None else cache
    found = {}

    def meets(fingers):
        if fingers not in found:
            trial = copy.deepcopy(design)
            trial["groups"][group]["fingers"] = fingers
            key = (json.dumps(trial["groups"], sort_keys=True), group, float(common_mode), tuple(corners))
            if key not in cache:
                cache[key] = rule_figures(trial, tables, mismatch, group, common_mode, corners)
            found[fingers] = cache[key]
            flicker, offset = found[fingers]
            say(f"  {group} of {fingers} fingers: 1/f corner {flicker / 1e3:.2f} kHz, offset {offset:.3f} mV one sigma")
        flicker, offset = found[fingers]
        return flicker <= corner_limit and offset <= offset_limit

    # Start where both rules scale from one trial, as 1/fingers and 1/sqrt(fingers)
    low, high = FINGER_RANGE
    meets(step)
    flicker, offset = found[step]
    estimate = step * max(flicker / corner_limit, (offset / offset_limit) ** 2, 1.0)
    fingers = min(int(high), step * math.ceil(estimate / step - 1e-9))
    while not meets(fingers):
        fingers += step
        if fingers > high:
            raise SizingError(f"{group}: no pair up to {high:g} fingers keeps the 1/f corner within {corner_limit:.0f} Hz and the offset within {offset_limit:g} mV")
    while fingers - step >= step and meets(fingers - step):
        fingers -= step
    return fingers, found[fingers]


def pmos_match(design, tables, targets):
    """Solve the PMOS pair width whose Gm at the bottom rail equals the NMOS pair's at the top."""
    model = cell(design, tables, targets["match_corner"])
    target = model.operating_point(model.vdd).gm

    def mismatch(fingers):
        trial = cell(design, tables, targets["match_corner"], pmos_pair=fingers)
        return trial.operating_point(0.0).gm - target

    # Take the nearer end where no width in the range matches
    low, high = FINGER_RANGE
    ends = {low: mismatch(low), high: mismatch(high)}
    if ends[low] * ends[high] > 0:
        return min(ends, key=lambda fingers: abs(ends[fingers])), target
    return brentq(mismatch, low, high, xtol=1e-3), target


def rail_figures(design, tables, corners):
    """Return the predicted rail changes of a candidate at every corner."""
    found = {}
    for corner in corners:
        model = gm_cell.GmCell(design, tables, corner)
        top = {vcm: model.operating_point(vcm) for vcm in (model.vdd - 0.05, model.vdd)}
        bottom = {vcm: model.operating_point(vcm) for vcm in (0.05, 0.0)}
        found[corner] = {
            "rail_gap_top_pct": gm_cell.change_pct(top[model.vdd - 0.05], top[model.vdd]),
            "rail_gap_bottom_pct": gm_cell.change_pct(bottom[0.05], bottom[0.0]),
        }
    return found


def top_rail_share(design, tables, limits, margin, corners=CORNERS):
    """Return the worst top rail change of a candidate as a share of its sized limit."""
    worst = 0.0
    for corner in corners:
        model = gm_cell.GmCell(design, tables, corner)
        change = gm_cell.change_pct(model.operating_point(model.vdd - 0.05), model.operating_point(model.vdd))
        worst = max(worst, change / (limits["rail_gap_top_pct"] * margin))
    return worst


def rails_met(figures, limits, margin):
    """Return the worst rail figure as a share of its sized limit, and whether every one is within it."""
    worst = max(figures[corner][key] / (limits[key] * margin) for corner in figures for key in limits)
    return worst, worst <= 1.0


def pmos_fingers(design, tables, targets, step, limits, say, corners=CORNERS, least=None):
    """Take the PMOS pair nearest the Gm match among those that keep both rail rows.

    Pairs below the least count that the 1/f and offset rules allow are
    left out. Where the match lies below it, only the least count is tried,
    because a wider pair only worsens the bottom rail.
    """
    exact, target = pmos_match(design, tables, targets)
    say(f"  PMOS pair: {exact:.2f} fingers a side match the NMOS pair's {target * 1e6:.1f} uS at {targets['match_corner']}")
    least = step if least is None else least
    candidates = sorted({max(step, step * math.floor(exact / step)), step * math.ceil(exact / step)}, key=lambda n: (abs(n - exact), n))
    candidates += [n for n in range(candidates[-1] - step, 0, -step) if n not in candidates]
    candidates = [n for n in candidates if n >= least]
    if not candidates:
        candidates = [least]
    margin = float(targets["rail_margin"])
    worst = None
    for fingers in candidates:
        trial = copy.deepcopy(design)
        trial["groups"]["pmos_pair"]["fingers"] = fingers
        figures = rail_figures(trial, tables, corners)
        worst, met = rails_met(figures, limits, margin)
        say(f"  PMOS pair of {fingers} fingers: worst rail change {100 * worst:.0f}% of its sized limit")
        if met:
            return fingers, exact, worst

        # Stop where the top rail fails, because the idle PMOS pair cannot move it
        top, _ = rails_met(figures, {"rail_gap_top_pct": limits["rail_gap_top_pct"]}, margin)
        if top > 1.0:
            say(f"  the top rail change is {100 * top:.0f}% of its sized limit whatever the PMOS pair")
            break
    return None, exact, worst


def size_cell(inputs, tables, mismatch, rules, body, pair_length_um, booking_ua, limits, say, corners=CORNERS, cache=None, supply_check=None):
    """Size icfia_gm for one body connection, pair length and supply booking, or return None with the reason.

    A supply check, if given, takes the tail's supply and current at the
    supply corner and returns a reason to stop, or None.
    """
    step = int(inputs["pair_finger_step"])
    targets = inputs["targets"]
    reasons = []
    for length_um in inputs["bias_lengths_um"]:
        say(f"{body} bodies, pairs at L = {pair_length_um:g} um, booking {booking_ua:g} uA, tail, bias diode and mirror at L = {length_um:g} um")
        design = with_lengths(start_design(inputs), float(length_um))
        for name in ("nmos_pair", "pmos_pair"):
            group = design["groups"][name]
            devices.check_geometry(group["device"], group["width_um"], pair_length_um)
            group["length_um"] = float(pair_length_um)
            group["fingers"] = step
        design["groups"]["nmos_pair"]["body"] = body

        # Repeat the steps until the finger counts settle, because the tail
        # current moves a little with the pairs' common source.
        chosen = None
        margin = float(targets["rail_margin"])
        for _ in range(PASSES):
            tail, supply = tail_fingers(design, tables, targets, booking_ua, say)
            design["groups"]["pmos_tail"]["fingers"] = tail
            reason = supply_check(design) if supply_check else None
            if reason:
                pmos, pmos_exact, rail_share = None, None, None
                say(f"  {reason}")
                break
            nmos, nmos_rules = rule_fingers(design, tables, mismatch, "nmos_pair", design_vdd(design, tables), rules, step, say, corners, cache)
            design["groups"]["nmos_pair"]["fingers"] = nmos

            # Skip the PMOS pair where the top rail already fails, because the idle PMOS pair cannot move it
            top = top_rail_share(design, tables, limits, margin, corners)
            if top > 1.0:
                pmos, pmos_exact, rail_share = None, None, top
                say(f"  the top rail change is {100 * top:.0f}% of its sized limit whatever the PMOS pair")
                break
            least, pmos_rules = rule_fingers(design, tables, mismatch, "pmos_pair", 0.0, rules, step, say, corners, cache)
            pmos, pmos_exact, rail_share = pmos_fingers(design, tables, targets, step, limits, say, corners, least)
            if pmos is None or chosen == (tail, nmos, pmos):
                break
            chosen = (tail, nmos, pmos)
            design["groups"]["pmos_pair"]["fingers"] = pmos
        else:
            raise SizingError(f"the finger counts do not settle in {PASSES} passes at L = {length_um:g} um")
        if pmos is None:
            reasons.append(f"L = {length_um:g} um: " + (reason or f"worst rail change {100 * rail_share:.0f}% of its sized limit"))
            say(f"  no PMOS pair keeps the rail rows at L = {length_um:g} um")
            continue
        design["tail_current_ua"] = tail * float(design["bias_current_ua"])
        return design, {
            "tail_fingers": tail, "supply_ua": supply * 1e6, "nmos_fingers": nmos, "pmos_fingers": pmos,
            "pmos_exact": pmos_exact, "rail_share": rail_share, "bias_length_um": float(length_um),
            "nmos_corner_hz": nmos_rules[0], "nmos_offset_mv": nmos_rules[1], "pmos_least": least,
            "pmos_corner_hz": pmos_rules[0], "pmos_offset_mv": pmos_rules[1],
        }
    return None, {"reason": "; ".join(reasons)}


def instance_count(design):
    """Return the transistor instances of the cell, every finger one instance."""
    groups = design["groups"]
    count = 0
    for name, group in groups.items():
        sides = 2 if name in ("nmos_pair", "pmos_pair", "nmos_mirror") else 1
        count += sides * int(group["fingers"]) + int(group.get("dummies", 0))
    return count


def design_vdd(design, tables):
    return gm_cell.GmCell(design, tables, "tt").vdd


def size(inputs, tables, model_inputs, mismatch, resistances, say=print, corners=CORNERS):
    """Weigh the levers, size icfia_gm at the point of most noise margin, and return it with every attempt."""
    limits = {key: row_limit(row) for key, row in RAIL_ROWS.items()}
    rules = dict(model_inputs, flicker_margin=inputs["targets"]["flicker_margin"])
    levers = model_inputs["levers"]
    say(f"icfia_gm: 1/f corner sized to {100 * float(rules['flicker_margin']):.0f}% of {float(rules['flicker_corner_limit_hz']):.0f} Hz, offset at most {float(rules['offset_limit_mv']):g} mV one sigma, rail rows sized to {100 * float(inputs['targets']['rail_margin']):.0f}% of their limits")
    attempts, best, cache = [], None, {}
    target = float(model_inputs["supply_target_ua"])
    supply_corner = model_inputs["supply_corner"]

    # Stop a candidate whose tail alone leaves no unit length within the supply target
    def supply_check(design):
        model = gm_cell.GmCell(design, tables, supply_corner)
        points = [model.operating_point(vcm) for vcm in ROW_COMMON_MODES]
        least = amplifier.least_supply(model_inputs, resistances, max(p.supply_current for p in points) * 1e6, max(2 * p.nmos_side_current for p in points) * 1e6, model.vdd)
        if least > target:
            return f"the amplifier draws at least {least:.2f} uA with this tail, above the {target:g} uA target"
        return None

    for body in levers["body"]:
        for pair_length in levers["pair_length_um"]:
            for booking in levers["cell_supply_ua"]:
                tried = {"body": body, "pair_length_um": float(pair_length), "cell_supply_ua": float(booking)}
                try:
                    design, found = size_cell(inputs, tables, mismatch, rules, body, float(pair_length), float(booking), limits, say, corners, cache, supply_check)
                except (SizingError, gm_cell.ModelError) as error:
                    design, found = None, {"reason": str(error)}
                tried.update(found)
                if design is None:
                    say(f"  rejected: {found['reason']}")
                    attempts.append(tried)
                    continue
                sized_limit = min(limits.values()) * float(inputs["targets"]["rail_margin"])
                cell = amplifier.cell_figures(design, tables, mismatch, model_inputs, corners, rail_limit_pct=sized_limit)
                point, _ = amplifier.best_point(cell, model_inputs, resistances, {"body": body, "pair_length_um": float(pair_length), "cell_supply_ua": float(booking)})
                if point is None:
                    tried["reason"] = f"no unit length and output shift keeps the supply within {float(model_inputs['supply_target_ua']):g} uA"
                    say(f"  rejected: {tried['reason']}")
                    attempts.append(tried)
                    continue
                tried["point"] = amplifier.record(point)
                say(f"  best point: {point.noise_nv:.2f} nV/rtHz at {point.noise_worst_common_mode:g} V, {point.supply_total_ua:.2f} uA, unit length x{point.levers['unit_length_scale']:g}, output shift {point.levers['output_shift_v']:g} V, tap pole {point.tap_phase_deg:.1f} degrees")
                attempts.append(tried)
                if best is None or point.noise_total_nv2 < best[1].noise_total_nv2:
                    best = (design, point)
    if best is None:
        raise SizingError("no set of levers sizes icfia_gm within the rules and the supply target: " + json.dumps(attempts))
    design, point = best

    # Hold the cell's benches where the summing stage will hold the folding nodes
    design["bench"]["folding_n_v"] = round(point.cell.folding_n_v, 3)
    design["bench"]["folding_p_v"] = round(point.cell.folding_p_v, 3)
    say(f"folding nodes at {design['bench']['folding_n_v']:.3f} V and {design['bench']['folding_p_v']:.3f} V, where the rail changes reach their sized limit")
    design["sizing"] = {
        "rail_limits_pct": limits,
        "rail_margin": float(inputs["targets"]["rail_margin"]),
        "flicker_margin": float(inputs["targets"]["flicker_margin"]),
        "amplifier": amplifier.record(point),
        "attempts": attempts,
        "instances": instance_count(design),
        "shortfalls": amplifier.shortfalls(point, model_inputs),
    }
    say(f"icfia_gm has {design['sizing']['instances']} instances")
    for missed in design["sizing"]["shortfalls"]:
        say(f"  not met: {missed}")
    return design


# Predictions

def predictions(design, tables, corners=CORNERS, say=print):
    """Return the table model's figures of the sized cell at every corner."""
    found = {}
    for corner in corners:
        figures = gm_cell.figures(gm_cell.GmCell(design, tables, corner))
        points = figures.pop("points")
        figures["common_modes"] = {
            f"{vcm:.2f}": {
                "gm_us": point.gm * 1e6,
                "supply_ua": point.supply_current * 1e6,
                "tail_ua": point.tail_current * 1e6,
                "source_p_v": point.source_p,
                "source_n_v": point.source_n,
            }
            for vcm, point in points.items()
        }
        figures["rows"] = cell_rows(design, tables, corner)
        found[corner] = figures
        rows = figures["rows"]
        say(f"{corner}: headroom {rows['headroom_top_v']:.3f} V top and {rows['headroom_bottom_v']:.3f} V bottom, " + ", ".join(
            f"{vcm} V: noise {entry['noise_nv2']:.0f} nV^2/Hz, 1/f corner {entry['flicker_corner_hz']:.0f} Hz, input {entry['input_capacitance_pf']:.2f} pF"
            for vcm, entry in rows["common_modes"].items()))
        say(f"{corner}: Gm {figures['gm_mid_us']:.1f} uS at mid-supply, supply {figures['supply_ua']:.2f} uA, rail changes {figures['rail_gap_top_pct']:.3f}% top and {figures['rail_gap_bottom_pct']:.3f}% bottom, noise {figures['noise_top_nv2']:.0f} nV^2/Hz at the top rail, {figures['noise_top_shot_floor_nv2']:.0f} with the shot-noise floor")
    return found


def cell_rows(design, tables, corner, common_modes=ROW_COMMON_MODES):
    """Return the figures of the cell bench's rows at one corner: noise, 1/f corner, supply and headroom."""
    model = gm_cell.GmCell(design, tables, corner)
    rows = {"headroom_top_v": model.headroom_top(), "headroom_bottom_v": model.headroom_bottom(), "common_modes": {}}
    for vcm in common_modes:
        point = model.operating_point(vcm, noise=True)
        rows["common_modes"][f"{vcm:.2f}"] = {
            "noise_nv2": point.input_noise * 1e18,
            "flicker_corner_hz": model.flicker_corner(point),
            "supply_ua": point.supply_current * 1e6,
            "input_capacitance_pf": model.input_capacitance(point) * 1e12,
        }
    return rows


def check_rows(predicted, offset_sigma):
    """Return the predicted figure of each cell row beside its limit, and fail if one is past it."""
    found = {
        "gm_noise": max(entry["noise_nv2"] for rows in predicted.values() for entry in rows["rows"]["common_modes"].values()),
        "gm_flicker_corner": max(entry["flicker_corner_hz"] for rows in predicted.values() for entry in rows["rows"]["common_modes"].values()),
        "gm_supply": max(entry["supply_ua"] for rows in predicted.values() for entry in rows["rows"]["common_modes"].values()),
        "gm_offset": 3 * max(offset_sigma.values()),
    }
    checked = {}
    for row, value in found.items():
        limit = row_limit(row)
        checked[row] = {"predicted": value, "limit": limit}
        if value > limit:
            raise SizingError(f"the sized cell's {row} figure {value:.4g} is past the row's {limit:g}; set the allocation in {spice.relative(CONFIG)} or size again")
    return checked


def offsets(design, tables, mismatch, common_modes=ROW_COMMON_MODES):
    """Return the one-sigma offset of each pair at tt, where it carries the tail."""
    return {
        "nmos_pair_mv": amplifier.pair_offset_mv(design, tables, mismatch, "nmos_pair", common_modes[-1], "tt"),
        "pmos_pair_mv": amplifier.pair_offset_mv(design, tables, mismatch, "pmos_pair", common_modes[0], "tt"),
    }


def write(path, inputs_path, design, predicted):
    """Write design.json with the cell under its name."""
    design = dict(design)
    design["predicted"] = predicted
    design["hand"] = hand.design_figures(design)
    document = {
        "format": FORMAT,
        "generator": GENERATOR,
        "note": "Generated by whitefloor.icfia.size from the sizing inputs and the gm/ID tables. Do not edit.",
        "source": pathlib.Path(inputs_path).as_posix(),
        "cells": {design["cell"]: design},
    }
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(document, indent=2) + "\n")
    print(f"wrote {spice.relative(path)}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size icfia_gm from the gm/ID tables.")
    parser.add_argument("inputs", help="sizing inputs of icfia_gm")
    parser.add_argument("--amplifier", default=DEFAULT_AMPLIFIER, help="inputs of the amplifier's noise and supply model")
    parser.add_argument("--out", default=DEFAULT_OUTPUT, help="design.json to write")
    args = parser.parse_args(argv)

    def say(text):
        print(text, flush=True)

    try:
        inputs = read_inputs(args.inputs)
        model_inputs = amplifier.read_inputs(args.amplifier)
        tables = Tables()
        mismatch = mismatch_constants.load()
        resistances = amplifier.unit_resistances(model_inputs["divider"], model_inputs["levers"]["unit_length_scale"], CORNERS, pathlib.Path(args.out).parent / "divider_unit")
        design = size(inputs, tables, model_inputs, mismatch, resistances, say)
        for name, group in design["groups"].items():
            say(f"{name}: {group['fingers']} x {group['width_um']:g}/{group['length_um']:g} um {group['device']}")
        chosen = design["sizing"]["amplifier"]
        say(f"amplifier at the chosen levers {chosen['levers']}:")
        say(amplifier.noise_table_of(chosen))
        say(amplifier.supply_table_of(chosen))
        predicted = predictions(design, tables, say=say)
        design["offset_sigma"] = offsets(design, tables, mismatch)
        design["rows"] = check_rows(predicted, design["offset_sigma"])
        say("cell rows: " + ", ".join(f"{row} {entry['predicted']:.4g} against {entry['limit']:g}" for row, entry in design["rows"].items()))
    except (SizingError, TableError, gm_cell.ModelError, amplifier.ModelError, corner_file.CornerError, mismatch_constants.MismatchError, spice.SpiceError) as error:
        print(f"size: error: {error}", file=sys.stderr)
        return 2
    write(args.out, args.inputs, design, predicted)
    return 0


if __name__ == "__main__":
    sys.exit(main())
