"""Characterisation benches over the specification's corners"""

import csv
import dataclasses
import pathlib

from whitefloor import spice, templating


class CharacterisationError(Exception):
    """A characterisation that cannot run or whose results cannot be read."""


@dataclasses.dataclass
class Series:
    """One curve of a plot panel."""

    label: str
    x: list
    y: list
    markers: bool = False


# Runs

def render(template, corner, models, netlist, **context):
    """Render a characterisation bench for one corner."""
    return templating.render(
        template,
        corner=corner["name"],
        process=corner["process"],
        temp=corner["temp"],
        vdd=corner["vdd"],
        models=pathlib.Path(models).as_posix(),
        netlist=pathlib.Path(netlist).resolve().as_posix(),
        **context,
    )


def run(template, corners, netlist, run_dir, bench, kinds, points, context, environ=None):
    """Run one bench at every corner, side by side, and return each corner's output."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise CharacterisationError(f"{netlist}: netlist not found")
    models = spice.models_path(environ)
    jobs = [
        spice.Job(
            name=f"{bench} {corner['name']}",
            bench=bench,
            deck=render(template, corner, models, netlist, **context),
            folder=pathlib.Path(run_dir) / corner["name"],
            kinds=tuple(kinds),
            points=points,
        )
        for corner in corners
    ]
    outputs = spice.run_all(jobs, environ=environ)
    return {corner["name"]: outputs[job.name] for corner, job in zip(corners, jobs)}


# Reports

def write_table(path, header, rows):
    """Write one CSV table and say so."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {spice.relative(path)}", flush=True)


def plot(path, title, xlabel, panels, heights=None):
    """Plot panels of curves over one x axis, one colour per label across the panels.

    panels is a list of (y label, [Series]).
    """
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(len(panels), 1, sharex=True, figsize=(7, 3 * len(panels)), height_ratios=heights, squeeze=False)
    cycle = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    colours = {}
    for axis, (ylabel, curves) in zip(axes[:, 0], panels):
        for series in curves:
            new = series.label not in colours
            colour = colours.setdefault(series.label, cycle[len(colours) % len(cycle)])
            style = "o" if series.markers else "-"
            axis.plot(series.x, series.y, style, markersize=3, color=colour, label=series.label if new else None)
        axis.set_ylabel(ylabel)
        axis.grid(True, alpha=0.3)
    axes[0, 0].set_title(title, fontsize=10)
    axes[0, 0].legend()
    axes[-1, 0].set_xlabel(xlabel)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    print(f"wrote {spice.relative(path)}", flush=True)
