"""Build time of one corner's tables against one model load per device"""

import argparse
import concurrent.futures
import pathlib
import sys
import time

import numpy as np

from whitefloor import spice
from whitefloor import corners as corner_file
from whitefloor.tables import build
from whitefloor.tables.errors import TableError

LOAD_DECK = """* model load alone
.lib {models} {process}
.temp {temp}
VG g 0 1
VD d 0 1
X0 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
.control
op
echo load begin
echo load end
.endc
.end
"""


def lane(label, groups, corner, models, folder):
    """Build each group of fingers from a deck of its own, one after another, and return the wall time.

    Each lane runs in a process of its own, so that reading one lane's raw
    files never holds up another lane's ngspice.
    """
    start = time.monotonic()
    for number, group in enumerate(groups):
        run_folder = folder / f"{label}_{number}"
        job, collector = build.corner_job(corner, models, group, run_folder, f"{label} {number + 1}/{len(groups)}")
        spice.run(job)
        collector.finish(run_folder / "tables", spice.KIT, models)
    seconds = time.monotonic() - start
    print(f"benchmark: {label} finished {len(groups)} runs in {seconds:.1f} s", flush=True)
    return seconds


def load_lane(corner, models, folder, repeats=3):
    """Time a deck that loads the models and solves one operating point, a few times over."""
    seconds = []
    for number in range(repeats):
        deck = LOAD_DECK.format(models=pathlib.Path(models).as_posix(), process=corner["process"], temp=corner["temp"])
        output = spice.run(spice.Job(f"model load {number + 1}/{repeats}", "load", deck, folder / f"model_load_{number}", (), 0))
        seconds.append(output.seconds)
    return seconds


def numbered(finger_list):
    """Renumber fingers from 0, as a deck of their own expects."""
    return [dict(finger, index=index) for index, finger in enumerate(finger_list)]


def currents(folder):
    """Return the drain current table of every finger geometry that a lane wrote, by geometry."""
    found = {}
    for path in sorted(pathlib.Path(folder).glob("*/tables/*.npz")):
        with np.load(path) as data:
            for row, length in enumerate(data["lengths_um"]):
                for column, width in enumerate(data["widths_um"]):
                    found[(str(data["device"]), float(length), float(width))] = data["id"][row, column].astype(np.float64)
    return found


def largest_difference(reference, other):
    """Return the largest relative difference in drain current where ID is above 1 nA."""
    if set(reference) != set(other):
        raise TableError(f"the lanes wrote different geometries: {sorted(set(reference) ^ set(other))}")
    worst = 0.0
    for key, ours in reference.items():
        conducting = np.abs(ours) > 1e-9
        worst = max(worst, float(np.max(np.abs(other[key][conducting] / ours[conducting] - 1))))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time one corner's tables with one model load against one load per device.")
    parser.add_argument("--corner", default="tt", help="corner of the limits file")
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "benchmark"), help="run folder")
    arguments = parser.parse_args(argv)
    try:
        corner = corner_file.load_corners(corner_file.LIMITS, [arguments.corner])[0]
        models = spice.models_path()
    except (corner_file.CornerError, spice.SpiceError) as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1
    finger_list = build.fingers(build.DEVICES)
    lanes = {
        "one load per corner": [finger_list],
        "one load per device": [numbered([f for f in finger_list if f["geometry"].device == device]) for device in build.DEVICES],
        "one load per finger": [numbered([finger]) for finger in finger_list],
    }
    folders = {label: pathlib.Path(arguments.out) / label.replace(" ", "_") for label in lanes}
    print(f"benchmark: corner {arguments.corner}, {len(finger_list)} fingers, lanes {', '.join(lanes)}", flush=True)

    # Run the three lanes and the load timing side by side, one process and
    # one ngspice each, so that all see the same machine.
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=len(lanes) + 1) as pool:
            futures = {label: pool.submit(lane, label.replace(" ", "_"), groups, corner, models, folders[label]) for label, groups in lanes.items()}
            loads = pool.submit(load_lane, corner, models, pathlib.Path(arguments.out))
            seconds = {label: future.result() for label, future in futures.items()}
            load_seconds = loads.result()
        tables = {label: currents(folder) for label, folder in folders.items()}
    except (spice.SpiceError, TableError) as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1

    # Report
    print(f"benchmark: model load and one operating point alone, {', '.join(f'{value:.1f} s' for value in load_seconds)}")
    reference = seconds["one load per corner"]
    for label in lanes:
        difference = largest_difference(tables["one load per corner"], tables[label])
        print(
            f"benchmark: {label:20s} {seconds[label]:7.1f} s, ratio {seconds[label] / reference:5.2f},"
            f" largest drain current difference {difference:.1e} where ID > 1 nA"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
