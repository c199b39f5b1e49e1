"""Mismatch constants: extraction, hand calculation, the committed file and its seed sets"""

import math
import pathlib
import re
import shutil

import numpy as np
import pytest
from scipy import stats

from whitefloor import devices, spice
from whitefloor import corners as corner_file
from whitefloor.mismatch import build, constants, extract, runs
from whitefloor.mismatch.errors import MismatchError
from whitefloor.mismatch.kit import Kit

CASES = pathlib.Path(__file__).parent / "cases"
STAND_IN_KIT = CASES / "mismatch_kit" / "sky130.lib.spice"
BETA_MISS = "the kit draws no current-factor mismatch, and the Monte Carlo figure follows the threshold draw"

# Constants that differ from the kit's hand calculation by more than the bar
# The kit draws no current-factor mismatch for these devices, so its C_beta is
# zero. The Monte Carlo reads a small C_beta whose pairs follow their
# threshold difference with a correlation near -1: it is the part of the
# threshold draw that the first-order fit books as current factor.
MISSES = {
    "C_beta nfet_g5v0d10v5": BETA_MISS,
    "C_beta pfet_g5v0d10v5": BETA_MISS,
    **{
        f"C_beta nfet_03v3_nvt {width:g} x {length:g} um": BETA_MISS
        for width, length in runs.GEOMETRIES["nfet_03v3_nvt"]
    },
}

# Figures on which the two seed sets differ by more than the bound
# The 2 x 2 um NMOS pairs differ by 2.08 standard errors. Their eight blocks
# scatter by 2.21% against the 2.24% of independent blocks, and the joint
# test of all independent figures passes. Every other figure of those pairs
# follows their threshold figure.
SEED_MISSES = {
    name: "the 2 x 2 um NMOS pairs differ by 2.08 standard errors, a chance miss that the joint test allows"
    for name in (
        "sigma_vt_mv nfet_g5v0d10v5 2 x 2 um",
        "sigma_beta_pct nfet_g5v0d10v5 2 x 2 um",
        "sigma_offset_mv nfet_g5v0d10v5 2 x 2 um at 4 /V",
        "sigma_offset_mv nfet_g5v0d10v5 2 x 2 um at 8 /V",
        "sigma_offset_mv nfet_g5v0d10v5 2 x 2 um at 12 /V",
        "sigma_offset_mv nfet_g5v0d10v5 2 x 2 um at 15 /V",
    )
}

# Quantile of the joint seed-set test
JOINT_QUANTILE = 0.99


@pytest.fixture(scope="module")
def committed():
    return constants.load(constants.DEFAULT_FILE)


@pytest.fixture(scope="module")
def kit():
    return Kit(spice.models_path())


# Extraction

def moderate_inversion_current(vgs, threshold, beta, slope=1.4, thermal=0.02585):
    """Return a drain current that runs from weak to strong inversion, scaled by beta."""
    scale = 2 * slope * thermal
    return beta * 2 * slope * thermal**2 * np.log1p(np.exp((vgs - threshold) / scale)) ** 2


def synthetic_pairs(count=2000, sigma_vt=5e-3, sigma_beta=0.01, seed=7):
    generator = np.random.default_rng(seed)
    vgs = np.arange(0.0, 3.3001, 0.025)
    thresholds = 0.7 + generator.normal(0, sigma_vt / math.sqrt(2), (2, count))
    betas = 1e-4 * (1 + generator.normal(0, sigma_beta / math.sqrt(2), (2, count)))
    first = moderate_inversion_current(vgs[:, None], thresholds[0], betas[0])
    second = moderate_inversion_current(vgs[:, None], thresholds[1], betas[1])
    return vgs, first, second, thresholds[0] - thresholds[1], (betas[0] - betas[1]) / (0.5 * (betas[0] + betas[1]))


def test_pair_differences_recover_known_draws():
    vgs, first, second, threshold, beta = synthetic_pairs()
    found_threshold, found_beta = extract.pair_differences(vgs, first, second)
    assert np.max(np.abs(found_threshold - threshold)) < 0.02 * 5e-3
    assert np.max(np.abs(found_beta - beta)) < 0.02 * 0.01
    assert extract.spread(found_threshold).sigma == pytest.approx(extract.spread(threshold).sigma, rel=0.01)


