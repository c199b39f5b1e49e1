"""Offset-sigma agreement: pair file, run plan, comparison, the Monte Carlo file and a real block"""

import copy
import dataclasses
import json
import math
import pathlib
import tomllib

import numpy as np
import pytest

from whitefloor import spice
from whitefloor.agreement import offset
from whitefloor.mismatch import constants as mismatch_constants
from whitefloor.mismatch import runs as mismatch_runs

CASES = pathlib.Path(__file__).parent / "cases"
ICFIA_PAIRS = CASES / "agreement_offset_icfia_gm.toml"
SMALL_PAIR = CASES / "agreement_offset_small_pair.toml"


@pytest.fixture(scope="module")
def icfia_pairs():
    return offset.read_pairs(ICFIA_PAIRS)


@pytest.fixture(scope="module")
def mismatch():
    return mismatch_constants.load(mismatch_constants.DEFAULT_FILE)


def pick(pairs, name, corner="tt"):
    return next(pair for pair in pairs if pair.key == (name, corner))


def stand_in_models(folder, text="* stand-in\n"):
    models = pathlib.Path(folder) / "kit" / "sky130.lib.spice"
    models.parent.mkdir(parents=True, exist_ok=True)
    models.write_text(text)
    return models


def synthetic_file(path, pairs, models, sigmas_v, copies=offset.COPIES, seed=5):
    """Write a Monte Carlo file of normal offsets with the given sigma per pair, without ngspice."""
    generator = np.random.default_rng(seed)
    run_figures, samples = [], {}
    for run in offset.plan(pairs, copies):
        values = generator.normal(2e-5, sigmas_v[run.pair.key], run.count)
        residuals = 1e-4 * values
        run_figures.append((run, offset.figure(values, residuals)))
        samples.setdefault((run.pair.key, run.seed_set), []).append((values, residuals))
    figures = {
        key: offset.figure(np.concatenate([item[0] for item in parts]), np.concatenate([item[1] for item in parts]))
        for key, parts in samples.items()
    }
    settings = offset.corner_settings([pair.corner for pair in pairs])
    text = offset.file_text(pairs, figures, run_figures, spice.KIT, spice.model_fingerprint(models), settings, "tests/cases", copies)
    pathlib.Path(path).write_text(text)
    print(f"wrote a synthetic Monte Carlo file of {len(run_figures)} runs", flush=True)
    return path


def prediction(sigma_v=1e-3):
    pair = offset.Pair("pair", "nfet_g5v0d10v5", 5.0, 1.0, 8, 8, "tt", 3.3, 2.9, 2.9, 2.5, 2.5)
    return offset.Prediction(pair, 10.0, 11.6, sigma_v)


def measured(sigma_v, count=4000):
    return offset.Figure(count, sigma_v, 0.0, 1e-7)


# Pair file

def test_pair_file_reads_every_pair_and_side_a_biases(icfia_pairs):
    assert len(icfia_pairs) == 6
    nmos = pick(icfia_pairs, "nmos_pair_3v3")
    assert nmos.biases() == pytest.approx((0.774708, 0.374708, 0.0))
    pmos = pick(icfia_pairs, "pmos_pair_0v")
    assert pmos.biases() == pytest.approx((1.006819, 0.606819, 0.0))
    mirror = pick(icfia_pairs, "switch_mirror_3v3")
    assert (mirror.fingers_a, mirror.fingers_b, mirror.length_um) == (3, 3, 4.0)


def test_pmos_body_above_its_source_is_a_positive_vsb():
    pair = offset.Pair("pair", "pfet_g5v0d10v5", 5.0, 1.0, 1, 1, "tt", 0.0, 0.4, 0.4, 1.0, 1.5)
    assert pair.biases() == pytest.approx((1.0, 0.6, 0.5))


def test_json_pair_file_reads_as_the_toml_one(tmp_path, icfia_pairs):
    path = tmp_path / "pairs.json"
    path.write_text(json.dumps(tomllib.loads(ICFIA_PAIRS.read_text())))
    assert offset.read_pairs(path) == icfia_pairs


