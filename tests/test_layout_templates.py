"""Transistor row templates."""

import klayout.db as kdb
import pytest

from whitefloor import devices
from whitefloor.layout import tech, templates
from whitefloor.layout.templates import Gate

DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")


def row_params(device, width_um, length_um):
    gates = [
        Gate("D0", "S", side="bottom", tie="right"),
        Gate("A0", "G", "top", tag=True), Gate("A1", "G", "top", tag=True),
        Gate("B0", "H", "bottom", tag=True), Gate("B1", "H", "bottom", tag=True),
        Gate("D1", "S", side="bottom", tie="left"),
    ]
    strips = templates.plan_strips(gates, ["S", "DA", "DA", "DB", "DB", "S"], "S")
    return {"device": device, "width_um": width_um, "length_um": length_um, "gates": gates, "strips": strips, "straps": ["DA", "S", "DB"]}


def region(shapes, layer):
    result = kdb.Region()
    for (name, purpose), (x0, y0, x1, y1) in shapes.boxes:
        if (name, purpose) == (layer, "drawing"):
            result.insert(kdb.Box(x0, y0, x1, y1))
    return result.merged()


def offered():
    return [(device, w, l) for device in DEVICES for w in devices.FINGER_WIDTHS_UM[device] for l in devices.LENGTHS_UM[device]]


@pytest.mark.parametrize("device,width_um,length_um", offered())
def test_every_offered_geometry_draws_its_gates(device, width_um, length_um):
    shapes = templates.mos_row_shapes(row_params(device, width_um, length_um))
    gates = list((region(shapes, "poly") & region(shapes, "diff")).each())
    print(f"{device} W={width_um} L={length_um}: {len(gates)} gates")
    assert len(gates) == 6
    for gate in gates:
        box = gate.bbox()
        assert (box.width(), box.height()) == (round(length_um * 1000), round(width_um * 1000))
    assert set(shapes.pins) == {"strap_DA", "strap_S", "strap_DB", "gate_top", "gate_bottom"}
    assert not region(shapes, "hvi").is_empty()
    assert sorted(text for _, _, _, text in shapes.texts) == ["A0", "A1", "B0", "B1"]


@pytest.mark.parametrize("width_um,length_um", [(3.0, 1.0), (5.001, 1.0), (4.999, 1.0), (5.0, 0.6), (5.0, 0.499), (5.0, 4.001)])
def test_geometry_outside_the_tables_is_refused(width_um, length_um):
    with pytest.raises(ValueError, match="not one of"):
        templates.mos_row_shapes(row_params("nfet_g5v0d10v5", width_um, length_um))


def test_device_without_row_template_is_refused():
    with pytest.raises(ValueError, match="no 5 V row template"):
        templates.mos_row_shapes(row_params("nfet_03v3_nvt", 5.0, 0.5))
    with pytest.raises(KeyError):
        templates.mos_row_shapes(row_params("nfet_01v8", 5.0, 0.5))


def test_neighbours_with_other_drains_are_refused():
    gates = [Gate(name, "G") for name in ("A0", "B0", "A1")]
    with pytest.raises(ValueError, match="share a drain"):
        templates.plan_strips(gates, ["DA", "DA", "DB"], "S")
    assert templates.plan_strips(gates[:2], ["DA", "DB"], "S") == ["DA", "S", "DB"]


def test_gate_sides_need_one_net():
    params = row_params("pfet_g5v0d10v5", 5.0, 1.0)
    params["gates"][2] = Gate("A1", "X", "top")
    with pytest.raises(ValueError, match="more than one net"):
        templates.mos_row_shapes(params)


def test_strip_without_strap_is_refused():
    params = row_params("nfet_g5v0d10v5", 5.0, 1.0)
    params["straps"] = ["DA", "S"]
    with pytest.raises(ValueError, match="no strap"):
        templates.mos_row_shapes(params)