def test_higher_threshold_on_the_first_finger_gives_a_positive_difference():
    vgs = np.arange(0.0, 3.3001, 0.025)
    first = moderate_inversion_current(vgs, 0.71, 1e-4)[:, None]
    second = moderate_inversion_current(vgs, 0.70, 1e-4)[:, None]
    threshold, beta = extract.pair_differences(vgs, first, second)
    assert threshold[0] == pytest.approx(0.01, rel=0.02)
    assert abs(beta[0]) < 1e-3
    offsets = extract.pair_offsets(vgs, first, second)
    assert np.all(offsets[:, 0] == pytest.approx(0.01, rel=0.01))


def test_larger_current_factor_on_the_first_finger_gives_a_positive_difference():
    vgs = np.arange(0.0, 3.3001, 0.025)
    first = moderate_inversion_current(vgs, 0.7, 1.02e-4)[:, None]
    second = moderate_inversion_current(vgs, 0.7, 1.0e-4)[:, None]
    threshold, beta = extract.pair_differences(vgs, first, second)
    assert beta[0] == pytest.approx(0.0198, rel=0.02)
    assert abs(threshold[0]) < 1e-5

    # A larger current factor on the first finger lowers the gate it needs.
    offsets = extract.pair_offsets(vgs, first, second, targets=(4.0, 15.0))
    assert offsets[0, 0] == pytest.approx(-0.0198 / 4.0, rel=0.05)
    assert offsets[1, 0] == pytest.approx(-0.0198 / 15.0, rel=0.05)


def test_pair_offsets_follow_threshold_and_current_factor():
    vgs, first, second, threshold, beta = synthetic_pairs(count=500)
    offsets = extract.pair_offsets(vgs, first, second)
    for row, target in zip(offsets, extract.OFFSET_GM_ID):
        assert np.max(np.abs(row - (threshold - beta / target))) < 0.15e-3


def test_equal_current_offset_matches_a_solved_pair():
    vgs = np.arange(0.0, 3.3001, 0.025)
    first = moderate_inversion_current(vgs, 0.705, 1.01e-4)[:, None]
    second = moderate_inversion_current(vgs, 0.700, 1.0e-4)[:, None]

    # Solve the second finger's gate by bisection on the closed form.
    target = moderate_inversion_current(1.5, 0.705, 1.01e-4)
    low, high = 0.5, 3.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if moderate_inversion_current(middle, 0.700, 1.0e-4) < target:
            low = middle
        else:
            high = middle
    assert extract.equal_current_offsets(vgs, first, second, 1.5)[0] == pytest.approx(1.5 - middle, abs=1e-7)


@pytest.mark.parametrize("change, message", [
    (lambda vgs, a, b: (vgs, a, b[:, :-1]), "do not match"),
    (lambda vgs, a, b: (vgs[::-1], a, b), "must rise"),
    (lambda vgs, a, b: (vgs, np.where(np.arange(a.shape[0])[:, None] == 3, np.nan, a), b), "not a finite number"),
    (lambda vgs, a, b: (vgs, a * 0, b * 0), "carries no current"),
    (lambda vgs, a, b: (vgs[:30], a[:30], b[:30]), "points with gm/ID"),
])
def test_pair_differences_refuse_bad_sweeps(change, message):
    vgs, first, second, _, _ = synthetic_pairs(count=3)
    with pytest.raises(MismatchError, match=message):
        extract.pair_differences(*change(vgs, first, second))


def test_pair_offsets_refuse_a_target_past_the_peak():
    vgs, first, second, _, _ = synthetic_pairs(count=3)
    with pytest.raises(MismatchError, match="never reaches gm/ID 40"):
        extract.pair_offsets(vgs, first, second, targets=(40.0,))
    with pytest.raises(MismatchError, match="outside the sweep"):
        extract.equal_current_offsets(vgs, first, second, 3.5)


def test_spread_and_its_standard_error():
    found = extract.spread([1.0, 2.0, 3.0, 4.0])
    assert found.sigma == pytest.approx(1.2909944)
    assert found.error == pytest.approx(1.2909944 / math.sqrt(6))
    assert found.count == 4
    relative = extract.relative_spread([9.0, 10.0, 11.0])
    assert relative.sigma == pytest.approx(0.1)


@pytest.mark.parametrize("values, message", [
    ([1.0], "at least two samples"),
    ([1.0, math.nan], "not a finite number"),
    ([-1.0, 0.5], "no relative spread"),
])
def test_spread_refuses_bad_samples(values, message):
    with pytest.raises(MismatchError, match=message):
        extract.relative_spread(values)


