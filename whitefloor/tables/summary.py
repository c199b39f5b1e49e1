"""Summary of the built gm/ID tables"""

import argparse
import dataclasses
import sys

import numpy as np

from whitefloor.tables import build, grid
from whitefloor.tables.errors import TableError
from whitefloor.tables.lookup import Tables

# Bias of the threshold figure
THRESHOLD_BIAS = {"vgs": 1.0, "vds": 1.5, "vsb": 0.0}


@dataclasses.dataclass
class Summary:
    """The figures of one table that the note gm/ID tables quotes."""

    device: str
    corner: str
    flagged: int
    largest_flagged_current: float
    exponent_range: tuple
    threshold_range: tuple
    noise_kept_out: int
    noise_points: int
    conducting: int
    kit_gaps: int
    gap_vgs: tuple
    gap_vds: tuple

    def line(self):
        largest = "none" if self.flagged == 0 else f"the largest current among them {self.largest_flagged_current:.3g} A"
        return (
            f"{self.device} {self.corner}: {self.flagged} points flagged, {largest};"
            f" flicker exponent {self.exponent_range[0]:.3f} to {self.exponent_range[1]:.3f};"
            f" threshold {self.threshold_range[0]:.3f} V to {self.threshold_range[1]:.3f} V;"
            f" {self.noise_kept_out} of {self.noise_points} noise points kept out;"
            f" {self.gap_line()}"
        )

    def gap_line(self):
        if self.kit_gaps == 0:
            return f"kit noise at all {self.conducting} conducting noise points"
        return (
            f"no kit noise at {self.kit_gaps} of {self.conducting} conducting noise points ({self.kit_gaps / self.conducting:.1%}),"
            f" VGS {self.gap_vgs[0]:g} V to {self.gap_vgs[1]:g} V, VDS {self.gap_vds[0]:g} V to {self.gap_vds[1]:g} V"
        )


def index_of(axis, value):
    try:
        return grid.index_on(axis, value)
    except ValueError as error:
        raise TableError(str(error)) from error


def summarise(table, bias=THRESHOLD_BIAS):
    """Return the summary figures of one table, with the threshold taken at the given bias."""
    data = table.data
    flagged = data["unphysical"]
    currents = np.abs(data["id"][flagged].astype(np.float64))
    valid = data["noise_valid"]
    exponents = data["flicker_exponent"][valid]
    if exponents.size == 0:
        raise TableError(f"{table.source}: no noise point has a noise factor")
    conducting = grid.subgrid(data["id"], table.axes, table.noise_axes) >= grid.NOISE_CURRENT_FLOOR
    gaps = np.argwhere(conducting & ~valid)
    gates, drains, _ = table.noise_axes
    vgs, vds, vsb = table.axes
    thresholds = data["vth"][:, :, index_of(vgs, bias["vgs"]), index_of(vds, bias["vds"]), index_of(vsb, bias["vsb"])]
    return Summary(
        device=table.device,
        corner=table.corner,
        flagged=int(np.count_nonzero(flagged)),
        largest_flagged_current=float(currents.max()) if currents.size else 0.0,
        exponent_range=(float(exponents.min()), float(exponents.max())),
        threshold_range=(float(thresholds.min()), float(thresholds.max())),
        noise_kept_out=int(np.count_nonzero(~valid)),
        noise_points=int(valid.size),
        conducting=int(np.count_nonzero(conducting)),
        kit_gaps=len(gaps),
        gap_vgs=span(gates, gaps[:, 2]),
        gap_vds=span(drains, gaps[:, 3]),
    )


def span(axis, indices):
    """Return the lowest and highest axis value at the given indices, or NaN for none."""
    if len(indices) == 0:
        return (float("nan"), float("nan"))
    return (float(axis[indices.min()]), float(axis[indices.max()]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the flags, flicker exponents, thresholds and noise gaps of the built tables.")
    parser.add_argument("--folder", default=str(build.DEFAULT_FOLDER), help="folder of the table files")
    arguments = parser.parse_args(argv)
    print(f"threshold at VGS {THRESHOLD_BIAS['vgs']} V, VDS {THRESHOLD_BIAS['vds']} V, VSB {THRESHOLD_BIAS['vsb']} V over every geometry")
    try:
        tables = Tables(arguments.folder)
        for device in build.DEVICES:
            for corner in build.CORNERS:
                print(summarise(tables.table(device, corner)).line(), flush=True)
    except TableError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
