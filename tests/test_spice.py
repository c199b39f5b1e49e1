"""ngspice runner"""

import pathlib

import pytest

from raw_files import raw_file
from whitefloor import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

KINDS = ("tap",)

# Two-point divider deck
DIVIDER = """* divider
v1 top 0 1
r1 top mid 1k
r2 mid 0 3k
.control
echo divider begin tt
op
let x = v(mid)
echo tap 1 $&x
alter v1 dc = 2
op
let x = v(mid)
echo tap 2 $&x
echo divider end
.endc
.end
"""


def job(tmp_path, deck=DIVIDER, points=2, name="divider", bench="divider"):
    return spice.Job(name=name, bench=bench, deck=deck, folder=tmp_path / name, kinds=KINDS, points=points)


# Real runs

def test_divider_runs_and_reads_its_points(tmp_path):
    output = spice.run(job(tmp_path))
    print(f"records {output.records}, header {output.header}")
    assert output.header == ["tt"]
    assert output.records["tap"] == [pytest.approx((1.0, 0.75)), pytest.approx((2.0, 1.5))]
    assert (tmp_path / "divider" / ".spiceinit").read_text() == spice.SPICEINIT
    assert output.log.is_file()


@pytest.mark.parametrize(
    "broken, message",
    [
        ("let x = v(mid)\necho tap 1 $&x", "no such vector|not available|Error"),
        ("op\nlet x = v(nonode)\necho tap 1 $&x", "ngspice reported"),
    ],
)
def test_deck_that_errors_fails(tmp_path, broken, message):
    deck = DIVIDER.replace("op\nlet x = v(mid)\necho tap 1 $&x", broken, 1)
    print(deck)
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(job(tmp_path, deck))


def test_unknown_subcircuit_fails(tmp_path):
    deck = DIVIDER.replace("r2 mid 0 3k", "x2 mid 0 nosuchcell")
    with pytest.raises(spice.SpiceError, match="ngspice"):
        spice.run(job(tmp_path, deck))


def test_quit_with_a_code_fails(tmp_path):
    deck = DIVIDER.replace("echo divider end", "quit 1")
    with pytest.raises(spice.SpiceError, match="exited with code 1"):
        spice.run(job(tmp_path, deck))


# Stand-in runs

def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on the PATH"):
        spice.run(job(tmp_path))


def test_truncated_output_fails(tmp_path, fake_ngspice):
    fake_ngspice("echo 'divider begin tt'\necho 'tap 1 0.75'\necho 'tap 2 1.5'\n")
    with pytest.raises(spice.SpiceError, match="truncated"):
        spice.run(job(tmp_path))


def test_endless_run_is_stopped_at_its_point_count(tmp_path, fake_ngspice):
    fake_ngspice("echo 'divider begin tt'\nwhile true; do echo 'tap 1 0.75'; done\n")
    with pytest.raises(spice.SpiceError, match="exceeds its point count of 2"):
        spice.run(job(tmp_path))


def test_fault_on_the_error_stream_fails(tmp_path, fake_ngspice):
    script = "echo 'divider begin tt'\necho 'tap 1 0.75'\necho 'tap 2 1.5'\necho 'divider end'\n"
    fake_ngspice(script + "echo 'Error: could not find a valid modelname' >&2\n")
    with pytest.raises(spice.SpiceError, match="could not find a valid modelname"):
        spice.run(job(tmp_path))


@pytest.mark.parametrize("script, suffix", [
    ("echo 'divider begin tt'\necho 'tap 1 0.75'\necho 'Error: singular matrix'\n", ".log"),
    ("echo 'Note: one' >&2\necho 'Note: two' >&2\necho 'Error: singular matrix' >&2\n", ".err"),
], ids=["stdout", "stderr"])
def test_fault_names_its_file_and_line(tmp_path, fake_ngspice, script, suffix):
    """A fault on the third line of either stream is named by its file and line."""
    fake_ngspice(script + "echo 'divider begin tt'\necho 'tap 1 0.75'\necho 'tap 2 1.5'\necho 'divider end'\n")
    with pytest.raises(spice.SpiceError) as raised:
        spice.run(job(tmp_path))
    print(raised.value)

    source = spice.relative(tmp_path / "divider" / f"divider{suffix}")
    assert str(raised.value) == f"{source}:3: ngspice reported: Error: singular matrix"


def test_progress_on_the_error_stream_passes(tmp_path, fake_ngspice):
    script = "echo 'divider begin tt'\necho 'tap 1 0.75'\necho 'tap 2 1.5'\necho 'divider end'\n"
    fake_ngspice(script + "echo ' Reference value :  1.1e-01' >&2\necho 'Warning: Dynamic gmin stepping failed' >&2\n")
    assert spice.run(job(tmp_path)).records["tap"] == [(1.0, 0.75), (2.0, 1.5)]


def test_parallel_runs_keep_their_names_and_raise_after_all(tmp_path, fake_ngspice):
    script = 'case "$PWD" in *bad*) exit 3;; esac\necho \'divider begin tt\'\necho \'tap 1 0.75\'\necho \'tap 2 1.5\'\necho \'divider end\'\n'
    fake_ngspice(script)
    outputs = spice.run_all([job(tmp_path, name="first"), job(tmp_path, name="second")], workers=2)
    assert list(outputs) == ["first", "second"]
    with pytest.raises(spice.SpiceError, match="bad: ngspice exited with code 3"):
        spice.run_all([job(tmp_path, name="good"), job(tmp_path, name="bad")], workers=2)
    assert (tmp_path / "good" / "divider.log").read_text().endswith("divider end\n")
    with pytest.raises(spice.SpiceError, match="share a name"):
        spice.run_all([job(tmp_path), job(tmp_path)])


