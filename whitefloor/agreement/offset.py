"""Offset sigma of matched pairs against a Monte Carlo at their operating points"""

import argparse
import dataclasses
import hashlib
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

from whitefloor import devices, equations, spice, templating
from whitefloor import corners as corner_file
from whitefloor.mismatch import constants as mismatch_constants
from whitefloor.mismatch import runs as mismatch_runs
from whitefloor.mismatch.build import workers_for_memory
from whitefloor.mismatch.errors import MismatchError
from whitefloor.tables import build as table_build
from whitefloor.tables import grid
from whitefloor.tables.errors import TableError
from whitefloor.tables.lookup import Tables

DECK = spice.ROOT / "benches" / "agreement_offset.spice.j2"
DEFAULT_FILE = spice.ROOT / "data" / "offset_monte_carlo.toml"
DEFAULT_FOLDER = spice.ROOT / "build" / "agreement_offset"
GENERATOR = "whitefloor.agreement.offset"
COMMAND = "make offset-monte-carlo"
FORMAT = 2

# Sample counts
# The kit copies its model cards into every instance, so parse time grows with
# the square of the instance count. Runs are kept near 2,000 transistors, about
# 11 s of parsing and 0.9 GB to 1.4 GB of memory each.
COPIES = 4000
TRANSISTORS_PER_RUN = 2000
SEED_SETS = {"first": 61000, "second": 72000}

# Nulling loop on side B's gate, in V/A
# With gm from 10 uS upwards the loop gain is at least 1,000.
LOOP_GAIN = 1e8

# Sources whose digest the file records, so that a changed deck or generator
# makes the file stale
SOURCES = (DECK, pathlib.Path(__file__))

# Largest difference of the prediction from each seed set's Monte Carlo
BAR = 0.10

# Largest change of a terminal voltage before the file is stale
VOLTAGE_TOLERANCE = 1e-3

# Largest nulling residual of a copy, as a share of its offset, with a floor
# for copies whose offset is close to zero
NULL_FRACTION = 0.01
NULL_FLOOR_V = 1e-7

# Rounding of the file's six digits
ROUNDING = 1e-4

NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
GEOMETRY_KEYS = ("device", "width_um", "length_um", "fingers_a", "fingers_b")
VOLTAGE_KEYS = ("gate_a_v", "drain_a_v", "drain_b_v", "source_v", "body_v")
PAIR_KEYS = ("name", "corner") + GEOMETRY_KEYS + VOLTAGE_KEYS
FIGURE_KEYS = ("copies", "sigma_mv", "sigma_error_mv", "mean_mv", "residual_uv")
RUN_KEYS = ("seed_set", "seed", "pair", "corner", "block", "count", "sigma_mv", "mean_mv", "residual_uv")


class OffsetError(Exception):
    """An offset run, pair file, Monte Carlo file or comparison that cannot be read or does not hold."""


@dataclasses.dataclass(frozen=True)
class Pair:
    """One matched pair at one corner and common mode, with node voltages in the circuit's own signs.

    Side B's gate is left out, because each copy nulls it.
    """

    name: str
    device: str
    width_um: float
    length_um: float
    fingers_a: int
    fingers_b: int
    corner: str
    gate_a_v: float
    drain_a_v: float
    drain_b_v: float
    source_v: float
    body_v: float

    @property
    def key(self):
        return (self.name, self.corner)

    @property
    def label(self):
        return f"{self.name} at {self.corner}"

    @property
    def ratio(self):
        return self.fingers_b / self.fingers_a

    @property
    def transistors(self):
        return self.fingers_a + self.fingers_b

    @property
    def sign(self):
        return 1 if grid.POLARITY[self.device] == "n" else -1

    def biases(self):
        """Return side A's VGS, VDS and VSB as table magnitudes, VSB being |VBS| for the PMOS."""
        return (
            self.sign * (self.gate_a_v - self.source_v),
            self.sign * (self.drain_a_v - self.source_v),
            self.sign * (self.source_v - self.body_v),
        )


@dataclasses.dataclass(frozen=True)
class Figure:
    """The offsets of a number of copies: their sigma, mean and worst nulling residual, in V."""

    count: int
    sigma_v: float
    mean_v: float
    residual_v: float

    @property
    def error_v(self):
        return self.sigma_v / math.sqrt(2 * (self.count - 1))


@dataclasses.dataclass(frozen=True)
class Run:
    """One deck: a block of copies of one pair under one seed."""

    seed_set: str
    seed: int
    pair: Pair
    block: int
    count: int

    @property
    def name(self):
        return f"{self.seed_set} {self.pair.name} {self.pair.corner} block {self.block}"

    @property
    def folder_name(self):
        return f"{self.seed_set}_{self.pair.name}_{self.pair.corner}_{self.block}"

    def listing(self):
        return (self.seed_set, self.seed, self.pair.name, self.pair.corner, self.block, self.count)


