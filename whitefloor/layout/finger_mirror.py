"""finger_mirror layout generator."""

import sys

from whitefloor import design as parameters
from whitefloor.layout import floorplan, rings, templates
from whitefloor.layout.templates import Gate

CELL = "finger_mirror"
GROUPS = ("diode", "output")
STRAPS = ["VSS", "OUT", "IN"]

# Floorplan spacings in nm, each above the rule that bounds it
CHANNEL_GAP = 1000     # ring implant to the first channel track
EDGE_MARGIN = 1500     # ring implant to the port ends of the channel tracks


def load_design(path):
    """Read the parameter file of finger_mirror and check its groups against the row plan."""
    design = parameters.read(path)
    if design["cell"] != CELL:
        raise ValueError(f"{path}: cell is {design['cell']!r}, not {CELL}")
    for name in GROUPS:
        if name not in design["groups"]:
            raise ValueError(f"{path}: group {name} is missing")
    diode, output = design["groups"]["diode"], design["groups"]["output"]
    if (diode["device"], diode["width_um"], diode["length_um"]) != (output["device"], output["width_um"], output["length_um"]):
        raise ValueError(f"{path}: the diode and output fingers share one row, so they need one device geometry")
    if int(diode["fingers"]) != 1 or int(diode.get("dummies", 0)) != 1:
        raise ValueError(f"{path}: the row plan has one diode finger and one off finger beside it, so diode needs fingers 1 and dummies 1")
    if int(output["fingers"]) % 4:
        raise ValueError(f"{path}: output fingers go either side of the diode in drain-sharing pairs, so they come in fours, not {output['fingers']}")
    if int(output.get("dummies", 0)) != 2:
        raise ValueError(f"{path}: the row has one dummy at each end, so output needs dummies 2")
    return design


def row_plan(output_fingers):
    """Return the gates and strip nets of the row: end dummies, output halves and the diode in the middle."""
    half = output_fingers // 2
    gates = [Gate("XMOD0", "VSS", side="bottom", tie="right")]
    drains = ["VSS"]
    for index in range(half):
        gates.append(Gate(f"XMO{index}", "IN", side="top"))
        drains.append("OUT")
    gates.append(Gate("XMD0", "IN", side="top"))
    drains.append("IN")
    gates.append(Gate("XMDD0", "VSS", side="bottom", tie="right"))
    drains.append("IN")
    for index in range(half, output_fingers):
        gates.append(Gate(f"XMO{index}", "IN", side="top"))
        drains.append("OUT")
    gates.append(Gate("XMOD1", "VSS", side="bottom", tie="left"))
    drains.append("VSS")
    return gates, templates.plan_strips(gates, drains, "VSS")


class Builder(floorplan.Floorplan):
    """Places the row, its ring and the port tracks of finger_mirror."""

    def __init__(self, design):
        super().__init__(CELL)
        self.groups = design["groups"]
        self.ports = design["ports"]

    def build(self):
        output = self.groups["output"]
        track = self.track_pitch[0]
        gates, strips = row_plan(int(output["fingers"]))
        params = {"device": output["device"], "width_um": output["width_um"], "length_um": output["length_um"], "gates": gates, "straps": STRAPS}

        # Row and its VSS tap ring
        origin = (0, 0)
        inner = self.ring_inner(params, origin)
        outer = rings.grow(inner, templates.TAP_WIDTH + templates.IMPLANT_TAP["p"])
        print("layout: mirror row and its VSS ring")
        row = self.row("mirror", output, gates, strips, STRAPS, origin)
        ring = self.place("tap_ring", "ring_vss", (0, 0), {"inner": inner, "kind": "p", "net": "VSS"})

        # Channel to the right of the ring
        x_in = self.up_x(outer[2] + CHANNEL_GAP)
        x_out = x_in + track
        x_vss = x_out + track
        y_bottom = self.down_y(outer[1] - EDGE_MARGIN)
        box = self.pin_box
        print("layout: routing straps, channel and ports")

        # Diode gate line and drain strap to the IN track
        y_gate = self.exit(box(row, "gate_top"), x_in)
        y_in = self.exit(box(row, "strap_IN"), x_in)
        self.vertical(x_in, y_gate, y_bottom, (True, False))
        self.via(x_in, y_in)
        self.port("IN", x_in, y_bottom)

        # Output drains to the OUT track
        y_out = self.exit(box(row, "strap_OUT"), x_out)
        self.vertical(x_out, y_out, y_bottom, (True, False))
        self.port("OUT", x_out, y_bottom)

        # Sources and ring to the VSS track
        strap_vss = box(row, "strap_VSS")
        y_vss = self.exit(strap_vss, x_vss)
        self.join((strap_vss[2], strap_vss[1], x_vss, strap_vss[3]), box(ring, "ring_right"))
        self.vertical(x_vss, y_vss, y_bottom, (True, False))
        self.port("VSS", x_vss, y_bottom)

        return self.finish(self.ports)


def finger_counts(design):
    """Count the diode, off, output and dummy fingers in a built laygo2 design, from the row instance."""
    prefixes = {"XMDD": "diode_dummy", "XMD": "diode", "XMOD": "output_dummy", "XMO": "output"}
    return floorplan.count_gates(design, prefixes)


def build(design_path):
    design = load_design(design_path)
    return Builder(design).build()


def main(argv=None):
    return floorplan.main(CELL, build, "parameter file of finger_mirror", argv)


if __name__ == "__main__":
    sys.exit(main())
