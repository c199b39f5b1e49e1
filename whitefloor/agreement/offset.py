"""Offset sigma of matched pairs against a Monte Carlo at their operating points"""

import argparse
import dataclasses
import json
import math
import pathlib
import re
import sys
import tomllib

import numpy as np

from whitefloor import data_file, devices, equations, spice, templating
from whitefloor.data_file import exact, inline, is_count, is_number, number, quoted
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
FORMAT = 3

# Format 2 files hold no digest of each deck, so every one of their blocks is stale
FORMATS = (2, 3)

# Sample counts
# The kit copies its model cards into every instance, so parse time grows with
# the square of the instance count. Runs are kept near 2,000 transistors, about
# 11 s of parsing and 0.9 GB to 1.4 GB of memory each.
COPIES = 4000
TRANSISTORS_PER_RUN = 2000
SEED_SETS = {"first": 61000, "second": 72000}

# Seeds of one pair and corner in each seed set
# Each pair and corner draws its seeds from its own range, so that a resize of
# one pair leaves the seeds of every other block as they were.
SEED_STRIDE = 250

# Nulling loop on side B's gate, in V/A
# With gm from 10 uS upwards the loop gain is at least 1,000.
LOOP_GAIN = 1e8

# Files that make the decks, which must be committed before a run
DECK_INPUTS = (
    DECK,
    pathlib.Path(__file__),
    spice.ROOT / "whitefloor" / "agreement" / "check.py",
    spice.ROOT / "whitefloor" / "agreement" / "operating.py",
    spice.ROOT / "whitefloor" / "templating.py",
    spice.ROOT / "whitefloor" / "devices.py",
    spice.ROOT / "design" / "icfia_gm.yaml",
    corner_file.LIMITS,
)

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
RUN_KEYS = ("seed_set", "seed", "pair", "corner", "block", "count", "sigma_v", "mean_v", "residual_v", "deck_sha256")
FORMAT_2_RUN_KEYS = ("seed_set", "seed", "pair", "corner", "block", "count", "sigma_mv", "mean_mv", "residual_uv")
DIGEST = re.compile(r"^[0-9a-f]{64}$")

# Stale blocks named in full before the list is cut short
NAMED_BLOCKS = 10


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

    @property
    def key(self):
        return (self.seed_set, self.pair.name, self.pair.corner, self.block)

    @property
    def label(self):
        return f"{self.pair.name} at {self.pair.corner}, {self.seed_set} set, block {self.block}"

    def listing(self):
        return (self.seed_set, self.seed, self.pair.name, self.pair.corner, self.block, self.count)


@dataclasses.dataclass(frozen=True)
class Record:
    """A run of the file with its figure and the sha256 of its deck, which a format 2 file lacks."""

    run: Run
    figure: Figure
    deck_sha256: str | None


@dataclasses.dataclass(frozen=True)
class Block:
    """A planned run with the file's record that stands for it, or the reason that it runs again."""

    run: Run
    record: Record | None
    reason: str

    @property
    def kept(self):
        return self.record is not None and not self.reason


@dataclasses.dataclass(frozen=True)
class Survey:
    """Every planned run against the file, the file's runs that the plan no longer holds, and why the whole file is stale."""

    pairs: list
    blocks: list
    dropped: list
    reason: str = ""

    @property
    def stale(self):
        return [block for block in self.blocks if not block.kept]

    @property
    def kept(self):
        return [block for block in self.blocks if block.kept]

    @property
    def current(self):
        return not self.stale and not self.dropped

    def named(self, limit=NAMED_BLOCKS):
        """Return one line per stale block, the first ones only and a count of the rest where there are many."""
        lines = [f"{block.run.label}: {block.reason}" for block in self.stale]
        lines += [f"{record.run.label}: the plan no longer holds it" for record in self.dropped]
        if len(lines) > limit:
            lines = lines[:limit] + [f"and {len(lines) - limit} more"]
        return lines


