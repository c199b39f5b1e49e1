"""Gm characterisation parser and figures"""

import json
import pathlib

import pytest

from whitefloor import spice
from whitefloor import corners as corner_file
from whitefloor.characterise import corners, gm

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Grids of the ngspice output samples
PLAN = gm.Plan(
    sweeps=(gm.Sweep("coarse", 0.0, 3.3, 1.1), gm.Sweep("fine", 3.0, 3.3, 0.1)),
    dc_points=(3.0,),
)
CORNER = {"name": "tt", "process": "tt", "temp": 27, "vdd": 3.3}
DESIGN = {
    "cell": "icfia_gm",
    "ports": ["VDD", "VSS", "INP", "INN", "ONP", "ONN", "OPP", "OPN", "IBP", "VREF"],
    "switch_reference_v": 1.65,
    "bias_current_ua": 1.0,
    "bench": {"folding_n_v": 2.9, "folding_p_v": 0.4, "differential_mv": 0.5},
}
DIFFERENTIAL = 0.5e-3


def parse(name, corner="tt"):
    print(f"parsing {name}")
    return gm.parse_log((CASES / name).read_text(), PLAN, corner, DIFFERENTIAL, source=name)


# Parser

def test_good_output_gives_gm_per_common_mode():
    result = parse("gm_good.out")
    coarse = result.sweeps["coarse"]
    print(f"coarse: {coarse}")
    assert [vcm for vcm, _ in coarse] == [0.0, 1.1, 2.2, 3.3]
    assert [value for _, value in coarse] == pytest.approx([79e-6, 80.1e-6, 81.2e-6, 82.3e-6], rel=1e-5)
    assert gm.gm_at(result.sweeps["fine"], 3.1) == pytest.approx(82.1e-6, rel=1e-5)
    assert result.dc[3.0] == pytest.approx(82.0e-6, rel=1e-6)
    assert gm.gm_at(result.sweeps["fine"], 3.0) == pytest.approx(82.0008e-6, rel=1e-6)


@pytest.mark.parametrize(
    "name, message",
    [
        ("gm_truncated.out", "truncated"),
        ("gm_garbled.out", "unparsed line"),
        ("gm_nan.out", "not a finite number"),
        ("gm_missing_point.out", "printed 9 points, expected 10"),
        ("gm_error.out", "ngspice reported: Error: no such vector"),
    ],
)
def test_unreadable_output_fails(name, message):
    with pytest.raises(spice.SpiceError, match=message):
        parse(name)


def test_negative_gm_fails():
    with pytest.raises(gm.GmError, match="not positive"):
        parse("gm_negative.out")


def test_point_in_the_wrong_sweep_fails():
    text = (CASES / "gm_good.out").read_text().replace("fine 3 ", "coarse 3 ", 1)
    with pytest.raises(gm.GmError, match="coarse has 5 points, expected 4"):
        gm.parse_log(text, PLAN, "tt", DIFFERENTIAL)


def test_point_off_the_grid_fails():
    text = (CASES / "gm_good.out").read_text().replace("fine 3.2 ", "fine 3.25 ", 1)
    with pytest.raises(gm.GmError, match="fine has a point at 3.25 V where 3.2 V was expected"):
        gm.parse_log(text, PLAN, "tt", DIFFERENTIAL)


def test_repeated_dc_point_fails():
    text = (CASES / "gm_good.out").read_text().replace("dc_neg 3 ", "dc_pos 3 ", 1)
    with pytest.raises(gm.GmError, match="repeated dc_pos point at 3.0 V"):
        gm.parse_log(text, PLAN, "tt", DIFFERENTIAL)


def test_empty_output_fails():
    with pytest.raises(spice.SpiceError, match="begin line missing"):
        gm.parse_log("", PLAN, "tt", DIFFERENTIAL)


def test_output_of_another_corner_fails():
    with pytest.raises(gm.GmError, match="expected ss_hot"):
        parse("gm_good.out", corner="ss_hot")


# Corners and hand values

def test_corners_come_from_the_limits_file():
    found = corner_file.load_corners(gm.LIMITS, ["ss_hot", "tt"])
    print(f"corners: {found}")
    assert [(c["name"], c["process"], c["temp"]) for c in found] == [("ss_hot", "ss", 85), ("tt", "tt", 27)]


def test_missing_corner_fails():
    with pytest.raises(corner_file.CornerError, match="no corner 'ss_hot'"):
        corner_file.load_corners(CASES / "gm_limits_tt_only.toml", ["tt", "ss_hot"])
    with pytest.raises(corner_file.CornerError, match="cannot read"):
        corner_file.load_corners(CASES / "missing.toml", ["tt"])


def test_missing_hand_value_fails():
    with pytest.raises(gm.GmError, match="no hand-calculated Gm for corner tt"):
        gm.hand_gm_us({}, "tt")
    with pytest.raises(gm.GmError, match="no hand-calculated Gm for corner ss_hot"):
        gm.hand_gm_us({"hand": {"gm_us": {"tt": 87.7}}}, "ss_hot")
    assert gm.hand_gm_us({"hand": {"gm_us": {"tt": 87.7}}}, "tt") == 87.7


def test_hand_comparison_takes_only_the_named_corners():
    figures = [gm.Figures("tt", 80e-6, [], (), []), gm.Figures("ff_cold", 100e-6, [], (), [])]
    design = {"hand": {"gm_us": {"tt": 85.0}}}
    rows = gm.check_hand(figures, design, hand_corners=["tt"])
    print(f"rows: {rows}")
    assert [row[0] for row in rows] == ["tt"]
    with pytest.raises(gm.GmError, match="no hand-calculated Gm for corner ff_cold"):
        gm.check_hand(figures, design)
    with pytest.raises(gm.GmError, match="corner ss_hot, which was not simulated"):
        gm.check_hand(figures, design, hand_corners=["tt", "ss_hot"])


