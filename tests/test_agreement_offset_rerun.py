"""Partial rerun of the offset Monte Carlo: stale blocks run again, current ones stay, with a stand-in runner"""

import dataclasses
import json
import pathlib
import subprocess

import numpy as np
import pytest

from whitefloor import data_file, spice
from whitefloor.agreement import check, offset

CASES = pathlib.Path(__file__).parent / "cases"
COPIES = 500
NMOS = ("nmos_pair_3v3", "tt")


@pytest.fixture
def pairs():
    return offset.read_pairs(CASES / "agreement_offset_icfia_gm.toml")


@pytest.fixture
def environ(tmp_path):
    """Return an environment whose PDK_ROOT holds a stand-in model library."""
    models = tmp_path / "pdk" / spice.MODELS
    models.parent.mkdir(parents=True)
    models.write_text("* stand-in\n")
    return {"PDK_ROOT": str(tmp_path / "pdk")}


@pytest.fixture
def runner(monkeypatch):
    """Put a stand-in for ngspice in place of run_blocks, and return the list of the runs it was given."""
    calls = []

    def run_blocks(run_list, models, settings, folder, tables, workers=None, environ=None):
        calls.append(list(run_list))
        print(f"stand-in runner: {len(run_list)} runs", flush=True)
        found = []
        for run in run_list:
            values = np.random.default_rng(run.seed).normal(1e-5, 1e-3 * run.pair.fingers_a / 8, run.count)
            found.append(offset.figure(values, 1e-4 * values))
        return found

    monkeypatch.setattr(offset, "run_blocks", run_blocks)
    return calls


def generate(pairs, path, environ):
    return offset.generate(pairs, "tests/cases", path, path.parent / "runs", COPIES, tables=object(), environ=environ, commit="test")


def moved(pairs, key, **change):
    return [dataclasses.replace(pair, **change) if pair.key == key else pair for pair in pairs]


def ran(calls):
    return [run.key for call in calls for run in call]


def run_lines(text):
    return [line for line in text.splitlines() if line.startswith("  { seed_set")]


# Whole and partial runs

def test_missing_file_runs_every_block(tmp_path, pairs, environ, runner, capsys):
    path = tmp_path / "offset.toml"
    data = generate(pairs, path, environ)
    output = capsys.readouterr().out
    print(output)
    assert "every block runs" in output
    assert len(ran(runner)) == len(offset.plan(pairs, COPIES)) == 52
    assert data.commit == "test"
    assert offset.check_current(data, pairs, spice.models_path(environ), copies=COPIES).current


def test_current_file_runs_nothing_and_stays_as_it_is(tmp_path, pairs, environ, runner, capsys):
    path = tmp_path / "offset.toml"
    generate(pairs, path, environ)
    text, stamp = path.read_text(), path.stat().st_mtime_ns
    capsys.readouterr()
    generate(pairs, path, environ)
    output = capsys.readouterr().out
    print(output)
    assert len(runner) == 1
    assert "all 52 blocks of" in output and "are current, nothing runs and the file stays as it is" in output
    assert (path.read_text(), path.stat().st_mtime_ns) == (text, stamp)


def test_resized_pair_reruns_only_its_own_blocks(tmp_path, pairs, environ, runner, capsys):
    path = tmp_path / "offset.toml"
    generate(pairs, path, environ)
    before = path.read_text()
    capsys.readouterr()
    generate(moved(pairs, NMOS, fingers_b=9), path, environ)
    output = capsys.readouterr().out
    print(output)
    keys = ran(runner[1:])
    assert keys and all((name, corner) == NMOS for _, name, corner, _ in keys)
    assert len(keys) == 2 * len(offset.blocks(COPIES, 17))
    assert "offset: rerun nmos_pair_3v3 at tt, first set, blocks 1 to 5: fingers_b 8 in the file, 9 now" in output
    assert "offset: keep pmos_pair_0v at tt, first set, blocks 1 to 7" in output
    assert "offset: 10 blocks to run, 44 kept, 0 dropped" in output
    kept = [line for line in run_lines(before) if '"nmos_pair_3v3", corner = "tt"' not in line]
    assert [line for line in run_lines(path.read_text()) if '"nmos_pair_3v3", corner = "tt"' not in line] == kept