@dataclasses.dataclass
class MonteCarlo:
    """The contents of an offset Monte Carlo file."""

    path: pathlib.Path
    kit: str
    fingerprint: str
    digest: str
    commit: str
    copies: int
    transistors_per_run: int
    loop_gain: float
    seed_sets: dict
    pairs: list
    corners: dict
    figures: dict
    runs: list


@dataclasses.dataclass(frozen=True)
class Prediction:
    """The tool's offset sigma of a pair, with the gm/ID and C_os it used."""

    pair: Pair
    gm_id: float
    c_os_mv_um: float
    sigma_v: float
    top_gm_id: float = float("inf")


@dataclasses.dataclass(frozen=True)
class Verdict:
    """A prediction against one seed set's Monte Carlo."""

    prediction: Prediction
    seed_set: str
    measured: Figure

    @property
    def difference(self):
        """Return the prediction's difference from the Monte Carlo, relative to the Monte Carlo."""
        return self.prediction.sigma_v / self.measured.sigma_v - 1

    @property
    def passes(self):
        return abs(self.difference) <= BAR

    def held(self):
        return ", held at the constants' top gm/ID" if self.prediction.gm_id > self.prediction.top_gm_id else ""

    def line(self):
        pair = self.prediction.pair
        verdict = "pass" if self.passes else "FAIL"
        return (
            f"offset {pair.label} {self.seed_set} set: predicted {1e3 * self.prediction.sigma_v:.4f} mV"
            f" (gm/ID {self.prediction.gm_id:.3f} /V, C_os {self.prediction.c_os_mv_um:.3f} mV um{self.held()}),"
            f" Monte Carlo {1e3 * self.measured.sigma_v:.4f} +/- {1e3 * self.measured.error_v:.4f} mV"
            f" over {self.measured.count} copies, systematic {1e3 * self.measured.mean_v:+.4f} mV,"
            f" {100 * self.difference:+.2f}% {verdict}"
        )


# Pair biases

def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def is_count(value):
    return not isinstance(value, bool) and isinstance(value, int) and value >= 1


def make_pair(entry, where):
    """Return a checked pair from a table of the pair file or the Monte Carlo file."""
    if not isinstance(entry, dict):
        raise OffsetError(f"{where}: a pair is not a table")
    missing = [key for key in PAIR_KEYS if key not in entry]
    if missing:
        raise OffsetError(f"{where}: pair {entry.get('name', '?')} lacks {', '.join(missing)}")
    name = entry["name"]
    if not isinstance(name, str) or not NAME.match(name):
        raise OffsetError(f"{where}: pair name {name!r} is not a plain name")
    label = f"pair {name}"
    if not isinstance(entry["corner"], str) or not isinstance(entry["device"], str):
        raise OffsetError(f"{where}: {label} needs its corner and device as names")
    for key in ("width_um", "length_um") + VOLTAGE_KEYS:
        if not is_number(entry[key]):
            raise OffsetError(f"{where}: {label} has no number {key}")
    for key in ("fingers_a", "fingers_b"):
        if not is_count(entry[key]):
            raise OffsetError(f"{where}: {label} has no whole finger count {key}")
    if entry["device"] not in grid.POLARITY:
        raise OffsetError(f"{where}: {label} has device {entry['device']!r}, the tool knows {', '.join(grid.POLARITY)}")
    try:
        devices.check_geometry(entry["device"], float(entry["width_um"]), float(entry["length_um"]))
    except ValueError as error:
        raise OffsetError(f"{where}: {label}: {error}") from error
    return Pair(
        name=name,
        device=entry["device"],
        width_um=float(entry["width_um"]),
        length_um=float(entry["length_um"]),
        fingers_a=entry["fingers_a"],
        fingers_b=entry["fingers_b"],
        corner=entry["corner"],
        **{key: float(entry[key]) for key in VOLTAGE_KEYS},
    )


