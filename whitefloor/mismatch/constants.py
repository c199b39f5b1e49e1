"""The mismatch file, its comparison with the kit and the agreement of its seed sets"""

import bisect
import dataclasses
import math
import pathlib

from whitefloor import data_file, spice
from whitefloor import corners as corner_file
from whitefloor.mismatch import extract, runs
from whitefloor.mismatch.errors import MismatchError

FORMAT = 2
DEFAULT_FILE = spice.ROOT / "data" / "mismatch.toml"

# Largest difference from the hand calculation
BAR = 0.10

# Seed sets agree when they differ by at most this many standard errors of their difference
AGREEMENT_ERRORS = 2.0

# Rounding of the file's six digits, and the pooling of blocks into one spread
ROUNDING = 1e-4
POOLING = 5e-3
ARRAY_RESISTANCE = 1e-3

DEVICE_SET_KEYS = ("c_vt_mv_um", "c_vt_error_mv_um", "c_beta_pct_um", "c_beta_error_pct_um")
GEOMETRY_SET_KEYS = ("pairs", "sigma_vt_mv", "sigma_vt_error_mv", "sigma_beta_pct", "sigma_beta_error_pct", "correlation")
RESISTOR_KEYS = ("width_um", "length_um", "series", "parallel", "unit_ohm", "array_ohm", "unit_sigma_pct", "array_sigma_pct")
RESISTOR_SET_KEYS = (
    "units", "unit_ohm", "unit_sigma_pct", "unit_sigma_error_pct", "arrays", "array_ohm", "array_sigma_pct", "array_sigma_error_pct",
)
RUN_KEYS = ("seed_set", "seed", "kind", "device", "width_um", "length_um", "block", "count", "sigma")


@dataclasses.dataclass(frozen=True)
class Comparison:
    """One figure of the Monte Carlo beside its hand calculation."""

    name: str
    measured: float
    hand: float
    unit: str

    @property
    def difference(self):
        """Return the difference relative to the hand figure, infinite where the hand figure is zero."""
        if self.hand == 0:
            return 0.0 if self.measured == 0 else math.inf
        return (self.measured - self.hand) / self.hand

    def within(self, bar=BAR):
        return abs(self.difference) <= bar


@dataclasses.dataclass(frozen=True)
class Agreement:
    """One figure from both seed sets, with the bound on their difference."""

    name: str
    first: float
    second: float
    bound: float

    @property
    def agrees(self):
        return abs(self.first - self.second) <= self.bound

    @property
    def errors(self):
        """Return the difference in standard errors of the difference."""
        return abs(self.first - self.second) / (self.bound / AGREEMENT_ERRORS)


# Reading

def fail(path, message):
    raise MismatchError(f"{spice.relative(path)}: {message}")


def numbers(path, table, keys, where, lists=(), length=0):
    """Check that a table holds every key as a finite number, and every list key as that many numbers."""
    if not isinstance(table, dict):
        fail(path, f"{where} is not a table")
    for key in keys:
        if not data_file.is_number(table.get(key)):
            fail(path, f"{where} has no number {key}")
    for key in lists:
        values = table.get(key)
        if not isinstance(values, list) or len(values) != length or not all(data_file.is_number(value) for value in values):
            fail(path, f"{where} has no list of {length} numbers {key}")


def same(value, expected, tolerance):
    return abs(value - expected) <= tolerance * max(abs(expected), 1e-30)