@dataclasses.dataclass
class MonteCarlo:
    """The contents of an offset Monte Carlo file."""

    path: pathlib.Path
    format: int
    kit: str
    fingerprint: str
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
    """Return every run in a fixed order, by seed set, then pair and corner, then block from 1.

    A block's seed is its seed set's base, SEED_STRIDE for each pair and corner
    before it, and its block number.
    """
    bases = sorted(SEED_SETS.values())
    room = min(high - low for low, high in zip(bases, bases[1:]))
    if len(pairs) * SEED_STRIDE > room:
        raise OffsetError(f"{len(pairs)} pairs and corners need {len(pairs) * SEED_STRIDE} seeds a set, but the seed sets lie {room} apart")
    layout = []
    for slot, pair in enumerate(pairs):
        counts = blocks(copies, pair.transistors)
        if len(counts) > SEED_STRIDE:
            raise OffsetError(f"{pair.label} needs {len(counts)} runs, more than the {SEED_STRIDE} seeds of a pair and corner")
        layout += [(slot * SEED_STRIDE + block, pair, block, count) for block, count in enumerate(counts, 1)]
    return [Run(seed_set, base + step, pair, block, count) for seed_set, base in SEED_SETS.items() for step, pair, block, count in layout]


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


def deck_digest(run, settings, kit=spice.KIT):
    """Return the sha256 of a run's deck, with the model library named by its path under PDK_ROOT."""
    return data_file.sha256(render(run, (pathlib.PurePosixPath(kit) / spice.LIBRARY).as_posix(), settings))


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


def pooled(records, pair, seed_set):
    """Return the figure of one pair and seed set, pooled from its blocks in the order of the run list."""
    parts = [record.figure for record in records if (record.run.pair.key, record.run.seed_set) == (pair.key, seed_set)]
    if not parts:
        raise OffsetError(f"no blocks of {pair.label} in seed set {seed_set}")
    return combine(parts)


def run_blocks(run_list, models, settings, folder, tables, workers=None, environ=None):
    """Run the decks side by side and return each run's figure in the order of the list."""
    jobs = [job(run, models, settings, folder) for run in run_list]
    workers = workers or workers_for_memory(spice.cores())
    print(f"offset: {len(jobs)} runs, {workers} side by side", flush=True)
    try:
        spice.run_all(jobs, workers=workers, environ=environ)
    except spice.SpiceError as error:
        raise OffsetError(str(error)) from error
    gm_ids = {}
    found_list = []
    for run in run_list:
        if run.pair.key not in gm_ids:
            gm_ids[run.pair.key] = gm_id(run.pair, tables)
        found = read_block(run, folder, gm_ids[run.pair.key])[2]
        found_list.append(found)
        print(
            f"offset {run.name}: sigma {1e3 * found.sigma_v:.4f} mV, mean {1e3 * found.mean_v:+.4f} mV over"
            f" {found.count} copies, nulled to {1e6 * found.residual_v:.3g} uV",
            flush=True,
        )
    return found_list


# File

def figure_fields(found):
    return [
        ("copies", found.count),
        ("sigma_mv", number(1e3 * found.sigma_v)),
        ("sigma_error_mv", number(1e3 * found.error_v)),
        ("mean_mv", number(1e3 * found.mean_v)),
        ("residual_uv", number(1e6 * found.residual_v)),
    ]


def run_fields(record):
    run, found = record.run, record.figure
    return [
        ("seed_set", quoted(run.seed_set)),
        ("seed", run.seed),
        ("pair", quoted(run.pair.name)),
        ("corner", quoted(run.pair.corner)),
        ("block", run.block),
        ("count", run.count),
        ("sigma_v", exact(found.sigma_v)),
        ("mean_v", exact(found.mean_v)),
        ("residual_v", exact(found.residual_v)),
        ("deck_sha256", quoted(record.deck_sha256)),
    ]


