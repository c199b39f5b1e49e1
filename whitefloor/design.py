"""Cell parameter files."""

import pathlib

import yaml

from whitefloor import devices

GROUP_KEYS = ("device", "width_um", "length_um", "fingers")


def read_mapping(path, what, keys):
    """Read a YAML file that must be a mapping holding every one of the keys."""
    path = pathlib.Path(path)
    try:
        found = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise ValueError(f"{path}: cannot read the {what}: {error}") from error
    if not isinstance(found, dict):
        raise ValueError(f"{path}: the {what} are not a mapping")
    for key in keys:
        if key not in found:
            raise ValueError(f"{path}: the {what} have no {key}")
    return found


def read(path, cell=None):
    """Read a cell's parameter file and check every device group.

    A file that the sizing tool wrote holds its cells under 'cells', and the
    cell to read must then be named. YAML reads the JSON of that file too.
    """
    path = pathlib.Path(path)
    try:
        design = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise ValueError(f"{path}: cannot read the parameter file: {error}") from error
    if isinstance(design, dict) and "cells" in design:
        if cell is None:
            raise ValueError(f"{path}: the file holds cells {sorted(design['cells'])}, name the one to read")
        if not isinstance(design["cells"], dict) or cell not in design["cells"]:
            raise ValueError(f"{path}: no cell {cell!r} in the file")
        design = design["cells"][cell]
    elif cell is not None and isinstance(design, dict) and design.get("cell") != cell:
        raise ValueError(f"{path}: the file describes {design.get('cell')!r}, not {cell!r}")
    if not isinstance(design, dict) or "cell" not in design or not isinstance(design.get("groups"), dict):
        raise ValueError(f"{path}: a parameter file needs 'cell' and 'groups'")
    ports = design.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) for port in ports):
        raise ValueError(f"{path}: a parameter file needs a list of port names under 'ports'")
    if len(set(ports)) != len(ports):
        raise ValueError(f"{path}: ports {sorted({port for port in ports if ports.count(port) > 1})} are listed twice")
    for name, group in design["groups"].items():
        if not isinstance(group, dict):
            raise ValueError(f"{path}: group {name} is not a mapping")
        for key in GROUP_KEYS:
            if key not in group:
                raise ValueError(f"{path}: group {name} has no {key}")
        devices.check_geometry(group["device"], group["width_um"], group["length_um"])
        if int(group["fingers"]) < 1:
            raise ValueError(f"{path}: group {name} needs at least one finger")
    return design
