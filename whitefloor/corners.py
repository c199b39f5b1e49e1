"""Corners of the specification"""

import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "icfia.limits.toml"


class CornerError(Exception):
    """A limits file that cannot be read, or a corner that it does not define."""


def load_corners(path, names):
    """Return the named corners of a limits file, in the order asked."""
    path = pathlib.Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: cannot read the limits file: {error}") from error
    defined = {corner.get("name"): corner for corner in limits.get("corner", [])}
    if not names:
        raise CornerError("no corner asked for")
    if len(set(names)) != len(names):
        raise CornerError(f"a corner is asked for twice: {names}")
    corners = []
    for name in names:
        if name not in defined:
            raise CornerError(f"{path}: no corner {name!r}, it defines {sorted(defined)}")
        corner = defined[name]
        for key in ("process", "temp", "vdd"):
            if key not in corner:
                raise CornerError(f"{path}: corner {name} has no {key}")
        corners.append(corner)
    return corners
