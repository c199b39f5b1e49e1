"""Sizing of icfia_gm from the gm/ID tables"""

import argparse
import copy
import json
import math
import pathlib
import sys
import tomllib

import yaml
from scipy.optimize import brentq

from whitefloor import devices, hand, spice
from whitefloor import corners as corner_file
from whitefloor.icfia import gm_cell
from whitefloor.tables.errors import TableError
from whitefloor.tables.lookup import Tables

GENERATOR = "whitefloor.icfia.size"
FORMAT = 1
DEFAULT_OUTPUT = spice.ROOT / "build" / "icfia" / "design.json"
CONFIG = spice.ROOT / "signoff" / "icfia.toml"
CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")
RAIL_ROWS = {"rail_gap_top_pct": "gm_rail_gap_top", "rail_gap_bottom_pct": "gm_rail_gap_bottom"}
SIZED = {"nmos_pair": ("fingers",), "pmos_pair": ("fingers",), "pmos_tail": ("fingers", "length_um"), "pmos_bias": ("length_um",), "nmos_mirror": ("length_um",)}

# Search bounds of the continuous finger counts
FINGER_RANGE = (1.0, 64.0)
PASSES = 4


class SizingError(ValueError):
    """Inputs that cannot be read, or targets that no candidate meets."""


# Inputs

def read_inputs(path):
    """Read the sizing inputs of icfia_gm."""
    path = pathlib.Path(path)
    try:
        inputs = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise SizingError(f"{path}: cannot read the sizing inputs: {error}") from error
    if not isinstance(inputs, dict):
        raise SizingError(f"{path}: the sizing inputs are not a mapping")
    for key in ("cell", "ports", "bias_current_ua", "switch_reference_v", "bench", "targets", "bias_lengths_um", "groups", "pair_finger_step", "matched_pairs"):
        if key not in inputs:
            raise SizingError(f"{path}: the sizing inputs have no {key}")
    for name in gm_cell_groups():
        if name not in inputs["groups"]:
            raise SizingError(f"{path}: group {name} is missing")
    for key in ("noise_corner", "noise_common_mode_v", "other_noise_nv2", "supply_corner", "supply_booking_ua", "match_corner", "rail_margin"):
        if key not in inputs["targets"]:
            raise SizingError(f"{path}: targets have no {key}")
    return inputs


def gm_cell_groups():
    return ("nmos_pair", "pmos_pair", "pmos_tail", "pmos_bias", "current_switch", "nmos_mirror")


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


def noise_allocation(inputs, limits=corner_file.LIMITS):
    """Return one transconductor's share of the noise row, in V^2/Hz."""
    limit = row_limit("noise_floor", limits, limits) * 1e-9
    others = sum(float(value) for value in inputs["targets"]["other_noise_nv2"].values()) * 1e-18
    share = (limit**2 - others) / 2
    if share <= 0:
        raise SizingError(f"the other noise lines take {others * 1e18:.0f} nV^2/Hz, more than the row's {limit**2 * 1e18:.0f}")
    return share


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

def tail_fingers(design, tables, targets, say):
    """Return the most tail fingers whose supply current at the supply corner stays within the booking."""
    booking = float(targets["supply_booking_ua"]) * 1e-6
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


def nmos_fingers(design, tables, targets, allocation, step, say):
    """Solve the NMOS pair width that meets the noise share, and round it up to whole units."""
    corner = targets["noise_corner"]
    common_mode = float(targets["noise_common_mode_v"])

    def noise(fingers):
        return cell(design, tables, corner, nmos_pair=fingers).operating_point(common_mode, noise=True).input_noise

    low, high = FINGER_RANGE
    if noise(high) > allocation:
        raise SizingError(f"even {high:g} NMOS fingers a side give {noise(high) * 1e18:.0f} nV^2/Hz at {corner}, above the share of {allocation * 1e18:.0f}")
    if noise(low) <= allocation:
        exact = low
    else:
        exact = brentq(lambda fingers: noise(fingers) - allocation, low, high, xtol=1e-3)
    fingers = step * math.ceil(exact / step - 1e-9)
    value = noise(fingers)
    say(f"  NMOS pair: {exact:.2f} fingers a side meet {allocation * 1e18:.0f} nV^2/Hz, {fingers} give {value * 1e18:.0f} nV^2/Hz")
    return fingers, exact, value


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


def rails_met(figures, limits, margin):
    """Return the worst rail figure as a share of its sized limit, and whether every one is within it."""
    worst = max(figures[corner][key] / (limits[key] * margin) for corner in figures for key in limits)
    return worst, worst <= 1.0


