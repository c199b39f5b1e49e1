"""Guard ring builder."""

import klayout.db as kdb
import pytest

from whitefloor.layout import rings, tech, templates

INNER = (0, 0, 10000, 4000)


def test_closed_ring_passes():
    rings.check_closed(rings.ring_boxes(INNER, 410), INNER)


def test_ring_without_a_side_is_reported():
    sides = rings.ring_boxes(INNER, 410)
    with pytest.raises(rings.RingError, match="does not close"):
        rings.check_closed(sides[:3], INNER)


def test_ring_with_a_gap_is_reported():
    bottom, top, left, right = rings.ring_boxes(INNER, 410)
    short_right = (right[0], right[1] + 5, right[2], right[3])
    with pytest.raises(rings.RingError):
        rings.check_closed([bottom, top, left, short_right, (right[0], right[1] + 5, right[2], right[3])], INNER)
    with pytest.raises(rings.RingError):
        rings.check_closed([bottom, top, left, (right[0], right[1], right[2], right[3] - 5)], INNER)


def test_ring_in_pieces_is_reported():
    far = (20000, 0, 21000, 1000)
    with pytest.raises(rings.RingError, match="pieces"):
        rings.check_closed(rings.ring_boxes(INNER, 410) + [far], INNER)


def test_ring_around_too_little_is_reported():
    with pytest.raises(rings.RingError, match="does not enclose"):
        rings.check_closed(rings.ring_boxes(INNER, 410), (0, 0, 10005, 4000))


def test_empty_inside_or_width_is_reported():
    with pytest.raises(rings.RingError):
        rings.ring_boxes((0, 0, 0, 100), 410)
    with pytest.raises(rings.RingError):
        rings.ring_boxes(INNER, 0)


def test_tap_ring_metal_is_closed():
    shapes = templates.tap_ring_shapes({"inner": INNER, "kind": "n", "net": "VDD", "well": "ring"})
    for layer in ("tap", "met1", "li1", "nwell"):
        boxes = [box for (name, _), box in shapes.boxes if name == layer]
        print(f"{layer}: {len(boxes)} boxes")
        rings.check_closed(boxes, what=layer)


def test_n_ring_without_well_is_refused():
    with pytest.raises(ValueError, match="well"):
        templates.tap_ring_shapes({"inner": INNER, "kind": "n", "net": "VDD"})


def shape_region(shapes, layer):
    region = kdb.Region()
    for (name, _), (x0, y0, x1, y1) in shapes.boxes:
        if name == layer:
            region.insert(kdb.Box(x0, y0, x1, y1))
    return region.merged()


def test_island_p_tap_keeps_hvdifftap_20_from_its_n_well():
    shapes = templates.island_shapes({"inner": INNER, "body": "SN", "well": "VDD"})
    nwell = shape_region(shapes, "nwell")
    p_tap = shape_region(shapes, "tap") - nwell
    rule = tech.RULES["hvdifftap.20"]
    print(f"p tap to n-well ring, checked at {rule} nm and {rule + tech.MANUFACTURING_GRID} nm")
    assert p_tap.separation_check(nwell, rule).is_empty()
    assert not p_tap.separation_check(nwell, rule + tech.MANUFACTURING_GRID).is_empty()
