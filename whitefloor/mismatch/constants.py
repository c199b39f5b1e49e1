"""The mismatch file, its comparison with the kit and the agreement of its seed sets"""

import dataclasses
import math
import pathlib
import tomllib

from whitefloor import spice
from whitefloor.mismatch import runs
from whitefloor.mismatch.errors import MismatchError

FORMAT = 1
DEFAULT_FILE = spice.ROOT / "data" / "mismatch.toml"

# Largest difference from the hand calculation
BAR = 0.10

# Seed sets agree when they differ by at most this many standard errors of their difference
AGREEMENT_ERRORS = 2.0

DEVICE_SET_KEYS = ("c_vt_mv_um", "c_vt_error_mv_um", "c_beta_pct_um", "c_beta_error_pct_um")
GEOMETRY_SET_KEYS = ("pairs", "sigma_vt_mv", "sigma_vt_error_mv", "sigma_beta_pct", "sigma_beta_error_pct", "correlation")
RESISTOR_KEYS = ("width_um", "length_um", "series", "parallel", "unit_ohm", "unit_sigma_pct", "array_sigma_pct")
RESISTOR_SET_KEYS = ("units", "unit_ohm", "unit_sigma_pct", "unit_sigma_error_pct", "arrays", "array_sigma_pct", "array_sigma_error_pct")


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


# Reading

def fail(path, message):
    raise MismatchError(f"{spice.relative(path)}: {message}")


def numbers(path, table, keys, where):
    """Check that a table holds every key as a finite number."""
    if not isinstance(table, dict):
        fail(path, f"{where} is not a table")
    for key in keys:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(path, f"{where} has no number {key}")


def load(path=DEFAULT_FILE):
    """Read and check the mismatch file."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        fail(path, "no mismatch file, run make mismatch")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        fail(path, f"cannot read the mismatch file: {error}")
    if data.get("format") != FORMAT:
        fail(path, f"format {data.get('format')!r}, this tool reads format {FORMAT}")
    for key in ("generator", "kit", "fingerprint", "corner"):
        if not isinstance(data.get(key), str):
            fail(path, f"no {key}")
    seed_sets = data.get("seed_sets")
    if not isinstance(seed_sets, list) or len(seed_sets) != 2 or not all(isinstance(name, str) for name in seed_sets):
        fail(path, "seed_sets must name two seed sets")

    # Devices
    device_tables = data.get("device")
    if not isinstance(device_tables, dict):
        fail(path, "no device tables")
    for device, geometries in runs.GEOMETRIES.items():
        table = device_tables.get(device)
        numbers(path, table, ("c_vt_mv_um", "c_beta_pct_um"), f"device {device}")
        for seed_set in seed_sets:
            numbers(path, table.get(seed_set), DEVICE_SET_KEYS, f"device {device} seed set {seed_set}")
        rows = table.get("geometry")
        if not isinstance(rows, list):
            fail(path, f"device {device} has no geometry list")
        found = set()
        for row in rows:
            numbers(path, row, ("width_um", "length_um"), f"a geometry of {device}")
            found.add((row["width_um"], row["length_um"]))
            for seed_set in seed_sets:
                numbers(path, row.get(seed_set), GEOMETRY_SET_KEYS, f"{device} {row['width_um']} x {row['length_um']} um seed set {seed_set}")
        missing = sorted(set(geometries) - found)
        if missing:
            fail(path, f"device {device} has no figures for geometries {missing}")

    # Resistor
    resistor = data.get("resistor", {}).get(runs.RESISTOR) if isinstance(data.get("resistor"), dict) else None
    numbers(path, resistor, RESISTOR_KEYS, f"resistor {runs.RESISTOR}")
    for seed_set in seed_sets:
        numbers(path, resistor.get(seed_set), RESISTOR_SET_KEYS, f"resistor {runs.RESISTOR} seed set {seed_set}")
    monte_carlo = data.get("monte_carlo")
    if not isinstance(monte_carlo, dict) or not isinstance(monte_carlo.get("runs"), list) or not monte_carlo["runs"]:
        fail(path, "no run list")
    data["path"] = str(path)
    return data


def check_current(data, models, kit=spice.KIT):
    """Fail unless the file was made from the installed kit's model files."""
    if data["kit"] != kit:
        raise MismatchError(f"{data['path']} holds constants of kit {data['kit']}, not {kit}")
    if data["fingerprint"] != spice.model_fingerprint(models):
        raise MismatchError(f"{data['path']} was made from other model files than {models}, run make mismatch")


# Comparison with the kit

def compare(data, kit):
    """Return every constant of the file beside its hand calculation from the kit."""
    rows = []
    for device, geometries in runs.GEOMETRIES.items():
        table = data["device"][device]
        hands = [kit.c_vt(device, width_um) for width_um, _ in geometries]
        rows.append(Comparison(f"C_Vt {device}", table["c_vt_mv_um"], sum(hands) / len(hands), "mV um"))
        for row in table["geometry"]:
            measured = sum(row[seed_set]["sigma_vt_mv"] for seed_set in data["seed_sets"]) / len(data["seed_sets"])
            area = row["width_um"] * row["length_um"]
            rows.append(Comparison(
                f"C_Vt {device} {row['width_um']:g} x {row['length_um']:g} um",
                measured * math.sqrt(area),
                kit.c_vt(device, row["width_um"]),
                "mV um",
            ))
        rows.append(Comparison(f"C_beta {device}", table["c_beta_pct_um"], kit.c_beta(device), "% um"))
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


def seed_agreement(data):
    """Return every figure that both seed sets give, with its bound."""
    first, second = data["seed_sets"]
    rows = []
    for device in runs.GEOMETRIES:
        table = data["device"][device]
        for key, error in (("c_vt_mv_um", "c_vt_error_mv_um"), ("c_beta_pct_um", "c_beta_error_pct_um")):
            rows.append(agreement(f"{key} {device}", table[first][key], table[second][key], table[first][error], table[second][error]))
        for row in table["geometry"]:
            size = f"{row['width_um']:g} x {row['length_um']:g} um"
            for key, error in (("sigma_vt_mv", "sigma_vt_error_mv"), ("sigma_beta_pct", "sigma_beta_error_pct")):
                rows.append(agreement(f"{key} {device} {size}", row[first][key], row[second][key], row[first][error], row[second][error]))
    resistor = data["resistor"][runs.RESISTOR]
    for key, error in (("unit_sigma_pct", "unit_sigma_error_pct"), ("array_sigma_pct", "array_sigma_error_pct")):
        rows.append(agreement(f"{key} {runs.RESISTOR}", resistor[first][key], resistor[second][key], resistor[first][error], resistor[second][error]))
    return rows
