"""Coarser table steps read back against the built tables"""

import sys

import numpy as np

from whitefloor import spice
from whitefloor.tables import build, grid

# Region of the accuracy tests
#
# Points above 1 nA, from 0.1 V below the threshold up, and not flagged.
CURRENT_FLOOR = 1e-9
BELOW_THRESHOLD = 0.1
BAR = 0.03

AXES = {"vgs": 2, "vds": 3, "vsb": 4}


def on_step(values, start, step):
    ratio = (values - start) / step
    return np.abs(ratio - np.round(ratio)) < 1e-6


# Candidate grids, each as the nodes of one axis that it keeps
CANDIDATES = {
    "VGS in 50 mV steps": ("vgs", lambda x: on_step(x, -0.5, 0.05)),
    "VSB in 0.2 V steps": ("vsb", lambda x: on_step(x, 0.0, 0.2) | np.isclose(x, 3.3)),
    "VSB in 0.2 V steps above 1.0 V": ("vsb", lambda x: (x <= 1.0 + 1e-9) | on_step(x, 1.0, 0.2) | np.isclose(x, 3.3)),
    "VDS in 0.2 V steps from 0.5 V to 1.3 V": ("vds", lambda x: (x < 0.5 - 1e-9) | (x > 1.1 + 1e-9) | on_step(x, 0.5, 0.2)),
    "VDS in 0.4 V steps above 1.3 V": ("vds", lambda x: (x < 1.3 - 1e-9) | on_step(x, 1.3, 0.4) | np.isclose(x, 3.3)),
}


def interpolate_along(values, axis_values, kept, axis):
    """Return the values at every node, read linearly from the kept nodes along one axis."""
    moved = np.moveaxis(values, axis, -1)
    result = np.empty_like(moved)
    nodes = np.flatnonzero(kept)
    for index, value in enumerate(axis_values):
        lower = int(np.clip(np.searchsorted(axis_values[nodes], value, side="right") - 1, 0, len(nodes) - 2))
        low, high = nodes[lower], nodes[lower + 1]
        fraction = (value - axis_values[low]) / (axis_values[high] - axis_values[low])
        result[..., index] = (1 - fraction) * moved[..., low] + fraction * moved[..., high]
    return np.moveaxis(result, -1, axis)


def worst_error(axis_name, keep):
    """Return the largest error of ID and gm at the dropped nodes, with where it falls."""
    worst = {}
    for device in grid.POLARITY:
        for corner in build.CORNERS:
            with np.load(build.table_path(build.DEFAULT_FOLDER, device, corner)) as table:
                axis_values = table[axis_name]
                kept = keep(axis_values)
                axis = AXES[axis_name]
                current = table["id"].astype(np.float64)
                gm = table["gm"].astype(np.float64)
                vgs = table["vgs"][None, None, :, None, None]
                region = (current > CURRENT_FLOOR) & (gm > 0) & (vgs >= table["vth"] - BELOW_THRESHOLD) & ~table["unphysical"]
                shape = [1] * 5
                shape[axis] = len(axis_values)
                region &= ~kept.reshape(shape)
                for quantity, values in (("id", current), ("gm", gm)):
                    logs = np.log(np.where(values > 0, values, 1.0))
                    error = np.where(region, np.abs(np.exp(interpolate_along(logs, axis_values, kept, axis) - logs) - 1), 0.0)
                    place = np.unravel_index(np.argmax(error), error.shape)
                    if error[place] > worst.get(quantity, (0.0,))[0]:
                        where = (
                            f"{device} {table['widths_um'][place[1]]:g} x {table['lengths_um'][place[0]]:g} um at {corner},"
                            f" VGS {table['vgs'][place[2]]:.3f} V, VDS {table['vds'][place[3]]:.4f} V, VSB {table['vsb'][place[4]]:.1f} V"
                        )
                        worst[quantity] = (float(error[place]), where)
    return worst


def main():
    print(f"table_steps: reading {spice.relative(build.DEFAULT_FOLDER)}", flush=True)
    rejected = 0
    for name, (axis_name, keep) in CANDIDATES.items():
        worst = worst_error(axis_name, keep)
        for quantity in ("id", "gm"):
            error, where = worst[quantity]
            print(f"{name}: worst {quantity} {error:.2%} at {where}", flush=True)
        if max(error for error, _ in worst.values()) > BAR:
            rejected += 1
    print(f"table_steps: {rejected} of {len(CANDIDATES)} candidates read a dropped node beyond {BAR:.0%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
