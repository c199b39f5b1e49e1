"""Monte Carlo runs of the mismatch constants"""

import dataclasses
import pathlib

import yaml

from whitefloor import devices, spice, templating
from whitefloor.mismatch.errors import MismatchError
from whitefloor.tables import grid

PAIR_DECK = spice.ROOT / "benches" / "mismatch_pairs.spice.j2"
RESISTOR_DECK = spice.ROOT / "benches" / "mismatch_resistors.spice.j2"
DIVIDER = spice.ROOT / "design" / "icfia_divider.yaml"

# Geometries, width and length in um, from the table fingers
GEOMETRIES = {
    "nfet_g5v0d10v5": ((1.0, 0.5), (2.0, 2.0), (5.0, 4.0)),
    "pfet_g5v0d10v5": ((1.0, 0.5), (2.0, 2.0), (5.0, 4.0)),
    "nfet_03v3_nvt": ((1.0, 0.5), (2.0, 0.5), (5.0, 0.5), (1.0, 0.9), (2.0, 0.9), (5.0, 0.9)),
}

# Law of each device's constants
# The kit scales the native device's whole threshold shift by a factor of its
# finger width, so its constants hold per finger geometry and not per area.
LAWS = {
    "nfet_g5v0d10v5": "area",
    "pfet_g5v0d10v5": "area",
    "nfet_03v3_nvt": "geometry",
}
RESISTOR = "res_high_po"

# Sample counts per seed set
# The kit puts its model cards inside each device's subcircuit, so ngspice
# copies them for every instance: parse time grows with the square of the
# instance count and memory by about 0.42 MB a transistor. Runs are therefore
# kept near 2,000 transistors or 4,000 resistors.
PAIRS = 4000
PAIRS_PER_RUN = 1000
UNITS = 4000
UNITS_PER_RUN = 4000
ARRAYS = 4000
ARRAYS_PER_RUN = 250

SEED_SETS = {"first": 41000, "second": 52000}
CORNER = "tt"
DRAIN_V = 1.65
DRIVE_V = 1.0


@dataclasses.dataclass(frozen=True)
class Run:
    """One deck of the Monte Carlo: a block of pairs, units or arrays under one seed."""

    seed_set: str
    seed: int
    kind: str
    device: str
    width_um: float
    length_um: float
    block: int
    count: int

    @property
    def name(self):
        return f"{self.seed_set} {self.device} {self.kind} {self.width_um:g}x{self.length_um:g} block {self.block}"

    @property
    def folder_name(self):
        return f"{self.seed_set}_{self.device}_{self.kind}_{self.width_um:g}x{self.length_um:g}_{self.block}"


def divider_unit(path=DIVIDER):
    """Return the unit geometry and the array shape of the divider's parameter file."""
    path = pathlib.Path(path)
    try:
        divider = yaml.safe_load(path.read_text())
        unit = divider["unit"]
        array = divider["array"]
        shape = {
            "width_um": float(unit["width_um"]),
            "length_um": float(unit["length_um"]),
            "series": int(array["series"]),
            "parallel": int(array["parallel"]),
        }
    except (OSError, yaml.YAMLError, KeyError, TypeError, ValueError) as error:
        raise MismatchError(f"{path}: cannot read the divider unit: {error!r}") from error
    if unit.get("device") != RESISTOR:
        raise MismatchError(f"{path}: the divider unit is {unit.get('device')!r}, expected {RESISTOR}")
    return shape


def blocks(total, size):
    """Return the sample counts of the runs that make up a total."""
    if total < 1 or size < 1:
        raise MismatchError(f"cannot split {total} samples into runs of {size}")
    counts = [size] * (total // size)
    if total % size:
        counts.append(total % size)
    return counts


def plan(unit=None, pairs=PAIRS, units=UNITS, arrays=ARRAYS):
    """Return every run in a fixed order, each seed set numbered from its base upwards."""
    unit = unit or divider_unit()
    layout = []
    for device, geometries in GEOMETRIES.items():
        for width_um, length_um in geometries:
            devices.check_geometry(device, width_um, length_um)
            layout.extend(("pairs", device, width_um, length_um, block, count) for block, count in enumerate(blocks(pairs, PAIRS_PER_RUN), 1))
    for kind, total, size in (("units", units, UNITS_PER_RUN), ("arrays", arrays, ARRAYS_PER_RUN)):
        layout.extend((kind, RESISTOR, unit["width_um"], unit["length_um"], block, count) for block, count in enumerate(blocks(total, size), 1))
    runs = []
    for seed_set, base in SEED_SETS.items():
        for number, (kind, device, width_um, length_um, block, count) in enumerate(layout, 1):
            runs.append(Run(seed_set, base + number, kind, device, width_um, length_um, block, count))
    return runs


def sign(device):
    """Return +1 for an NMOS device and -1 for a PMOS one, the sign of its biases."""
    return 1 if grid.POLARITY[device] == "n" else -1


def library(corner):
    """Return the kit's library section with mismatch for a corner of the limits file."""
    return f"{corner['process']}_mm"


def sweep(device):
    """Return the gate sweep of a pair deck, start, stop and step, in the device's own sign."""
    start, stop, step = grid.VGS
    return (sign(device) * start, sign(device) * stop, sign(device) * step)


def render(run, corner, models, unit):
    """Render the deck of one run."""
    common = dict(
        name=run.name,
        models=pathlib.Path(models).as_posix(),
        library=library(corner),
        temp=corner["temp"],
        seed=run.seed,
        model=devices.KIT_PREFIX + run.device,
        width_um=run.width_um,
        length_um=run.length_um,
    )
    if run.kind == "pairs":
        return templating.render(
            PAIR_DECK,
            device=run.device,
            pairs=run.count,
            drain_v=sign(run.device) * DRAIN_V,
            sweep=sweep(run.device),
            **common,
        )
    if run.kind in ("units", "arrays"):
        return templating.render(
            RESISTOR_DECK,
            kind=run.kind,
            count=run.count,
            series=unit["series"],
            parallel=unit["parallel"],
            drive_v=DRIVE_V,
            **common,
        )
    raise MismatchError(f"run {run.name}: unknown kind {run.kind!r}")


def job(run, corner, models, unit, folder):
    """Return the ngspice job of one run in its own folder."""
    folder = spice.prepare_folder(pathlib.Path(folder) / run.folder_name)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    bench, kind = ("pairs", "sweep") if run.kind == "pairs" else ("resistors", "point")
    return spice.Job(
        name=f"mismatch {run.name}",
        bench=bench,
        deck=render(run, corner, models, unit),
        folder=folder,
        kinds=(kind,),
        points=1,
    )