def test_partial_rerun_writes_what_a_whole_run_writes(tmp_path, pairs, environ, runner):
    resized = moved(moved(pairs, NMOS, fingers_a=10, fingers_b=10), ("pmos_pair_0v", "ss_hot"), gate_a_v=1.2)
    partial = tmp_path / "partial" / "offset.toml"
    generate(pairs, partial, environ)
    generate(resized, partial, environ)
    whole = tmp_path / "whole" / "offset.toml"
    generate(resized, whole, environ)
    print(f"partial run ran {len(ran(runner[1:2]))} blocks, whole run {len(ran(runner[2:]))}")
    assert len(ran(runner[1:2])) < len(ran(runner[2:]))
    assert partial.read_text() == whole.read_text()


def test_block_dropped_by_a_resize_leaves_the_file(tmp_path, pairs, environ, runner, capsys):
    path = tmp_path / "offset.toml"
    generate(pairs, path, environ)
    capsys.readouterr()
    data = generate(moved(pairs, NMOS, fingers_a=4, fingers_b=4), path, environ)
    output = capsys.readouterr().out
    assert "offset: drop nmos_pair_3v3 at tt, first set, block 3, which the plan no longer holds" in output
    assert [record.run.block for record in data.runs if record.run.key[1:3] == NMOS] == [1, 2, 1, 2]


@pytest.mark.parametrize("shift, reruns", [(0.999e-3, False), (1.001e-3, True), (-1.001e-3, True)])
def test_operating_point_reruns_its_pair_only_past_a_millivolt(tmp_path, pairs, environ, runner, shift, reruns):
    path = tmp_path / "offset.toml"
    generate(pairs, path, environ)
    pair = next(item for item in pairs if item.key == NMOS)
    data = generate(moved(pairs, NMOS, drain_a_v=pair.drain_a_v + shift), path, environ)
    keys = ran(runner[1:])
    recorded = next(item for item in data.pairs if item.key == NMOS)
    print(f"shift {1e3 * shift:+.3f} mV: {len(keys)} blocks ran, drain_a_v recorded {recorded.drain_a_v!r} V")
    if reruns:
        assert keys and {key[1:3] for key in keys} == {NMOS}
        assert recorded.drain_a_v == pair.drain_a_v + shift
    else:
        assert not keys
        assert recorded.drain_a_v == pair.drain_a_v


def test_changed_deck_template_reruns_every_block(tmp_path, pairs, environ, runner, monkeypatch):
    path = tmp_path / "offset.toml"
    generate(pairs, path, environ)
    deck = tmp_path / "deck.spice.j2"
    deck.write_text(offset.DECK.read_text().replace(".option seed", ".option rshunt=1e12\n.option seed", 1))
    monkeypatch.setattr(offset, "DECK", deck)
    generate(pairs, path, environ)
    assert len(ran(runner[1:])) == 52


def test_edited_block_reruns_alone_at_the_recorded_operating_point(tmp_path, pairs, environ, runner):
    path = tmp_path / "offset.toml"
    generate(pairs, path, environ)
    text = path.read_text()
    start = text.index('deck_sha256 = "', text.index("seed = 72252,")) + len('deck_sha256 = "')
    path.write_text(text[:start] + "f" * 64 + text[start + 64:])
    near = moved(pairs, ("pmos_pair_0v", "tt"), source_v=next(pair for pair in pairs if pair.key == ("pmos_pair_0v", "tt")).source_v + 5e-4)
    generate(near, path, environ)
    again = [run for call in runner[1:] for run in call]
    assert [run.key for run in again] == [("second", "pmos_pair_0v", "tt", 2)]
    assert again[0].pair == next(pair for pair in pairs if pair.key == ("pmos_pair_0v", "tt"))
    assert path.read_text() == text


# Files that cannot be used

def test_garbled_file_fails_without_running(tmp_path, pairs, environ, runner):
    path = tmp_path / "offset.toml"
    path.write_text("format = 3\nruns = [\n")
    with pytest.raises(offset.OffsetError, match="cannot read the offset Monte Carlo file .*Move the file aside to run every block"):
        generate(pairs, path, environ)
    assert not runner
    assert path.read_text() == "format = 3\nruns = [\n"


