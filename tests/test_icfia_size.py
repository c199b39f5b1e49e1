"""Sizing of icfia_gm and its prediction against ngspice"""

import copy
import json
import pathlib

import numpy as np
import pytest

from raw_files import raw_file
from whitefloor.characterise import prediction
from whitefloor.icfia import gm_cell, size

ROOT = pathlib.Path(__file__).resolve().parent.parent
INPUTS = ROOT / "design" / "icfia_gm.yaml"
DESIGN = ROOT / "build" / "icfia" / "design.json"
NETLIST = ROOT / "build" / "netlist" / "icfia_gm.spice"


@pytest.fixture(scope="module")
def sized():
    return json.loads(DESIGN.read_text())["cells"]["icfia_gm"]


# Inputs

def test_rail_limits_come_from_the_sign_off_rows(tmp_path):
    assert size.row_limit("gm_rail_gap_top") == 0.1
    assert size.row_limit("noise_floor") == 40
    with pytest.raises(size.SizingError, match="no sign-off row nokit_row"):
        size.row_limit("nokit_row")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(size.SizingError, match="cannot read the sign-off rows"):
        size.row_limit("gm_rail_gap_top", garbled)


@pytest.mark.parametrize("cut, message", [
    ("targets:\n", "no targets"),
    ("  nmos_mirror:\n", "group nmos_mirror is missing"),
    ("  rail_margin: 0.7\n", "targets have no rail_margin"),
])
def test_incomplete_inputs_fail(tmp_path, cut, message):
    text = INPUTS.read_text()
    assert cut in text
    path = tmp_path / "inputs.yaml"
    if cut == "targets:\n":
        text = text.replace(text[text.index(cut):text.index("# Lengths")], "")
    elif cut == "  nmos_mirror:\n":
        text = text.replace(text[text.index(cut):text.index("# Pairs are drawn")], "")
    else:
        text = text.replace(cut, "")
    path.write_text(text)
    with pytest.raises(size.SizingError, match=message):
        size.read_inputs(path)


def test_garbled_inputs_fail(tmp_path):
    path = tmp_path / "inputs.yaml"
    path.write_text("cell: [icfia_gm\n")
    with pytest.raises(size.SizingError, match="cannot read the sizing inputs"):
        size.read_inputs(path)
    with pytest.raises(size.SizingError, match="cannot read the sizing inputs"):
        size.read_inputs(tmp_path / "missing.yaml")


# Choices

def test_worst_rail_figure_is_found_in_either_order():
    limits = {"rail_gap_top_pct": 0.1, "rail_gap_bottom_pct": 0.1}
    first = {"tt": {"rail_gap_top_pct": 0.05, "rail_gap_bottom_pct": 0.02}, "fs": {"rail_gap_top_pct": 0.01, "rail_gap_bottom_pct": 0.03}}
    second = {"fs": first["fs"], "tt": {"rail_gap_top_pct": 0.02, "rail_gap_bottom_pct": 0.05}}
    for figures in (first, second):
        worst, met = size.rails_met(figures, limits, 0.7)
        print(f"worst {worst:.4f} of the sized limit")
        assert worst == pytest.approx(0.05 / 0.07)
        assert met


def test_rail_figure_just_past_the_sized_limit_fails():
    limits = {"rail_gap_top_pct": 0.1, "rail_gap_bottom_pct": 0.1}
    inside = {"tt": {"rail_gap_top_pct": 0.0699, "rail_gap_bottom_pct": 0.0}}
    past = {"tt": {"rail_gap_top_pct": 0.0, "rail_gap_bottom_pct": 0.0701}}
    assert size.rails_met(inside, limits, 0.7)[1]
    assert not size.rails_met(past, limits, 0.7)[1]


def test_tail_takes_the_most_fingers_within_the_booking(built_tables, sized):
    targets = size.read_inputs(INPUTS)["targets"]
    fingers = sized["groups"]["pmos_tail"]["fingers"]
    model = size.cell(sized, built_tables, targets["supply_corner"])
    supply = max(model.operating_point(vcm).supply_current for vcm in (0.0, model.vdd / 2, model.vdd))
    for booking, expected in ((supply * 1.0001, fingers), (supply * 0.9999, fingers - 1)):
        chosen, current = size.tail_fingers(sized, built_tables, targets, booking * 1e6, print)
        print(f"booking {booking * 1e6:.4f} uA: {chosen} fingers at {current * 1e6:.4f} uA")
        assert chosen == expected
        assert current <= booking