def test_law_constant_is_the_mean_over_geometries():
    spreads = [extract.Spread(10.0, 0.1, 4000), extract.Spread(2.0, 0.02, 4000)]
    constant, error = extract.law_constant(spreads, [1.0, 16.0])
    assert constant == pytest.approx(9.0)
    assert error == pytest.approx(math.hypot(0.1, 0.08) / 2)
    with pytest.raises(MismatchError, match="one spread per geometry"):
        extract.law_constant(spreads, [1.0])


def test_raw_file_without_a_pair_vector_fails(tmp_path):
    path = tmp_path / "pairs.raw"
    path.write_bytes(
        b"Title: pairs\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
        b"Variables:\n\t0\tv(g)\tvoltage\n\t1\ti(va0)\tcurrent\nBinary:\n" + np.array([1.0, 1e-6]).tobytes()
    )
    with pytest.raises(MismatchError, match="no vector 'i\\(vb0\\)'"):
        extract.read_pairs(path, 1, 1)
    with pytest.raises(MismatchError, match="cannot read the raw file"):
        extract.read_pairs(tmp_path / "missing.raw", 1, 1)


def test_raw_file_with_an_open_resistor_fails(tmp_path):
    path = tmp_path / "resistors.raw"
    path.write_bytes(
        b"Title: resistors\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
        b"Variables:\n\t0\ti(vr0)\tcurrent\n\t1\ti(vr1)\tcurrent\nBinary:\n" + np.array([-2e-4, 0.0]).tobytes()
    )
    with pytest.raises(MismatchError, match="carries no current"):
        extract.read_resistors(path, 2, 1.0)
    assert extract.read_resistors(path, 1, 1.0)[0] == pytest.approx(5000.0)


# Hand calculation

def test_hand_constants_of_the_installed_kit(kit):
    # The kit's matching constants are one sigma per finger: 8.2, 12 and 6 mV um.
    assert kit.c_vt("nfet_g5v0d10v5", 5.0) == pytest.approx(11.597, abs=0.001)
    assert kit.c_vt("pfet_g5v0d10v5", 1.0) == pytest.approx(16.971, abs=0.001)
    assert kit.c_vt("nfet_03v3_nvt", 1.0) == pytest.approx(14.345, abs=0.001)
    assert kit.c_vt("nfet_03v3_nvt", 5.0) == pytest.approx(11.927, abs=0.001)
    assert kit.c_beta("pfet_g5v0d10v5") == 0.0


def test_hand_resistor_unit_of_the_installed_kit(kit):
    unit = kit.resistor_unit(2.85, 43.0)
    assert unit.head_ohm == pytest.approx(115.09, abs=0.01)
    assert unit.body_ohm == pytest.approx(4933.41, abs=0.01)
    assert unit.sigma == pytest.approx(0.0020076, rel=1e-4)


def test_hand_calculation_reads_the_stand_in_kit():
    kit = Kit(STAND_IN_KIT)
    assert kit.c_vt("nfet_g5v0d10v5", 2.0) == pytest.approx(1e3 * math.sqrt(2) * 0.01)
    unit = kit.resistor_unit(2.001, 10.0)
    assert unit.head_ohm == pytest.approx(300.0 / 2.1558)
    assert unit.body_ohm == pytest.approx(300.0 * 10.247 / 2.0)
    assert unit.head_sigma == pytest.approx(0.06 / math.sqrt(2.001))


def test_hand_calculation_names_a_missing_constant():
    with pytest.raises(MismatchError, match="sets no number for sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"):
        Kit(STAND_IN_KIT).c_vt("pfet_g5v0d10v5", 1.0)
    with pytest.raises(MismatchError, match="no matching constant for device 'nokit_fet'"):
        Kit(STAND_IN_KIT).c_vt("nokit_fet", 1.0)


@pytest.mark.parametrize("name, old, new, message", [
    ("models_fet.spice", "1.37*swx_vth", "1.60*swx_vth", "sky130_fd_pr__nfet_03v3_nvt .* no longer holds"),
    ("models_resistors.spice", "rhead_model w = {weff+0.1558} l = 1", "rhead_model w = {weff+0.1558} l = 2", "sky130_fd_pr__res_high_po .* no longer holds"),
    ("models_resistors.spice", "leff = {l+0.247}", "leff = {l+0.3}", "no longer holds 'leff"),
    ("models_fet.spice", ".subckt  sky130_fd_pr__pfet_g5v0d10v5", ".subckt  sky130_fd_pr__pfet_renamed", "has no subcircuit sky130_fd_pr__pfet_g5v0d10v5"),
])
def test_hand_calculation_refuses_a_kit_with_other_formulas(tmp_path, name, old, new, message):
    folder = tmp_path / "kit"
    shutil.copytree(STAND_IN_KIT.parent, folder)
    path = folder / "continuous" / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MismatchError, match=message):
        Kit(folder / "sky130.lib.spice")