def load(path=DEFAULT_FILE):
    """Read the mismatch file, check its form, and check that its figures follow from each other."""
    path = pathlib.Path(path)
    try:
        data = data_file.read(path)
    except data_file.DataFileError as error:
        fail(path, "no mismatch file, run make mismatch" if error.missing else f"cannot read the mismatch file: {error}")
    if data.get("format") != FORMAT:
        fail(path, f"format {data.get('format')!r}, this tool reads format {FORMAT}")
    for key in ("generator", "kit", "fingerprint", "corner", "library"):
        if not isinstance(data.get(key), str):
            fail(path, f"no {key}")
    numbers(path, data, ("temp", "drain_v"), "the file", ("window_gm_id",), 2)
    targets = data.get("offset_gm_id")
    if not isinstance(targets, list) or len(targets) < 2 or not all(data_file.is_number(value) for value in targets):
        fail(path, "the file has no list of numbers offset_gm_id")
    seed_sets = data.get("seed_sets")
    if not isinstance(seed_sets, list) or len(seed_sets) != 2 or not all(isinstance(name, str) for name in seed_sets):
        fail(path, "seed_sets must name two seed sets")
    monte_carlo = data.get("monte_carlo")
    if not isinstance(monte_carlo, dict) or not isinstance(monte_carlo.get("runs"), list) or not monte_carlo["runs"]:
        fail(path, "no run list")
    for entry in monte_carlo["runs"]:
        if not isinstance(entry, dict) or not all(key in entry for key in RUN_KEYS):
            fail(path, f"a run of the run list lacks one of {RUN_KEYS}: {entry}")
    device_tables = data.get("device")
    if not isinstance(device_tables, dict):
        fail(path, "no device tables")
    for device in runs.GEOMETRIES:
        load_device(path, data, device)
    load_resistor(path, data)
    data["path"] = str(path)
    return data


def load_device(path, data, device):
    """Check one device's table and recompute its constants from its geometries and runs."""
    seed_sets = data["seed_sets"]
    count = len(data["offset_gm_id"])
    table = data["device"].get(device)
    if not isinstance(table, dict):
        fail(path, f"no table of device {device}")
    if table.get("law") != runs.LAWS[device]:
        fail(path, f"device {device} has law {table.get('law')!r}, expected {runs.LAWS[device]!r}")
    rows = table.get("geometry")
    if not isinstance(rows, list):
        fail(path, f"device {device} has no geometry list")
    for row in rows:
        numbers(path, row, ("width_um", "length_um"), f"a geometry of {device}")
        for seed_set in seed_sets:
            where = f"{device} {row['width_um']:g} x {row['length_um']:g} um seed set {seed_set}"
            numbers(path, row.get(seed_set), GEOMETRY_SET_KEYS, where, ("sigma_offset_mv", "sigma_offset_error_mv"), count)

            # Pool the blocks of the run list
            blocks = [
                entry["sigma"] for entry in data["monte_carlo"]["runs"]
                if (entry["seed_set"], entry["kind"], entry["device"], entry["width_um"], entry["length_um"]) == (seed_set, "pairs", device, row["width_um"], row["length_um"])
            ]
            if not blocks:
                fail(path, f"the run list has no blocks of {where}")
            pooled = pool(blocks)
            if not same(row[seed_set]["sigma_vt_mv"], pooled, POOLING):
                fail(path, f"sigma_vt_mv of {where} is {row[seed_set]['sigma_vt_mv']:g}, but its blocks in the run list give {pooled:.6g}")
    found = {(row["width_um"], row["length_um"]) for row in rows}
    missing = sorted(set(runs.GEOMETRIES[device]) - found)
    if missing:
        fail(path, f"device {device} has no figures for geometries {missing}")
    if runs.LAWS[device] != "area":
        return

    # Recompute the constants of the law
    geometries = [row for row in rows if (row["width_um"], row["length_um"]) in runs.GEOMETRIES[device]]
    numbers(path, table, ("c_vt_mv_um", "c_beta_pct_um"), f"device {device}", ("c_offset_mv_um",), count)
    for seed_set in seed_sets:
        where = f"device {device} seed set {seed_set}"
        numbers(path, table.get(seed_set), DEVICE_SET_KEYS, where, ("c_offset_mv_um", "c_offset_error_mv_um"), count)
        expected = {
            "c_vt_mv_um": mean(row[seed_set]["sigma_vt_mv"] * math.sqrt(row["width_um"] * row["length_um"]) for row in geometries),
            "c_beta_pct_um": mean(row[seed_set]["sigma_beta_pct"] * math.sqrt(row["width_um"] * row["length_um"]) for row in geometries),
        }
        for key, value in expected.items():
            if not same(table[seed_set][key], value, ROUNDING):
                fail(path, f"{key} of {where} is {table[seed_set][key]:g}, but its geometries give {value:.6g}")
        for index in range(count):
            value = mean(row[seed_set]["sigma_offset_mv"][index] * math.sqrt(row["width_um"] * row["length_um"]) for row in geometries)
            if not same(table[seed_set]["c_offset_mv_um"][index], value, ROUNDING):
                fail(path, f"c_offset_mv_um of {where} at gm/ID {data['offset_gm_id'][index]:g} /V is {table[seed_set]['c_offset_mv_um'][index]:g}, but its geometries give {value:.6g}")
    for key in ("c_vt_mv_um", "c_beta_pct_um"):
        value = mean(table[seed_set][key] for seed_set in seed_sets)
        if not same(table[key], value, ROUNDING):
            fail(path, f"{key} of device {device} is {table[key]:g}, but its seed sets give {value:.6g}")
    for index in range(count):
        value = mean(table[seed_set]["c_offset_mv_um"][index] for seed_set in seed_sets)
        if not same(table["c_offset_mv_um"][index], value, ROUNDING):
            fail(path, f"c_offset_mv_um of device {device} at gm/ID {data['offset_gm_id'][index]:g} /V is {table['c_offset_mv_um'][index]:g}, but its seed sets give {value:.6g}")