def test_sized_design_meets_its_targets(sized):
    sizing = sized["sizing"]
    groups = sized["groups"]
    print(json.dumps({name: (group["fingers"], group["length_um"]) for name, group in groups.items()}))
    assert groups["nmos_pair"]["fingers"] % 4 == 0 and groups["pmos_pair"]["fingers"] % 4 == 0
    predicted = sized["predicted"]
    chosen = [attempt for attempt in sizing["attempts"] if attempt.get("point") == sizing["amplifier"]]
    assert len(chosen) == 1
    assert predicted["ff_cold"]["supply_ua"] <= chosen[0]["cell_supply_ua"]
    assert sizing["amplifier"]["supply_total_ua"] <= 58.0
    for corner, figures in predicted.items():
        for key, limit in sizing["rail_limits_pct"].items():
            assert figures[key] <= limit * sizing["rail_margin"], (corner, key)


def test_unsolvable_bias_names_the_branch(built_tables, sized):
    broken = copy.deepcopy(sized)
    broken["bias_current_ua"] = 1e6
    with pytest.raises(gm_cell.ModelError, match="bias diode"):
        gm_cell.GmCell(broken, built_tables, "tt").operating_point(1.65)


# Prediction against ngspice

def test_white_noise_sums_all_but_flicker(tmp_path):
    # Two devices: (3 nV)^2 + (4 nV)^2 of white noise at the output, a gain of 2
    names = ("frequency", "onoise_spectrum", "inoise_spectrum", "onoise.m.a", "onoise.m.a.id", "onoise.m.a.1overf", "onoise.m.b", "onoise.m.b.id")
    values = [[1e3, 10e-9, 5e-9, 5e-9, 3e-9, 4e-9, 4e-9, 4e-9]]
    path = raw_file(tmp_path / "noise.raw", values, names=names)
    white = prediction.white_noise(path)
    print(f"white {white:.4e} V^2/Hz")
    assert white == pytest.approx((9e-18 + 16e-18) / 4, rel=1e-9, abs=0)


def test_noise_file_without_device_parts_fails(tmp_path):
    path = raw_file(tmp_path / "noise.raw", [[1e3, 1e-8, 5e-9]], names=("frequency", "onoise_spectrum", "inoise_spectrum"))
    with pytest.raises(prediction.PredictionError, match="no noise of single devices"):
        prediction.white_noise(path)
    with pytest.raises(prediction.PredictionError, match="cannot read"):
        prediction.white_noise(tmp_path / "missing.raw")


def test_comparison_bars():
    predicted = {"tt": {"gm_mid_us": 103.0, "supply_ua": 10.0, "noise_top_nv2": 100.0, "rail_gap_top_pct": 0.05, "rail_gap_bottom_pct": 0.05}}
    inside = {"tt": {"gm_mid_us": 100.01, "supply_ua": 10.1, "noise_top_nv2": 109.0, "rail_gap_top_pct": 0.0699, "rail_gap_bottom_pct": 0.0301}}
    past = {"tt": {"gm_mid_us": 99.99, "supply_ua": 10.3, "noise_top_nv2": 90.0, "rail_gap_top_pct": 0.0702, "rail_gap_bottom_pct": 0.0298}}
    assert all(row[-1] for row in prediction.compare(predicted, inside))
    verdicts = {row[1]: row[-1] for row in prediction.compare(predicted, past)}
    print(verdicts)
    assert not any(verdicts.values())
    with pytest.raises(prediction.PredictionError, match="no prediction at ss_hot"):
        prediction.compare(predicted, {"ss_hot": inside["tt"]})


def top_rail_miss(figures):
    return pytest.mark.xfail(strict=True, reason=f"listed miss: the top rail change of the schematic with the folding nodes at 2.84 V reads {figures}, against the 0.02 bar")