def test_hand_calculation_fails_without_the_kit_files(tmp_path):
    with pytest.raises(MismatchError, match="cannot read the kit file"):
        Kit(tmp_path / "sky130.lib.spice")


# Comparison with the hand calculation

def test_comparison_just_past_the_bar_fails():
    assert constants.Comparison("c", 10.95, 10.0, "mV um").within()
    assert not constants.Comparison("c", 11.05, 10.0, "mV um").within()
    assert not constants.Comparison("c", 8.95, 10.0, "mV um").within()
    assert constants.Comparison("c", 0.0, 0.0, "% um").within()
    assert not constants.Comparison("c", 0.1, 0.0, "% um").within()


def test_comparison_exactly_at_the_bar_passes():
    assert (11.0 - 10.0) / 10.0 == constants.BAR
    assert constants.Comparison("c", 11.0, 10.0, "mV um").within()
    assert constants.Comparison("c", 9.0, 10.0, "mV um").within()


def test_constant_twelve_percent_off_fails_the_comparison(committed, kit):
    data = dict(committed)
    data["device"] = dict(committed["device"])
    data["device"]["nfet_g5v0d10v5"] = dict(committed["device"]["nfet_g5v0d10v5"])
    hand = next(row.hand for row in constants.compare(committed, kit) if row.name == "C_Vt nfet_g5v0d10v5")
    data["device"]["nfet_g5v0d10v5"]["c_vt_mv_um"] = 1.12 * hand
    failing = [row.name for row in constants.beyond(constants.compare(data, kit))]
    assert "C_Vt nfet_g5v0d10v5" in failing


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_comparison_in_any_order(order):
    rows = [
        constants.Comparison("small", 10.1, 10.0, "mV um"),
        constants.Comparison("large", 8.0, 10.0, "mV um"),
        constants.Comparison("middle", 10.5, 10.0, "mV um"),
    ]
    assert constants.worst([rows[index] for index in order]).name == "large"
    with pytest.raises(MismatchError, match="no comparison"):
        constants.worst([])


def test_comparison_table_marks_a_zero_hand_figure():
    table = constants.comparison_table([constants.Comparison("C_beta x", 0.1, 0.0, "% um")])
    assert "no hand figure to scale" in table


def cases(rows, misses):
    """Return one case per row, with each listed miss marked as a strict expected failure."""
    return [
        pytest.param(row, id=row.name, marks=pytest.mark.xfail(strict=True, reason=misses[row.name])) if row.name in misses
        else pytest.param(row, id=row.name)
        for row in rows
    ]


def comparison_cases():
    data = constants.load(constants.DEFAULT_FILE)
    return cases(constants.compare(data, Kit(spice.models_path())), MISSES)


@pytest.mark.parametrize("row", comparison_cases())
def test_committed_constant_agrees_with_the_hand_calculation(row):
    print(f"{row.name}: Monte Carlo {row.measured:.4g}, hand {row.hand:.4g} {row.unit}, {100 * row.difference:+.1f}%")
    assert row.within(constants.BAR)


# Constants for the sizing tool

def test_native_constants_hold_per_finger_geometry(committed):
    first = constants.threshold_constant(committed, "nfet_03v3_nvt", 1.0, 0.5)
    last = constants.threshold_constant(committed, "nfet_03v3_nvt", 5.0, 0.9)
    assert first != last
    with pytest.raises(MismatchError, match="no Monte Carlo of nfet_03v3_nvt at 5 x 0.7 um"):
        constants.threshold_constant(committed, "nfet_03v3_nvt", 5.0, 0.7)
    with pytest.raises(MismatchError, match="no mismatch constants of device 'nokit_fet'"):
        constants.threshold_constant(committed, "nokit_fet", 5.0, 1.0)


def test_area_law_constant_is_the_same_for_any_geometry(committed):
    table = committed["device"]["pfet_g5v0d10v5"]
    assert constants.threshold_constant(committed, "pfet_g5v0d10v5", 5.0, 1.0) == table["c_vt_mv_um"]
    assert constants.offset_constant(committed, "pfet_g5v0d10v5", 5.0, 1.0, 4.0) == pytest.approx(table["c_offset_mv_um"][0])
    assert constants.offset_constant(committed, "pfet_g5v0d10v5", 5.0, 1.0, 15.0) == pytest.approx(table["c_offset_mv_um"][-1])