def load_resistor(path, data):
    """Check the resistor table and recompute its figures from its seed sets and runs."""
    seed_sets = data["seed_sets"]
    resistor = data.get("resistor", {}).get(runs.RESISTOR) if isinstance(data.get("resistor"), dict) else None
    numbers(path, resistor, RESISTOR_KEYS, f"resistor {runs.RESISTOR}")
    for seed_set in seed_sets:
        where = f"resistor {runs.RESISTOR} seed set {seed_set}"
        numbers(path, resistor.get(seed_set), RESISTOR_SET_KEYS, where)
        for kind, key in (("units", "unit_sigma_pct"), ("arrays", "array_sigma_pct")):
            blocks = [entry["sigma"] for entry in data["monte_carlo"]["runs"] if (entry["seed_set"], entry["kind"]) == (seed_set, kind)]
            if not blocks:
                fail(path, f"the run list has no {kind} blocks of seed set {seed_set}")
            pooled = pool(blocks)
            if not same(resistor[seed_set][key], pooled, POOLING):
                fail(path, f"{key} of {where} is {resistor[seed_set][key]:g}, but its blocks in the run list give {pooled:.6g}")
    for key in ("unit_ohm", "array_ohm", "unit_sigma_pct", "array_sigma_pct"):
        value = mean(resistor[seed_set][key] for seed_set in seed_sets)
        if not same(resistor[key], value, ROUNDING):
            fail(path, f"{key} of resistor {runs.RESISTOR} is {resistor[key]:g}, but its seed sets give {value:.6g}")
    expected = resistor["unit_ohm"] * resistor["series"] / resistor["parallel"]
    if not same(resistor["array_ohm"], expected, ARRAY_RESISTANCE):
        fail(path, f"an array of {resistor['series']} x {resistor['parallel']} units has {resistor['array_ohm']:g} Ohm, expected {expected:.6g}")


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def pool(sigmas):
    """Return the spread of equal blocks pooled from their own spreads."""
    return math.sqrt(mean(sigma**2 for sigma in sigmas))


def check_current(data, models, kit=spice.KIT, divider=runs.DIVIDER):
    """Fail unless the file was made from the installed kit, this tool's runs and the divider's unit."""
    if data["kit"] != kit:
        raise MismatchError(f"{data['path']} holds constants of kit {data['kit']}, not {kit}")
    if data["fingerprint"] != spice.model_fingerprint(models):
        raise MismatchError(f"{data['path']} was made from other model files than {models}, run make mismatch")
    corner = corner_file.load_corners(corner_file.LIMITS, [runs.CORNER])[0]
    settings = {
        "corner": corner["name"],
        "library": runs.library(corner),
        "temp": float(corner["temp"]),
        "drain_v": runs.DRAIN_V,
        "window_gm_id": list(extract.WINDOW),
        "offset_gm_id": list(extract.OFFSET_GM_ID),
        "seed_sets": list(runs.SEED_SETS),
    }
    for key, expected in settings.items():
        if data[key] != expected:
            raise MismatchError(f"{data['path']} has {key} = {data[key]!r}, but the tool now uses {expected!r}, run make mismatch")
    unit = runs.divider_unit(divider)
    resistor = data["resistor"][runs.RESISTOR]
    for key, expected in unit.items():
        if resistor[key] != expected:
            raise MismatchError(f"{data['path']} has a divider unit with {key} = {resistor[key]!r}, but {divider} gives {expected!r}, run make mismatch")
    planned = runs.plan(unit)
    listed = data["monte_carlo"]["runs"]
    if len(listed) != len(planned):
        raise MismatchError(f"{data['path']} lists {len(listed)} runs, but the tool now plans {len(planned)}, run make mismatch")
    for entry, run in zip(listed, planned):
        expected = (run.seed_set, run.seed, run.kind, run.device, run.width_um, run.length_um, run.block, run.count)
        if tuple(entry[key] for key in RUN_KEYS[:-1]) != expected:
            raise MismatchError(f"{data['path']} lists run {entry}, but the tool now plans {run.name} with seed {run.seed}, run make mismatch")