def pmos_fingers(design, tables, targets, step, limits, say, corners=CORNERS):
    """Take the PMOS pair nearest the Gm match among those that keep both rail rows."""
    exact, target = pmos_match(design, tables, targets)
    say(f"  PMOS pair: {exact:.2f} fingers a side match the NMOS pair's {target * 1e6:.1f} uS at {targets['match_corner']}")
    candidates = sorted({max(step, step * math.floor(exact / step)), step * math.ceil(exact / step)}, key=lambda n: (abs(n - exact), n))
    candidates += [n for n in range(candidates[-1] - step, 0, -step) if n not in candidates]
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


def size(inputs, tables, say=print, corners=CORNERS):
    """Size icfia_gm and return its parameter mapping with the record of every step."""
    step = int(inputs["pair_finger_step"])
    targets = inputs["targets"]
    allocation = noise_allocation(inputs)
    limits = {key: row_limit(row) for key, row in RAIL_ROWS.items()}
    say(f"icfia_gm: noise share {allocation * 1e18:.0f} nV^2/Hz at {targets['noise_corner']}, supply booking {float(targets['supply_booking_ua']):.2f} uA at {targets['supply_corner']}, rail rows sized to {100 * float(targets['rail_margin']):.0f}% of their limits")
    attempts = []
    for length_um in inputs["bias_lengths_um"]:
        say(f"tail, bias diode and mirror at L = {length_um:g} um")
        design = with_lengths(start_design(inputs), float(length_um))
        design["groups"]["nmos_pair"]["fingers"] = step
        design["groups"]["pmos_pair"]["fingers"] = step

        # Repeat the steps until the finger counts settle, because the tail
        # current moves a little with the pairs' common source.
        chosen = None
        for _ in range(PASSES):
            tail, supply = tail_fingers(design, tables, targets, say)
            design["groups"]["pmos_tail"]["fingers"] = tail
            nmos, nmos_exact, noise = nmos_fingers(design, tables, targets, allocation, step, say)
            design["groups"]["nmos_pair"]["fingers"] = nmos
            pmos, pmos_exact, rail_share = pmos_fingers(design, tables, targets, step, limits, say, corners)
            if pmos is None or chosen == (tail, nmos, pmos):
                break
            chosen = (tail, nmos, pmos)
            design["groups"]["pmos_pair"]["fingers"] = pmos
        else:
            raise SizingError(f"the finger counts do not settle in {PASSES} passes at L = {length_um:g} um")
        attempts.append({
            "length_um": float(length_um), "tail_fingers": tail, "supply_ua": supply * 1e6,
            "nmos_fingers": nmos, "nmos_exact": nmos_exact, "noise_nv2": noise * 1e18,
            "pmos_fingers": pmos, "pmos_exact": pmos_exact, "rail_share": rail_share,
        })
        if pmos is None:
            say(f"  no PMOS pair keeps the rail rows at L = {length_um:g} um")
            continue
        design["tail_current_ua"] = tail * float(design["bias_current_ua"])
        design["sizing"] = {
            "noise_share_nv2": allocation * 1e18,
            "supply_booking_ua": float(targets["supply_booking_ua"]),
            "rail_limits_pct": limits,
            "rail_margin": float(targets["rail_margin"]),
            "attempts": attempts,
        }
        return design
    raise SizingError("no length of the tail, bias diode and mirror meets every target: " + json.dumps(attempts))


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
        found[corner] = figures
        say(f"{corner}: Gm {figures['gm_mid_us']:.1f} uS at mid-supply, supply {figures['supply_ua']:.2f} uA, rail changes {figures['rail_gap_top_pct']:.3f}% top and {figures['rail_gap_bottom_pct']:.3f}% bottom, noise {figures['noise_top_nv2']:.0f} nV^2/Hz at the top rail, {figures['noise_top_shot_floor_nv2']:.0f} with the shot-noise floor")
    return found


def write(path, inputs_path, design, predicted):
    """Write design.json with the cell under its name."""
    design = dict(design)
    design["predicted"] = predicted
    design["hand"] = {"gm_us": {corner: round(hand.mid_supply_gm_us(design, corner), 1) for corner in hand.TEMPERATURES_C}}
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
    parser.add_argument("--out", default=DEFAULT_OUTPUT, help="design.json to write")
    args = parser.parse_args(argv)

    def say(text):
        print(text, flush=True)

    try:
        inputs = read_inputs(args.inputs)
        tables = Tables()
        design = size(inputs, tables, say)
        for name, group in design["groups"].items():
            say(f"{name}: {group['fingers']} x {group['width_um']:g}/{group['length_um']:g} um {group['device']}")
        predicted = predictions(design, tables, say=say)
    except (SizingError, TableError, gm_cell.ModelError, corner_file.CornerError) as error:
        print(f"size: error: {error}", file=sys.stderr)
        return 2
    write(args.out, args.inputs, design, predicted)
    return 0


if __name__ == "__main__":
    sys.exit(main())
