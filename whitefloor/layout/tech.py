"""SKY130 technology for laygo2."""

import pathlib
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid
from laygo2.object.grid import PlacementGrid, RoutingGrid
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

# Units
#
# laygo2 coordinates are integers in nanometres, and GDS is written with a
# database unit of 1 nm. Every vertex lies on the 5 nm manufacturing grid.
DBU_UM = 0.001
NM_PER_UM = 1000
MANUFACTURING_GRID = 5


def ceil_to(value, pitch):
    """Round a length up to a multiple of a pitch."""
    return int(-(-value // pitch) * pitch)


def floor_to(value, pitch):
    """Round a length down to a multiple of a pitch."""
    return int(value // pitch * pitch)


# Layer map
#
# Names follow the kit's KLayout layer table (name.purpose - layer/datatype),
# and a test compares every entry with that table.
LAYERS = {
    ("nwell", "drawing"): (64, 20),
    ("dnwell", "drawing"): (64, 18),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("licon1", "drawing"): (66, 44),
    ("npc", "drawing"): (95, 20),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("hvi", "drawing"): (75, 20),
    ("hvntm", "drawing"): (125, 20),
    ("li1", "drawing"): (67, 20),
    ("li1", "pin"): (67, 16),
    ("li1", "label"): (67, 5),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "pin"): (68, 16),
    ("met1", "label"): (68, 5),
    ("via", "drawing"): (68, 44),
    ("met2", "drawing"): (69, 20),
    ("met2", "pin"): (69, 16),
    ("met2", "label"): (69, 5),
    ("via2", "drawing"): (69, 44),
    ("met3", "drawing"): (70, 20),
    ("met3", "pin"): (70, 16),
    ("met3", "label"): (70, 5),
    ("via3", "drawing"): (70, 44),
    ("met4", "drawing"): (71, 20),
    ("met4", "pin"): (71, 16),
    ("met4", "label"): (71, 5),
    ("overlap", "drawing"): (90, 20),
}

KIT_LAYER_FILE = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
KIT_NAME = re.compile(r"^(\w+)\.(\w+) - (\d+)/(\d+)$")

# Input-pair tags go on a kit layer that no DRC or LVS deck of the kit reads,
# so a tag can never change a check result.
TAG_LAYER = ("overlap", "drawing")

METALS = ("li1", "met1", "met2", "met3", "met4")

# Design rules in nm
#
# Keys are the kit's rule names, as its KLayout decks or Magic's technology
# print them. Values are the largest of the two KLayout decks and Magic's
# full rules for 5 V devices, so that one geometry passes all three. Three
# values are larger than any deck asks, on purpose: licon.5c keeps the tap's
# 120 nm (60 in the kit) so that a source or drain strip is as wide as a
# tap, and the island's n-well ring overlaps its deep n-well by 1200 nm
# inside (nwell.6, 1030) and 600 nm outside (nwell.5, 400).
RULES = {
    # Wells and implants
    "nwell.5": 600,
    "nwell.6": 1200,
    "nwell.7": 4500,
    "hvdifftap.19": 330,
    "hvdifftap.20": 430,
    "hvdifftap.22": 180,
    "hvntm.3": 185,
    "nsd.5a": 125,
    "psd.5a": 125,
    "nsd.5b": 125,
    "psd.5b": 125,

    # Contacts to li1
    "licon.1": 170,
    "licon.2": 170,
    "licon.5c": 120,
    "licon.7": 120,
    "licon.8a": 80,
    "licon.9": 110,
    "licon.14": 190,
    "licon.15": 100,
    "li.3": 170,
    "li.5": 80,

    # Contacts to met1; the manual's ct rules are Magic's mcon rules
    "ct.1": 170,
    "ct.2": 190,

    # Metals
    "m1.1": 140,
    "m1.2": 140,
    "m1.5": 60,
    "m2.1": 140,
    "m2.2": 140,
    "m2.4": 55,
    "m2.5": 85,
    "m3.1": 300,
    "m3.2": 300,
    "m3.4": 65,
    "m4.1": 300,
    "m4.2": 300,
    "m4.3": 65,

    # Vias
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,
    "via.5a": 85,
    "via2.1a": 200,
    "via2.4": 40,
    "via2.5": 85,
    "via3.1": 200,
    "via3.4": 60,
    "via3.5": 90,
}

# Rule names and values in the kit's decks
KIT_DECKS = ("klayout/drc/sky130A_mr.drc", "klayout/drc/sky130A.lydrc", "magic/sky130A.tech")
KLAYOUT_RULE = re.compile(r'output\(\s*"([^"]+)",\s*"([^"]*)"\)')
KLAYOUT_VALUE = re.compile(r":\s*([0-9.]+)\s*um\s*$")
MAGIC_RULE = re.compile(r'\(([^()"]*)\)"')
RULE_NAME = re.compile(r"[a-z][a-z0-9/]*\.[0-9][a-z0-9]*")

# Routing tracks
#
# A via pad keeps the smaller enclosure of its cut across the wire and the
# one-sided enclosure along it. Each metal's wire is as wide as the widest
# pad across it, so no pad reaches past its wire towards the next track, and
# two tracks one pitch apart keep the metal's spacing rule with their vias.
# Vias on one track at neighbouring crossings can still break the rule, as
# wire ends there would, so a floorplan leaves a crossing free between them.
ROUTING_METALS = {
    "met1": ("m1.1", "m1.2"),
    "met2": ("m2.1", "m2.2"),
    "met3": ("m3.1", "m3.2"),
    "met4": ("m4.1", "m4.2"),
}
VIA_STACKS = {
    "via1": ("met1", "via", "met2"),
    "via2": ("met2", "via2", "met3"),
    "via3": ("met3", "via3", "met4"),
}
VIA_RULES = {
    "via1": ("via.1a", ("via.4a", "via.5a"), ("m2.4", "m2.5")),
    "via2": ("via2.1a", ("via2.4", "via2.5"), ("m3.4", "m3.4")),
    "via3": ("via3.1", ("via3.4", "via3.5"), ("m4.3", "m4.3")),
}
ROUTING_LAYERS = {
    "routing_12": ("met2", "met1"),
    "routing_23": ("met3", "met2"),
    "routing_34": ("met3", "met4"),
}
ROUTING_VIAS = {"routing_12": "via1", "routing_23": "via2", "routing_34": "via3"}

# Cells route on routing_23: met2 straps and gate lines run along the rows
# and met3 tracks between them. Templates go on its track crossings and
# centre their straps and gate lines on met2 tracks from their origin.
PLACEMENT_ROUTING = "routing_23"


@dataclass(frozen=True)
class Track:
    """Wire width and spacing of one routing metal."""

    metal: str
    width: int
    space: int

    @property
    def pitch(self):
        return self.width + self.space


def via_pad(kind, metal):
    """Return the (across, along) size of a via's pad on one of its metals."""
    bottom, _, top = VIA_STACKS[kind]
    size_rule, bottom_rules, top_rules = VIA_RULES[kind]
    if metal not in (bottom, top):
        raise KeyError(f"{kind} does not land on {metal}")
    across, along = bottom_rules if metal == bottom else top_rules
    return RULES[size_rule] + 2 * RULES[across], RULES[size_rule] + 2 * RULES[along]


def make_track(metal):
    """Return the track of a metal: the widest via pad across it, at least the metal's width rule."""
    width_rule, space_rule = ROUTING_METALS[metal]
    pads = [via_pad(kind, metal)[0] for kind, (bottom, _, top) in VIA_STACKS.items() if metal in (bottom, top)]
    width = ceil_to(max([RULES[width_rule]] + pads), 2 * MANUFACTURING_GRID)
    return Track(metal, width, RULES[space_rule])


TRACKS = {metal: make_track(metal) for metal in ROUTING_METALS}
PLACEMENT_PITCH = tuple(TRACKS[metal].pitch for metal in ROUTING_LAYERS[PLACEMENT_ROUTING])


def read_kit_layers(path):
    """Read the kit's KLayout layer properties into {(name, purpose): (layer, datatype)}.

    Raises FileNotFoundError for a missing file and ValueError for a file
    that is not XML, names a layer against its source, or has no layers.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no kit layer file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"{path}: not a layer properties file: {error}") from error
    table = {}
    for properties in root.iter("properties"):
        name = properties.findtext("name", default="").strip()
        match = KIT_NAME.match(name)
        if not match:
            continue
        key = (match[1], match[2])
        numbers = (int(match[3]), int(match[4]))
        source = properties.findtext("source", default="").strip()
        if source.split("@")[0] != f"{numbers[0]}/{numbers[1]}":
            raise ValueError(f"{path}: layer {name} has source {source!r}")
        table[key] = numbers
    if not table:
        raise ValueError(f"{path}: no layer of the form name.purpose - layer/datatype")
    return table


def compare_with_kit(kit, table=None):
    """Return one line for each entry of our table that the kit's table lacks or numbers otherwise."""
    differences = []
    for key, numbers in sorted((table or LAYERS).items()):
        name = f"{key[0]}.{key[1]}"
        if key not in kit:
            differences.append(f"{name}: {numbers[0]}/{numbers[1]} here, not in the kit")
        elif kit[key] != numbers:
            differences.append(f"{name}: {numbers[0]}/{numbers[1]} here, {kit[key][0]}/{kit[key][1]} in the kit")
    return differences


def read_kit_rules(paths):
    """Read rule names and the KLayout decks' values in nm from the kit's DRC decks.

    Returns (names, minimums). Raises FileNotFoundError for a missing deck
    and ValueError for a deck that names no rule.
    """
    names = set()
    minimums = {}
    for path in (pathlib.Path(p) for p in paths):
        if not path.is_file():
            raise FileNotFoundError(f"no kit DRC deck {path}")
        text = path.read_text(errors="replace")
        found = set()
        for name, message in KLAYOUT_RULE.findall(text):
            found.add(name)
            value = KLAYOUT_VALUE.search(message)
            if value:
                nm = int(round(float(value[1]) * NM_PER_UM))
                minimums[name] = max(minimums.get(name, 0), nm)
        for group in MAGIC_RULE.findall(text):
            found |= set(RULE_NAME.findall(group))
        if not found:
            raise ValueError(f"{path}: names no design rule")
        names |= found
    return names, minimums


def compare_rules_with_kit(names, minimums, rules=None):
    """Return one line for each rule that the kit does not name or whose value is below the kit's."""
    differences = []
    for name, value in sorted((rules or RULES).items()):
        if name not in names:
            differences.append(f"{name}: not a rule name of the kit")
        elif value < minimums.get(name, 0):
            differences.append(f"{name}: {value} nm here, the kit asks {minimums[name]} nm")
    return differences


def layer(name, purpose="drawing"):
    """Return the laygo2 layer pair of a layer, raising KeyError if unknown."""
    key = (name, purpose)
    if key not in LAYERS:
        raise KeyError(f"no layer {name}.{purpose} in the technology table")
    return [name, purpose]


def gds_layer(name, purpose="drawing"):
    """Return the GDS layer and datatype of a layer."""
    return LAYERS[(name, purpose)]


def snap_down(value):
    """Round a length down to the manufacturing grid."""
    return int(np.floor(value / MANUFACTURING_GRID)) * MANUFACTURING_GRID


def cut_array(start, stop, size, space):
    """Return the lower edges of the most cuts of a size that fit between two edges, centred."""
    count = int((stop - start + space) // (size + space))
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = snap_down(start + (stop - start - span) / 2)
    return [first + i * (size + space) for i in range(count)]


# Via templates

def via_shapes(kind, vertical):
    """Return the rectangles of one via, centred at the origin, as (layer, box).

    Each pad runs along its metal's wires: in y on the vertical metal of
    the routing grid, in x on the other.
    """
    bottom, cut, top = VIA_STACKS[kind]
    half = RULES[VIA_RULES[kind][0]] // 2
    shapes = [(cut, (-half, -half, half, half))]
    for metal in (bottom, top):
        across, along = (size // 2 for size in via_pad(kind, metal))
        x, y = (across, along) if metal == vertical else (along, across)
        shapes.append((metal, (-x, -y, x, y)))
    return shapes


def via_template(kind, vertical):
    """Return a laygo2 template that draws one via with its metal pads."""
    shapes = via_shapes(kind, vertical)

    def bbox(params):
        return np.array([[0, 0], [0, 0]])

    def pins(params):
        return {}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements = {}
        for index, (name_, (x0, y0, x1, y1)) in enumerate(shapes):
            elements[f"{name_}_{index}"] = Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=layer(name_))
        return VirtualInstance(
            name=name, libname="whitefloor_sky130", cellname=kind, xy=np.array([0, 0]),
            native_elements=elements, shape=shape, pitch=pitch, unit_size=np.array([0, 0]),
            pins={}, transform=transform, params=params,
        )

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=kind)


# Grid objects

def placement_grid():
    """Return the placement grid on the track crossings of PLACEMENT_ROUTING."""
    x, y = PLACEMENT_PITCH
    return PlacementGrid(
        name="placement_basic",
        vgrid=OneDimGrid(name="placement_x", scope=[0, x], elements=[0]),
        hgrid=OneDimGrid(name="placement_y", scope=[0, y], elements=[0]),
    )


def routing_grid(name):
    """Return a routing grid of routing_12, routing_23 or routing_34."""
    if name not in ROUTING_LAYERS:
        raise KeyError(f"no routing grid {name}; the grids are {sorted(ROUTING_LAYERS)}")
    vertical, horizontal = ROUTING_LAYERS[name]
    via = via_template(ROUTING_VIAS[name], vertical)
    vtrack = TRACKS[vertical]
    htrack = TRACKS[horizontal]
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, vtrack.pitch], elements=[0]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, htrack.pitch], elements=[0]),
        vwidth=CircularMapping([vtrack.width]),
        hwidth=CircularMapping([htrack.width]),
        vextension=CircularMapping([vtrack.width // 2]),
        hextension=CircularMapping([htrack.width // 2]),
        vlayer=CircularMapping([layer(vertical)], dtype=object),
        hlayer=CircularMapping([layer(horizontal)], dtype=object),
        pin_vlayer=CircularMapping([layer(vertical, "pin")], dtype=object),
        pin_hlayer=CircularMapping([layer(horizontal, "pin")], dtype=object),
        viamap=CircularMappingArray(elements=np.array([[via]]), dtype=object),
        primary_grid="horizontal",
        xcolor=CircularMapping([None], dtype=object),
        ycolor=CircularMapping([None], dtype=object),
    )


def grids():
    """Return the placement grid and every routing grid by name."""
    library = {"placement_basic": placement_grid()}
    for name in ROUTING_LAYERS:
        library[name] = routing_grid(name)
    return library