# Constants for the sizing tool

def geometry_row(data, device, width_um, length_um):
    if device not in runs.GEOMETRIES:
        raise MismatchError(f"no mismatch constants of device {device!r}")
    for row in data["device"][device]["geometry"]:
        if math.isclose(row["width_um"], width_um) and math.isclose(row["length_um"], length_um):
            return row
    raise MismatchError(f"no Monte Carlo of {device} at {width_um:g} x {length_um:g} um, whose constants hold per finger geometry")


def threshold_constant(data, device, width_um, length_um):
    """Return C_Vt in mV um for a finger of a device."""
    if device not in runs.GEOMETRIES:
        raise MismatchError(f"no mismatch constants of device {device!r}")
    if runs.LAWS[device] == "area":
        return data["device"][device]["c_vt_mv_um"]
    row = geometry_row(data, device, width_um, length_um)
    return mean(row[seed_set]["sigma_vt_mv"] for seed_set in data["seed_sets"]) * math.sqrt(width_um * length_um)


def offset_constant(data, device, width_um, length_um, gm_id):
    """Return the constant of the pair offset at a gm/ID in mV um, interpolated between the file's gm/ID points."""
    targets = data["offset_gm_id"]
    if not targets[0] <= gm_id <= targets[-1]:
        raise MismatchError(f"gm/ID {gm_id:g} /V is outside the offset constants, {targets[0]:g} to {targets[-1]:g} /V")
    if device not in runs.GEOMETRIES:
        raise MismatchError(f"no mismatch constants of device {device!r}")
    if runs.LAWS[device] == "area":
        values = data["device"][device]["c_offset_mv_um"]
    else:
        row = geometry_row(data, device, width_um, length_um)
        area = math.sqrt(width_um * length_um)
        values = [mean(row[seed_set]["sigma_offset_mv"][index] for seed_set in data["seed_sets"]) * area for index in range(len(targets))]
    upper = min(max(bisect.bisect_left(targets, gm_id), 1), len(targets) - 1)
    share = (gm_id - targets[upper - 1]) / (targets[upper] - targets[upper - 1])
    return values[upper - 1] + share * (values[upper] - values[upper - 1])


# Comparison with the kit

def compare(data, kit):
    """Return every constant of the file beside its hand calculation from the kit."""
    rows = []
    seed_sets = data["seed_sets"]
    for device, geometries in runs.GEOMETRIES.items():
        table = data["device"][device]
        if runs.LAWS[device] == "area":
            hands = [kit.c_vt(device, width_um) for width_um, _ in geometries]
            rows.append(Comparison(f"C_Vt {device}", table["c_vt_mv_um"], mean(hands), "mV um"))
            rows.append(Comparison(f"C_beta {device}", table["c_beta_pct_um"], kit.c_beta(device), "% um"))
        for row in table["geometry"]:
            size = f"{row['width_um']:g} x {row['length_um']:g} um"
            area = math.sqrt(row["width_um"] * row["length_um"])
            rows.append(Comparison(
                f"C_Vt {device} {size}",
                mean(row[seed_set]["sigma_vt_mv"] for seed_set in seed_sets) * area,
                kit.c_vt(device, row["width_um"]),
                "mV um",
            ))
            if runs.LAWS[device] != "area":
                rows.append(Comparison(
                    f"C_beta {device} {size}",
                    mean(row[seed_set]["sigma_beta_pct"] for seed_set in seed_sets) * area,
                    kit.c_beta(device),
                    "% um",
                ))
    resistor = data["resistor"][runs.RESISTOR]
    unit = kit.resistor_unit(resistor["width_um"], resistor["length_um"])
    size = f"{resistor['width_um']:g} x {resistor['length_um']:g} um"
    rows.append(Comparison(f"unit sigma {runs.RESISTOR} {size}", resistor["unit_sigma_pct"], 100 * unit.sigma, "%"))
    array_hand = 100 * unit.sigma / math.sqrt(resistor["series"] * resistor["parallel"])
    rows.append(Comparison(
        f"array sigma {runs.RESISTOR} {resistor['series']} x {resistor['parallel']} units",
        resistor["array_sigma_pct"],
        array_hand,
        "%",
    ))
    return rows