def test_offset_constant_interpolates_between_its_points(committed):
    table = committed["device"]["nfet_g5v0d10v5"]["c_offset_mv_um"]
    targets = committed["offset_gm_id"]
    middle = 0.5 * (targets[1] + targets[2])
    assert constants.offset_constant(committed, "nfet_g5v0d10v5", 2.0, 2.0, middle) == pytest.approx(0.5 * (table[1] + table[2]))
    for outside in (targets[0] - 0.1, targets[-1] + 0.1):
        with pytest.raises(MismatchError, match="outside the offset constants"):
            constants.offset_constant(committed, "nfet_g5v0d10v5", 2.0, 2.0, outside)


# The committed file

def test_committed_file_was_made_from_the_installed_kit_and_this_tool(committed):
    constants.check_current(committed, spice.models_path())


def test_file_from_other_models_fails(committed):
    with pytest.raises(MismatchError, match="other model files"):
        constants.check_current(dict(committed, fingerprint="0" * 64), spice.models_path())
    with pytest.raises(MismatchError, match="not sky130A"):
        constants.check_current(dict(committed, kit="nokit"), spice.models_path())


def test_committed_file_names_generator_seeds_and_counts():
    head = constants.DEFAULT_FILE.read_text().splitlines()[:5]
    assert any("whitefloor.mismatch.build" in line for line in head)
    assert any("Seeds:" in line for line in head)
    assert any(f"{runs.PAIRS} pairs" in line for line in head)


def test_committed_file_holds_enough_samples(committed):
    for device in runs.GEOMETRIES:
        for row in committed["device"][device]["geometry"]:
            for seed_set in committed["seed_sets"]:
                assert row[seed_set]["pairs"] >= 4000
    for seed_set in committed["seed_sets"]:
        assert committed["resistor"][runs.RESISTOR][seed_set]["units"] >= 4000
        assert committed["resistor"][runs.RESISTOR][seed_set]["arrays"] >= 4000


def test_missing_file_fails(tmp_path):
    with pytest.raises(MismatchError, match="no mismatch file, run make mismatch"):
        constants.load(tmp_path / "mismatch.toml")


def test_garbled_file_fails():
    with pytest.raises(MismatchError, match="cannot read the mismatch file"):
        constants.load(CASES / "mismatch_garbled.toml")


def edited(tmp_path, pattern, replace):
    """Write the committed file with the first match of a pattern replaced, and return its path."""
    text = constants.DEFAULT_FILE.read_text()
    match = re.search(pattern, text, re.MULTILINE)
    assert match, pattern
    path = tmp_path / "mismatch.toml"
    path.write_text(text[:match.start()] + replace(match) + text[match.end():])
    return path


def scaled(factor):
    """Return a replacement that scales the number of a match's second group."""
    return lambda match: f"{match.group(1)}{float(match.group(2)) * factor:.6g}"


@pytest.mark.parametrize("pattern, replace, message", [
    (r"^format = 2$", lambda match: "format = 3", "format 3, this tool reads format 2"),
    (r"^c_vt_mv_um = ", lambda match: "c_vt_mv = ", "device nfet_g5v0d10v5 has no number c_vt_mv_um"),
    (r"^array_sigma_pct = ", lambda match: "array_sigma = ", "resistor res_high_po has no number array_sigma_pct"),
    (r'^seed_sets = \["first", "second"\]$', lambda match: 'seed_sets = ["first"]', "two seed sets"),
    (r"^\[monte_carlo\]$", lambda match: "[monte_carlo_runs]", "no run list"),
    (r'^law = "geometry"$', lambda match: 'law = "area"', "law 'area', expected 'geometry'"),
    (r"(sigma_offset_mv = \[)[^\]]*\]", lambda match: match.group(1) + "1.0]", "no list of 4 numbers sigma_offset_mv"),
    (r"^offset_gm_id = .*$", lambda match: "offset_gm_id = [4]", "no list of numbers offset_gm_id"),
])
def test_file_missing_a_figure_fails(tmp_path, pattern, replace, message):
    with pytest.raises(MismatchError, match=message):
        constants.load(edited(tmp_path, pattern, replace))