def test_gate_heads_and_straps_sit_on_met2_tracks():
    track = tech.PLACEMENT_PITCH[1]
    for width_um in devices.FINGER_WIDTHS_UM["nfet_g5v0d10v5"]:
        frame = templates.row_frame(row_params("nfet_g5v0d10v5", width_um, 1.0))
        centres = {net: (y0 + y1) // 2 for net, (_, y0, _, y1) in frame["straps"].items()}
        print(f"W={width_um}: heads {frame['heads']}, strap centres {centres}, track pitch {track}")
        assert all(y % track == 0 for y in frame["heads"].values())
        assert all(y % track == 0 for y in centres.values())
        assert -frame["heads"]["bottom"] >= templates.HEAD_REACH
        assert frame["heads"]["top"] - frame["width"] >= templates.HEAD_REACH


def test_narrow_row_raises_its_top_head_above_its_straps():
    narrow = templates.row_frame(row_params("nfet_g5v0d10v5", 1.0, 1.0))
    strap_top = max(box[3] for box in narrow["straps"].values())
    print(f"narrow row: straps end at {strap_top}, top head at {narrow['heads']['top']}")
    assert strap_top > narrow["width"]
    assert narrow["heads"]["top"] - templates.GATE_LINE_HALF - strap_top >= tech.RULES["m2.2"]
    assert all(y1 - y0 >= templates.STRAP_MIN_HEIGHT for _, y0, _, y1 in narrow["straps"].values())


# Symmetric rows

def symmetric_params(device, width_um, length_um):
    gates = [Gate("D0", "S", side="bottom", tie="right")]
    drains = ["S"]
    for index, unit in enumerate("ABBABAAB"):
        for _ in range(2):
            gates.append(Gate(f"{unit}{index}", "G" if unit == "A" else "H", "top" if unit == "A" else "bottom", tag=True))
            drains.append("DA" if unit == "A" else "DB")
    gates.append(Gate("D1", "S", side="top", tie="left"))
    drains.append("S")
    strips = templates.plan_strips(gates, drains, "S")
    return {
        "device": device, "width_um": width_um, "length_um": length_um,
        "gates": gates, "strips": strips, "straps": ["DA", "S", "DB"], "symmetric": True,
    }


def turned(box, frame):
    x0, y0, x1, y1 = box
    length, centre = frame["diff_length"], frame["centre"]
    return (length - x1, 2 * centre - y1, length - x0, 2 * centre - y0)


def layer_regions(boxes):
    regions = {}
    for key, (x0, y0, x1, y1) in boxes:
        regions.setdefault(key, kdb.Region()).insert(kdb.Box(x0, y0, x1, y1))
    return {key: region.merged() for key, region in regions.items()}


@pytest.mark.parametrize("device,width_um,length_um", [
    ("nfet_g5v0d10v5", 5.0, 1.0), ("pfet_g5v0d10v5", 5.0, 1.0),
    ("nfet_g5v0d10v5", 20.0, 4.0), ("pfet_g5v0d10v5", 20.0, 4.0), ("nfet_g5v0d10v5", 20.0, 0.5),
])
def test_symmetric_row_is_its_own_half_turn_with_the_sides_swapped(device, width_um, length_um):
    params = symmetric_params(device, width_um, length_um)
    frame = templates.row_frame(params)
    shapes = templates.mos_row_shapes(params)
    drawn = layer_regions(shapes.boxes)
    turned_over = layer_regions([(key, turned(box, frame)) for key, box in shapes.boxes])
    print(f"{device} W={width_um} L={length_um}: centre {frame['centre']}, {len(shapes.boxes)} shapes")
    assert sorted(drawn) == sorted(turned_over)
    for key in drawn:
        assert (drawn[key] ^ turned_over[key]).is_empty(), f"{key} is not its own half turn"
    pins = {key: box for key, (_, box, _) in shapes.pins.items()}
    assert turned(pins["strap_DA"], frame) == pins["strap_DB"]
    assert turned(pins["strap_S"], frame) == pins["strap_S"]
    assert turned(pins["gate_top"], frame) == pins["gate_bottom"]


def test_symmetric_row_centres_its_diffusion_on_a_track():
    track = tech.PLACEMENT_PITCH[1]
    for width_um in (1.0, 2.0, 5.0, 20.0):
        params = symmetric_params("nfet_g5v0d10v5", width_um, 1.0)
        if width_um < 5.0:
            params["straps"] = ["S"]
        frame = templates.row_frame(params)
        low, high = templates.row_diffusion(params)[1::2]
        print(f"W={width_um}: diffusion {low} to {high}, centre {frame['centre']}, heads {frame['heads']}")
        assert frame["centre"] % track == 0
        assert low + high == 2 * frame["centre"]
        assert frame["heads"]["top"] + frame["heads"]["bottom"] == 2 * frame["centre"]
        assert frame["heads"]["bottom"] <= low - templates.HEAD_REACH
        assert frame["heads"]["top"] >= high + templates.HEAD_REACH


def test_symmetric_row_without_room_for_its_straps_is_refused():
    with pytest.raises(ValueError, match="too short for 3 symmetric straps"):
        templates.row_frame(symmetric_params("nfet_g5v0d10v5", 2.0, 1.0))
