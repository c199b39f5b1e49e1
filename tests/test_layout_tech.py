"""Layout technology: layer table against the kit, tag layer and grids."""

import os
import pathlib
import re

import pytest

from whitefloor.layout import tech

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
    assert list(grids["placement_basic"].mn([400, 600])) == [2, 3]


def test_route_draws_track_and_vias():
    import laygo2

    design = laygo2.object.database.Design(name="route", libname="test")
    design.route(grid=tech.routing_grid("routing_23"), mn=[[1, 1], [1, 6]], via_tag=[True, True])
    assert len(design.rects) == 1 and len(design.virtual_instances) == 2
    with pytest.raises(KeyError):
        tech.routing_grid("routing_45")
