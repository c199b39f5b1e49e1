"""Characterisation benches over the specification's corners"""

import csv
import dataclasses
import pathlib
import tomllib

from whitefloor import spice, templating

ROOT = spice.ROOT
LIMITS = ROOT / "signoff" / "icfia.limits.toml"


class CharacterisationError(Exception):
    """A characterisation that cannot run or whose results cannot be read."""


@dataclasses.dataclass
class Series:
    """One curve of a plot panel."""

    label: str
    x: list
    y: list
    markers: bool = False


# Corners

def load_corners(path, names):
    """Return the named corners of a limits file, in the order asked."""
    path = pathlib.Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"{path}: cannot read the limits file: {error}") from error
    defined = {corner.get("name"): corner for corner in limits.get("corner", [])}
    if not names:
        raise CharacterisationError("no corner asked for")
    if len(set(names)) != len(names):
        raise CharacterisationError(f"a corner is asked for twice: {names}")
    corners = []
    for name in names:
        if name not in defined:
            raise CharacterisationError(f"{path}: no corner {name!r}, it defines {sorted(defined)}")
        corner = defined[name]
        for key in ("process", "temp", "vdd"):
            if key not in corner:
                raise CharacterisationError(f"{path}: corner {name} has no {key}")
        corners.append(corner)
    return corners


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