def file_text(pairs, records, kit, fingerprint, settings, source, copies, commit):
    """Return the text of the offset Monte Carlo file, each pair's figures pooled from its blocks."""
    lines = [
        f"# Offset-sigma Monte Carlo of matched pairs at {len(pairs)} operating points, {kit}",
        f"# Generated by {GENERATOR} ({COMMAND}) from benches/agreement_offset.spice.j2",
        f"# and the pair file {source}. Do not edit.",
        "# Seeds: the seed set's base (" + ", ".join(f"{seed_set} {base}" for seed_set, base in SEED_SETS.items())
        + f"), plus {SEED_STRIDE} for each pair and corner above,",
        "# plus the block number.",
        f"# Copies per seed set: {copies} of each pair at each corner, in runs of about {TRANSISTORS_PER_RUN} transistors.",
        "",
        f"format = {FORMAT}",
        f"generator = {quoted(GENERATOR)}",
        f"kit = {quoted(kit)}",
        f"fingerprint = {quoted(fingerprint)}",
        f"commit = {quoted(commit)}",
        f"copies = {copies}",
        f"transistors_per_run = {TRANSISTORS_PER_RUN}",
        f"loop_gain_v_per_a = {LOOP_GAIN:g}",
        "seed_sets = [" + ", ".join(quoted(seed_set) for seed_set in SEED_SETS) + "]",
        "seed_bases = [" + ", ".join(str(base) for base in SEED_SETS.values()) + "]",
    ]

    # Pairs
    for pair in pairs:
        library, temp = settings[pair.corner]
        lines += [
            "",
            "[[pair]]",
            f"name = {quoted(pair.name)}",
            f"corner = {quoted(pair.corner)}",
            f"library = {quoted(library)}",
            f"temp = {number(temp)}",
            f"device = {quoted(pair.device)}",
            f"width_um = {pair.width_um!r}",
            f"length_um = {pair.length_um!r}",
            f"fingers_a = {pair.fingers_a}",
            f"fingers_b = {pair.fingers_b}",
        ]
        lines += [f"{key} = {getattr(pair, key)!r}" for key in VOLTAGE_KEYS]
        lines += [f"{seed_set} = " + inline(figure_fields(pooled(records, pair, seed_set))) for seed_set in SEED_SETS]

    # Runs
    lines += [
        "",
        "# Runs, with the sigma, mean and worst nulling residual of each block in volts and in full,",
        "# and the sha256 of its deck, whose model library is named by its path under PDK_ROOT",
        "[monte_carlo]",
        "runs = [",
    ]
    lines += ["  " + inline(run_fields(record)) + "," for record in records]
    lines.append("]")
    return "\n".join(lines) + "\n"


def fail(path, message):
    raise OffsetError(f"{spice.relative(path)}: {message}, run {COMMAND}")


def same(value, expected, scale):
    return abs(value - expected) <= ROUNDING * max(abs(scale), 1e-30)


