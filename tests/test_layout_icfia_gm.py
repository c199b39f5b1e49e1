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
TRIAL = CASES / "layout_trial_sizes.yaml"
PAIRS = (("INP", "INN"), ("ONP", "ONN"), ("OPP", "OPN"))


def build_gds(design, folder):
    path = folder / "icfia_gm.gds"
    assert icfia_gm.main([str(design), str(path)]) == 0
    layout = kdb.Layout()
    layout.read(str(path))
    return path, layout, layout.top_cell()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_gds(DESIGN, tmp_path_factory.mktemp("layout"))


@pytest.fixture(scope="module", params=["design", "trial"])
def either(request, tmp_path_factory):
    design = DESIGN if request.param == "design" else TRIAL
    print(f"building {design.name}")
    return design, build_gds(design, tmp_path_factory.mktemp(request.param))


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
        "tail_cascode": groups["tail_cascode"]["fingers"],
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
    assert len(holes) == 8


def test_same_input_gives_same_bytes(built, tmp_path):
    path, _, _ = built
    again = tmp_path / "again.gds"
    icfia_gm.main([str(DESIGN), str(again)])
    assert again.read_bytes() == path.read_bytes()


# Pair rows

@pytest.mark.parametrize("units", range(8, 33, 4))
def test_pair_order_has_one_centroid_and_gives_each_side_one_end(units):
    order = icfia_gm.pair_order(units)
    print(f"{units} units: {''.join(order)}")
    assert len(order) == units
    assert (order[0], order[-1]) == ("A", "B")
    assert [{"A": "B", "B": "A"}[side] for side in reversed(order)] == order
    a = [k for k, side in enumerate(order) if side == "A"]
    b = [k for k, side in enumerate(order) if side == "B"]
    assert len(a) == len(b)
    assert sum(a) == sum(b)


def test_pair_order_of_eight_and_sixteen_units_repeats_abba_baab():
    assert "".join(icfia_gm.pair_order(8)) == "ABBABAAB"
    assert "".join(icfia_gm.pair_order(16)) == "ABBABAAB" * 2


@pytest.mark.parametrize("units,message", [
    (4, "at least 8 two-finger units in fours, not 4"),
    (10, "in fours, not 10"),
    (36, "past the 32"),
])
def test_pair_order_outside_its_range_is_refused(units, message):
    with pytest.raises(ValueError, match=message):
        icfia_gm.pair_order(units)


def tagged_rows(layout, cell):
    index = layout.find_layer(*tech.LAYERS[tech.TAG_LAYER])
    texts = sorted((shape.text.x, shape.text.string) for shape in cell.shapes(index).each() if shape.is_text())
    return {prefix: [name for _, name in texts if name.startswith(prefix)] for prefix in ("XMN", "XMP")}


def test_pair_rows_follow_the_pair_order_from_a_at_one_end_to_b_at_the_other(either):
    design, (_, layout, cell) = either
    groups = icfia_gm.load_design(design)["groups"]
    for prefix, names in tagged_rows(layout, cell).items():
        fingers = groups["nmos_pair" if prefix == "XMN" else "pmos_pair"]["fingers"]
        sides = [name[len(prefix)] for name in names]
        print(f"{design.name} {prefix}: {names[0]} ... {names[-1]}")
        assert sides[::2] == sides[1::2]
        assert sides[::2] == icfia_gm.pair_order(fingers)


def test_each_pair_of_nets_leaves_on_tracks_of_one_length(either):
    design, (_, layout, cell) = either
    tracks = layer_region(layout, cell, ("met3", "drawing"))
    index = layout.find_layer(*tech.LAYERS[("met3", "pin")])
    labels = {shape.text.string: shape.text for shape in cell.shapes(index).each() if shape.is_text()}
    for first, second in PAIRS:
        boxes = []
        for net in (first, second):
            point = kdb.Point(labels[net].x, labels[net].y)
            touching = [polygon for polygon in tracks.each() if polygon.inside(point)]
            assert len(touching) == 1, f"{net} label sits on {len(touching)} met3 shapes"
            boxes.append(touching[0].bbox())
        print(f"{design.name} {first} {boxes[0]}, {second} {boxes[1]}")
        assert boxes[0].height() == boxes[1].height()
        assert boxes[0].width() == boxes[1].width()
        assert (boxes[0].bottom, boxes[0].top) == (boxes[1].bottom, boxes[1].top)


@pytest.mark.parametrize("case,message", [
    ("layout_pair_six_fingers.yaml", "in fours"),
    ("layout_pair_four_dummies.yaml", "dummies must be 2"),
    ("layout_cascode_three_fingers.yaml", "even finger count, not 3"),
    ("layout_cascode_narrow.yaml", "join their ST straps in line"),
    ("layout_no_cascode.yaml", "group tail_cascode is missing"),
    ("layout_garbled.yaml", "cannot read"),
])
def test_unsupported_or_garbled_design_is_refused(case, message):
    print(f"building {case}")
    with pytest.raises(ValueError, match=message):
        icfia_gm.build(CASES / case)


# Tail and its cascode

def test_tail_cascode_sits_beside_the_tail_inside_the_tail_ring():
    dsn = icfia_gm.build(DESIGN)
    tail, cascode, ring = (dsn.virtual_instances[name] for name in ("pmos_tail", "tail_cascode", "ring_tail"))
    strap = {}
    for row in (tail, cascode):
        for key in ("strap_ST", "strap_VDD"):
            xy = sorted(tuple(int(v) for v in point) for point in row.pins[key].xy)
            strap[row.name, key] = (xy[0][0], xy[0][1], xy[1][0], xy[1][1])
    print(f"tail ST strap {strap['pmos_tail', 'strap_ST']}, cascode ST strap {strap['tail_cascode', 'strap_ST']}, ring {ring.params['inner']}")
    for key in ("strap_ST", "strap_VDD"):
        assert strap["pmos_tail", key][1::2] == strap["tail_cascode", key][1::2]
    assert strap["pmos_tail", "strap_ST"][2] < strap["tail_cascode", "strap_ST"][0]
    x0, y0, x1, y1 = ring.params["inner"]
    assert (ring.params["kind"], ring.params["net"]) == ("n", "VDD")
    assert x0 < strap["pmos_tail", "strap_ST"][0] and strap["tail_cascode", "strap_ST"][2] < x1
    assert y0 < strap["pmos_tail", "strap_ST"][1] and strap["pmos_tail", "strap_VDD"][3] < y1


def test_tail_drains_into_st_and_the_cascode_keeps_st_at_its_ends():
    dsn = icfia_gm.build(DESIGN)
    tail = dsn.virtual_instances["pmos_tail"].params
    cascode = dsn.virtual_instances["tail_cascode"].params
    print(f"tail strips {tail['strips']}, cascode strips {cascode['strips']}")
    assert set(tail["strips"]) == {"IBP", "VDD", "ST"}
    assert cascode["strips"] == ["ST", "SP"] * (len(cascode["gates"]) // 2) + ["ST"]
    assert {gate.net for gate in cascode["gates"]} == {"VREF"}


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