@pytest.mark.parametrize("pattern, message", [
    (r"^(c_vt_mv_um = )([0-9.e+-]+)", "c_vt_mv_um of device nfet_g5v0d10v5 is .* but its seed sets give"),
    (r"^(first = \{ c_vt_mv_um = )([0-9.e+-]+)", "c_vt_mv_um of device nfet_g5v0d10v5 seed set first is .* but its geometries give"),
    (r"^(c_offset_mv_um = \[)([0-9.e+-]+)", "c_offset_mv_um of device nfet_g5v0d10v5 at gm/ID 4 /V is .* but its seed sets give"),
    (r"^(first = \{ pairs = 4000, sigma_vt_mv = )([0-9.e+-]+)", "sigma_vt_mv of nfet_g5v0d10v5 1 x 0.5 um seed set first is .* its blocks in the run list give"),
    (r"^(unit_sigma_pct = )([0-9.e+-]+)", "unit_sigma_pct of resistor res_high_po is .* but its seed sets give"),
    (r"^(array_sigma_pct = )([0-9.e+-]+)", "array_sigma_pct of resistor res_high_po is .* but its seed sets give"),
    (r"(kind = \"units\".* sigma = )([0-9.e+-]+)", "unit_sigma_pct of resistor res_high_po seed set first is .* its blocks in the run list give"),
])
def test_hand_edited_figure_fails(tmp_path, pattern, message):
    with pytest.raises(MismatchError, match=message):
        constants.load(edited(tmp_path, pattern, scaled(1.09)))


def test_array_of_another_shape_fails(tmp_path):
    text = constants.DEFAULT_FILE.read_text()
    array_ohm = re.search(r"^array_ohm = ([0-9.e+-]+)$", text, re.MULTILINE).group(1)
    path = tmp_path / "mismatch.toml"
    path.write_text(re.sub(r"array_ohm = [0-9.e+-]+", f"array_ohm = {16 * float(array_ohm):.6g}", text))
    with pytest.raises(MismatchError, match="an array of 4 x 4 units has .* Ohm, expected"):
        constants.load(path)


def resistor_figures(tmp_path, unit_ohm, array_ohm):
    """Write the committed file with its unit and array resistances, those of the seed sets too, set to these, and return its path."""
    text = constants.DEFAULT_FILE.read_text()
    text = re.sub(r"\bunit_ohm = [0-9.e+-]+", f"unit_ohm = {unit_ohm}", text)
    text = re.sub(r"\barray_ohm = [0-9.e+-]+", f"array_ohm = {array_ohm}", text)
    path = tmp_path / "mismatch.toml"
    path.write_text(text)
    return path


def test_array_exactly_at_its_tolerance_passes(tmp_path):
    """An array of 4 x 4 units of 5000 Ohm may be off by exactly 0.1%, 5 Ohm, and no more."""
    print(f"array tolerance {constants.ARRAY_RESISTANCE:g}")
    data = constants.load(resistor_figures(tmp_path, 5000, 5005))
    assert data["resistor"][runs.RESISTOR]["array_ohm"] == 5005

    with pytest.raises(MismatchError, match="an array of 4 x 4 units has 5005.01 Ohm, expected 5000"):
        constants.load(resistor_figures(tmp_path, 5000, 5005.01))


@pytest.mark.parametrize("pattern, replace, message", [
    (r"^drain_v = .*$", lambda match: "drain_v = 1.5", "drain_v = 1.5, but the tool now uses 1.65"),
    (r"^window_gm_id = .*$", lambda match: "window_gm_id = [3, 12]", "window_gm_id"),
    (r"^offset_gm_id = .*$", lambda match: "offset_gm_id = [4, 8, 12, 16]", "offset_gm_id"),
    (r"^temp = .*$", lambda match: "temp = 85", "temp = 85"),
    (r'^library = .*$', lambda match: 'library = "ss_mm"', "library = 'ss_mm'"),
    (r"seed = 41001,", lambda match: "seed = 41901,", "now plans first nfet_g5v0d10v5 pairs 1x0.5 block 1 with seed 41001"),
])
def test_file_from_other_settings_fails(tmp_path, pattern, replace, message):
    data = constants.load(edited(tmp_path, pattern, replace))
    with pytest.raises(MismatchError, match=re.escape(message) if "[" not in message else message):
        constants.check_current(data, spice.models_path())


def test_file_of_another_divider_unit_fails(committed):
    with pytest.raises(MismatchError, match="divider unit with length_um = 43"):
        constants.check_current(committed, spice.models_path(), divider=CASES / "divider_other_length.yaml")


# Seed sets

