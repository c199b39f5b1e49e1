"""icfia_gm layout generator."""

import pathlib

import json

import klayout.db as kdb
import pytest

from whitefloor.layout import icfia_gm, tech
from whitefloor.layout.floorplan import FloorplanError

ROOT = pathlib.Path(__file__).parent.parent
DESIGN = ROOT / "build" / "icfia" / "design.json"
CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "icfia_gm.gds"
    assert icfia_gm.main([str(DESIGN), str(path)]) == 0
    layout = kdb.Layout()
    layout.read(str(path))
    return path, layout, layout.top_cell()


def layer_region(layout, cell, key):
    index = layout.find_layer(*tech.LAYERS[key])
    assert index is not None, f"no {key} in the GDS"
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def layer_texts(layout, cell, key):
    index = layout.find_layer(*tech.LAYERS[key])
    return sorted(shape.text.string for shape in cell.shapes(index).each() if shape.is_text())


def expected_counts():
    groups = json.loads(DESIGN.read_text())["cells"]["icfia_gm"]["groups"]
    return {
        "nmos_pair": 2 * groups["nmos_pair"]["fingers"],
        "nmos_pair_dummy": groups["nmos_pair"]["dummies"],
        "pmos_pair": 2 * groups["pmos_pair"]["fingers"],
        "pmos_pair_dummy": groups["pmos_pair"]["dummies"],
        "pmos_tail": groups["pmos_tail"]["fingers"],
        "pmos_bias": groups["pmos_bias"]["fingers"],
        "current_switch": groups["current_switch"]["fingers"],
        "nmos_mirror": 2 * groups["nmos_mirror"]["fingers"],
    }


def test_finger_counts_in_the_database():
    counts = icfia_gm.finger_counts(icfia_gm.build(DESIGN))
    print(f"fingers per group: {counts}")
    assert counts == expected_counts()


def test_gates_in_the_gds(built):
    _, layout, cell = built
    gates = layer_region(layout, cell, ("poly", "drawing")) & layer_region(layout, cell, ("diff", "drawing"))
    assert gates.count() == sum(expected_counts().values())


def test_input_pair_fingers_are_tagged(built):
    _, layout, cell = built
    tags = layer_texts(layout, cell, tech.TAG_LAYER)
    groups = json.loads(DESIGN.read_text())["cells"]["icfia_gm"]["groups"]
    names = sorted(
        f"XM{side}{half}{i}"
        for side, group in (("N", "nmos_pair"), ("P", "pmos_pair"))
        for half in "AB"
        for i in range(groups[group]["fingers"])
    )
    assert tags == names


def test_every_port_of_the_design_file_is_labelled_once_on_metal(built):
    _, layout, cell = built
    labels = layer_texts(layout, cell, ("met3", "pin"))
    ports = json.loads(DESIGN.read_text())["cells"]["icfia_gm"]["ports"]
    print(f"labels {labels} against ports {ports} of {DESIGN.name}")
    assert sorted(labels) == sorted(ports)
    pins = layer_region(layout, cell, ("met3", "pin"))
    metal = layer_region(layout, cell, ("met3", "drawing"))
    assert (pins - metal).is_empty()


def test_input_stage_sits_in_closed_rings(built):
    _, layout, cell = built
    taps = layer_region(layout, cell, ("tap", "drawing"))
    holes = [polygon for polygon in taps.each() if polygon.holes() == 1]
    print(f"{len(holes)} closed tap rings")
    assert len(holes) == 7


def test_same_input_gives_same_bytes(built, tmp_path):
    path, _, _ = built
    again = tmp_path / "again.gds"
    icfia_gm.main([str(DESIGN), str(again)])
    assert again.read_bytes() == path.read_bytes()


@pytest.mark.parametrize("case,message", [
    ("layout_pair_six_fingers.yaml", "in fours"),
    ("layout_pair_four_dummies.yaml", "dummies must be 2"),
    ("layout_garbled.yaml", "cannot read"),
])
def test_unsupported_or_garbled_design_is_refused(case, message):
    print(f"building {case}")
    with pytest.raises(ValueError, match=message):
        icfia_gm.build(CASES / case)


@pytest.mark.parametrize("case,message", [
    ("layout_no_ports.yaml", "list of port names under 'ports'"),
    ("layout_garbled_ports.yaml", "list of port names under 'ports'"),
    ("layout_repeated_port.yaml", r"ports \['VDD'\] are listed twice"),
])
def test_missing_or_garbled_port_list_is_refused(case, message):
    print(f"reading {case}")
    with pytest.raises(ValueError, match=message):
        icfia_gm.load_design(CASES / case)


@pytest.mark.parametrize("case,message", [
    ("layout_extra_port.yaml", r"ports \['VBIAS'\] have no label"),
    ("layout_missing_port.yaml", r"labels \['VREF'\] are no port"),
])
def test_port_list_that_the_layout_does_not_draw_is_refused(case, message):
    print(f"building {case}")
    with pytest.raises(FloorplanError, match=message):
        icfia_gm.build(CASES / case)


def test_missing_design_is_refused(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        icfia_gm.load_design(tmp_path / "icfia_gm.yaml")