def load(path=DEFAULT_FILE):
    """Read the offset Monte Carlo file, check its form, and check that its figures follow from its runs."""
    path = pathlib.Path(path)
    try:
        data = data_file.read(path)
    except data_file.DataFileError as error:
        fail(path, "no offset Monte Carlo file" if error.missing else f"cannot read the offset Monte Carlo file ({error})")
    if data.get("format") not in FORMATS:
        fail(path, f"format {data.get('format')!r}, this tool reads formats {', '.join(map(str, FORMATS))}")
    for key in ("generator", "kit", "fingerprint", "commit"):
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
    records, seen = [], set()
    keys = RUN_KEYS if data["format"] == FORMAT else FORMAT_2_RUN_KEYS
    for entry in monte_carlo["runs"]:
        if not isinstance(entry, dict) or not all(key in entry for key in keys):
            fail(path, f"a run of the run list lacks one of {', '.join(keys)}: {entry}")
        key = (entry["pair"], entry["corner"])
        if key not in by_key:
            fail(path, f"the run list names pair {entry['pair']} at corner {entry['corner']}, which the file does not hold")
        if entry["seed_set"] not in names or not all(is_count(entry[item]) for item in ("seed", "block", "count")):
            fail(path, f"a run of the run list has a garbled seed set, seed, block or count: {entry}")
        if not all(is_number(entry[item]) for item in keys[6:9]):
            fail(path, f"a run of the run list has no figures: {entry}")
        digest = entry.get("deck_sha256")
        if data["format"] == FORMAT and not (isinstance(digest, str) and DIGEST.match(digest)):
            fail(path, f"a run of the run list has no deck_sha256 of 64 hex digits: {entry}")
        run = Run(entry["seed_set"], entry["seed"], by_key[key], entry["block"], entry["count"])
        if run.key in seen:
            fail(path, f"the run list holds {run.label} twice")
        seen.add(run.key)
        if data["format"] == FORMAT:
            found = Figure(entry["count"], float(entry["sigma_v"]), float(entry["mean_v"]), float(entry["residual_v"]))
        else:
            found = Figure(entry["count"], 1e-3 * entry["sigma_mv"], 1e-3 * entry["mean_mv"], 1e-6 * entry["residual_uv"])
        records.append(Record(run, found, digest if data["format"] == FORMAT else None))

    # Pool each pair's figures from its blocks
    for pair in pairs:
        for seed_set in names:
            where = f"pair {pair.label} seed set {seed_set}"
            try:
                expected = pooled(records, pair, seed_set)
            except OffsetError:
                fail(path, f"the run list has no blocks of {where}")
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
        format=data["format"],
        kit=data["kit"],
        fingerprint=data["fingerprint"],
        commit=data["commit"],
        copies=data["copies"],
        transistors_per_run=data["transistors_per_run"],
        loop_gain=float(data["loop_gain_v_per_a"]),
        seed_sets=dict(zip(names, bases)),
        pairs=pairs,
        corners=corners,
        figures=figures,
        runs=records,
    )


# Currency

def file_reason(data, fingerprint, kit, copies):
    """Return why every block of the file is stale, or an empty string."""
    if data.kit != kit:
        return f"the file holds kit {data.kit}, not {kit}"
    if data.fingerprint != fingerprint:
        return "the file was made from other model files"
    settings = {
        "copies": (data.copies, copies),
        "transistors_per_run": (data.transistors_per_run, TRANSISTORS_PER_RUN),
        "loop_gain_v_per_a": (data.loop_gain, LOOP_GAIN),
        "seed sets": (data.seed_sets, SEED_SETS),
    }
    for key, (found, expected) in settings.items():
        if found != expected:
            return f"the file has {key} {found!r}, but the tool now uses {expected!r}"
    return ""


def pair_reason(found, pair, recorded, setting):
    """Return why the blocks of a pair at a corner are stale, or an empty string."""
    if found is None:
        return "the file does not hold this pair at this corner"
    for item in GEOMETRY_KEYS:
        if getattr(found, item) != getattr(pair, item):
            return f"{item} {getattr(found, item)!r} in the file, {getattr(pair, item)!r} now"
    for item in VOLTAGE_KEYS:
        if abs(getattr(found, item) - getattr(pair, item)) > VOLTAGE_TOLERANCE:
            return f"{item} {getattr(found, item):.6g} V in the file, {getattr(pair, item):.6g} V now"
    if recorded != setting:
        return f"library and temp {recorded} in the file, {setting} now"
    return ""


def run_reason(run, record, settings, kit):
    """Return why one block is stale, or an empty string."""
    if record is None:
        return "not in the file"
    if (record.run.seed, record.run.count) != (run.seed, run.count):
        return f"seed {record.run.seed} and {record.run.count} copies in the file, seed {run.seed} and {run.count} copies now"
    if record.deck_sha256 is None:
        return f"no digest of its deck in a format {min(FORMATS)} file"
    if record.deck_sha256 != deck_digest(run, settings, kit):
        return "its deck renders to another digest now"
    return ""


