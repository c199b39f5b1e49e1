"""Closed guard rings."""

import klayout.db as kdb


class RingError(ValueError):
    """A guard ring that does not close around its inside."""


def grow(box, by):
    """Return a box grown by a distance on every side."""
    x0, y0, x1, y1 = box
    return (x0 - by, y0 - by, x1 + by, y1 + by)


def ring_boxes(inner, width):
    """Return the four sides of a ring of a width around an inner box, overlapping at the corners."""
    x0, y0, x1, y1 = inner
    if x1 <= x0 or y1 <= y0:
        raise RingError(f"ring around an empty box {inner}")
    if width <= 0:
        raise RingError(f"ring width {width} is not positive")
    return [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0, x0, y1),
        (x1, y0, x1 + width, y1),
    ]


def check_closed(boxes, inner=None, what="ring"):
    """Raise RingError unless the boxes merge into one shape with one hole around the inner box."""
    region = kdb.Region()
    for x0, y0, x1, y1 in boxes:
        region.insert(kdb.Box(x0, y0, x1, y1))
    polygons = list(region.merged().each())
    if len(polygons) != 1:
        raise RingError(f"{what} is in {len(polygons)} pieces, not one")
    holes = polygons[0].holes()
    if holes != 1:
        raise RingError(f"{what} has {holes} holes, not one, so it does not close")
    if inner is not None:
        hole = kdb.Region(kdb.Polygon(list(polygons[0].each_point_hole(0))))
        x0, y0, x1, y1 = inner
        if not (kdb.Region(kdb.Box(x0, y0, x1, y1)) - hole).is_empty():
            raise RingError(f"{what} does not enclose {inner}")
    return polygons[0]
