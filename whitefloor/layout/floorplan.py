"""Placement and routing helpers for cell floorplans."""

import argparse

import numpy as np
import laygo2
from laygo2.object.physical import Pin, VirtualInstance

from whitefloor.layout import gds, rings, tech, templates

# Tap rings around rows
#
# A tap ring's inner edge keeps ROW_GAP_X from the ends of a row's diffusion,
# above hvdifftap.15b, and ROW_GAP_Y from the row's gate-head keep-out, above
# licon.13 to the ring's contacts. Both are floorplan choices.
ROW_GAP_X = 600
ROW_GAP_Y = 215

# Thick-oxide marker past the outermost well, tap or diffusion
HVI_MARGIN = 1000


class FloorplanError(ValueError):
    """A floorplan that puts something off its grid or asks for what is not there."""


def grid_pitch(grid):
    """Return the x and y pitch of a laygo2 grid."""
    return int(grid.vgrid.width), int(grid.hgrid.width)


class Floorplan:
    """One laygo2 design with the technology's grids, templates and free shapes."""

    def __init__(self, cell, route_grid="routing_23"):
        self.cell = cell
        self.dsn = laygo2.object.database.Design(name=cell, libname="whitefloor")
        self.grids = tech.grids()
        if route_grid not in tech.ROUTING_LAYERS:
            raise FloorplanError(f"no routing grid {route_grid}; the grids are {sorted(tech.ROUTING_LAYERS)}")
        self.templates = templates.templates()
        self.placement = self.grids["placement_basic"]
        self.route_grid = self.grids[route_grid]
        self.place_pitch = grid_pitch(self.placement)
        self.track_pitch = grid_pitch(self.route_grid)
        _, horizontal = tech.ROUTING_LAYERS[route_grid]
        self.exit_overhang = tech.via_pad(tech.ROUTING_VIAS[route_grid], horizontal)[1] // 2
        self.free = templates.Shapes()
        self.labels = []

    # Grid points

    def up_x(self, x):
        """Round x up to a vertical track."""
        return tech.ceil_to(x, self.track_pitch[0])

    def down_x(self, x):
        """Round x down to a vertical track."""
        return tech.floor_to(x, self.track_pitch[0])

    def up_y(self, y):
        """Round y up to a horizontal track."""
        return tech.ceil_to(y, self.track_pitch[1])

    def down_y(self, y):
        """Round y down to a horizontal track."""
        return tech.floor_to(y, self.track_pitch[1])

    def place_index(self, what, point):
        return self._index(what, point, self.place_pitch, "placement grid")

    def track_index(self, what, point):
        return self._index(what, point, self.track_pitch, f"{self.route_grid.name} tracks")

    @staticmethod
    def _index(what, point, pitch, grid_name):
        x, y = (int(v) for v in point)
        if x % pitch[0] or y % pitch[1]:
            raise FloorplanError(f"{what} at {(x, y)} is off the {grid_name}, whose pitch is {pitch[0]} x {pitch[1]} nm")
        return [x // pitch[0], y // pitch[1]]

    # Placement

    def place(self, template, name, origin, params):
        """Place a template with its origin on a placement grid point."""
        if template not in self.templates:
            raise FloorplanError(f"no template {template}; the templates are {sorted(self.templates)}")
        mn = self.place_index(f"{name} origin", origin)
        inst = self.templates[template].generate(name=name, params=dict(params, cellname=name))
        self.dsn.place(inst=inst, grid=self.placement, mn=mn)
        return inst

    def pin_box(self, inst, key):
        """Return (x0, y0, x1, y1) of a pin of a placed instance."""
        if key not in inst.pins:
            raise FloorplanError(f"{inst.name} has no pin {key}; its pins are {sorted(inst.pins)}")
        xy = np.sort(np.asarray(inst.pins[key].xy), axis=0)
        return tuple(int(v) for v in (xy[0, 0], xy[0, 1], xy[1, 0], xy[1, 1]))

    def row(self, key, group, gates, strips, straps, origin, symmetric=False):
        """Place a mos_row of a device group's geometry."""
        params = {
            "device": group["device"], "width_um": group["width_um"], "length_um": group["length_um"],
            "gates": gates, "strips": strips, "straps": straps, "symmetric": symmetric,
        }
        inst = self.place("mos_row", key, origin, params)
        print(f"layout: row {key}: {len(gates)} fingers of {group['device']} W={group['width_um']} L={group['length_um']}")
        return inst

    @staticmethod
    def ring_inner(params, origin):
        """Return the inner box of the tap ring around a row placed at an origin."""
        x0, y0, x1, y1 = templates.mos_row_bbox(params)
        x, y = origin
        tip = templates.HVNTM_TIP
        return (x + x0 + tip - ROW_GAP_X, y + y0 - ROW_GAP_Y, x + x1 - tip + ROW_GAP_X, y + y1 + ROW_GAP_Y)

    # Routing

    def exit(self, box, x_to):
        """Extend a met2 strap horizontally to a track and return its centre line y.

        The extension runs on past the track by half a via pad, so that a
        via on the track lands inside it.
        """
        x0, y0, x1, y1 = box
        if x_to > x1:
            self.free.add("met2", (x1, y0, x_to + self.exit_overhang, y1))
        else:
            self.free.add("met2", (x_to - self.exit_overhang, y0, x0, y1))
        return (y0 + y1) // 2

    def join(self, met2_box, met1_box):
        """Drop via1 cuts where a met2 shape crosses a vertical met1 ring side."""
        overlap = (max(met2_box[0], met1_box[0]), max(met2_box[1], met1_box[1]), min(met2_box[2], met1_box[2]), min(met2_box[3], met1_box[3]))
        templates.via1_fill(self.free, overlap)

    def vertical(self, x, y_from, y_to, vias=(True, True)):
        """Route a vertical track between two heights, with vias where asked."""
        start = self.track_index("vertical route start", (x, y_from))
        end = self.track_index("vertical route end", (x, y_to))
        self.dsn.route(grid=self.route_grid, mn=[start, end], via_tag=list(vias), direction="vertical")

    def horizontal(self, y, x_from, x_to, vias=(True, True)):
        """Route a horizontal track between two columns, with vias where asked."""
        start = self.track_index("horizontal route start", (x_from, y))
        end = self.track_index("horizontal route end", (x_to, y))
        self.dsn.route(grid=self.route_grid, mn=[start, end], via_tag=list(vias), direction="horizontal")

    def via(self, x, y):
        """Drop the route grid's via at a track crossing."""
        self.dsn.via(grid=self.route_grid, mn=self.track_index("via", (x, y)))

    def port(self, net, x, y, inward=1):
        """Label a port on the vertical end of a track that runs on from the end in the inward direction."""
        if net in self.labels:
            raise FloorplanError(f"{self.cell}: port {net} is labelled twice")
        half = int(self.route_grid.vwidth[0]) // 2
        metal = self.route_grid.vlayer[0][0]
        y0, y1 = sorted((y - inward * half, y + inward * 3 * half))
        box = (x - half, y0, x + half, y1)
        self.dsn.append(Pin(xy=np.array([[box[0], box[1]], [box[2], box[3]]]), layer=[metal, "pin"], netname=net, name=f"port_{net}"))
        self.labels.append(net)

    def check_ports(self, ports):
        """Raise FloorplanError unless every port has a label and every label is a port."""
        missing = [net for net in ports if net not in self.labels]
        extra = sorted(net for net in self.labels if net not in ports)
        problems = []
        if missing:
            problems.append(f"ports {missing} have no label")
        if extra:
            problems.append(f"labels {extra} are no port of the cell")
        if problems:
            raise FloorplanError(f"{self.cell}: " + "; ".join(problems))

    # Finishing

    def extent(self):
        """Return the box around every well, tap and diffusion drawn so far."""
        boxes, _ = gds.flatten(self.dsn)
        boxes += [(key, box) for key, box in self.free.boxes]
        wells = [box for key, box in boxes if key[0] in ("nwell", "dnwell", "tap", "diff")]
        if not wells:
            raise FloorplanError(f"{self.cell} has no well, tap or diffusion yet")
        return (min(b[0] for b in wells), min(b[1] for b in wells), max(b[2] for b in wells), max(b[3] for b in wells))

    def finish(self, ports):
        """Check the port labels, cover the cell with the thick-oxide marker and add the free shapes."""
        self.check_ports(ports)
        self.free.add("hvi", rings.grow(self.extent(), HVI_MARGIN))
        self.dsn.append(VirtualInstance(
            name="routing", libname=templates.LIBNAME, cellname="routing", xy=np.array([0, 0]),
            native_elements=self.free.native_elements(), shape=None, pitch=None, unit_size=np.array([0, 0]),
            pins={}, transform="R0",
        ))
        return self.dsn


# Reports of a built cell

def count_gates(design, prefixes):
    """Count the gates of a built laygo2 design by the longest instance-name prefix that each starts with."""
    counts = {}
    for inst in design.virtual_instances.values():
        for gate in (inst.params or {}).get("gates", []):
            for prefix in sorted(prefixes, key=len, reverse=True):
                if gate.name.startswith(prefix):
                    group = prefixes[prefix]
                    counts[group] = counts.get(group, 0) + 1
                    break
    return counts


def write_cell(dsn, output, cell_name):
    """Write a built cell to GDS and report its size."""
    layout, cell = gds.write(dsn, output, cell_name)
    bbox = cell.bbox()
    print(f"layout: {cell_name} is {bbox.width() * layout.dbu:.1f} um x {bbox.height() * layout.dbu:.1f} um")
    print(f"layout: wrote {output}")
    return layout, cell


# Command line

def main(cell_name, build, design_help, argv=None):
    """Read a cell's design file, build the cell and write its GDS."""
    parser = argparse.ArgumentParser(description=f"Generate the {cell_name} layout.")
    parser.add_argument("design", help=design_help)
    parser.add_argument("output", help="GDS file to write")
    args = parser.parse_args(argv)
    print(f"layout: reading {args.design}")
    write_cell(build(args.design), args.output, cell_name)
    return 0