# Output reader

def read(text, points=2):
    return spice.read_output(text, "divider", KINDS, points, "case")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "begin line missing"),
        ("divider begin tt\ntap 1 0.75\ntap 2 1.5\n", "truncated"),
        ("divider begin tt\ntap 1 0.75\ndivider end\n", "printed 1 points, expected 2"),
        ("divider begin tt\ntap 1 0.75\ntap 2 1.5\ntap 3 2.25\ndivider end\n", "exceeds its point count of 2"),
        ("divider begin tt\ntap 1 0.75V\ntap 2 1.5\ndivider end\n", "unparsed line"),
        ("divider begin tt\ntap\ntap 2 1.5\ndivider end\n", "unparsed line"),
        ("divider begin tt\ntap 1 nan\ntap 2 1.5\ndivider end\n", "not a finite number"),
        ("tap 1 0.75\ndivider begin tt\ntap 2 1.5\ndivider end\n", "record outside"),
        ("divider begin tt\ntap 1 0.75\ndivider end\ntap 2 1.5\n", "record outside"),
        ("divider begin tt\nError: no such vector mid\ntap 1 0.75\ntap 2 1.5\ndivider end\n", "ngspice reported"),
        ("divider begin tt\ndivider begin tt\ntap 1 0.75\ntap 2 1.5\ndivider end\n", "second begin"),
        ("divider end\n", "end line out of place"),
    ],
)
def test_bad_output_fails(text, message):
    print(repr(text))
    with pytest.raises(spice.SpiceError, match=message):
        read(text)


def test_point_count_edges():
    text = "divider begin tt\ntap 1 0.75\ntap 2 1.5\ndivider end\n"
    assert len(read(text, points=2).records["tap"]) == 2
    with pytest.raises(spice.SpiceError, match="expected 3"):
        read(text, points=3)
    with pytest.raises(spice.SpiceError, match="exceeds its point count of 1"):
        read(text, points=1)


def test_other_lines_are_passed_over():
    text = "Circuit: divider\ndivider begin tt\nNo. of Data Rows : 1\ntap 1 0.75\ntap 2 1.5\ndivider end\n"
    assert read(text).records["tap"] == [(1.0, 0.75), (2.0, 1.5)]


# Kit

def test_missing_kit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.models_path({})
    with pytest.raises(spice.SpiceError, match="kit sky130A is not installed"):
        spice.models_path({"PDK_ROOT": str(tmp_path / "nokit")})
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(spice.SpiceError, match="no sky130A model library"):
        spice.models_path({"PDK_ROOT": str(tmp_path)})
    with pytest.raises(spice.SpiceError, match="kit nokit is not installed"):
        spice.models_path({"PDK_ROOT": str(tmp_path)}, kit="nokit")


# Raw files

SWEEP = """* sweep
v1 top 0 1
r1 top mid 1k
r2 mid 0 3k
.control
echo sweep begin tt
dc v1 0 2 0.5
write sweep.raw
echo written 1
echo sweep end
.endc
.end
"""


def test_raw_file_of_a_real_sweep_is_read(tmp_path):
    output = spice.run(spice.Job("sweep", "sweep", SWEEP, tmp_path, ("written",), 1))
    vectors = spice.read_raw(tmp_path / "sweep.raw")
    print(sorted(vectors))
    assert list(vectors["v(v-sweep)"]) == [0.0, 0.5, 1.0, 1.5, 2.0]
    assert list(vectors["v(mid)"]) == pytest.approx([0.0, 0.375, 0.75, 1.125, 1.5])
    assert output.records["written"] == [(1.0,)]


def test_raw_file_written_here_is_read(tmp_path):
    vectors = spice.read_raw(raw_file(tmp_path / "a.raw", [[1.0, 2.0], [3.0, 4.0]]))
    assert list(vectors["v(a)"]) == [1.0, 3.0]
    assert list(vectors["v(b)"]) == [2.0, 4.0]


@pytest.mark.parametrize("damage, message", [
    (lambda data: data[:-3], "expected 32"),
    (lambda data: data + b"\0" * 8, "expected 32"),
    (lambda data: data.replace(b"Binary:", b"Values:"), "no Binary: line"),
    (lambda data: data.replace(b"No. Points: 2", b"No. Points: two"), "garbled raw file header"),
    (lambda data: data.replace(b"Variables:\n", b"Vars:\n"), "no variable list"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "only real raw files"),
])
def test_damaged_raw_file_fails(tmp_path, damage, message):
    path = raw_file(tmp_path / "a.raw", [[1.0, 2.0], [3.0, 4.0]])
    path.write_bytes(damage(path.read_bytes()))
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read the raw file"):
        spice.read_raw(tmp_path / "none.raw")


def test_values_that_are_not_finite_fail_unless_allowed(tmp_path):
    path = raw_file(tmp_path / "a.raw", [[1.0, float("nan")], [3.0, 4.0]])
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.read_raw(path)
    assert spice.read_raw(path, finite=False)["v(a)"][1] == 3.0


def test_vector_named_twice_fails(tmp_path):
    path = raw_file(tmp_path / "a.raw", [[1.0, 2.0]], names=("v(a)", "v(a)"))
    with pytest.raises(spice.SpiceError, match="names a vector twice"):
        spice.read_raw(path)


# Progress

def test_progress_sees_every_record(tmp_path):
    seen = []
    base = job(tmp_path)
    spice.run(spice.Job(base.name, base.bench, base.deck, base.folder, base.kinds, base.points, progress=lambda kind, values: seen.append((kind, values))))
    assert [kind for kind, _ in seen] == ["tap", "tap"]
    assert seen[1][1] == (2.0, pytest.approx(1.5))
