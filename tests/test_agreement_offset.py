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


# Copies of the synthetic files whose currency the tests check, few enough
# that rendering every deck for its digest stays quick
FEW_COPIES = 500


def synthetic_file(path, pairs, models, sigmas_v, copies=FEW_COPIES, seed=5):
    """Write a Monte Carlo file of normal offsets with the given sigma per pair, without ngspice."""
    generator = np.random.default_rng(seed)
    settings = offset.corner_settings([pair.corner for pair in pairs])
    records = []
    for run in offset.plan(pairs, copies):
        values = generator.normal(2e-5, sigmas_v[run.pair.key], run.count)
        records.append(offset.Record(run, offset.figure(values, 1e-4 * values), offset.deck_digest(run, settings)))
    text = offset.file_text(pairs, records, spice.KIT, spice.model_fingerprint(models), settings, "tests/cases", copies, "test")
    pathlib.Path(path).write_text(text)
    print(f"wrote a synthetic Monte Carlo file of {len(records)} runs", flush=True)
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


def test_each_pair_and_corner_takes_its_own_range_of_seeds(icfia_pairs):
    run_list = offset.plan(icfia_pairs)
    per_set = len(run_list) // 2
    for run in run_list:
        slot = icfia_pairs.index(run.pair)
        assert run.seed == offset.SEED_SETS[run.seed_set] + slot * offset.SEED_STRIDE + run.block
    assert [run.seed for run in run_list[:3]] == [61001, 61002, 61003]
    assert [run.listing()[2:] for run in run_list[:per_set]] == [run.listing()[2:] for run in run_list[per_set:]]
    seeds = [run.seed for run in run_list]
    assert len(set(seeds)) == len(seeds)
    assert max(run.seed for run in run_list[:per_set]) < offset.SEED_SETS["second"]
    mismatch_seeds = {run.seed for run in mismatch_runs.plan()}
    assert not mismatch_seeds & set(seeds)