@pytest.mark.parametrize("path, message", [
    (CASES / "agreement_offset_absent.toml", "no pair file"),
    (CASES / "agreement_offset_garbled_pairs.toml", "garbled pair file"),
    (CASES / "agreement_offset_pair_without_drain.toml", "lacks drain_b_v"),
])
def test_pair_file_faults_fail(path, message):
    with pytest.raises(offset.OffsetError, match=message):
        offset.read_pairs(path)


@pytest.mark.parametrize("change, message", [
    ({"fingers_a": 2.5}, "no whole finger count fingers_a"),
    ({"width_um": 3.0}, "finger width 3.0 um is not one of"),
    ({"device": "nfet_01v8"}, "has device 'nfet_01v8'"),
    ({"source_v": "high"}, "no number source_v"),
    ({"name": "nmos pair"}, "not a plain name"),
])
def test_garbled_pair_fails(tmp_path, change, message):
    entry = dict(tomllib.loads(SMALL_PAIR.read_text())["pair"][0], **change)
    path = tmp_path / "pairs.json"
    path.write_text(json.dumps({"pair": [entry]}))
    with pytest.raises(offset.OffsetError, match=message):
        offset.read_pairs(path)


def test_pair_twice_at_one_corner_fails(tmp_path):
    entry = tomllib.loads(SMALL_PAIR.read_text())["pair"][0]
    path = tmp_path / "pairs.json"
    path.write_text(json.dumps({"pair": [entry, entry]}))
    with pytest.raises(offset.OffsetError, match="appears twice at corner tt"):
        offset.read_pairs(path)


def test_corners_without_an_operating_point_are_listed(icfia_pairs):
    missing = offset.missing_corners(icfia_pairs)
    assert ("nmos_pair_3v3", "ff_cold") in missing
    assert ("nmos_pair_3v3", "tt") not in missing
    assert len(missing) == 3 * 3


# Run plan and deck

