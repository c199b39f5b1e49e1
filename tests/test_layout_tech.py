"""Layout technology: layer table against the kit, tag layer and grids."""

import os
import pathlib
import re

import klayout.db as kdb
import pytest

from whitefloor.layout import gds, tech
from whitefloor.layout.floorplan import Floorplan

CASES = pathlib.Path(__file__).parent / "cases"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's layer table cannot be read"
    return pathlib.Path(root)


def test_table_matches_kit():
    path = kit_root() / tech.KIT_LAYER_FILE
    print(f"comparing {len(tech.LAYERS)} layers with {tech.KIT_LAYER_FILE}")
    kit = tech.read_kit_layers(path)
    assert tech.compare_with_kit(kit) == []


def test_other_number_is_reported():
    kit = {("met1", "drawing"): (68, 20), ("met2", "drawing"): (69, 20)}
    table = {("met1", "drawing"): (68, 21), ("met2", "drawing"): (69, 20)}
    assert tech.compare_with_kit(kit, table) == ["met1.drawing: 68/21 here, 68/20 in the kit"]


def test_name_missing_from_kit_is_reported():
    kit = {("met1", "drawing"): (68, 20)}
    table = {("met1", "drawing"): (68, 20), ("met9", "drawing"): (90, 20)}
    assert tech.compare_with_kit(kit, table) == ["met9.drawing: 90/20 here, not in the kit"]


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tech.read_kit_layers(tmp_path / "nokit.lyp")


@pytest.mark.parametrize("case", ["layout_garbled.lyp", "layout_no_layers.lyp", "layout_wrong_source.lyp"])
def test_garbled_kit_file_fails(case):
    print(f"reading {case}")
    with pytest.raises(ValueError):
        tech.read_kit_layers(CASES / case)


def kit_decks():
    return [kit_root() / "sky130A" / "libs.tech" / deck for deck in tech.KIT_DECKS]


def test_rules_carry_kit_names_and_kit_values():
    names, minimums = tech.read_kit_rules(kit_decks())
    print(f"comparing {len(tech.RULES)} rules with {len(names)} rule names of the kit")
    assert tech.compare_rules_with_kit(names, minimums) == []


def test_rule_below_kit_is_reported():
    names, minimums = {"m1.2"}, {"m1.2": 140}
    print("m1.2 at 135 nm against 140 nm")
    assert tech.compare_rules_with_kit(names, minimums, {"m1.2": 135}) == ["m1.2: 135 nm here, the kit asks 140 nm"]
    assert tech.compare_rules_with_kit(names, minimums, {"m1.2": 140}) == []


def test_rule_name_missing_from_kit_is_reported():
    print("looking up the rule nokit.2")
    assert tech.compare_rules_with_kit({"m1.2"}, {}, {"nokit.2": 140}) == ["nokit.2: not a rule name of the kit"]


def test_missing_or_garbled_deck_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tech.read_kit_rules([tmp_path / "nokit.drc"])
    print("reading layout_no_rules.drc")
    with pytest.raises(ValueError, match="names no design rule"):
        tech.read_kit_rules([CASES / "layout_no_rules.drc"])


def deck_layers():
    """Return the GDS layers that the kit's KLayout decks and Magic's GDS input read."""
    libs = kit_root() / "sky130A" / "libs.tech"
    read = set()
    for deck in ("klayout/drc/sky130A_mr.drc", "klayout/drc/sky130A.lydrc", "klayout/lvs/sky130.lvs"):
        text = (libs / deck).read_text()
        read |= {(int(a), int(b)) for a, b in re.findall(r"\(\s*(\d+)\s*,\s*(\d+)\s*\)", text)}
        read |= {(int(a), int(b)) for a, b in re.findall(r'"(\d+)/(\d+)"', text)}
    magic = (libs / "magic" / "sky130A.tech").read_text()
    read |= {(int(a), int(b)) for a, b in re.findall(r"^\s*calma\s+\w+\s+(\d+)\s+(\d+)", magic, re.MULTILINE)}
    assert (68, 20) in read and (64, 18) in read, "the deck parser found no metal or deep n-well"
    return read


def test_tag_layer_is_read_by_no_deck():
    numbers = tech.gds_layer(*tech.TAG_LAYER)
    print(f"tag layer {'.'.join(tech.TAG_LAYER)} is {numbers[0]}/{numbers[1]}")
    assert numbers not in deck_layers()


def test_rounding_to_a_pitch():
    print("rounding 401 nm and -401 nm to a 200 nm pitch")
    assert tech.ceil_to(401, 200) == 600
    assert tech.ceil_to(400.5, 5) == 405
    assert tech.ceil_to(-401, 200) == -400
    assert tech.floor_to(-401, 200) == -600


def test_unknown_layer_raises():
    with pytest.raises(KeyError):
        tech.layer("met9")


def test_routing_grids_cover_met1_to_met4():
    grids = tech.grids()
    layers = set()
    for name in ("routing_12", "routing_23", "routing_34"):
        grid = grids[name]
        layers.add(grid.vlayer[0][0])
        layers.add(grid.hlayer[0][0])
    assert layers == {"met1", "met2", "met3", "met4"}
    x, y = tech.PLACEMENT_PITCH
    assert list(grids["placement_basic"].mn([2 * x, 3 * y])) == [2, 3]


