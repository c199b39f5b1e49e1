"""Direct ngspice decks beside the tables, one run per corner"""

import math

from whitefloor import spice, templating
from whitefloor import corners as corner_file
from whitefloor.tables import build, grid


def off_grid(value):
    """Return the middle of the 25 mV VGS step that holds a value."""
    step = grid.VGS[2]
    return round(math.floor(value / step) * step + step / 2, 6)


def run_corner_decks(tables, template, bench, kind, plan, records_per_point, runs, corner_names=build.CORNERS, **context):
    """Render one deck per corner from its planned points, run them side by side and return each corner's records.

    A records_per_point of 0 means a deck that prints one record in all.
    """
    corner_list = corner_file.load_corners(corner_file.LIMITS, list(corner_names))
    models = spice.models_path().as_posix()
    plans, jobs = {}, []
    for corner in corner_list:
        points = plan(tables, corner["name"])
        plans[corner["name"]] = (corner, points)
        deck = templating.render(
            template, corner=corner["name"], process=corner["process"], temp=corner["temp"],
            models=models, points=points, **context,
        )
        count = records_per_point * len(points) if records_per_point else 1
        jobs.append(spice.Job(f"{bench} {corner['name']}", bench, deck, runs / corner["name"], (kind,), count))
    outputs = spice.run_all(jobs)
    return {name: (corner, points, outputs[f"{bench} {name}"].records[kind]) for name, (corner, points) in plans.items()}
