"""Schematic netlists from jinja2 templates."""

import argparse
import pathlib
import sys

from whitefloor import design as parameters
from whitefloor import devices, templating

TEMPLATES = pathlib.Path(__file__).parent / "templates"


def load_design(path, cell=None):
    """Read a cell's parameter file and add the kit model of each device group."""
    design = parameters.read(path, cell)
    for group in design["groups"].values():
        group["model"] = devices.model_name(group["device"])
        group.setdefault("dummies", 0)
    return design


def render(design_path, cell=None):
    """Render the schematic netlist of the cell that a parameter file describes."""
    design = load_design(design_path, cell)
    template = TEMPLATES / f"{design['cell']}.spice.j2"
    return templating.render(template, source=pathlib.Path(design_path).as_posix(), **design)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a schematic netlist.")
    parser.add_argument("design", help="parameter file of the cell")
    parser.add_argument("output", help="netlist to write")
    parser.add_argument("--cell", help="cell to render from a file of several")
    args = parser.parse_args(argv)
    templating.write(args.output, render(args.design, args.cell))
    return 0


if __name__ == "__main__":
    sys.exit(main())