def test_runs_stay_near_two_thousand_transistors(icfia_pairs):
    for pair in icfia_pairs:
        counts = offset.blocks(offset.COPIES, pair.transistors)
        print(f"{pair.label}: {len(counts)} runs of {min(counts)} to {max(counts)} copies")
        assert sum(counts) == offset.COPIES
        assert max(counts) - min(counts) <= 1
        assert max(counts) * pair.transistors <= offset.TRANSISTORS_PER_RUN
        assert len(counts) == math.ceil(offset.COPIES / (offset.TRANSISTORS_PER_RUN // pair.transistors))
    assert offset.blocks(offset.COPIES, 16) == [125] * 32


def test_seeds_count_up_from_each_base_and_differ_from_the_mismatch_seeds(icfia_pairs):
    run_list = offset.plan(icfia_pairs)
    per_set = len(run_list) // 2
    assert [run.seed for run in run_list[:per_set]] == list(range(61001, 61001 + per_set))
    assert [run.seed for run in run_list[per_set:]] == list(range(72001, 72001 + per_set))
    assert [run.listing()[2:] for run in run_list[:per_set]] == [run.listing()[2:] for run in run_list[per_set:]]
    mismatch_seeds = {run.seed for run in mismatch_runs.plan()}
    assert not mismatch_seeds & {run.seed for run in run_list}


def test_deck_writes_every_finger_as_its_own_instance(icfia_pairs):
    pair = pick(icfia_pairs, "switch_mirror_3v3", "ss_hot")
    run = offset.plan([pair], 40)[0]
    deck = offset.render(run, "/kit/models.spice", offset.corner_settings(["ss_hot"]))
    fingers = [line for line in deck.splitlines() if line.startswith("X")]
    assert len(fingers) == 40 * 6
    assert all(line.endswith("w=5.0 l=4.0 nf=1") for line in fingers)
    assert " m=" not in deck
    assert ".lib /kit/models.spice ss_mm" in deck
    assert ".temp 85" in deck
    assert f".option seed={run.seed}" in deck
    assert "VGA ga 0 0.979494" in deck and "VDB db 0 2.570802" in deck
    assert "BG39 gb39 0 V = v(ga) + 1e+08 * (1.0 * i(va39) - i(vb39))" in deck


# Nulling

def nulled_values(offsets, leftover=0.0, current=5e-6, sign=1):
    """Return the vectors of a run whose side B gates sit at the offsets, with a share of current left over."""
    values = {"v(ga)": np.array([1.0])}
    for copy_number, value in enumerate(offsets):
        values[f"v(gb{copy_number})"] = np.array([1.0 + value])
        values[f"i(va{copy_number})"] = np.array([sign * current])
        values[f"i(vb{copy_number})"] = np.array([sign * current * (1 - leftover)])
    return values


def nulled_run(count, device="nfet_g5v0d10v5"):
    pair = offset.Pair("pair", device, 5.0, 1.0, 2, 2, "tt", 1.0, 1.65, 1.65, 0.0, 0.0)
    return offset.Run("first", 61001, pair, 1, count)


@pytest.mark.parametrize("sign, device", [(1, "nfet_g5v0d10v5"), (-1, "pfet_g5v0d10v5")])
def test_nulled_copies_give_their_gate_differences(sign, device):
    offsets = [2e-3, -1e-3, 5e-4]
    found, residuals = offset.null_offsets(nulled_values(offsets, 1e-6, sign=sign), nulled_run(3, device), 10.0, "run")
    assert found == pytest.approx(offsets)
    assert residuals == pytest.approx([1e-7] * 3, rel=1e-5)


@pytest.mark.parametrize("leftover, passes", [(0.009 * 10.0 * 1e-3, True), (0.011 * 10.0 * 1e-3, False)])
def test_copy_left_more_than_a_percent_of_its_offset_fails(leftover, passes):
    values = nulled_values([1e-3], leftover)
    if passes:
        offset.null_offsets(values, nulled_run(1), 10.0, "run")
        return
    with pytest.raises(offset.OffsetError, match="copy 0 of pair at tt is not nulled"):
        offset.null_offsets(values, nulled_run(1), 10.0, "run")


def test_copy_without_drain_current_fails():
    values = nulled_values([1e-3, 2e-3])
    values["i(vb1)"] = np.array([0.0])
    with pytest.raises(offset.OffsetError, match="carries no drain current in its own direction"):
        offset.null_offsets(values, nulled_run(2), 10.0, "run")


def test_missing_copy_fails():
    with pytest.raises(offset.OffsetError, match="no vector 'v\\(gb2\\)' for 3 copies"):
        offset.null_offsets(nulled_values([1e-3, 2e-3]), nulled_run(3), 10.0, "run")


def test_run_without_its_raw_file_fails(tmp_path):
    with pytest.raises(offset.OffsetError, match="cannot read the raw file"):
        offset.read_block(nulled_run(3), tmp_path, 10.0)


# Comparison

@pytest.mark.parametrize("ratio, passes", [
    (1.0999, True),
    (1.1001, False),
    (0.9001, True),
    (0.8999, False),
])
def test_bar_just_inside_and_just_past_in_both_directions(ratio, passes):
    verdict = offset.Verdict(prediction(ratio * 1e-3), "first", measured(1e-3))
    print(verdict.line())
    assert verdict.passes is passes


@pytest.mark.parametrize("first, second", [(1.05e-3, 1.15e-3), (1.15e-3, 1.05e-3)])
def test_one_seed_set_beyond_the_bar_fails(first, second):
    verdicts = offset.judge(prediction(1.0e-3), {"first": measured(first), "second": measured(second)})
    assert [verdict.passes for verdict in verdicts].count(True) == 1
    assert not offset.passed(verdicts, [])


def test_both_seed_sets_within_the_bar_pass():
    verdicts = offset.judge(prediction(1.0e-3), {"first": measured(1.05e-3), "second": measured(0.95e-3)})
    assert offset.passed(verdicts, [])


def test_a_pair_that_cannot_be_predicted_fails():
    verdicts = offset.judge(prediction(1.0e-3), {"first": measured(1.0e-3), "second": measured(1.0e-3)})
    assert not offset.passed(verdicts, ["nmos_pair at tt: gm/ID 18.4 /V is outside the offset constants"])
    assert not offset.passed([], [])


@pytest.mark.parametrize("scale", [1.12, 0.88])
def test_offset_constant_twelve_percent_wrong_fails(built_tables, mismatch, icfia_pairs, scale):
    pair = pick(icfia_pairs, "switch_mirror_3v3")
    right = offset.predict(pair, built_tables, mismatch)
    wrong_constants = copy.deepcopy(mismatch)
    table = wrong_constants["device"][pair.device]
    table["c_offset_mv_um"] = [scale * value for value in table["c_offset_mv_um"]]
    wrong = offset.predict(pair, built_tables, wrong_constants)
    print(f"{pair.label}: gm/ID {right.gm_id:.3f} /V, C_os {right.c_os_mv_um:.3f} mV um, wrong C_os {wrong.c_os_mv_um:.3f} mV um")
    assert wrong.c_os_mv_um == pytest.approx(scale * right.c_os_mv_um)
    figures = {"first": measured(right.sigma_v), "second": measured(right.sigma_v)}
    assert offset.passed(offset.judge(right, figures), [])
    assert not offset.passed(offset.judge(wrong, figures), [])


def test_prediction_follows_the_offset_law(built_tables, mismatch, icfia_pairs):
    pair = pick(icfia_pairs, "switch_mirror_3v3")
    found = offset.predict(pair, built_tables, mismatch)
    assert 8.0 < found.gm_id < 9.0
    assert found.sigma_v == pytest.approx(1e-3 * found.c_os_mv_um / math.sqrt(3 * 5.0 * 4.0))
    ratioed = dataclasses.replace(pair, fingers_b=12)
    expected = 1e-3 * found.c_os_mv_um * math.sqrt((1 / 60 + 1 / 240) / 2)
    assert offset.predict(ratioed, built_tables, mismatch).sigma_v == pytest.approx(expected)


def test_pair_above_the_offset_constants_holds_the_top_value(built_tables, mismatch, icfia_pairs):
    pair = pick(icfia_pairs, "nmos_pair_3v3")
    found = offset.predict(pair, built_tables, mismatch)
    top = mismatch["offset_gm_id"][-1]
    print(f"gm/ID {found.gm_id:.3f} /V, C_os {found.c_os_mv_um:.4f} mV um")
    assert found.gm_id > top
    assert found.c_os_mv_um == mismatch_constants.offset_constant(mismatch, pair.device, pair.width_um, pair.length_um, top)


def test_pair_below_the_offset_constants_cannot_be_predicted(built_tables, mismatch, icfia_pairs):
    strong = dataclasses.replace(pick(icfia_pairs, "nmos_pair_3v3"), gate_a_v=3.3, source_v=0.0, body_v=0.0)
    with pytest.raises(offset.OffsetError, match="outside the offset constants"):
        offset.predict(strong, built_tables, mismatch)


# Monte Carlo file

@pytest.fixture
def written(tmp_path, icfia_pairs):
    models = stand_in_models(tmp_path)
    sigmas = {pair.key: 1e-3 * (1 + index / 10) for index, pair in enumerate(icfia_pairs)}
    path = synthetic_file(tmp_path / "offset.toml", icfia_pairs, models, sigmas)
    return path, models


def test_written_file_reads_back(written, icfia_pairs):
    path, models = written
    text = path.read_text()
    assert text.startswith("# Offset-sigma Monte Carlo of matched pairs at 6 operating points, sky130A")
    assert "# Seeds: first set 61001 to 61188, second set 72001 to 72188" in text
    assert "# Copies per seed set: 4000 of each pair" in text
    data = offset.load(path)
    assert data.pairs == icfia_pairs
    assert len(data.runs) == 376
    found = data.figures[(("pmos_pair_0v", "tt"), "second")]
    assert found.count == 4000
    assert found.sigma_v == pytest.approx(1.1e-3, rel=0.05)
    assert found.error_v == pytest.approx(found.sigma_v / math.sqrt(2 * 3999))
    offset.check_current(data, icfia_pairs, models)


def test_combined_blocks_match_the_pooled_copies():
    generator = np.random.default_rng(11)
    parts = [generator.normal(shift, 1e-3, count) for shift, count in ((0.0, 125), (3e-4, 125), (-2e-4, 40))]
    whole = offset.figure(np.concatenate(parts), np.zeros(290))
    combined = offset.combine(offset.figure(part, np.zeros(part.size)) for part in parts)
    assert combined.count == whole.count
    assert combined.sigma_v == pytest.approx(whole.sigma_v, rel=1e-12)
    assert combined.mean_v == pytest.approx(whole.mean_v, rel=1e-12)


def test_missing_file_fails(tmp_path):
    with pytest.raises(offset.OffsetError, match="no offset Monte Carlo file, run make offset-monte-carlo"):
        offset.load(tmp_path / "offset.toml")


def test_garbled_file_fails():
    with pytest.raises(offset.OffsetError, match="cannot read the offset Monte Carlo file .*run make offset-monte-carlo"):
        offset.load(CASES / "agreement_offset_garbled.toml")


def test_file_cut_before_its_run_list_fails(written):
    path, _ = written
    text = path.read_text()
    path.write_text(text[:text.index("[monte_carlo]")])
    with pytest.raises(offset.OffsetError, match="the file has no run list, run make offset-monte-carlo"):
        offset.load(path)


def test_file_cut_inside_a_line_fails(written):
    path, _ = written
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(offset.OffsetError, match="cannot read the offset Monte Carlo file"):
        offset.load(path)


def test_pair_without_a_seed_set_fails(written):
    path, _ = written
    text = path.read_text()
    start = text.index("second = {")
    path.write_text(text[:start] + text[text.index("\n", start) + 1:])
    with pytest.raises(offset.OffsetError, match="pair nmos_pair_3v3 at tt has no figures .* for seed set second"):
        offset.load(path)


@pytest.mark.parametrize("key, scale, message", [
    ("sigma_mv", 1.01, "sigma_mv of pair nmos_pair_3v3 at tt seed set first is .*, but its blocks give"),
    ("sigma_mv", 0.99, "sigma_mv of pair nmos_pair_3v3 at tt seed set first is .*, but its blocks give"),
    ("residual_uv", 2.0, "residual_uv of pair nmos_pair_3v3 at tt seed set first is .*, but its blocks give"),
])
def test_figure_that_does_not_follow_from_its_blocks_fails(written, key, scale, message):
    path, _ = written
    text = path.read_text()
    start = text.index("first = {")
    line = text[start:text.index("\n", start)]
    value = float(line.split(f"{key} = ")[1].split(",")[0].split(" ")[0])
    path.write_text(text.replace(line, line.replace(f"{key} = {value:.6g}", f"{key} = {scale * value:.6g}"), 1))
    with pytest.raises(offset.OffsetError, match=message):
        offset.load(path)


def test_block_left_out_of_the_run_list_fails(written):
    path, _ = written
    lines = path.read_text().splitlines(keepends=True)
    first_run = next(number for number, line in enumerate(lines) if line.startswith("  { seed_set"))
    path.write_text("".join(lines[:first_run] + lines[first_run + 1:]))
    with pytest.raises(offset.OffsetError, match="seed set first has 4000 copies, but its blocks hold 3875"):
        offset.load(path)


def test_garbled_pair_in_the_file_fails(written):
    path, _ = written
    path.write_text(path.read_text().replace("fingers_a = 12", "fingers_a = 0", 1))
    with pytest.raises(offset.OffsetError, match="pair pmos_pair_0v has no whole finger count fingers_a, run make offset-monte-carlo"):
        offset.load(path)


# Currency

def test_other_model_files_make_the_file_stale(written, icfia_pairs):
    path, models = written
    data = offset.load(path)
    models.write_text("* another stand-in\n")
    with pytest.raises(offset.OffsetError, match="is not current: it was made from other model files .*run make offset-monte-carlo"):
        offset.check_current(data, icfia_pairs, models)


@pytest.mark.parametrize("change, message", [
    ({"fingers_b": 9}, "pair nmos_pair_3v3 at tt has fingers_b 8, but now 9"),
    ({"length_um": 2.0}, "pair nmos_pair_3v3 at tt has length_um 1.0, but now 2.0"),
    ({"source_v": 2.525292 + 1.5e-3}, "pair nmos_pair_3v3 at tt has source_v 2.52529 V, but now 2.52679 V"),
    ({"gate_a_v": 3.3 - 1.5e-3}, "pair nmos_pair_3v3 at tt has gate_a_v 3.3 V, but now 3.2985 V"),
])
def test_other_pair_or_operating_point_makes_the_file_stale(written, icfia_pairs, change, message):
    path, models = written
    data = offset.load(path)
    pairs = [dataclasses.replace(pair, **change) if pair.key == ("nmos_pair_3v3", "tt") else pair for pair in icfia_pairs]
    with pytest.raises(offset.OffsetError, match=message + ", run make offset-monte-carlo"):
        offset.check_current(data, pairs, models)


@pytest.mark.parametrize("key", offset.VOLTAGE_KEYS)
def test_operating_point_within_a_millivolt_is_current(written, icfia_pairs, key):
    path, models = written
    data = offset.load(path)
    pair = pick(icfia_pairs, "pmos_pair_0v")
    for shift in (0.9e-3, -0.9e-3):
        moved = dataclasses.replace(pair, **{key: getattr(pair, key) + shift})
        offset.check_current(data, [moved if item.key == pair.key else item for item in icfia_pairs], models)


def test_pair_missing_from_the_file_or_from_the_pair_file_makes_it_stale(written, icfia_pairs):
    path, models = written
    data = offset.load(path)
    extra = dataclasses.replace(icfia_pairs[0], corner="fs")
    with pytest.raises(offset.OffsetError, match="it has no pair nmos_pair_3v3 at corner fs"):
        offset.check_current(data, icfia_pairs + [extra], models)
    with pytest.raises(offset.OffsetError, match="it holds pair switch_mirror_3v3 at corner ss_hot, which the pair file no longer lists"):
        offset.check_current(data, icfia_pairs[:-1], models)


def test_other_seed_makes_the_file_stale(written, icfia_pairs):
    path, models = written
    path.write_text(path.read_text().replace("seed = 61002,", "seed = 61902,", 1))
    data = offset.load(path)
    with pytest.raises(offset.OffsetError, match=r"it lists run \('first', 61902, .* but the tool now plans \('first', 61002"):
        offset.check_current(data, icfia_pairs, models)


def test_other_deck_or_generator_makes_the_file_stale(written, icfia_pairs, tmp_path):
    path, models = written
    data = offset.load(path)
    offset.check_current(data, icfia_pairs, models)
    deck = tmp_path / "deck.spice.j2"
    deck.write_text(offset.DECK.read_text().replace(".temp", ".temp 27\n* .temp", 1))
    changed = offset.source_digest((deck, offset.SOURCES[1]))
    assert changed != data.digest
    path.write_text(path.read_text().replace(data.digest, changed))
    with pytest.raises(offset.OffsetError, match="is not current: it was made with another deck template or generator"):
        offset.check_current(offset.load(path), icfia_pairs, models)


def test_file_without_digest_or_commit_fails(written):
    path, _ = written
    text = path.read_text()
    for key in ("source_digest", "commit"):
        line = next(item for item in text.splitlines() if item.startswith(f"{key} = "))
        path.write_text(text.replace(line + "\n", ""))
        with pytest.raises(offset.OffsetError, match=f"the file has no {key}"):
            offset.load(path)


def test_other_copy_count_makes_the_file_stale(tmp_path, icfia_pairs):
    models = stand_in_models(tmp_path)
    pairs = icfia_pairs[:1]
    path = synthetic_file(tmp_path / "offset.toml", pairs, models, {pairs[0].key: 1e-3}, copies=250)
    data = offset.load(path)
    with pytest.raises(offset.OffsetError, match="it has copies 250, but the tool now uses 4000, run make offset-monte-carlo"):
        offset.check_current(data, pairs, models)


def test_order_of_the_pairs_sets_the_seeds(written, icfia_pairs):
    path, models = written
    data = offset.load(path)
    with pytest.raises(offset.OffsetError, match="it lists run"):
        offset.check_current(data, icfia_pairs[::-1], models)


# Whole check

def test_check_passes_and_fails_with_the_offset_constant(tmp_path, monkeypatch, built_tables, mismatch, icfia_pairs):
    """Compare a file whose Monte Carlo equals the prediction at every corner, then with C_os 12% high."""
    mirror = pick(icfia_pairs, "switch_mirror_3v3")
    pairs = [dataclasses.replace(mirror, corner=corner) for corner in ("tt", "ss_hot", "ff_cold", "sf", "fs")]
    pairs_path = tmp_path / "pairs.json"
    pairs_path.write_text(json.dumps({"pair": [dataclasses.asdict(pair) for pair in pairs]}))
    sigmas = {pair.key: offset.predict(pair, built_tables, mismatch).sigma_v for pair in pairs}
    path = synthetic_file(tmp_path / "offset.toml", pairs, spice.models_path(), sigmas)
    monkeypatch.setattr(offset, "tables_for", lambda *arguments: built_tables)
    verdicts, failures = offset.check(pairs_path, path)
    assert len(verdicts) == 10 and not failures
    assert offset.passed(verdicts, failures)

    high = copy.deepcopy(mismatch)
    table = high["device"][mirror.device]
    table["c_offset_mv_um"] = [1.12 * value for value in table["c_offset_mv_um"]]
    monkeypatch.setattr(offset, "mismatch_for", lambda models: high)
    verdicts, failures = offset.check(pairs_path, path)
    assert not any(verdict.passes for verdict in verdicts)
    assert not offset.passed(verdicts, failures)


def test_check_fails_on_a_missing_corner(tmp_path, monkeypatch, built_tables, mismatch, icfia_pairs):
    pairs = [pick(icfia_pairs, "switch_mirror_3v3")]
    sigmas = {pairs[0].key: offset.predict(pairs[0], built_tables, mismatch).sigma_v}
    path = synthetic_file(tmp_path / "offset.toml", pairs, spice.models_path(), sigmas)
    pairs_path = tmp_path / "pairs.json"
    pairs_path.write_text(json.dumps({"pair": [dataclasses.asdict(pairs[0])]}))
    monkeypatch.setattr(offset, "tables_for", lambda *arguments: built_tables)
    verdicts, failures = offset.check(pairs_path, path)
    assert all(verdict.passes for verdict in verdicts)
    assert failures == [f"switch_mirror_3v3: no operating point at corner {corner}" for corner in ("ss_hot", "ff_cold", "sf", "fs")]
    assert not offset.passed(verdicts, failures)


def test_compare_command_fails_without_the_file(tmp_path, capsys):
    code = offset.main(["compare", "--pairs", str(SMALL_PAIR), "--file", str(tmp_path / "offset.toml")])
    assert code == 1
    assert "no offset Monte Carlo file, run make offset-monte-carlo" in capsys.readouterr().err



# Real blocks

def test_small_block_reruns_to_the_same_sigma(tmp_path, built_tables, mismatch):
    """Run 100 copies of a small pair under both seeds, then the first block again."""
    pairs = offset.read_pairs(SMALL_PAIR)
    data = offset.generate(pairs, "tests/cases", tmp_path / "offset.toml", tmp_path / "first", 100, 2, built_tables)
    run, listed = data.runs[0]
    pair_gm_id = offset.gm_id(run.pair, built_tables)
    original = offset.read_block(run, tmp_path / "first" / "runs", pair_gm_id)[2]
    again = offset.rerun(data, 0, tmp_path / "second", built_tables)
    expected = offset.predict(pairs[0], built_tables, mismatch)
    print(
        f"small pair: sigma {1e3 * original.sigma_v:.5f} mV, rerun {1e3 * again.sigma_v:.5f} mV,"
        f" nulled to {1e6 * again.residual_v:.3g} uV, predicted {1e3 * expected.sigma_v:.4f} mV"
    )
    assert again == original
    assert 1e3 * listed.sigma_v == pytest.approx(1e3 * original.sigma_v, rel=1e-5)
    assert again.residual_v < 1e-3 * again.sigma_v
    assert data.runs[1][0].seed == 72001
    assert data.runs[1][1].sigma_v != listed.sigma_v


def test_first_block_of_the_committed_file_reruns_to_its_sigma(tmp_path, built_tables):
    data = offset.load(offset.DEFAULT_FILE)
    run, listed = data.runs[0]
    again = offset.rerun(data, 0, tmp_path, built_tables)
    print(f"{run.name}: sigma {1e3 * again.sigma_v:.5f} mV, file {1e3 * listed.sigma_v:.5f} mV")
    assert 1e3 * again.sigma_v == pytest.approx(1e3 * listed.sigma_v, rel=1e-5)
    assert 1e3 * again.mean_v == pytest.approx(1e3 * listed.mean_v, rel=1e-5, abs=1e-5 * 1e3 * listed.sigma_v)