def survey(data, pairs, fingerprint, kit=spice.KIT, copies=COPIES):
    """Return every planned run of the pairs against the file, None for a missing file.

    A pair whose recorded geometry is the same and whose recorded voltages lie
    within VOLTAGE_TOLERANCE keeps its recorded operating point, so that a block
    rerun for another reason matches the blocks kept beside it.
    """
    settings = corner_settings([pair.corner for pair in pairs])
    general = file_reason(data, fingerprint, kit, copies) if data else ""
    held = {pair.key: pair for pair in data.pairs} if data else {}
    reasons, wanted = {}, []
    for pair in pairs:
        found = held.get(pair.key)
        recorded = data.corners.get(pair.key) if data else None
        reasons[pair.key] = general or (pair_reason(found, pair, recorded, settings[pair.corner]) if data else "")
        wanted.append(found if found is not None and not reasons[pair.key] else pair)
    records = {record.run.key: record for record in data.runs} if data else {}
    found_blocks = []
    for run in plan(wanted, copies):
        record = records.pop(run.key, None)
        reason = reasons[run.pair.key] or run_reason(run, record, settings, kit)
        found_blocks.append(Block(run, record, reason))
    return Survey(wanted, found_blocks, list(records.values()), general)


def check_current(data, pairs, models, kit=spice.KIT, copies=COPIES):
    """Fail unless every block of the file is current, naming the stale ones, and return the survey."""
    found = survey(data, pairs, spice.model_fingerprint(models), kit, copies)
    where = spice.relative(data.path)
    if found.reason:
        raise OffsetError(f"{where} is not current: {found.reason}, so all its blocks are stale, run {COMMAND}")
    if not found.current:
        count = len(found.stale) + len(found.dropped)
        lines = "\n".join(f"  {line}" for line in found.named())
        raise OffsetError(f"{where} is not current: {count} of {len(found.blocks) + len(found.dropped)} blocks are stale, run {COMMAND}\n{lines}")
    return found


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

def generator_commit(allow_changes=False, inputs=DECK_INPUTS):
    """Return the commit that the generator runs from, or fail where the files that make the decks have uncommitted changes."""
    try:
        head, changed = data_file.commit(inputs)
    except data_file.DataFileError as error:
        raise OffsetError(str(error)) from error
    if not changed:
        return head
    if not allow_changes:
        raise OffsetError(
            f"the files that make the decks differ from commit {head}: {', '.join(changed)}."
            " Commit them first, so that the file's commit names the code that made it"
        )
    return f"{head} with uncommitted changes to {', '.join(changed)}"


def earlier(path):
    """Return the file that a run starts from, None where there is none yet."""
    try:
        return load(path)
    except OffsetError as error:
        if not pathlib.Path(path).exists():
            return None
        raise OffsetError(f"{error}. Move the file aside to run every block") from error


def spans(numbers):
    """Return block numbers as runs of consecutive numbers, such as 1 to 4, 7."""
    parts, start = [], None
    for index, value in enumerate(numbers):
        if start is None:
            start = value
        if index + 1 == len(numbers) or numbers[index + 1] != value + 1:
            parts.append(str(start) if start == value else f"{start} to {value}")
            start = None
    return ", ".join(parts)