def test_agreement_just_past_its_bound():
    inside = constants.agreement("x", 10.0, 10.28, 0.1, 0.1)
    outside = constants.agreement("x", 10.0, 10.29, 0.1, 0.1)
    assert inside.agrees and not outside.agrees
    assert constants.agreement("x", 10.29, 10.0, 0.1, 0.1).agrees is False
    assert outside.errors == pytest.approx(0.29 / math.hypot(0.1, 0.1))


def test_agreement_exactly_at_its_bound_holds():
    assert constants.Agreement("x", 10.5, 10.0, 0.5).agrees
    assert constants.Agreement("x", 10.0, 10.5, 0.5).agrees


def agreement_cases():
    return cases(constants.seed_agreement(constants.load(constants.DEFAULT_FILE)), SEED_MISSES)


@pytest.mark.parametrize("row", agreement_cases())
def test_seed_sets_agree_within_their_standard_errors(row):
    print(f"{row.name}: {row.first:.5g} and {row.second:.5g}, {row.errors:.2f} standard errors apart")
    assert row.agrees


def test_seed_sets_agree_jointly(committed):
    rows = constants.independent_agreement(committed)
    total, freedom = constants.chi_square(rows)
    limit = stats.chi2.ppf(JOINT_QUANTILE, freedom)
    print(f"chi-square of {freedom} independent figures: {total:.2f}, limit {limit:.2f}")
    assert total <= limit


def test_chi_square_sums_in_standard_errors():
    rows = [constants.agreement("a", 1.0, 1.2, 0.1, 0.0), constants.agreement("b", 1.0, 1.0, 0.1, 0.1)]
    assert constants.chi_square(rows) == (pytest.approx(4.0), 2)
    with pytest.raises(MismatchError, match="no figures"):
        constants.chi_square([])


# Runs

def test_plan_gives_every_run_its_own_seed():
    plan = runs.plan()
    assert len({run.seed for run in plan}) == len(plan)
    for seed_set in runs.SEED_SETS:
        for device, geometries in runs.GEOMETRIES.items():
            for width_um, length_um in geometries:
                count = sum(run.count for run in plan if (run.seed_set, run.device, run.width_um, run.length_um) == (seed_set, device, width_um, length_um))
                assert count == runs.PAIRS
        assert sum(run.count for run in plan if run.seed_set == seed_set and run.kind == "arrays") == runs.ARRAYS


def test_blocks_split_a_total():
    assert runs.blocks(2500, 1000) == [1000, 1000, 500]
    with pytest.raises(MismatchError, match="cannot split"):
        runs.blocks(0, 1000)


def test_divider_unit_must_be_a_resistor():
    with pytest.raises(MismatchError, match="expected res_high_po"):
        runs.divider_unit(CASES / "divider_wrong_device.yaml")
    with pytest.raises(MismatchError, match="cannot read the divider unit"):
        runs.divider_unit(CASES / "missing.yaml")


@pytest.mark.parametrize("text, cores, expected", [
    ("MemTotal: 24000000 kB\nMemAvailable: 3500000 kB\n", 8, 2),
    ("MemAvailable: 30000000 kB\n", 4, 4),
    ("MemAvailable: 100 kB\n", 8, 1),
    ("garbled\n", 6, 6),
])
def test_workers_fit_the_free_memory(tmp_path, text, cores, expected):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text(text)
    assert build.workers_for_memory(cores, meminfo) == expected


# Second simulations

def test_first_blocks_reproduce_the_committed_run_list(committed, tmp_path):
    """Rerun the first pair block and the first array block with their seeds."""
    unit = runs.divider_unit()
    listed = committed["monte_carlo"]["runs"]
    plan = runs.plan(unit)
    chosen = [plan[0], next(run for run in plan if run.kind == "arrays")]
    corner = corner_file.load_corners(corner_file.LIMITS, [runs.CORNER])[0]
    gathered = build.run_and_gather(chosen, corner, spice.models_path(), unit, tmp_path, workers=2)
    for run, figure in gathered.run_figures:
        entry = next(item for item in listed if item["seed"] == run.seed)
        assert (entry["kind"], entry["device"], entry["block"]) == (run.kind, run.device, run.block)
        print(f"{run.name}: seed {run.seed}, sigma {figure:.6g} against {entry['sigma']:.6g} in the file")
        assert figure == pytest.approx(entry["sigma"], rel=1e-5)