def read_pairs(path):
    """Read a pair file, TOML or JSON by its suffix, and return its pairs in order.

    The file holds a list named pair, one table per pair and corner:

        [[pair]]
        name = "nmos_pair"            # letters, digits and underscores
        corner = "tt"                 # a corner of signoff/icfia.limits.toml
        device = "nfet_g5v0d10v5"
        width_um = 5.0                # finger width and length
        length_um = 1.0
        fingers_a = 8                 # fingers of side A and side B
        fingers_b = 8
        gate_a_v = 3.3                # node voltages of the operating point
        drain_a_v = 2.9
        drain_b_v = 2.9
        source_v = 2.525292
        body_v = 2.525292

    The JSON form is the object {"pair": [{...}, ...]} with the same keys.
    A pair name may appear at several corners, but once at each.
    """
    path = pathlib.Path(path)
    where = spice.relative(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise OffsetError(f"{where}: no pair file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise OffsetError(f"{where}: cannot read the pair file: {error}") from error
    try:
        contents = json.loads(text) if path.suffix == ".json" else tomllib.loads(text)
    except (json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        raise OffsetError(f"{where}: garbled pair file: {error}") from error
    entries = contents.get("pair") if isinstance(contents, dict) else None
    if not isinstance(entries, list) or not entries:
        raise OffsetError(f"{where}: the pair file has no list of pairs")
    pairs = [make_pair(entry, where) for entry in entries]
    keys = [pair.key for pair in pairs]
    for key in keys:
        if keys.count(key) > 1:
            raise OffsetError(f"{where}: pair {key[0]} appears twice at corner {key[1]}")
    return pairs


def corner_settings(corner_names):
    """Return the library section with mismatch and the temperature of each corner."""
    try:
        found = corner_file.load_corners(corner_file.LIMITS, sorted(set(corner_names)))
    except corner_file.CornerError as error:
        raise OffsetError(str(error)) from error
    return {corner["name"]: (mismatch_runs.library(corner), float(corner["temp"])) for corner in found}


# Run plan

def blocks(copies, transistors):
    """Return the copy counts of the runs of one pair, as equal as possible and near the transistor budget."""
    if copies < 2:
        raise OffsetError(f"a spread needs at least two copies, not {copies}")
    per_run = max(2, TRANSISTORS_PER_RUN // transistors)
    count = math.ceil(copies / per_run)
    return [copies // count + (1 if block < copies % count else 0) for block in range(count)]


def plan(pairs, copies=COPIES):
    """Return every run in a fixed order, each seed set numbered upwards from its base."""
    layout = [(pair, block, count) for pair in pairs for block, count in enumerate(blocks(copies, pair.transistors), 1)]
    return [
        Run(seed_set, base + number, pair, block, count)
        for seed_set, base in SEED_SETS.items()
        for number, (pair, block, count) in enumerate(layout, 1)
    ]


# Decks

def render(run, models, settings):
    """Render the deck of one run."""
    library, temp = settings[run.pair.corner]
    pair = run.pair
    return templating.render(
        DECK,
        name=run.name,
        pair=pair.name,
        corner=pair.corner,
        copies=run.count,
        models=pathlib.Path(models).as_posix(),
        library=library,
        temp=temp,
        seed=run.seed,
        model=devices.model_name(pair.device),
        width_um=pair.width_um,
        length_um=pair.length_um,
        fingers_a=pair.fingers_a,
        fingers_b=pair.fingers_b,
        ratio=repr(pair.ratio),
        loop_gain=f"{LOOP_GAIN:g}",
        **{key: repr(getattr(pair, key)) for key in VOLTAGE_KEYS},
    )


def job(run, models, settings, folder):
    """Return the ngspice job of one run in its own folder, with any earlier result removed."""
    folder = spice.prepare_folder(pathlib.Path(folder) / run.folder_name)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    return spice.Job(
        name=f"offset {run.name}",
        bench="offset",
        deck=render(run, models, settings),
        folder=folder,
        kinds=("point",),
        points=1,
    )


# Results

def gm_id(pair, tables):
    """Return side A's gm/ID at the pair's operating point from the corner's table."""
    try:
        point = tables.lookup(pair.device, pair.corner, pair.length_um, pair.width_um, *pair.biases())
    except TableError as error:
        raise OffsetError(f"{pair.label}: {error}") from error
    return float(point.gm_id)


def null_offsets(values, run, pair_gm_id, source):
    """Return the offset and the nulling residual of every copy of a run, in V, or fail on a copy the loop has not nulled."""
    pair = run.pair
    try:
        gate_a = values["v(ga)"][0]
        gates = np.array([values[f"v(gb{copy})"][0] for copy in range(run.count)])
        first = np.array([values[f"i(va{copy})"][0] for copy in range(run.count)])
        second = np.array([values[f"i(vb{copy})"][0] for copy in range(run.count)])
    except KeyError as error:
        raise OffsetError(f"{source}: no vector {error} for {run.count} copies") from error
    if np.any(pair.sign * first <= 0) or np.any(pair.sign * second <= 0):
        raise OffsetError(f"{source}: a copy of {pair.label} carries no drain current in its own direction")
    offsets = gates - gate_a

    # Refer the current left over to side B's gate through its gm.
    residuals = pair.sign * (pair.ratio * first - second) / (pair_gm_id * np.abs(second))
    bound = NULL_FRACTION * np.abs(offsets) + NULL_FLOOR_V
    loose = np.flatnonzero(np.abs(residuals) > bound)
    if loose.size:
        copy = int(loose[0])
        raise OffsetError(
            f"{source}: copy {copy} of {pair.label} is not nulled, {1e6 * residuals[copy]:.3g} uV left"
            f" against an offset of {1e6 * offsets[copy]:.3g} uV"
        )
    return offsets, residuals


def figure(offsets, residuals):
    """Return the figure of a set of copies from their offsets and residuals."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise OffsetError(f"a spread needs at least two finite offsets, got {offsets.size}")
    return Figure(int(offsets.size), float(np.std(offsets, ddof=1)), float(np.mean(offsets)), float(np.max(np.abs(residuals))))


def read_block(run, folder, pair_gm_id):
    """Return the offsets, residuals and figure of one finished run."""
    path = pathlib.Path(folder) / run.folder_name / "offset.raw"
    try:
        values = spice.read_raw(path)
    except spice.SpiceError as error:
        raise OffsetError(str(error)) from error
    offsets, residuals = null_offsets(values, run, pair_gm_id, spice.relative(path))
    return offsets, residuals, figure(offsets, residuals)


def combine(parts):
    """Return the figure of several blocks together, from each block's count, sigma and mean."""
    parts = list(parts)
    count = sum(part.count for part in parts)
    if not parts or count < 2:
        raise OffsetError("no blocks to combine")
    mean = sum(part.count * part.mean_v for part in parts) / count
    squares = sum((part.count - 1) * part.sigma_v**2 + part.count * (part.mean_v - mean) ** 2 for part in parts)
    return Figure(count, math.sqrt(squares / (count - 1)), mean, max(part.residual_v for part in parts))


def run_blocks(run_list, models, settings, folder, tables, workers=None, environ=None):
    """Run the decks side by side and return each run's figure and each pair's figure per seed set."""
    jobs = [job(run, models, settings, folder) for run in run_list]
    workers = workers or workers_for_memory(spice.cores())
    print(f"offset: {len(jobs)} runs, {workers} side by side", flush=True)
    try:
        spice.run_all(jobs, workers=workers, environ=environ)
    except spice.SpiceError as error:
        raise OffsetError(str(error)) from error
    gm_ids = {}
    offsets = {}
    run_figures = []
    for run in run_list:
        if run.pair.key not in gm_ids:
            gm_ids[run.pair.key] = gm_id(run.pair, tables)
        values, residuals, found = read_block(run, folder, gm_ids[run.pair.key])
        offsets.setdefault((run.pair.key, run.seed_set), []).append((values, residuals))
        run_figures.append((run, found))
        print(
            f"offset {run.name}: sigma {1e3 * found.sigma_v:.4f} mV, mean {1e3 * found.mean_v:+.4f} mV over"
            f" {found.count} copies, nulled to {1e6 * found.residual_v:.3g} uV",
            flush=True,
        )
    figures = {
        key: figure(np.concatenate([item[0] for item in parts]), np.concatenate([item[1] for item in parts]))
        for key, parts in offsets.items()
    }
    return run_figures, figures


# File

def number(value):
    return f"{value:.6g}"


def inline(fields):
    return "{ " + ", ".join(f"{key} = {value}" for key, value in fields) + " }"


def figure_fields(found):
    return [
        ("copies", found.count),
        ("sigma_mv", number(1e3 * found.sigma_v)),
        ("sigma_error_mv", number(1e3 * found.error_v)),
        ("mean_mv", number(1e3 * found.mean_v)),
        ("residual_uv", number(1e6 * found.residual_v)),
    ]


def source_digest(sources=SOURCES):
    """Return the sha256 of the deck template and the generator, in that order."""
    digest = hashlib.sha256()
    for path in sources:
        try:
            digest.update(pathlib.Path(path).read_bytes())
        except OSError as error:
            raise OffsetError(f"cannot read {spice.relative(path)} for its digest: {error}") from error
    return digest.hexdigest()


def source_commit():
    """Return the commit that the generator runs from, marked where the tree has uncommitted changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spice.ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head} with uncommitted changes" if status.strip() else head


def file_text(pairs, figures, run_figures, kit, fingerprint, settings, source, copies, digest=None, commit=None):
    """Return the text of the offset Monte Carlo file."""
    seeds = {seed_set: [run.seed for run, _ in run_figures if run.seed_set == seed_set] for seed_set in SEED_SETS}
    lines = [
        f"# Offset-sigma Monte Carlo of matched pairs at {len(pairs)} operating points, {kit}",
        f"# Generated by {GENERATOR} ({COMMAND}) from benches/agreement_offset.spice.j2",
        f"# and the pair file {source}. Do not edit.",
        "# Seeds: " + ", ".join(f"{seed_set} set {min(seeds[seed_set])} to {max(seeds[seed_set])}" for seed_set in SEED_SETS)
        + ", one per run in the order of the run list at the end.",
        f"# Copies per seed set: {copies} of each pair at each corner, in runs of about {TRANSISTORS_PER_RUN} transistors.",
        "",
        f"format = {FORMAT}",
        f'generator = "{GENERATOR}"',
        f'kit = "{kit}"',
        f'fingerprint = "{fingerprint}"',
        f'source_digest = "{digest or source_digest()}"',
        f'commit = "{commit or source_commit()}"',
        f"copies = {copies}",
        f"transistors_per_run = {TRANSISTORS_PER_RUN}",
        f"loop_gain_v_per_a = {LOOP_GAIN:g}",
        "seed_sets = [" + ", ".join(f'"{seed_set}"' for seed_set in SEED_SETS) + "]",
        "seed_bases = [" + ", ".join(str(base) for base in SEED_SETS.values()) + "]",
    ]

    # Pairs
    for pair in pairs:
        library, temp = settings[pair.corner]
        lines += [
            "",
            "[[pair]]",
            f'name = "{pair.name}"',
            f'corner = "{pair.corner}"',
            f'library = "{library}"',
            f"temp = {number(temp)}",
            f'device = "{pair.device}"',
            f"width_um = {pair.width_um!r}",
            f"length_um = {pair.length_um!r}",
            f"fingers_a = {pair.fingers_a}",
            f"fingers_b = {pair.fingers_b}",
        ]
        lines += [f"{key} = {getattr(pair, key)!r}" for key in VOLTAGE_KEYS]
        lines += [f"{seed_set} = " + inline(figure_fields(figures[(pair.key, seed_set)])) for seed_set in SEED_SETS]

    # Runs
    lines += ["", "# Runs, with the sigma, mean and worst nulling residual of each block", "[monte_carlo]", "runs = ["]
    for run, found in run_figures:
        lines.append("  " + inline([
            ("seed_set", f'"{run.seed_set}"'),
            ("seed", run.seed),
            ("pair", f'"{run.pair.name}"'),
            ("corner", f'"{run.pair.corner}"'),
            ("block", run.block),
            ("count", run.count),
            ("sigma_mv", number(1e3 * found.sigma_v)),
            ("mean_mv", number(1e3 * found.mean_v)),
            ("residual_uv", number(1e6 * found.residual_v)),
        ]) + ",")
    lines.append("]")
    return "\n".join(lines) + "\n"


def write(path, text):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(text)
    os.replace(partial, path)
    print(f"offset: wrote {spice.relative(path)}", flush=True)


def fail(path, message):
    raise OffsetError(f"{spice.relative(path)}: {message}, run {COMMAND}")


def same(value, expected, scale):
    return abs(value - expected) <= ROUNDING * max(abs(scale), 1e-30)


def load(path=DEFAULT_FILE):
    """Read the offset Monte Carlo file, check its form, and check that its figures follow from its runs."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        fail(path, "no offset Monte Carlo file")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        fail(path, f"cannot read the offset Monte Carlo file ({error})")
    if data.get("format") != FORMAT:
        fail(path, f"format {data.get('format')!r}, this tool reads format {FORMAT}")
    for key in ("generator", "kit", "fingerprint", "source_digest", "commit"):
        if not isinstance(data.get(key), str):
            fail(path, f"the file has no {key}")
    for key in ("copies", "transistors_per_run"):
        if not is_count(data.get(key)):
            fail(path, f"the file has no whole number {key}")
    if not is_number(data.get("loop_gain_v_per_a")):
        fail(path, "the file has no number loop_gain_v_per_a")
    names, bases = data.get("seed_sets"), data.get("seed_bases")
    if (
        not isinstance(names, list) or not isinstance(bases, list) or len(names) != 2 or len(bases) != 2
        or not all(isinstance(name, str) for name in names) or not all(is_count(base) for base in bases)
    ):
        fail(path, "seed_sets and seed_bases must name two seed sets and their bases")
    entries = data.get("pair")
    if not isinstance(entries, list) or not entries:
        fail(path, "the file has no pairs")
    monte_carlo = data.get("monte_carlo")
    if not isinstance(monte_carlo, dict) or not isinstance(monte_carlo.get("runs"), list) or not monte_carlo["runs"]:
        fail(path, "the file has no run list")

    # Pairs and their figures
    pairs, corners, figures = [], {}, {}
    for entry in entries:
        try:
            pair = make_pair(entry, spice.relative(path))
        except OffsetError as error:
            raise OffsetError(f"{error}, run {COMMAND}") from error
        if pair.key in corners:
            fail(path, f"pair {pair.name} appears twice at corner {pair.corner}")
        if not isinstance(entry.get("library"), str) or not is_number(entry.get("temp")):
            fail(path, f"pair {pair.label} has no library or temp")
        pairs.append(pair)
        corners[pair.key] = (entry["library"], float(entry["temp"]))
        for seed_set in names:
            table = entry.get(seed_set)
            if not isinstance(table, dict) or not is_count(table.get("copies")) or not all(is_number(table.get(key)) for key in FIGURE_KEYS[1:]):
                fail(path, f"pair {pair.label} has no figures {', '.join(FIGURE_KEYS)} for seed set {seed_set}")
            figures[(pair.key, seed_set)] = table

    # Runs
    by_key = {pair.key: pair for pair in pairs}
    run_list = []
    for entry in monte_carlo["runs"]:
        if not isinstance(entry, dict) or not all(key in entry for key in RUN_KEYS):
            fail(path, f"a run of the run list lacks one of {', '.join(RUN_KEYS)}: {entry}")
        key = (entry["pair"], entry["corner"])
        if key not in by_key:
            fail(path, f"the run list names pair {entry['pair']} at corner {entry['corner']}, which the file does not hold")
        if entry["seed_set"] not in names or not all(is_count(entry[item]) for item in ("seed", "block", "count")):
            fail(path, f"a run of the run list has a garbled seed set, seed, block or count: {entry}")
        if not all(is_number(entry[item]) for item in ("sigma_mv", "mean_mv", "residual_uv")):
            fail(path, f"a run of the run list has no figures: {entry}")
        found = Figure(entry["count"], 1e-3 * entry["sigma_mv"], 1e-3 * entry["mean_mv"], 1e-6 * entry["residual_uv"])
        run_list.append((Run(entry["seed_set"], entry["seed"], by_key[key], entry["block"], entry["count"]), found))

    # Recompute each pair's figures from its blocks
    for pair in pairs:
        for seed_set in names:
            parts = [found for run, found in run_list if run.pair.key == pair.key and run.seed_set == seed_set]
            where = f"pair {pair.label} seed set {seed_set}"
            if not parts:
                fail(path, f"the run list has no blocks of {where}")
            expected = combine(parts)
            table = figures[(pair.key, seed_set)]
            if table["copies"] != expected.count:
                fail(path, f"{where} has {table['copies']} copies, but its blocks hold {expected.count}")
            checks = (
                ("sigma_mv", 1e3 * expected.sigma_v, 1e3 * expected.sigma_v),
                ("sigma_error_mv", 1e3 * expected.error_v, 1e3 * expected.error_v),
                ("mean_mv", 1e3 * expected.mean_v, 1e3 * expected.sigma_v),
                ("residual_uv", 1e6 * expected.residual_v, 1e6 * expected.residual_v),
            )
            for key, value, scale in checks:
                if not same(table[key], value, scale):
                    fail(path, f"{key} of {where} is {table[key]:g}, but its blocks give {value:.6g}")
            figures[(pair.key, seed_set)] = Figure(expected.count, 1e-3 * table["sigma_mv"], 1e-3 * table["mean_mv"], 1e-6 * table["residual_uv"])
    return MonteCarlo(
        path=path,
        kit=data["kit"],
        fingerprint=data["fingerprint"],
        digest=data["source_digest"],
        commit=data["commit"],
        copies=data["copies"],
        transistors_per_run=data["transistors_per_run"],
        loop_gain=float(data["loop_gain_v_per_a"]),
        seed_sets=dict(zip(names, bases)),
        pairs=pairs,
        corners=corners,
        figures=figures,
        runs=run_list,
    )


def stale(data, message):
    raise OffsetError(f"{spice.relative(data.path)} is not current: {message}, run {COMMAND}")


def check_current(data, pairs, models, kit=spice.KIT):
    """Fail unless the file was made from the installed models, these pairs and operating points, and this tool's plan."""
    if data.kit != kit:
        stale(data, f"it holds kit {data.kit}, not {kit}")
    if data.fingerprint != spice.model_fingerprint(models):
        stale(data, f"it was made from other model files than {models}")
    if data.digest != source_digest():
        stale(data, f"it was made with another deck template or generator than {spice.relative(DECK)} and {spice.relative(SOURCES[1])}")
    settings = {
        "copies": (data.copies, COPIES),
        "transistors_per_run": (data.transistors_per_run, TRANSISTORS_PER_RUN),
        "loop_gain_v_per_a": (data.loop_gain, LOOP_GAIN),
        "seed sets": (data.seed_sets, SEED_SETS),
    }
    for key, (found, expected) in settings.items():
        if found != expected:
            stale(data, f"it has {key} {found!r}, but the tool now uses {expected!r}")

    # Pairs
    held = {pair.key: pair for pair in data.pairs}
    wanted = {pair.key: pair for pair in pairs}
    for key in wanted.keys() - held.keys():
        stale(data, f"it has no pair {key[0]} at corner {key[1]}")
    for key in held.keys() - wanted.keys():
        stale(data, f"it holds pair {key[0]} at corner {key[1]}, which the pair file no longer lists")
    settings = corner_settings([pair.corner for pair in pairs])
    for key, pair in wanted.items():
        found = held[key]
        for item in GEOMETRY_KEYS:
            if getattr(found, item) != getattr(pair, item):
                stale(data, f"pair {pair.label} has {item} {getattr(found, item)!r}, but now {getattr(pair, item)!r}")
        for item in VOLTAGE_KEYS:
            if abs(getattr(found, item) - getattr(pair, item)) > VOLTAGE_TOLERANCE:
                stale(data, f"pair {pair.label} has {item} {getattr(found, item):.6g} V, but now {getattr(pair, item):.6g} V")
        if data.corners[key] != settings[pair.corner]:
            stale(data, f"pair {pair.label} ran with library and temp {data.corners[key]}, but the corner now gives {settings[pair.corner]}")

    # Seeds and copy counts
    planned = plan(pairs, COPIES)
    if len(planned) != len(data.runs):
        stale(data, f"it lists {len(data.runs)} runs, but the tool now plans {len(planned)}")
    for (run, _), expected in zip(data.runs, planned):
        if run.listing() != expected.listing():
            stale(data, f"it lists run {run.listing()}, but the tool now plans {expected.listing()}")


# Comparison

def predict(pair, tables, mismatch):
    """Return the tool's offset sigma of a pair from C_os at side A's gm/ID."""
    found = gm_id(pair, tables)

    # Hold C_os at the file's highest gm/ID above it. Deeper in weak
    # inversion the offset is the threshold difference alone, and the
    # constants are already flat there (11.59 to 11.58 mV um from 12 to
    # 15 /V on the NMOS); the Monte Carlo of this comparison checks the hold.
    held = min(found, float(mismatch["offset_gm_id"][-1]))
    try:
        c_os = mismatch_constants.offset_constant(mismatch, pair.device, pair.width_um, pair.length_um, held)
        sigma = float(equations.offset_sigma(c_os, pair.width_um, pair.length_um, pair.fingers_a, pair.fingers_b))
    except (MismatchError, ValueError) as error:
        raise OffsetError(f"{pair.label}: {error}") from error
    return Prediction(pair, found, c_os, sigma, float(mismatch["offset_gm_id"][-1]))


def judge(prediction, measured):
    """Return the verdicts of a prediction against each seed set's figure, a mapping from seed set to figure."""
    return [Verdict(prediction, seed_set, found) for seed_set, found in measured.items()]


def compare(pairs, data, tables, mismatch):
    """Print and return every verdict, and the pairs that could not be predicted with the reason."""
    verdicts, failures = [], []
    for pair in pairs:
        try:
            prediction = predict(pair, tables, mismatch)
        except OffsetError as error:
            print(f"offset {pair.label}: cannot predict: {error}", flush=True)
            failures.append(str(error))
            continue
        for verdict in judge(prediction, {seed_set: data.figures[(pair.key, seed_set)] for seed_set in data.seed_sets}):
            print(verdict.line(), flush=True)
            verdicts.append(verdict)
    return verdicts, failures


def passed(verdicts, failures):
    """Return whether every pair was predicted and agrees with both seed sets."""
    return bool(verdicts) and not failures and all(verdict.passes for verdict in verdicts)


# Generator and rerun

def generate(pairs, source, out_file=DEFAULT_FILE, folder=DEFAULT_FOLDER, copies=COPIES, workers=None, tables=None, environ=None, kit=spice.KIT):
    """Run every block of both seed sets and write the offset Monte Carlo file."""
    try:
        models = spice.models_path(environ, kit)
    except spice.SpiceError as error:
        raise OffsetError(str(error)) from error
    tables = tables or tables_for(kit, environ)
    settings = corner_settings([pair.corner for pair in pairs])
    run_list = plan(pairs, copies)
    print(f"offset: {len(pairs)} pairs, {copies} copies each in both seed sets", flush=True)
    run_figures, figures = run_blocks(run_list, models, settings, pathlib.Path(folder) / "runs", tables, workers, environ)
    text = file_text(pairs, figures, run_figures, kit, spice.model_fingerprint(models), settings, source, copies)
    write(out_file, text)
    return load(out_file)


def rerun(data, index, folder, tables, environ=None, kit=spice.KIT):
    """Run one block of the file again under its seed and return its figure."""
    run, _ = data.runs[index]
    try:
        models = spice.models_path(environ, kit)
    except spice.SpiceError as error:
        raise OffsetError(str(error)) from error
    settings = corner_settings([run.pair.corner])
    try:
        spice.run(job(run, models, settings, folder), environ)
    except spice.SpiceError as error:
        raise OffsetError(str(error)) from error
    return read_block(run, folder, gm_id(run.pair, tables))[2]


def tables_for(kit=spice.KIT, environ=None, folder=table_build.DEFAULT_FOLDER):
    try:
        return Tables(folder, kit, environ)
    except TableError as error:
        raise OffsetError(str(error)) from error


def mismatch_for(models, path=mismatch_constants.DEFAULT_FILE):
    """Return the mismatch constants, checked to be current."""
    try:
        data = mismatch_constants.load(path)
        mismatch_constants.check_current(data, models)
    except MismatchError as error:
        raise OffsetError(str(error)) from error
    return data


def check(pairs_path, file_path=DEFAULT_FILE, tables_folder=table_build.DEFAULT_FOLDER, environ=None, kit=spice.KIT):
    """Compare the tool with the offset Monte Carlo file for every pair of a pair file and return whether all agree."""
    pairs = read_pairs(pairs_path)
    try:
        models = spice.models_path(environ, kit)
    except spice.SpiceError as error:
        raise OffsetError(str(error)) from error
    data = load(file_path)
    check_current(data, pairs, models, kit)
    missing = missing_corners(pairs)
    for name, corner in missing:
        print(f"offset {name}: no operating point at corner {corner}", flush=True)
    verdicts, failures = compare(pairs, data, tables_for(kit, environ, tables_folder), mismatch_for(models))
    failures += [f"{name}: no operating point at corner {corner}" for name, corner in missing]
    return verdicts, failures


def missing_corners(pairs):
    """Return each pair name and corner of the specification that the pair file does not cover."""
    try:
        with open(corner_file.LIMITS, "rb") as stream:
            names = [corner["name"] for corner in tomllib.load(stream).get("corner", [])]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise OffsetError(f"{spice.relative(corner_file.LIMITS)}: cannot read the corners: {error}") from error
    covered = {pair.key for pair in pairs}
    return [(name, corner) for name in dict.fromkeys(pair.name for pair in pairs) for corner in names if (name, corner) not in covered]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset sigma of matched pairs against a fixed-seed Monte Carlo at their operating points.")
    commands = parser.add_subparsers(dest="command", required=True)
    generator = commands.add_parser("generate", help="run the Monte Carlo and write the offset Monte Carlo file")
    generator.add_argument("--pairs", required=True, help="pair file, TOML or JSON")
    generator.add_argument("--out", default=str(DEFAULT_FILE), help="offset Monte Carlo file to write")
    generator.add_argument("--folder", default=str(DEFAULT_FOLDER), help="folder of the run folders")
    generator.add_argument("--copies", type=int, default=COPIES, help="copies of each pair in each seed set")
    generator.add_argument("--workers", type=int, default=None, help="ngspice runs side by side")
    comparison = commands.add_parser("compare", help="compare the tool's offset sigma with the offset Monte Carlo file")
    comparison.add_argument("--pairs", required=True, help="pair file, TOML or JSON")
    comparison.add_argument("--file", default=str(DEFAULT_FILE), help="offset Monte Carlo file to read")
    comparison.add_argument("--tables", default=str(table_build.DEFAULT_FOLDER), help="folder of the gm/ID tables")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "generate":
            pairs = read_pairs(arguments.pairs)
            data = generate(pairs, spice.relative(arguments.pairs), arguments.out, arguments.folder, arguments.copies, arguments.workers)
            models = spice.models_path()
            compare(pairs, data, tables_for(), mismatch_for(models))
            return 0
        verdicts, failures = check(arguments.pairs, arguments.file, arguments.tables)
    except OffsetError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    if passed(verdicts, failures):
        print(f"offset: all {len(verdicts)} comparisons within {100 * BAR:g}%", flush=True)
        return 0
    beyond = sum(not verdict.passes for verdict in verdicts)
    print(f"offset: {beyond} of {len(verdicts)} comparisons beyond {100 * BAR:g}%, {len(failures)} pairs or corners not compared", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