def test_resize_of_one_pair_leaves_the_seeds_of_the_others(icfia_pairs):
    before = {run.key: run.listing() for run in offset.plan(icfia_pairs)}
    resized = [dataclasses.replace(pair, fingers_a=20, fingers_b=20) if pair.key == ("nmos_pair_3v3", "tt") else pair for pair in icfia_pairs]
    after = offset.plan(resized)
    for run in after:
        if run.pair.key != ("nmos_pair_3v3", "tt"):
            assert before[run.key] == run.listing()
    assert sum(run.pair.key == ("nmos_pair_3v3", "tt") for run in after) == 2 * math.ceil(4000 / (2000 // 40))


@pytest.mark.parametrize("fingers, passes", [(62, True), (63, False)])
def test_pair_needing_more_runs_than_its_seeds_fails(icfia_pairs, fingers, passes):
    pair = dataclasses.replace(icfia_pairs[0], fingers_a=fingers, fingers_b=fingers)
    print(f"{pair.transistors} transistors: {len(offset.blocks(offset.COPIES, pair.transistors))} runs")
    if passes:
        assert len(offset.plan([pair])) == 2 * offset.SEED_STRIDE
        return
    with pytest.raises(offset.OffsetError, match="needs 267 runs, more than the 250 seeds of a pair and corner"):
        offset.plan([pair])


@pytest.mark.parametrize("count, passes", [(44, True), (45, False)])
def test_more_pairs_than_the_seed_sets_have_room_for_fails(icfia_pairs, count, passes):
    pairs = [dataclasses.replace(icfia_pairs[0], name=f"pair_{index}") for index in range(count)]
    if passes:
        offset.plan(pairs, 100)
        return
    with pytest.raises(offset.OffsetError, match="45 pairs and corners need 11250 seeds a set, but the seed sets lie 11000 apart"):
        offset.plan(pairs, 100)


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
    assert "# Seeds: the seed set's base (first 61000, second 72000), plus 250 for each pair and corner above," in text
    assert "# Copies per seed set: 500 of each pair" in text
    data = offset.load(path)
    assert data.format == offset.FORMAT == 3
    assert data.pairs == icfia_pairs
    assert len(data.runs) == 2 * (4 + 7 + 2) * 2
    found = data.figures[(("pmos_pair_0v", "tt"), "second")]
    assert found.count == 500
    assert found.sigma_v == pytest.approx(1.1e-3, rel=0.15)
    assert found.error_v == pytest.approx(found.sigma_v / math.sqrt(2 * 499))
    assert offset.check_current(data, icfia_pairs, models, copies=FEW_COPIES).current


def test_combined_blocks_match_the_pooled_copies():
    generator = np.random.default_rng(11)
    parts = [generator.normal(shift, 1e-3, count) for shift, count in ((0.0, 125), (3e-4, 125), (-2e-4, 40))]
    whole = offset.figure(np.concatenate(parts), np.zeros(290))
    combined = offset.combine(offset.figure(part, np.zeros(part.size)) for part in parts)
    assert combined.count == whole.count
    assert combined.sigma_v == pytest.approx(whole.sigma_v, rel=1e-12)
    assert combined.mean_v == pytest.approx(whole.mean_v, rel=1e-12)


def test_blocks_read_back_from_the_file_pool_to_the_figure_of_all_copies(tmp_path, icfia_pairs):
    """Write made-up offsets of unequal blocks, read the file and pool its blocks against all copies at once."""
    models = stand_in_models(tmp_path)
    pair = pick(icfia_pairs, "pmos_pair_0v")
    settings = offset.corner_settings([pair.corner])
    generator = np.random.default_rng(23)
    records, everything = [], {}
    for run in offset.plan([pair], 290):
        values = generator.normal(4e-4 if run.block % 2 else -3e-4, 1.2e-3, run.count)
        residuals = generator.uniform(0, 1e-7, run.count)
        records.append(offset.Record(run, offset.figure(values, residuals), offset.deck_digest(run, settings)))
        everything.setdefault(run.seed_set, []).append((values, residuals))
    print(f"blocks of {[record.run.count for record in records]} copies")
    assert len({record.run.count for record in records}) == 2
    path = tmp_path / "offset.toml"
    path.write_text(offset.file_text([pair], records, spice.KIT, spice.model_fingerprint(models), settings, "tests/cases", 290, "test"))
    data = offset.load(path)
    assert [record.figure for record in data.runs] == [record.figure for record in records]
    for seed_set, parts in everything.items():
        whole = offset.figure(np.concatenate([item[0] for item in parts]), np.concatenate([item[1] for item in parts]))
        found = offset.pooled(data.runs, pair, seed_set)
        print(f"{seed_set}: pooled {found.sigma_v:.12e} V, whole {whole.sigma_v:.12e} V")
        assert found.count == whole.count == 290
        assert found.sigma_v == pytest.approx(whole.sigma_v, rel=1e-12)
        assert found.mean_v == pytest.approx(whole.mean_v, rel=1e-12)
        assert found.residual_v == whole.residual_v
        assert data.figures[(pair.key, seed_set)].sigma_v == pytest.approx(whole.sigma_v, rel=5e-6)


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
    with pytest.raises(offset.OffsetError, match="seed set first has 500 copies, but its blocks hold 375"):
        offset.load(path)


def test_block_listed_twice_fails(written):
    path, _ = written
    lines = path.read_text().splitlines(keepends=True)
    first_run = next(number for number, line in enumerate(lines) if line.startswith("  { seed_set"))
    path.write_text("".join(lines[:first_run + 1] + lines[first_run:]))
    with pytest.raises(offset.OffsetError, match="the run list holds nmos_pair_3v3 at tt, first set, block 1 twice"):
        offset.load(path)


def test_run_without_its_deck_digest_fails(written):
    path, _ = written
    text = path.read_text()
    start = text.index(', deck_sha256 = "')
    path.write_text(text[:start] + text[start + len(', deck_sha256 = "') + 65:])
    with pytest.raises(offset.OffsetError, match="a run of the run list lacks one of .*deck_sha256"):
        offset.load(path)
    path.write_text(text.replace(text[start:start + 30], ', deck_sha256 = "0123', 1))
    with pytest.raises(offset.OffsetError, match="no deck_sha256 of 64 hex digits"):
        offset.load(path)


def test_garbled_pair_in_the_file_fails(written):
    path, _ = written
    path.write_text(path.read_text().replace("fingers_a = 12", "fingers_a = 0", 1))
    with pytest.raises(offset.OffsetError, match="pair pmos_pair_0v has no whole finger count fingers_a, run make offset-monte-carlo"):
        offset.load(path)


# Currency

def stale_lines(error):
    """Return the named blocks of a stale-file message."""
    return [line.strip() for line in str(error).splitlines()[1:]]


def test_other_model_files_make_every_block_stale(written, icfia_pairs):
    path, models = written
    data = offset.load(path)
    models.write_text("* another stand-in\n")
    message = "is not current: the file was made from other model files, so all its blocks are stale, run make offset-monte-carlo"
    with pytest.raises(offset.OffsetError, match=message):
        offset.check_current(data, icfia_pairs, models, copies=FEW_COPIES)
    found = offset.survey(data, icfia_pairs, spice.model_fingerprint(models), copies=FEW_COPIES)
    assert len(found.stale) == 52 and not found.kept


def test_many_stale_blocks_name_the_first_ten_and_a_count(written, icfia_pairs):
    path, models = written
    data = offset.load(path)
    pairs = [dataclasses.replace(pair, length_um=2.0) if pair.name == "pmos_pair_0v" else pair for pair in icfia_pairs]
    with pytest.raises(offset.OffsetError, match="is not current: 28 of 52 blocks are stale") as caught:
        offset.check_current(data, pairs, models, copies=FEW_COPIES)
    lines = stale_lines(caught.value)
    print("\n".join(lines))
    assert lines[0] == "pmos_pair_0v at tt, first set, block 1: length_um 1.0 in the file, 2.0 now"
    assert len(lines) == offset.NAMED_BLOCKS + 1
    assert lines[-1] == "and 18 more"


@pytest.mark.parametrize("change, reason", [
    ({"fingers_b": 9}, "fingers_b 8 in the file, 9 now"),
    ({"length_um": 2.0}, "length_um 1.0 in the file, 2.0 now"),
    ({"source_v": 2.525292 + 1.001e-3}, "source_v 2.52529 V in the file, 2.52629 V now"),
    ({"gate_a_v": 3.3 - 1.001e-3}, "gate_a_v 3.3 V in the file, 3.299 V now"),
    ({"drain_b_v": 2.9 + 1.001e-3}, "drain_b_v 2.9 V in the file, 2.901 V now"),
])
def test_other_geometry_or_operating_point_names_the_pair_blocks(written, icfia_pairs, change, reason):
    path, models = written
    data = offset.load(path)
    pairs = [dataclasses.replace(pair, **change) if pair.key == ("nmos_pair_3v3", "tt") else pair for pair in icfia_pairs]
    with pytest.raises(offset.OffsetError, match="blocks are stale, run make offset-monte-carlo") as caught:
        offset.check_current(data, pairs, models, copies=FEW_COPIES)
    lines = stale_lines(caught.value)
    print("\n".join(lines))
    assert f"nmos_pair_3v3 at tt, first set, block 1: {reason}" in lines
    assert f"nmos_pair_3v3 at tt, second set, block 4: {reason}" in lines
    assert all(line.startswith("nmos_pair_3v3 at tt, ") for line in lines)


@pytest.mark.parametrize("key", offset.VOLTAGE_KEYS)
def test_operating_point_within_a_millivolt_is_current(written, icfia_pairs, key):
    path, models = written
    data = offset.load(path)
    pair = pick(icfia_pairs, "pmos_pair_0v")
    for shift in (0.999e-3, -0.999e-3):
        moved = dataclasses.replace(pair, **{key: getattr(pair, key) + shift})
        found = offset.check_current(data, [moved if item.key == pair.key else item for item in icfia_pairs], models, copies=FEW_COPIES)
        assert all(block.run.pair == pair for block in found.blocks if block.run.pair.key == pair.key)


@pytest.mark.parametrize("shift", [1.001e-3, -1.001e-3])
def test_operating_point_just_past_a_millivolt_is_stale(written, icfia_pairs, shift):
    path, models = written
    data = offset.load(path)
    pair = pick(icfia_pairs, "pmos_pair_0v")
    moved = dataclasses.replace(pair, body_v=pair.body_v + shift)
    with pytest.raises(offset.OffsetError, match="14 of 52 blocks are stale") as caught:
        offset.check_current(data, [moved if item.key == pair.key else item for item in icfia_pairs], models, copies=FEW_COPIES)
    assert stale_lines(caught.value)[0].startswith("pmos_pair_0v at tt, first set, block 1: body_v ")


def test_few_stale_blocks_are_all_named(written, icfia_pairs):
    path, models = written
    data = offset.load(path)
    pairs = [dataclasses.replace(pair, fingers_a=4) if pair.key == ("switch_mirror_3v3", "ss_hot") else pair for pair in icfia_pairs]
    with pytest.raises(offset.OffsetError, match="4 of 52 blocks are stale") as caught:
        offset.check_current(data, pairs, models, copies=FEW_COPIES)
    lines = stale_lines(caught.value)
    print("\n".join(lines))
    assert lines == [
        f"switch_mirror_3v3 at ss_hot, {seed_set} set, block {block}: fingers_a 3 in the file, 4 now"
        for seed_set in ("first", "second") for block in (1, 2)
    ]


def test_pair_missing_from_the_file_or_from_the_pair_file_makes_it_stale(written, icfia_pairs):
    path, models = written
    data = offset.load(path)
    extra = dataclasses.replace(icfia_pairs[0], corner="fs")
    with pytest.raises(offset.OffsetError, match="8 of 60 blocks are stale") as caught:
        offset.check_current(data, icfia_pairs + [extra], models, copies=FEW_COPIES)
    assert stale_lines(caught.value)[0] == "nmos_pair_3v3 at fs, first set, block 1: the file does not hold this pair at this corner"
    with pytest.raises(offset.OffsetError, match="4 of 52 blocks are stale") as caught:
        offset.check_current(data, icfia_pairs[:-1], models, copies=FEW_COPIES)
    assert stale_lines(caught.value)[0] == "switch_mirror_3v3 at ss_hot, first set, block 1: the plan no longer holds it"


def test_other_seed_makes_its_block_stale(written, icfia_pairs):
    path, models = written
    path.write_text(path.read_text().replace("seed = 61002,", "seed = 61902,", 1))
    data = offset.load(path)
    with pytest.raises(offset.OffsetError, match="1 of 52 blocks are stale") as caught:
        offset.check_current(data, icfia_pairs, models, copies=FEW_COPIES)
    assert stale_lines(caught.value) == [
        "nmos_pair_3v3 at tt, first set, block 2: seed 61902 and 125 copies in the file, seed 61002 and 125 copies now"
    ]


def test_other_deck_template_makes_every_block_stale(written, icfia_pairs, tmp_path, monkeypatch):
    path, models = written
    data = offset.load(path)
    deck = tmp_path / "deck.spice.j2"
    deck.write_text(offset.DECK.read_text().replace(".temp", ".temp 27\n* .temp", 1))
    monkeypatch.setattr(offset, "DECK", deck)
    with pytest.raises(offset.OffsetError, match="52 of 52 blocks are stale") as caught:
        offset.check_current(data, icfia_pairs, models, copies=FEW_COPIES)
    assert stale_lines(caught.value)[0] == "nmos_pair_3v3 at tt, first set, block 1: its deck renders to another digest now"


def test_edited_deck_digest_makes_its_block_stale(written, icfia_pairs):
    path, models = written
    text = path.read_text()
    start = text.index('deck_sha256 = "', text.index("seed = 72003,")) + len('deck_sha256 = "')
    path.write_text(text[:start] + "0" * 64 + text[start + 64:])
    with pytest.raises(offset.OffsetError, match="1 of 52 blocks are stale") as caught:
        offset.check_current(offset.load(path), icfia_pairs, models, copies=FEW_COPIES)
    assert stale_lines(caught.value) == ["nmos_pair_3v3 at tt, second set, block 3: its deck renders to another digest now"]


def test_file_without_commit_fails(written):
    path, _ = written
    text = path.read_text()
    line = next(item for item in text.splitlines() if item.startswith("commit = "))
    path.write_text(text.replace(line + "\n", ""))
    with pytest.raises(offset.OffsetError, match="the file has no commit"):
        offset.load(path)


def test_other_copy_count_makes_the_file_stale(tmp_path, icfia_pairs):
    models = stand_in_models(tmp_path)
    pairs = icfia_pairs[:1]
    path = synthetic_file(tmp_path / "offset.toml", pairs, models, {pairs[0].key: 1e-3}, copies=250)
    data = offset.load(path)
    with pytest.raises(offset.OffsetError, match="is not current: the file has copies 250, but the tool now uses 4000, so all its blocks are stale"):
        offset.check_current(data, pairs, models)


def test_order_of_the_pairs_sets_the_seeds(written, icfia_pairs):
    path, models = written
    data = offset.load(path)
    with pytest.raises(offset.OffsetError, match="blocks are stale") as caught:
        offset.check_current(data, icfia_pairs[::-1], models, copies=FEW_COPIES)
    assert "switch_mirror_3v3 at ss_hot, first set, block 1: seed 62251 and 250 copies in the file, seed 61001 and 250 copies now" in stale_lines(caught.value)


def test_format_2_file_is_stale_in_every_block(tmp_path, icfia_pairs):
    """Write a format 2 file, whose runs hold figures in mV and no deck digest."""
    models = stand_in_models(tmp_path)
    pairs = icfia_pairs[:1]
    path = synthetic_file(tmp_path / "offset.toml", pairs, models, {pairs[0].key: 1e-3})
    text = path.read_text().replace("format = 3", "format = 2")
    lines = []
    for line in text.splitlines():
        if line.startswith("  { seed_set"):
            fields = dict(item.split(" = ", 1) for item in line.strip()[2:-3].split(", "))
            fields["sigma_mv"] = repr(1e3 * float(fields.pop("sigma_v")))
            fields["mean_mv"] = repr(1e3 * float(fields.pop("mean_v")))
            fields["residual_uv"] = repr(1e6 * float(fields.pop("residual_v")))
            fields.pop("deck_sha256")
            line = "  { " + ", ".join(f"{key} = {value}" for key, value in fields.items()) + " },"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    data = offset.load(path)
    assert data.format == 2 and all(record.deck_sha256 is None for record in data.runs)
    with pytest.raises(offset.OffsetError, match="8 of 8 blocks are stale") as caught:
        offset.check_current(data, pairs, models, copies=FEW_COPIES)
    assert stale_lines(caught.value)[0] == "nmos_pair_3v3 at tt, first set, block 1: no digest of its deck in a format 2 file"


def test_format_1_file_fails(written):
    path, _ = written
    path.write_text(path.read_text().replace("format = 3", "format = 1"))
    with pytest.raises(offset.OffsetError, match="format 1, this tool reads formats 2, 3"):
        offset.load(path)


# Committed file

def test_committed_run_list_follows_the_plan():
    """Read the committed file's runs against the plan of its own pairs: seeds, blocks, copy counts and pairs."""
    data = offset.load(offset.DEFAULT_FILE)
    planned = offset.plan(data.pairs, data.copies)
    print(f"{spice.relative(data.path)}: format {data.format}, {len(data.runs)} runs, {len(planned)} planned")
    assert (data.format, data.copies, data.seed_sets) == (offset.FORMAT, offset.COPIES, offset.SEED_SETS)
    assert len(data.runs) == len(planned)
    for record, run in zip(data.runs, planned):
        assert record.run.listing() == run.listing()
        assert record.run.pair == run.pair
    for pair in data.pairs:
        for seed_set in data.seed_sets:
            numbers = [record.run.block for record in data.runs if (record.run.pair.key, record.run.seed_set) == (pair.key, seed_set)]
            assert numbers == list(range(1, len(numbers) + 1))
            assert data.figures[(pair.key, seed_set)].count == offset.COPIES


# Whole check

def test_check_passes_and_fails_with_the_offset_constant(tmp_path, monkeypatch, built_tables, mismatch, icfia_pairs):
    """Compare a file whose Monte Carlo equals the prediction at every corner, then with C_os 12% high."""
    mirror = pick(icfia_pairs, "switch_mirror_3v3")
    pairs = [dataclasses.replace(mirror, corner=corner) for corner in ("tt", "ss_hot", "ff_cold", "sf", "fs")]
    pairs_path = tmp_path / "pairs.json"
    pairs_path.write_text(json.dumps({"pair": [dataclasses.asdict(pair) for pair in pairs]}))
    sigmas = {pair.key: offset.predict(pair, built_tables, mismatch).sigma_v for pair in pairs}
    path = synthetic_file(tmp_path / "offset.toml", pairs, spice.models_path(), sigmas, offset.COPIES)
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
    path = synthetic_file(tmp_path / "offset.toml", pairs, spice.models_path(), sigmas, offset.COPIES)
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
    data = offset.generate(pairs, "tests/cases", tmp_path / "offset.toml", tmp_path / "first", 100, 2, built_tables, commit="test")
    run, listed = data.runs[0].run, data.runs[0].figure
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
    assert data.runs[1].run.seed == 72001
    assert data.runs[1].figure.sigma_v != listed.sigma_v


def test_first_block_of_the_committed_file_reruns_to_its_sigma(tmp_path, built_tables):
    data = offset.load(offset.DEFAULT_FILE)
    run, listed = data.runs[0].run, data.runs[0].figure
    again = offset.rerun(data, 0, tmp_path, built_tables)
    print(f"{run.name}: sigma {1e3 * again.sigma_v:.5f} mV, file {1e3 * listed.sigma_v:.5f} mV")
    assert 1e3 * again.sigma_v == pytest.approx(1e3 * listed.sigma_v, rel=1e-5)
    assert 1e3 * again.mean_v == pytest.approx(1e3 * listed.mean_v, rel=1e-5, abs=1e-5 * 1e3 * listed.sigma_v)