def report(found):
    """Print which blocks of each pair, corner and seed set run again and which the file keeps."""
    groups = {}
    for block in found.blocks:
        groups.setdefault((block.run.seed_set, block.run.pair.label), []).append(block)
    for (seed_set, label), members in groups.items():
        kept = [block.run.block for block in members if block.kept]
        stale = [block for block in members if not block.kept]
        if kept:
            print(f"offset: keep {label}, {seed_set} set, blocks {spans(kept)}", flush=True)
        if stale:
            print(f"offset: rerun {label}, {seed_set} set, blocks {spans([block.run.block for block in stale])}: {stale[0].reason}", flush=True)
    for record in found.dropped:
        print(f"offset: drop {record.run.label}, which the plan no longer holds", flush=True)
    print(f"offset: {len(found.stale)} blocks to run, {len(found.kept)} kept, {len(found.dropped)} dropped", flush=True)


def generate(
    pairs, source, out_file=DEFAULT_FILE, folder=DEFAULT_FOLDER, copies=COPIES, workers=None, tables=None,
    environ=None, kit=spice.KIT, commit=None, allow_changes=False,
):
    """Run the stale and missing blocks of both seed sets, keep the current ones, and write the offset Monte Carlo file."""
    try:
        models = spice.models_path(environ, kit)
    except spice.SpiceError as error:
        raise OffsetError(str(error)) from error
    commit = commit or generator_commit(allow_changes)
    fingerprint = spice.model_fingerprint(models)
    data = earlier(out_file)
    if data is None:
        print(f"offset: no {spice.relative(out_file)} yet, every block runs", flush=True)
    found = survey(data, pairs, fingerprint, kit, copies)
    print(f"offset: {len(pairs)} pairs, {copies} copies each in both seed sets, {len(found.blocks)} blocks", flush=True)
    if found.current:
        print(f"offset: all {len(found.blocks)} blocks of {spice.relative(out_file)} are current, nothing runs and the file stays as it is", flush=True)
        return data
    report(found)

    # Run the stale blocks
    settings = corner_settings([pair.corner for pair in found.pairs])
    stale = [block.run for block in found.stale]
    fresh = {}
    if stale:
        tables = tables or tables_for(kit, environ)
        fresh = dict(zip((run.key for run in stale), run_blocks(stale, models, settings, pathlib.Path(folder) / "runs", tables, workers, environ)))

    # Write the kept and fresh blocks in the order of the plan
    records = [
        block.record if block.kept else Record(block.run, fresh[block.run.key], deck_digest(block.run, settings, kit))
        for block in found.blocks
    ]
    data_file.write(out_file, file_text(found.pairs, records, kit, fingerprint, settings, source, copies, commit), "offset")
    return load(out_file)


def rerun(data, index, folder, tables, environ=None, kit=spice.KIT):
    """Run one block of the file again under its seed and return its figure."""
    run = data.runs[index].run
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


def check(pairs_path, file_path=DEFAULT_FILE, tables_folder=table_build.DEFAULT_FOLDER, environ=None, kit=spice.KIT, copies=COPIES):
    """Compare the tool with the offset Monte Carlo file for every pair of a pair file and return whether all agree."""
    pairs = read_pairs(pairs_path)
    try:
        models = spice.models_path(environ, kit)
    except spice.SpiceError as error:
        raise OffsetError(str(error)) from error
    data = load(file_path)
    check_current(data, pairs, models, kit, copies)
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
    generator.add_argument("--allow-uncommitted", action="store_true", help="run although the files that make the decks have uncommitted changes, and say so in the file's commit")
    comparison = commands.add_parser("compare", help="compare the tool's offset sigma with the offset Monte Carlo file")
    comparison.add_argument("--pairs", required=True, help="pair file, TOML or JSON")
    comparison.add_argument("--file", default=str(DEFAULT_FILE), help="offset Monte Carlo file to read")
    comparison.add_argument("--tables", default=str(table_build.DEFAULT_FOLDER), help="folder of the gm/ID tables")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "generate":
            pairs = read_pairs(arguments.pairs)
            data = generate(
                pairs, spice.relative(arguments.pairs), arguments.out, arguments.folder, arguments.copies, arguments.workers,
                allow_changes=arguments.allow_uncommitted,
            )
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