@pytest.mark.parametrize(
    "simulated, passes",
    [(114.9, True), (115.1, False), (85.1, True), (84.9, False)],
)
def test_hand_agreement_limit(simulated, passes):
    print(f"simulated {simulated} uS against 100 uS")
    assert gm.hand_passes(simulated, 100.0) is passes


@pytest.mark.parametrize("dc, passes", [(101.9, True), (102.1, False), (98.1, True), (97.9, False)])
def test_dc_agreement_limit(dc, passes):
    assert gm.dc_passes(dc, 100.0) is passes


# Figures

@pytest.mark.parametrize(
    "points, expected",
    [
        # Rising step is the largest, falling step smaller
        ([(0.00, 100.0), (0.01, 104.0), (0.02, 101.0), (0.03, 101.5)], (4.0, 0.00, 0.01)),
        # Falling step is the largest, rising step smaller
        ([(0.00, 101.0), (0.01, 104.0), (0.02, 100.0), (0.03, 100.5)], (4.0, 0.01, 0.02)),
    ],
)
@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_worst_step_is_found_in_either_order(points, expected, order):
    if order == "descending":
        points = list(reversed(points))
    step, low, high = gm.worst_step(points)
    print(f"{order}: {step:.3f} % between {low} V and {high} V")
    assert step == pytest.approx(expected[0])
    assert (low, high) == expected[1:]


def test_worst_step_needs_two_points():
    with pytest.raises(gm.GmError, match="two points"):
        gm.worst_step([(0.0, 100.0)])


def test_change_toward_a_rail():
    points = [(0.0, 98.0), (0.33, 100.0), (3.0, 100.0), (3.3, 101.0)]
    assert gm.change_pct(points, 3.0, 3.3) == pytest.approx(1.0)
    assert gm.change_pct(points, 0.33, 0.0) == pytest.approx(-2.0)
    with pytest.raises(gm.GmError, match="no Gm at 2.97 V"):
        gm.change_pct(points, 2.97, 3.3)


# Bench and run

def test_sweep_grids_reach_both_rails():
    coarse, fine = (sweep.points() for sweep in gm.PLAN.sweeps)
    print(f"coarse {len(coarse)} points, fine {len(fine)} points")
    assert (len(coarse), coarse[0], coarse[-1], coarse[17]) == (34, 0.0, 3.3, 1.7)
    assert (len(fine), fine[0], fine[-1], fine[297]) == (331, 0.0, 3.3, 2.97)


def test_bench_renders_the_corner():
    corner = corner_file.load_corners(gm.LIMITS, ["ss_hot"])[0]
    text = corners.render(gm.BENCH, corner, "kit/sky130.lib.spice", CASES / "gm_ports.spice", **gm.bench_context(DESIGN))
    assert ".lib kit/sky130.lib.spice ss" in text
    assert ".temp 85" in text
    assert "alter vinp dc = 2.500000e-04" in text
    assert "alter vinp dc = -2.500000e-04" in text
    assert "while k lt 331\n  let x = 0.0 + k * 0.01\n  alter vcm dc = x\n  ac lin 1 1.0 1.0" in text
    assert ".options" not in text
    assert "XDUT vdd vss inp inn onp onn opp opn ibp vref icfia_gm" in text
    assert "VONP onp vss 2.9" in text and "VOPN opn vss 0.4" in text


def test_bench_operating_point_is_required(tmp_path):
    cell = json.loads((ROOT / "build" / "icfia" / "design.json").read_text())["cells"]["icfia_gm"]
    del cell["bench"]["differential_mv"]
    path = tmp_path / "icfia_gm.yaml"
    path.write_text(json.dumps(cell))
    with pytest.raises(gm.GmError, match="no number under bench: differential_mv"):
        gm.load_design(path)


def test_netlist_ports_are_checked():
    gm.check_netlist(CASES / "gm_ports.spice", DESIGN["ports"])
    with pytest.raises(gm.GmError, match="expected VDD VSS INP INN ONP ONN"):
        gm.check_netlist(CASES / "gm_swapped_ports.spice", DESIGN["ports"])
    with pytest.raises(gm.GmError, match="netlist not found"):
        gm.check_netlist(CASES / "missing.spice", DESIGN["ports"])


def test_non_zero_exit_fails(tmp_path, fake_ngspice):
    fake_ngspice(f"cat {CASES / 'gm_good.out'}\nexit 1\n")
    with pytest.raises(spice.SpiceError, match="exited with code 1"):
        gm.run_corners([CORNER], CASES / "gm_ports.spice", DESIGN, tmp_path / "run", PLAN)


def test_truncated_run_fails(tmp_path, fake_ngspice):
    fake_ngspice(f"cat {CASES / 'gm_truncated.out'}\n")
    with pytest.raises(spice.SpiceError, match="truncated"):
        gm.run_corners([CORNER], CASES / "gm_ports.spice", DESIGN, tmp_path / "run", PLAN)


def test_good_run_is_read(tmp_path, fake_ngspice):
    fake_ngspice(f"cat {CASES / 'gm_good.out'}\necho ' Reference value :  1.1e-01' >&2\n")
    results = gm.run_corners([CORNER], CASES / "gm_ports.spice", DESIGN, tmp_path / "run", PLAN)
    assert gm.gm_at(results["tt"].sweeps["coarse"], 1.1) == pytest.approx(80.1e-6, rel=1e-5)
    assert (tmp_path / "run" / "tt" / ".spiceinit").read_text() == spice.SPICEINIT