def test_file_whose_figures_do_not_follow_from_its_blocks_fails_without_running(tmp_path, pairs, environ, runner):
    path = tmp_path / "offset.toml"
    generate(pairs, path, environ)
    text = path.read_text()
    start = text.index("sigma_mv = ")
    path.write_text(text[:start] + "sigma_mv = 9" + text[start + len("sigma_mv = ") + 1:])
    with pytest.raises(offset.OffsetError, match="but its blocks give"):
        generate(pairs, path, environ)
    assert len(runner) == 1


def test_failed_run_leaves_the_file_as_it_was(tmp_path, pairs, environ, runner, monkeypatch):
    path = tmp_path / "offset.toml"
    generate(pairs, path, environ)
    text = path.read_text()

    def failing(*arguments, **keywords):
        raise offset.OffsetError("ngspice stopped")

    monkeypatch.setattr(offset, "run_blocks", failing)
    with pytest.raises(offset.OffsetError, match="ngspice stopped"):
        generate(moved(pairs, NMOS, fingers_b=9), path, environ)
    assert path.read_text() == text
    assert not path.with_suffix(".partial").exists()


def test_stale_file_fails_the_comparison_naming_its_blocks(tmp_path, pairs, environ, runner):
    path = tmp_path / "offset.toml"
    generate(pairs, path, environ)
    pairs_path = tmp_path / "pairs.json"
    pairs_path.write_text(json.dumps({"pair": [dataclasses.asdict(pair) for pair in moved(pairs, NMOS, fingers_a=9)]}))
    with pytest.raises(offset.OffsetError, match="10 of 54 blocks are stale, run make offset-monte-carlo\n  nmos_pair_3v3 at tt, first set, block 1: fingers_a 8 in the file, 9 now"):
        offset.check(pairs_path, path, environ=environ, copies=COPIES)


# Commit of the generator

def test_uncommitted_deck_inputs_stop_the_generator(monkeypatch):
    monkeypatch.setattr(data_file, "commit", lambda inputs: ("abc1234", ["benches/agreement_offset.spice.j2"]))
    with pytest.raises(offset.OffsetError, match="the files that make the decks differ from commit abc1234: benches/agreement_offset.spice.j2. Commit them first"):
        offset.generator_commit()
    assert offset.generator_commit(allow_changes=True) == "abc1234 with uncommitted changes to benches/agreement_offset.spice.j2"
    monkeypatch.setattr(data_file, "commit", lambda inputs: ("abc1234", []))
    assert offset.generator_commit() == "abc1234"


def test_generate_command_stops_before_its_operating_points_on_uncommitted_inputs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(data_file, "commit", lambda inputs: ("abc1234", ["whitefloor/agreement/offset.py"]))
    assert check.main(["--generate", "--design", str(tmp_path / "missing.json"), "--out", str(tmp_path / "out")]) == 2
    message = capsys.readouterr().err
    print(message)
    assert "differ from commit abc1234: whitefloor/agreement/offset.py" in message
    assert not (tmp_path / "out").exists()


def test_git_names_changed_and_new_inputs(tmp_path):
    def git(*arguments):
        subprocess.run(["git", *arguments], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "deck.j2").write_text("deck\n")
    (tmp_path / "other.txt").write_text("other\n")
    git("add", "deck.j2", "other.txt")
    git("-c", "user.name=test", "-c", "user.email=test@example.invalid", "commit", "-q", "-m", "Add the deck")
    inputs = [tmp_path / "deck.j2", tmp_path / "new.py"]
    head, changed = data_file.commit(inputs, tmp_path)
    assert len(head) >= 7 and changed == []
    (tmp_path / "other.txt").write_text("changed elsewhere\n")
    assert data_file.commit(inputs, tmp_path)[1] == []
    (tmp_path / "deck.j2").write_text("changed deck\n")
    (tmp_path / "new.py").write_text("new\n")
    assert data_file.commit(inputs, tmp_path)[1] == ["deck.j2", "new.py"]


def test_git_outside_a_repository_fails(tmp_path):
    with pytest.raises(data_file.DataFileError, match="cannot read the commit of the generator"):
        data_file.commit([tmp_path / "deck.j2"], tmp_path)


# Report

@pytest.mark.parametrize("numbers, text", [([1, 2, 3, 4, 7], "1 to 4, 7"), ([2], "2"), ([1, 3, 4], "1, 3 to 4")])
def test_block_numbers_read_as_spans(numbers, text):
    assert offset.spans(numbers) == text
