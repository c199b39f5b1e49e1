"""Schematic netlists from jinja2 templates."""

import argparse
import pathlib
import sys

import jinja2
import yaml

from whitefloor import devices

TEMPLATES = pathlib.Path(__file__).parent / "templates"


def load_design(path):
    """Read a cell's parameter file and check every device group."""
    path = pathlib.Path(path)
    try:
        design = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise ValueError(f"{path}: cannot read the parameter file: {error}") from error
    if not isinstance(design, dict) or "cell" not in design or "groups" not in design:
        raise ValueError(f"{path}: a parameter file needs 'cell' and 'groups'")
    for name, group in design["groups"].items():
        for key in ("device", "width_um", "length_um", "fingers"):
            if key not in group:
                raise ValueError(f"{path}: group {name} has no {key}")
        devices.check_geometry(group["device"], group["width_um"], group["length_um"])
        if int(group["fingers"]) < 1:
            raise ValueError(f"{path}: group {name} needs at least one finger")
        group["model"] = devices.model_name(group["device"])
        group.setdefault("dummies", 0)
    return design


def render(design_path):
    """Render the schematic netlist of the cell that a parameter file describes."""
    design = load_design(design_path)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    template = environment.get_template(f"{design['cell']}.spice.j2")
    return template.render(source=pathlib.Path(design_path).as_posix(), **design)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a schematic netlist.")
    parser.add_argument("design", help="parameter file of the cell")
    parser.add_argument("output", help="netlist to write")
    args = parser.parse_args(argv)
    text = render(args.design)
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"netlist: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
