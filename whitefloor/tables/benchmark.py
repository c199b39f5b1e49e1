"""Build time of one corner's tables against one model load per device"""

import argparse
import concurrent.futures
import pathlib
import sys
import time

import numpy as np

from whitefloor import spice
from whitefloor.characterise import corners as corner_file
from whitefloor.tables import build, grid
from whitefloor.tables.errors import TableError


def lane(label, groups, corner, models, folder):
    """Run each group of fingers as its own deck, one after another, and return the wall time and collectors."""
    start = time.monotonic()
    collectors = []
    for number, group in enumerate(groups):
        job, collector = build.corner_job(corner, models, group, folder / f"{label}_{number}", f"{label} {number + 1}/{len(groups)}")
        spice.run(job)
        collectors.append(collector)
    seconds = time.monotonic() - start
    print(f"benchmark: {label} finished {len(groups)} runs in {seconds:.1f} s", flush=True)
    return seconds, collectors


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


def largest_difference(reference, collectors):
    """Return the largest relative difference in drain current between the one-load run and the others."""
    by_key = {}
    for collector in collectors:
        for finger in collector.fingers:
            by_key[finger["geometry"].key] = collector.values[finger["index"]]["id"]
    worst = 0.0
    for finger in reference.fingers:
        ours = reference.values[finger["index"]]["id"].astype(np.float64)
        theirs = by_key[finger["geometry"].key].astype(np.float64)
        conducting = np.abs(ours) > 1e-9
        worst = max(worst, float(np.max(np.abs(theirs[conducting] / ours[conducting] - 1))))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time one corner's tables with one model load against one load per device.")
    parser.add_argument("--corner", default="tt", help="corner of the limits file")
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "benchmark"), help="run folder")
    arguments = parser.parse_args(argv)
    try:
        corner = corner_file.load_corners(corner_file.LIMITS, [arguments.corner])[0]
        models = spice.models_path()
    except (corner_file.CharacterisationError, spice.SpiceError) as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1
    folder = pathlib.Path(arguments.out)
    finger_list = build.fingers(build.DEVICES)

    # Run the three lanes and the load timing side by side, one ngspice
    # process each, so that all see the same machine.
    lanes = {
        "one load per corner": [finger_list],
        "one load per device": [numbered([f for f in finger_list if f["geometry"].device == device]) for device in build.DEVICES],
        "one load per finger": [numbered([finger]) for finger in finger_list],
    }
    print(f"benchmark: corner {arguments.corner}, {len(finger_list)} fingers, lanes {', '.join(lanes)}", flush=True)
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(lanes) + 1) as pool:
            futures = {label: pool.submit(lane, label.replace(" ", "_"), groups, corner, models, folder) for label, groups in lanes.items()}
            loads = pool.submit(load_lane, corner, models, folder)
            results = {label: future.result() for label, future in futures.items()}
            load_seconds = loads.result()
    except (spice.SpiceError, TableError) as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1

    # Report
    print(f"benchmark: model load and one operating point alone, {', '.join(f'{value:.1f} s' for value in load_seconds)}")
    reference_seconds, (reference,) = results["one load per corner"]
    print(f"benchmark: grid of {len(grid.vgs_axis())} x {len(grid.vds_axis())} x {len(grid.vsb_axis())} biases and {len(grid.noise_points())} noise points per finger")
    for label, (seconds, collectors) in results.items():
        difference = largest_difference(reference, collectors)
        print(
            f"benchmark: {label:20s} {seconds:7.1f} s, ratio {seconds / reference_seconds:5.2f},"
            f" largest drain current difference {difference:.1e} where ID > 1 nA"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