def pair_deck(device, width_um, length_um, pairs, seed):
    corner = corner_file.load_corners(corner_file.LIMITS, [runs.CORNER])[0]
    run = runs.Run("check", seed, "pairs", device, width_um, length_um, 1, pairs)
    return runs.render(run, corner, spice.models_path(), runs.divider_unit())


@pytest.mark.parametrize("device, width_um, length_um, bar", [
    ("nfet_g5v0d10v5", 2.0, 2.0, 0.02),
    ("pfet_g5v0d10v5", 1.0, 0.5, 0.02),
    ("nfet_03v3_nvt", 1.0, 0.5, constants.BAR),
])
def test_extracted_threshold_follows_the_kit_draw(tmp_path, device, width_um, length_um, bar):
    """Read each finger's drawn threshold shift and regress the extracted differences on it."""
    pairs = 200
    deck = pair_deck(device, width_um, length_um, pairs, 97001)

    # Print the drawn shift of every finger from an operating point ahead of the sweep.
    instance = f"m{devices.KIT_PREFIX}{device}"
    prints = "\n".join(
        f"echo draw {side} {pair} $&@m.x{name}{pair}.{instance}[delvto]" for pair in range(pairs) for side, name in enumerate("ab")
    )
    deck = deck.replace("dc vg", f"op\n{prints}\ndc vg", 1)
    job = spice.Job(f"draws {device}", "pairs", deck, tmp_path, ("draw", "sweep"), 2 * pairs + 1)
    drawn = {(int(side), int(pair)): value for side, pair, value in spice.run(job).records["draw"]}
    draw = np.array([drawn[(0, pair)] - drawn[(1, pair)] for pair in range(pairs)])
    sign = runs.sign(device)

    # A PMOS delvto raises the threshold magnitude when it is negative.
    draw = sign * draw
    gate, first, second = extract.read_pairs(tmp_path / "pairs.raw", pairs, sign)
    threshold, _ = extract.pair_differences(gate, first, second)
    slope = float(np.polyfit(draw, threshold, 1)[0])
    print(f"{device} {width_um:g} x {length_um:g} um: extracted threshold difference {slope:.4f} times the drawn one")
    assert abs(slope - 1) <= bar


@pytest.mark.parametrize("device, width_um, length_um, gates", [
    ("nfet_g5v0d10v5", 2.0, 2.0, (0.9, 1.2, 1.8)),
    ("pfet_g5v0d10v5", 1.0, 0.5, (1.0, 1.4, 2.0)),
])
def test_equal_current_offset_matches_a_nulling_loop(tmp_path, device, width_um, length_um, gates):
    """Null each pair's current difference with a loop on the second gate and compare the offsets."""
    pairs = 100
    sign = runs.sign(device)
    deck = pair_deck(device, width_um, length_um, pairs, 97101)

    # Give every second finger a gate of its own, driven by a loop that VLOOP switches on after the sweep.
    loops = ["VLOOP loop 0 0"]
    for pair in range(pairs):
        deck = deck.replace(f"XB{pair} kb{pair} g 0 0 ", f"XB{pair} kb{pair} gb{pair} 0 0 ", 1)
        loops.append(f"BG{pair} gb{pair} 0 V = v(g) + {sign} * v(loop) * 1e8 * (abs(i(va{pair})) - abs(i(vb{pair})))")
    deck = deck.replace(".control", "\n".join(loops) + "\n\n.control", 1)
    nulls = []
    for number, gate in enumerate(gates):
        nulls.append(f"alter vloop dc = 1\nalter vg dc = {sign * gate}\nop")
        nulls += [f"echo null {number} {pair} $&v(gb{pair})" for pair in range(pairs)]
    deck = deck.replace("echo sweep 1", "echo sweep 1\n" + "\n".join(nulls), 1)
    job = spice.Job(f"nulls {device}", "pairs", deck, tmp_path, ("sweep", "null"), 1 + pairs * len(gates))
    records = spice.run(job).records["null"]

    vgs, first, second = extract.read_pairs(tmp_path / "pairs.raw", pairs, sign)
    for number, gate in enumerate(gates):
        nulled = np.array([gate - sign * value for index, _, value in records if index == number])
        swept = extract.equal_current_offsets(vgs, first, second, gate)
        worst = float(np.max(np.abs(nulled - swept)))
        print(f"{device} at {gate} V: sigma {1e3 * nulled.std():.4f} mV nulled, {1e3 * swept.std():.4f} mV swept, worst pair {1e6 * worst:.1f} uV apart")
        assert swept.std() == pytest.approx(nulled.std(), rel=0.005)
        assert worst < 0.01 * nulled.std()