@pytest.mark.parametrize("metal", sorted(tech.ROUTING_METALS))
def test_track_pitch_is_wire_width_plus_spacing(metal):
    track = tech.TRACKS[metal]
    width_rule, space_rule = tech.ROUTING_METALS[metal]
    pads = [tech.via_pad(kind, metal)[0] for kind, (bottom, _, top) in tech.VIA_STACKS.items() if metal in (bottom, top)]
    print(f"{metal}: width {track.width}, spacing {track.space}, pitch {track.pitch}, via pads across {pads}")
    assert track.pitch == track.width + tech.RULES[space_rule]
    assert track.width >= tech.RULES[width_rule]
    assert track.width >= max(pads)
    assert track.width - max(max(pads), tech.RULES[width_rule]) < 2 * tech.MANUFACTURING_GRID


@pytest.mark.parametrize("name", sorted(tech.ROUTING_LAYERS))
def test_routing_grids_use_the_tracks(name):
    grid = tech.routing_grid(name)
    vertical, horizontal = tech.ROUTING_LAYERS[name]
    print(f"{name}: {vertical} every {int(grid.vgrid.width)} nm, {horizontal} every {int(grid.hgrid.width)} nm")
    assert (int(grid.vgrid.width), int(grid.hgrid.width)) == (tech.TRACKS[vertical].pitch, tech.TRACKS[horizontal].pitch)
    assert (int(grid.vwidth[0]), int(grid.hwidth[0])) == (tech.TRACKS[vertical].width, tech.TRACKS[horizontal].width)


def route_boxes(name, direction, offset):
    """Return the shapes of one route with a via at each end, on the track offset tracks over."""
    plan = Floorplan("tracks", route_grid=name)
    x, y = plan.track_pitch
    if direction == "vertical":
        plan.vertical(offset * x, offset * y, (offset + 4) * y)
    else:
        plan.horizontal(offset * y, offset * x, (offset + 4) * x)
    boxes, _ = gds.flatten(plan.dsn)
    return boxes


def layer_regions(boxes, shift=(0, 0)):
    regions = {}
    for (name, _), (x0, y0, x1, y1) in boxes:
        regions.setdefault(name, kdb.Region()).insert(kdb.Box(x0 + shift[0], y0 + shift[1], x1 + shift[0], y1 + shift[1]))
    return regions


def route_violations(name, direction, closer=0):
    """Check two routes on neighbouring tracks, the second moved closer by some nm, and return what fails.

    The second route starts one crossing further on, so that no two vias
    share a track.
    """
    first = layer_regions(route_boxes(name, direction, 0))
    shift = (-closer, 0) if direction == "vertical" else (0, -closer)
    second = layer_regions(route_boxes(name, direction, 1), shift)
    failures = []
    for metal in tech.TRACKS:
        if metal not in first:
            continue
        merged = (first[metal] + second[metal]).merged()
        width_rule, space_rule = tech.ROUTING_METALS[metal]
        spaces = merged.space_check(tech.RULES[space_rule]).count()
        widths = merged.width_check(tech.RULES[width_rule]).count()
        if spaces or widths:
            failures.append(f"{metal}: {spaces} spacing and {widths} width errors")
    for kind, (bottom, cut, top) in tech.VIA_STACKS.items():
        if cut not in first:
            continue
        cuts = first[cut] + second[cut]
        for metal in (bottom, top):
            across = tech.via_pad(kind, metal)[0] - tech.RULES[tech.VIA_RULES[kind][0]]
            metal_region = (first[metal] + second[metal]).merged()
            if metal_region.enclosing_check(cuts, across // 2).count():
                failures.append(f"{kind} on {metal}: enclosure below {across // 2} nm")
    return failures


@pytest.mark.parametrize("name", sorted(tech.ROUTING_LAYERS))
@pytest.mark.parametrize("direction", ["vertical", "horizontal"])
def test_routes_on_neighbouring_tracks_are_clean(name, direction):
    failures = route_violations(name, direction)
    print(f"{name}, {direction} routes one track apart: {failures or 'clean'}")
    assert failures == []


@pytest.mark.parametrize("name", sorted(tech.ROUTING_LAYERS))
@pytest.mark.parametrize("direction", ["vertical", "horizontal"])
def test_routes_one_grid_step_closer_fail(name, direction):
    failures = route_violations(name, direction, closer=tech.MANUFACTURING_GRID)
    print(f"{name}, {direction} routes {tech.MANUFACTURING_GRID} nm closer: {failures}")
    assert any("spacing" in failure for failure in failures)


def test_channel_tracks_with_vias_in_one_row_are_clean():
    plan = Floorplan("channel")
    x, y = plan.track_pitch
    for k in range(3):
        plan.vertical(k * x, 0, 4 * y)
    merged = layer_regions(gds.flatten(plan.dsn)[0])
    for metal in ("met2", "met3"):
        count = merged[metal].merged().space_check(tech.TRACKS[metal].space).count()
        print(f"{metal}: {count} spacing errors between three channel tracks")
        assert count == 0


def test_route_draws_track_and_vias():
    import laygo2

    design = laygo2.object.database.Design(name="route", libname="test")
    design.route(grid=tech.routing_grid("routing_23"), mn=[[1, 1], [1, 6]], via_tag=[True, True])
    assert len(design.rects) == 1 and len(design.virtual_instances) == 2
    with pytest.raises(KeyError):
        tech.routing_grid("routing_45")
