"""Shared placement and routing helpers."""

import pytest

from whitefloor.layout import floorplan, gds, templates
from whitefloor.layout.floorplan import Floorplan, FloorplanError
from whitefloor.layout.templates import Gate

INNER = (0, 0, 10000, 4000)


def row_params():
    gates = [Gate("A0", "G", "top"), Gate("A1", "G", "top")]
    strips = templates.plan_strips(gates, ["D", "D"], "S")
    return {"device": "nfet_g5v0d10v5", "width_um": 5.0, "length_um": 1.0, "gates": gates, "strips": strips, "straps": ["D", "S"]}


def test_template_on_the_placement_grid_is_placed():
    plan = Floorplan("test")
    x, y = plan.place_pitch
    print(f"placing a tap ring at ({3 * x}, {2 * y})")
    inst = plan.place("tap_ring", "ring", (3 * x, 2 * y), {"inner": INNER, "kind": "p", "net": "VSS"})
    assert list(inst.xy) == [3 * x, 2 * y]


def test_origin_off_the_placement_grid_is_refused():
    plan = Floorplan("test")
    x, _ = plan.place_pitch
    print(f"placing a tap ring at ({x + 5}, 0)")
    with pytest.raises(FloorplanError, match="ring origin at .* is off the placement grid"):
        plan.place("tap_ring", "ring", (x + 5, 0), {"inner": INNER, "kind": "p", "net": "VSS"})


def test_unknown_template_is_refused():
    print("placing the template nokit_row")
    with pytest.raises(FloorplanError, match="no template nokit_row"):
        Floorplan("test").place("nokit_row", "row", (0, 0), {})


def test_missing_pin_is_named_with_the_pins_there_are():
    plan = Floorplan("test")
    inst = plan.place("tap_ring", "ring", (0, 0), {"inner": INNER, "kind": "p", "net": "VSS"})
    inset = templates.RING_METAL_INSET
    print(f"pins of the ring: {sorted(inst.pins)}")
    assert plan.pin_box(inst, "ring_left") == (-templates.TAP_WIDTH + inset, -inset, -inset, INNER[3] + inset)
    with pytest.raises(FloorplanError, match=r"ring has no pin ring_middle; its pins are \['ring_bottom'"):
        plan.pin_box(inst, "ring_middle")


def test_tap_ring_around_a_row_keeps_the_row_gaps():
    params = row_params()
    x0, y0, x1, y1 = templates.mos_row_bbox(params)
    inner = Floorplan.ring_inner(params, (0, 0))
    print(f"row keep-out {(x0, y0, x1, y1)}, ring inside {inner}")
    tip = templates.HVNTM_TIP
    assert inner == (x0 + tip - floorplan.ROW_GAP_X, y0 - floorplan.ROW_GAP_Y, x1 - tip + floorplan.ROW_GAP_X, y1 + floorplan.ROW_GAP_Y)


def test_route_on_tracks_draws_wire_and_vias():
    plan = Floorplan("test")
    x, y = plan.track_pitch
    plan.vertical(2 * x, 0, 5 * y, (True, True))
    plan.horizontal(5 * y, 2 * x, 4 * x, (False, True))
    boxes, _ = gds.flatten(plan.dsn)
    layers = sorted({key[0] for key, _ in boxes})
    print(f"route layers: {layers}")
    assert layers == ["met2", "met3", "via2"]
    assert sum(1 for key, _ in boxes if key[0] == "via2") == 3


@pytest.mark.parametrize("call", ["vertical", "horizontal", "via"])
def test_route_off_the_tracks_is_refused(call):
    plan = Floorplan("test")
    x, y = plan.track_pitch
    print(f"{call} one grid step off the tracks")
    with pytest.raises(FloorplanError, match="off the routing_23 tracks"):
        if call == "vertical":
            plan.vertical(x + 5, 0, 4 * y)
        elif call == "horizontal":
            plan.horizontal(y - 5, 0, 4 * x)
        else:
            plan.via(x, y + 5)


def test_ports_labelled_once_pass():
    plan = Floorplan("test")
    x, y = plan.track_pitch
    for k, net in enumerate(("A", "B")):
        plan.port(net, k * x, y)
    print(f"labels {plan.labels} against ports ['A', 'B']")
    plan.check_ports(["A", "B"])


@pytest.mark.parametrize("labels,ports,message", [
    (["A"], ["A", "B"], r"ports \['B'\] have no label"),
    (["A", "B", "C"], ["A", "B"], r"labels \['C'\] are no port"),
])
def test_port_labels_against_the_port_list(labels, ports, message):
    plan = Floorplan("test")
    x, y = plan.track_pitch
    for k, net in enumerate(labels):
        plan.port(net, k * x, y)
    print(f"labels {labels} against ports {ports}")
    with pytest.raises(FloorplanError, match=message):
        plan.check_ports(ports)


def test_port_labelled_twice_is_refused():
    plan = Floorplan("test")
    x, y = plan.track_pitch
    plan.port("A", 0, y)
    print("labelling port A a second time")
    with pytest.raises(FloorplanError, match="port A is labelled twice"):
        plan.port("A", x, y)


def test_unknown_routing_grid_is_refused():
    print("opening a floorplan on routing_45")
    with pytest.raises(FloorplanError, match="no routing grid routing_45"):
        Floorplan("test", route_grid="routing_45")


def test_extent_of_an_empty_floorplan_is_refused():
    print("measuring a floorplan with nothing placed")
    with pytest.raises(FloorplanError, match="no well, tap or diffusion"):
        Floorplan("test").extent()