def worst(comparisons):
    """Return the comparison that differs most from its hand figure."""
    if not comparisons:
        raise MismatchError("no comparison to pick from")
    return max(comparisons, key=lambda row: abs(row.difference))


def beyond(comparisons, bar=BAR):
    """Return the comparisons that differ from their hand figures by more than the bar."""
    return [row for row in comparisons if not row.within(bar)]


def comparison_table(comparisons):
    """Return the comparisons as a Markdown table."""
    lines = ["| Constant | Monte Carlo | Hand | Unit | Difference |", "| --- | --- | --- | --- | --- |"]
    for row in comparisons:
        difference = "no hand figure to scale" if math.isinf(row.difference) else f"{100 * row.difference:+.1f}%"
        lines.append(f"| {row.name} | {row.measured:.4g} | {row.hand:.4g} | {row.unit} | {difference} |")
    return "\n".join(lines)


# Agreement of the seed sets

def agreement(name, first, second, first_error, second_error):
    return Agreement(name, first, second, AGREEMENT_ERRORS * math.hypot(first_error, second_error))


def offset_agreement(name, first, second, key, error, targets):
    """Return the agreement of an offset figure at each gm/ID."""
    return [
        agreement(f"{name} at {target:g} /V", first[key][index], second[key][index], first[error][index], second[error][index])
        for index, target in enumerate(targets)
    ]


def seed_agreement(data):
    """Return every figure that both seed sets give, with its bound."""
    first, second = data["seed_sets"]
    rows = []
    for device in runs.GEOMETRIES:
        table = data["device"][device]
        if runs.LAWS[device] == "area":
            for key, error in (("c_vt_mv_um", "c_vt_error_mv_um"), ("c_beta_pct_um", "c_beta_error_pct_um")):
                rows.append(agreement(f"{key} {device}", table[first][key], table[second][key], table[first][error], table[second][error]))
            rows += offset_agreement(f"c_offset_mv_um {device}", table[first], table[second], "c_offset_mv_um", "c_offset_error_mv_um", data["offset_gm_id"])
        for row in table["geometry"]:
            size = f"{row['width_um']:g} x {row['length_um']:g} um"
            for key, error in (("sigma_vt_mv", "sigma_vt_error_mv"), ("sigma_beta_pct", "sigma_beta_error_pct")):
                rows.append(agreement(f"{key} {device} {size}", row[first][key], row[second][key], row[first][error], row[second][error]))
            rows += offset_agreement(f"sigma_offset_mv {device} {size}", row[first], row[second], "sigma_offset_mv", "sigma_offset_error_mv", data["offset_gm_id"])
    resistor = data["resistor"][runs.RESISTOR]
    for key, error in (("unit_sigma_pct", "unit_sigma_error_pct"), ("array_sigma_pct", "array_sigma_error_pct")):
        rows.append(agreement(f"{key} {runs.RESISTOR}", resistor[first][key], resistor[second][key], resistor[first][error], resistor[second][error]))
    return rows


def independent_agreement(data):
    """Return the rows of the figures that come from separate samples: each geometry's threshold and each resistor kind."""
    return [
        row for row in seed_agreement(data)
        if row.name.startswith(("sigma_vt_mv", "unit_sigma_pct", "array_sigma_pct"))
    ]


def chi_square(rows):
    """Return the sum of squared differences in standard errors, and its degrees of freedom."""
    if not rows:
        raise MismatchError("no figures to sum")
    return sum(row.errors**2 for row in rows), len(rows)