@pytest.mark.parametrize("corner", [
    "tt",
    pytest.param("ss_hot", marks=top_rail_miss("0.068% in the table model and 0.092% in ngspice at ss_hot")),
    pytest.param("ff_cold", marks=top_rail_miss("0.028% in the table model and 0.160% in ngspice at ff_cold, where the extracted cell in sign-off reads 0.032%")),
    "sf",
    "fs",
])
def test_tool_agrees_with_ngspice(tmp_path, sized, corner):
    simulated = prediction.run(NETLIST, sized, [corner], tmp_path)
    rows = prediction.compare(sized["predicted"], simulated)
    prediction.print_rows(rows)
    assert all(row[-1] for row in rows)
    assert np.isfinite(simulated[corner]["noise_nv2"]["0.00"])


def test_shot_noise_floor_against_a_hand_calculation(built_tables, sized):
    # Below the floor each side adds 2 q ID, so both sides give 4 q ID / Gm^2
    point = gm_cell.GmCell(sized, built_tables, "ss_hot").operating_point(3.3, noise=True)
    hand = 4 * 1.602176634e-19 * point.nmos_side_current / point.gm**2
    print(f"side current {point.nmos_side_current * 1e6:.4f} uA, Gm {point.gm * 1e6:.3f} uS: "
          f"kit {point.input_noise * 1e18:.1f}, floor {point.input_noise_shot_floor * 1e18:.1f}, hand {hand * 1e18:.1f} nV^2/Hz")
    assert point.input_noise < point.input_noise_shot_floor
    assert point.input_noise_shot_floor == pytest.approx(hand, rel=1e-3, abs=0)


def test_noise_needs_an_operating_point_solved_with_it(built_tables, sized):
    point = gm_cell.GmCell(sized, built_tables, "tt").operating_point(3.3)
    with pytest.raises(gm_cell.ModelError, match="solved without noise"):
        point.input_noise


def test_model_solves_across_the_common_mode_range(built_tables, sized):
    # Include the bands where the idle pair's noise factor has no subgrid point
    points = sorted(set(np.round(np.arange(0.0, 3.31, 0.3), 3)) | {1.46, 2.03})
    for corner in ("tt", "ss_hot", "ff_cold", "sf", "fs"):
        model = gm_cell.GmCell(sized, built_tables, corner)
        values = [model.operating_point(vcm).gm * 1e6 for vcm in points]
        print(f"{corner}: Gm {min(values):.2f} uS to {max(values):.2f} uS over {len(points)} common modes")
        assert min(values) > 0.9 * max(values)


# Cell rows

def predicted_rows(noise=400.0, corner=4000.0, supply=9.5):
    entry = {"noise_nv2": noise, "flicker_corner_hz": corner, "supply_ua": supply}
    quiet = {"noise_nv2": 100.0, "flicker_corner_hz": 500.0, "supply_ua": 9.0}
    return {"tt": {"rows": {"common_modes": {"0.00": quiet, "3.30": entry}}}, "fs": {"rows": {"common_modes": {"0.00": entry, "3.30": quiet}}}}


def test_cell_rows_take_the_worst_corner_and_common_mode():
    checked = size.check_rows(predicted_rows(), {"nmos_pair_mv": 0.3, "pmos_pair_mv": 0.45})
    print(checked)
    assert checked["gm_noise"]["predicted"] == 400.0
    assert checked["gm_supply"]["predicted"] == 9.5
    assert checked["gm_offset"]["predicted"] == pytest.approx(1.35)
    assert checked["gm_noise"]["limit"] == size.row_limit("gm_noise")


@pytest.mark.parametrize("row, changes", [
    ("gm_noise", {"noise": "limit"}),
    ("gm_flicker_corner", {"corner": "limit"}),
    ("gm_supply", {"supply": "limit"}),
])
def test_cell_row_just_past_its_limit_fails(row, changes):
    limit = size.row_limit(row)
    key = next(iter(changes))
    assert size.check_rows(predicted_rows(**{key: limit}), {"nmos_pair_mv": 0.3})[row]["predicted"] == limit
    with pytest.raises(size.SizingError, match=f"{row} figure"):
        size.check_rows(predicted_rows(**{key: limit * 1.0001}), {"nmos_pair_mv": 0.3})


def test_offset_just_past_a_third_of_its_row_fails():
    limit = size.row_limit("gm_offset")
    size.check_rows(predicted_rows(), {"pmos_pair_mv": limit / 3})
    with pytest.raises(size.SizingError, match="gm_offset figure"):
        size.check_rows(predicted_rows(), {"pmos_pair_mv": limit / 3 * 1.0001})
