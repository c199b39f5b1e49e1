"""Transistor rows, tap rings and wells for SKY130 5 V devices."""

from dataclasses import dataclass, field

import numpy as np
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from whitefloor import devices
from whitefloor.layout import rings, tech
from whitefloor.layout.tech import RULES, ceil_to, cut_array

LIBNAME = "whitefloor_sky130"

# Contact and line sizes from the rules
STRIP_WIDTH = RULES["licon.1"] + 2 * RULES["licon.5c"]
TAP_WIDTH = RULES["licon.1"] + 2 * RULES["licon.7"]
LICON_HALF = RULES["licon.1"] // 2
MCON_HALF = RULES["ct.1"] // 2
VIA1_HALF = RULES["via.1a"] // 2
METAL1_HALF = MCON_HALF + RULES["m1.5"]
LI_BAND_HALF = LICON_HALF + RULES["li.5"]
NPC_BAND_HALF = LICON_HALF + RULES["licon.15"]
HEAD_POLY_HALF = LICON_HALF + RULES["licon.8a"]
IMPLANT_DIFF = {"n": RULES["nsd.5a"], "p": RULES["psd.5a"]}
IMPLANT_TAP = {"n": RULES["nsd.5b"], "p": RULES["psd.5b"]}
HVNTM_TIP = RULES["hvntm.3"]

# Tap rings carry li and met1 inset from the tap edges so that met1 keeps
# m1.5 around the mcons, which sit licon.7 inside the tap.
RING_METAL_INSET = RULES["licon.7"] - RULES["m1.5"]

# Gate heads
#
# Poly contacts in a gate head keep licon.14 from the diffusion and licon.9
# from the p implant, which reaches psd.5a past the diffusion. The met2 gate
# lines above them are met2 tracks.
HEAD_REACH = LICON_HALF + max(RULES["licon.14"], RULES["licon.9"] + RULES["psd.5a"])
GATE_LINE_HALF = tech.TRACKS["met2"].width // 2

# Straps
#
# The gap between straps is the template's own choice, wider than m2.2. A
# strap holds at least one via1 with m2.5 above and below it.
STRAP_SPACE = 400
STRAP_MIN_HEIGHT = RULES["via.1a"] + 2 * RULES["m2.5"]

# The island's p tap ring keeps hvdifftap.20 from its n-well ring.
ISLAND_TAP_GAP = RULES["hvdifftap.20"]


@dataclass
class Shapes:
    """Rectangles and texts of one template, in template coordinates."""

    boxes: list = field(default_factory=list)
    texts: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)

    def add(self, name, box, purpose="drawing"):
        x0, y0, x1, y1 = (int(v) for v in box)
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {name} box {box}")
        for value in (x0, y0, x1, y1):
            if value % tech.MANUFACTURING_GRID:
                raise ValueError(f"{name} box {box} is off the 5 nm grid")
        tech.layer(name, purpose)
        self.boxes.append(((name, purpose), (x0, y0, x1, y1)))

    def text(self, name, x, y, string, purpose="drawing"):
        tech.layer(name, purpose)
        self.texts.append(((name, purpose), int(x), int(y), string))

    def pin(self, key, name, box, net):
        self.pins[key] = (name, tuple(int(v) for v in box), net)

    def extend(self, other):
        self.boxes.extend(other.boxes)
        self.texts.extend(other.texts)
        self.pins.update(other.pins)

    def native_elements(self):
        elements = {}
        for index, ((name, purpose), (x0, y0, x1, y1)) in enumerate(self.boxes):
            elements[f"r{index:05d}"] = Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[name, purpose])
        for index, ((name, purpose), x, y, string) in enumerate(self.texts):
            elements[f"t{index:05d}"] = Text(xy=np.array([x, y]), layer=[name, purpose], text=string)
        return elements

    def laygo_pins(self):
        return {
            key: Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[name, "pin"], netname=net)
            for key, (name, (x0, y0, x1, y1), net) in self.pins.items()
        }


def cut_grid(shapes, cut, box, size, space):
    """Fill a box with the most cuts of a size and spacing, centred."""
    x0, y0, x1, y1 = box
    for x in cut_array(x0, x1, size, space):
        for y in cut_array(y0, y1, size, space):
            shapes.add(cut, (x, y, x + size, y + size))


def via1_fill(shapes, box):
    """Fill the crossing of a vertical met1 and a horizontal met2 shape with via1 cuts.

    The box is the crossing, so met1 sets its sides and met2 its top and
    bottom, and each metal runs on past the other two edges.
    """
    x0, y0, x1, y1 = box
    side, end = RULES["via.4a"], RULES["m2.5"]
    inner = (x0 + side, y0 + end, x1 - side, y1 - end)
    if inner[2] - inner[0] < RULES["via.1a"] or inner[3] - inner[1] < RULES["via.1a"]:
        raise ValueError(f"met1 and met2 overlap {box} is too small for a via1")
    cut_grid(shapes, "via", inner, RULES["via.1a"], RULES["via.2"])


# Transistor row

@dataclass
class Gate:
    """One finger of a row: instance name, gate net, contacted side and an optional tie."""

    name: str
    net: str
    side: str = "top"
    tie: str = None
    tag: bool = False


def row_dimensions(device, width_um, length_um, gate_count):
    """Return (width, length, pitch, diffusion length) in nm of a row, checking the geometry."""
    devices.check_geometry(device, width_um, length_um)
    if device not in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        raise ValueError(f"no 5 V row template for {device}")
    width = int(round(width_um * tech.NM_PER_UM))
    length = int(round(length_um * tech.NM_PER_UM))
    pitch = length + STRIP_WIDTH
    return width, length, pitch, gate_count * pitch + STRIP_WIDTH


def plan_strips(gates, drains, source):
    """Return the diffusion strip nets of a row where each finger sits between the source and its drain.

    Strips alternate drain and source from the left, so two neighbouring
    fingers that share a drain strip must have the same drain net.
    """
    if len(gates) != len(drains):
        raise ValueError("every gate needs a drain net")
    strips = [drains[0]]
    for index, drain in enumerate(drains):
        if index % 2 == 0:
            if strips[index] != drain:
                raise ValueError(
                    f"fingers {gates[index - 1].name} and {gates[index].name} share a drain strip "
                    f"but have drains {strips[index]} and {drain}"
                )
            strips.append(source)
        else:
            strips.append(drain)
    return strips


def row_frame(params):
    """Return the heights of a row: contacts, strip metal, straps and the two gate head bands.

    Straps share the strip metal over the diffusion where it is tall enough.
    A narrow row runs its strip metal on above the diffusion instead, and its
    top head band moves up with it. A symmetric row lifts its diffusion so
    that its centre line is a met2 track, and sets its straps and head bands
    in mirror pairs about that line.
    """
    width, length, pitch, diff_length = row_dimensions(params["device"], params["width_um"], params["length_um"], len(params["gates"]))
    straps = params["straps"]
    track = tech.PLACEMENT_PITCH[1]
    symmetric = bool(params.get("symmetric", False))
    offset = 0
    if symmetric:
        if width % (2 * tech.MANUFACTURING_GRID):
            raise ValueError(f"a symmetric row needs a width in steps of {2 * tech.MANUFACTURING_GRID} nm, not {width} nm")
        offset = ceil_to(width // 2, track) - width // 2
    centre = offset + width // 2

    # Strip contacts and metal, lifted with the diffusion
    licons = [offset + y for y in cut_array(RULES["licon.5c"], width - RULES["licon.5c"], RULES["licon.1"], RULES["licon.2"])]
    li_low = licons[0] - RULES["li.5"]
    li_high = licons[-1] + RULES["licon.1"] + RULES["li.5"]
    mcons = cut_array(li_low, li_high, RULES["ct.1"], RULES["ct.2"])
    m1_low = mcons[0] - RULES["m1.5"]
    m1_high = mcons[-1] + RULES["ct.1"] + RULES["m1.5"]
    if symmetric:
        boxes = symmetric_straps(straps, m1_low, m1_high, centre, diff_length)
    else:
        boxes = wide_straps(straps, m1_low, m1_high, diff_length)
        if boxes is None:
            boxes = narrow_straps(straps, m1_low, diff_length)
            m1_high = max(m1_high, max(box[3] for box in boxes.values()))
    strap_low = min(box[1] for box in boxes.values())
    strap_high = max(box[3] for box in boxes.values())

    # Clear the strip contacts, strip metal and straps with each gate head
    lowest_top = max(
        offset + width + HEAD_REACH,
        li_high + LI_BAND_HALF + RULES["li.3"],
        m1_high + METAL1_HALF + RULES["m1.2"],
        strap_high + GATE_LINE_HALF + RULES["m2.2"],
    )
    highest_bottom = min(
        offset - HEAD_REACH,
        li_low - LI_BAND_HALF - RULES["li.3"],
        m1_low - METAL1_HALF - RULES["m1.2"],
        strap_low - GATE_LINE_HALF - RULES["m2.2"],
    )
    if symmetric:
        top = ceil_to(max(lowest_top, 2 * centre - highest_bottom), track)
        bottom = 2 * centre - top
    else:
        top = ceil_to(lowest_top, track)
        bottom = tech.floor_to(highest_bottom, track)
    return {
        "width": width, "length": length, "pitch": pitch, "diff_length": diff_length,
        "offset": offset, "centre": centre,
        "licons": licons, "li": (li_low, li_high), "mcons": mcons, "m1": (m1_low, m1_high),
        "straps": boxes, "heads": {"top": top, "bottom": bottom},
        "poly": (bottom - HEAD_POLY_HALF, top + HEAD_POLY_HALF),
        "keepout": (bottom - NPC_BAND_HALF, top + NPC_BAND_HALF),
    }


def wide_straps(nets, low, high, length):
    """Share the strip metal between low and high among the straps, centred on met2 tracks.

    Returns None where the strip metal is too short for straps of
    STRAP_MIN_HEIGHT.
    """
    track = tech.PLACEMENT_PITCH[1]
    share = (high - low) / len(nets)
    centres = [int(round((low + share * (k + 0.5)) / track)) * track for k in range(len(nets))]
    room = [2 * (centres[0] - low), 2 * (high - centres[-1])]
    room += [b - a - STRAP_SPACE for a, b in zip(centres, centres[1:])]
    step = 2 * tech.MANUFACTURING_GRID
    height = min(room) // step * step
    if height < STRAP_MIN_HEIGHT:
        return None
    return {net: (0, centre - height // 2, length, centre + height // 2) for net, centre in zip(nets, centres)}


def narrow_straps(nets, low, length):
    """Stack straps on met2 tracks from the strip metal's lower end upwards, STRAP_SPACE apart."""
    track = tech.PLACEMENT_PITCH[1]
    pitch = ceil_to(STRAP_MIN_HEIGHT + STRAP_SPACE, track)
    half = tech.floor_to((pitch - STRAP_SPACE) // 2, tech.MANUFACTURING_GRID)
    first = ceil_to(low + half, track)
    return {net: (0, first + k * pitch - half, length, first + k * pitch + half) for k, net in enumerate(nets)}


def symmetric_straps(nets, low, high, centre, length):
    """Set straps in mirror pairs about a centre track, as far apart as gives the tallest straps.

    An odd count puts the middle strap on the centre track, and an even one
    keeps every strap on a track by spacing them two tracks at a time.
    """
    track = tech.PLACEMENT_PITCH[1]
    count = len(nets)
    step = track if count % 2 else 2 * track
    grid = 2 * tech.MANUFACTURING_GRID
    best = None
    spacing = step
    while True:
        reach = (count - 1) * spacing // 2
        room = 2 * min(centre - reach - low, high - centre - reach)
        if room <= 0:
            break
        height = room if count == 1 else min(room, spacing - STRAP_SPACE)
        height = height // grid * grid
        if best is None or height > best[0]:
            best = (height, spacing)
        if count == 1:
            break
        spacing += step
    if best is None or best[0] < STRAP_MIN_HEIGHT:
        raise ValueError(f"strip metal from {low} to {high} nm is too short for {count} symmetric straps")
    height, spacing = best
    reach = (count - 1) * spacing // 2
    return {
        net: (0, centre - reach + k * spacing - height // 2, length, centre - reach + k * spacing + height // 2)
        for k, net in enumerate(nets)
    }


def row_diffusion(params):
    """Return the diffusion box of a row in its own coordinates."""
    frame = row_frame(params)
    return (0, frame["offset"], frame["diff_length"], frame["offset"] + frame["width"])


def mos_row_shapes(params):
    """Draw a row of 5 V fingers with shared diffusion; the origin is the lower left of the diffusion, or below it in a symmetric row."""
    device = params["device"]
    gates = params["gates"]
    strips = params["strips"]
    straps = params["straps"]
    frame = row_frame(params)
    width, length, pitch, diff_length = frame["width"], frame["length"], frame["pitch"], frame["diff_length"]
    if len(strips) != len(gates) + 1:
        raise ValueError(f"a row of {len(gates)} fingers needs {len(gates) + 1} strip nets, not {len(strips)}")
    for net in set(strips):
        if net not in straps:
            raise ValueError(f"strip net {net} has no strap in {straps}")
    sd = STRIP_WIDTH
    shapes = Shapes()
    nmos = device.startswith("nfet")

    # Diffusion, implants and thick-oxide marker
    low, high = frame["offset"], frame["offset"] + width
    shapes.add("diff", (0, low, diff_length, high))
    implant = IMPLANT_DIFF["n" if nmos else "p"]
    shapes.add("nsdm" if nmos else "psdm", (-implant, low - implant, diff_length + implant, high + implant))
    tip = HVNTM_TIP
    if nmos:
        shapes.add("hvntm", (-tip, low - tip, diff_length + tip, high + tip))
    keep_low, keep_high = frame["keepout"]
    margin = RULES["hvdifftap.22"]
    shapes.add("hvi", (-margin, keep_low, diff_length + margin, keep_high))

    # Strip contacts up to met1
    licons = frame["licons"]
    li_low, li_high = frame["li"]
    m1_low, m1_high = frame["m1"]
    centres = [j * pitch + sd // 2 for j in range(len(strips))]
    strip_li = {}
    for j, centre in enumerate(centres):
        for y in licons:
            shapes.add("licon1", (centre - LICON_HALF, y, centre + LICON_HALF, y + RULES["licon.1"]))
        strip_li[j] = [centre - LICON_HALF, li_low, centre + LICON_HALF, li_high]
        for y in frame["mcons"]:
            shapes.add("mcon", (centre - MCON_HALF, y, centre + MCON_HALF, y + RULES["ct.1"]))
        shapes.add("met1", (centre - METAL1_HALF, m1_low, centre + METAL1_HALF, m1_high))

    # Straps on met2 across the strips
    strap_boxes = frame["straps"]
    for net, box in strap_boxes.items():
        shapes.add("met2", box)
        shapes.pin(f"strap_{net}", "met2", box, net)
    for j, net in enumerate(strips):
        x0, x1 = centres[j] - METAL1_HALF, centres[j] + METAL1_HALF
        _, y0, _, y1 = strap_boxes[net]
        via1_fill(shapes, (x0, y0, x1, y1))

    # Gates and their heads
    sides = frame["heads"]
    contacted = {"top": {}, "bottom": {}}
    for i, gate in enumerate(gates):
        if gate.side not in sides:
            raise ValueError(f"gate {gate.name}: side {gate.side} is not top or bottom")
        x0 = sd + i * pitch
        shapes.add("poly", (x0, frame["poly"][0], x0 + length, frame["poly"][1]))
        centre = sides[gate.side]
        pcs = cut_array(x0 + RULES["licon.8a"], x0 + length - RULES["licon.8a"], RULES["licon.1"], RULES["licon.2"])
        for x in pcs:
            shapes.add("licon1", (x, centre - LICON_HALF, x + RULES["licon.1"], centre + LICON_HALF))
        if gate.tie is None:
            contacted[gate.side].setdefault(gate.net, []).append((i, x0, pcs))
        else:
            strip = i if gate.tie == "left" else i + 1
            if strips[strip] != gate.net:
                raise ValueError(f"gate {gate.name} is tied to strip {strip} on {strips[strip]}, not {gate.net}")
            band_low, band_high = centre - LI_BAND_HALF, centre + LI_BAND_HALF
            left = min(pcs[0] - RULES["li.5"], strip_li[strip][0])
            right = max(pcs[-1] + RULES["licon.1"] + RULES["li.5"], strip_li[strip][2])
            shapes.add("li1", (left, band_low, right, band_high))
            li = strip_li[strip]
            li[1] = min(li[1], band_low)
            li[3] = max(li[3], band_high)
        if gate.tag:
            tag_name, tag_purpose = tech.TAG_LAYER
            shapes.text(tag_name, x0 + length // 2, frame["centre"], gate.name, purpose=tag_purpose)
    for j in strip_li:
        shapes.add("li1", strip_li[j])

    # Gate straps from li up to a met2 line
    for side, nets in contacted.items():
        if not nets and not any(g.side == side and g.tie for g in gates):
            continue
        centre = sides[side]
        shapes.add("npc", (0, centre - NPC_BAND_HALF, diff_length, centre + NPC_BAND_HALF))
        if len(nets) > 1:
            raise ValueError(f"gates on the {side} side have more than one net: {sorted(nets)}")
        for net, fingers in nets.items():
            li_left = fingers[0][2][0] - RULES["li.5"]
            li_right = fingers[-1][2][-1] + RULES["licon.1"] + RULES["li.5"]
            shapes.add("li1", (li_left, centre - LI_BAND_HALF, li_right, centre + LI_BAND_HALF))
            left, right = fingers[0][1], fingers[-1][1] + length
            shapes.add("met1", (left, centre - METAL1_HALF, right, centre + METAL1_HALF))
            via_margin = RULES["m2.5"]
            for i, x0, pcs in fingers:
                for x in cut_array(pcs[0], pcs[-1] + RULES["licon.1"], RULES["ct.1"], RULES["ct.2"]):
                    shapes.add("mcon", (x, centre - MCON_HALF, x + RULES["ct.1"], centre + MCON_HALF))
                for x in cut_array(x0 + via_margin, x0 + length - via_margin, RULES["via.1a"], RULES["via.2"]):
                    shapes.add("via", (x, centre - VIA1_HALF, x + RULES["via.1a"], centre + VIA1_HALF))
            line = (0, centre - GATE_LINE_HALF, diff_length, centre + GATE_LINE_HALF)
            shapes.add("met2", line)
            shapes.pin(f"gate_{side}", "met2", line, net)
    return shapes


def mos_row_bbox(params):
    """Return the keep-out box of a row: diffusion, gate heads and implants."""
    frame = row_frame(params)
    tip = HVNTM_TIP
    return (-tip, frame["keepout"][0], frame["diff_length"] + tip, frame["keepout"][1])


# Tap rings and wells

def tap_ring_shapes(params):
    """Draw a closed tap ring of a width around an inner box, with li and met1 on top.

    params: inner box, kind "p" or "n", net, and well: None, "ring" or "fill".
    """
    inner = tuple(params["inner"])
    kind = params["kind"]
    tap = TAP_WIDTH
    shapes = Shapes()
    sides = rings.ring_boxes(inner, tap)
    rings.check_closed(sides, inner, what=f"{params['net']} tap ring")
    for box in sides:
        shapes.add("tap", box)

    # Implant over the tap
    implant = IMPLANT_TAP[kind]
    for box in rings.ring_boxes(rings.grow(inner, -implant), tap + 2 * implant):
        shapes.add("psdm" if kind == "p" else "nsdm", box)

    # Contacts, li and met1 along each side
    x0, y0, x1, y1 = inner
    inset = RING_METAL_INSET
    for box in rings.ring_boxes(rings.grow(inner, inset), tap - 2 * inset):
        shapes.add("li1", box)
        shapes.add("met1", box)
    # Keep the corner contacts li.5 inside the li ring's outer corner.
    margin = RULES["licon.7"]
    corner = inset + RULES["li.5"]
    bottom = (x0 - tap + corner, y0 - tap + margin, x1 + tap - corner, y0 - margin)
    top = (x0 - tap + corner, y1 + margin, x1 + tap - corner, y1 + tap - margin)
    left = (x0 - tap + margin, y0 + margin, x0 - margin, y1 - margin)
    right = (x1 + margin, y0 + margin, x1 + tap - margin, y1 - margin)
    for box in (bottom, top, left, right):
        cut_grid(shapes, "licon1", box, RULES["licon.1"], RULES["licon.2"])
    for box in (bottom, top, left, right):
        cut_grid(shapes, "mcon", box, RULES["ct.1"], RULES["ct.2"])

    # N-well under an n tap ring
    well = params.get("well")
    if kind == "n":
        enclosure = params.get("well_enclosure", RULES["hvdifftap.19"])
        if well == "ring":
            for box in rings.ring_boxes(rings.grow(inner, -enclosure), tap + 2 * enclosure):
                shapes.add("nwell", box)
        elif well == "fill":
            shapes.add("nwell", rings.grow(inner, tap + enclosure))
        else:
            raise ValueError(f"an n tap ring needs well 'ring' or 'fill', not {well!r}")
    met1 = rings.ring_boxes(rings.grow(inner, inset), tap - 2 * inset)
    for name, box in zip(("bottom", "top", "left", "right"), met1):
        shapes.pin(f"ring_{name}", "met1", box, params["net"])
    return shapes


def tap_ring_bbox(params):
    """Return the outer edge of a tap ring, its well or its implant."""
    grow = TAP_WIDTH
    if params["kind"] == "n":
        grow += params.get("well_enclosure", RULES["hvdifftap.19"])
    else:
        grow += IMPLANT_TAP["p"]
    return rings.grow(tuple(params["inner"]), grow)


def island_shapes(params):
    """Draw an isolated p-well: p tap ring on the body net inside an n-well ring over deep n-well.

    params: inner box of the p tap ring, body net, well net.
    """
    inner = tuple(params["inner"])
    shapes = tap_ring_shapes({"inner": inner, "kind": "p", "net": params["body"]})
    ptap_outer = rings.grow(inner, TAP_WIDTH)
    well_inner = rings.grow(ptap_outer, ISLAND_TAP_GAP)
    well_width = RULES["nwell.6"] + RULES["nwell.5"]
    tap_offset = (well_width - TAP_WIDTH) // 2
    ntap_inner = rings.grow(well_inner, tap_offset)
    nring = tap_ring_shapes({"inner": ntap_inner, "kind": "n", "net": params["well"], "well": "ring", "well_enclosure": tap_offset})
    nring.pins = {f"{key}_n": value for key, value in nring.pins.items()}
    shapes.extend(nring)
    dnwell = rings.grow(well_inner, RULES["nwell.6"])
    shapes.add("dnwell", dnwell)
    return shapes


def island_bbox(params):
    """Return the outer edge of the n-well ring of an island."""
    inner = tuple(params["inner"])
    well_inner = rings.grow(inner, TAP_WIDTH + ISLAND_TAP_GAP)
    return rings.grow(well_inner, RULES["nwell.6"] + RULES["nwell.5"])


def island_dnwell(params):
    """Return the deep n-well box of an island."""
    inner = tuple(params["inner"])
    return rings.grow(inner, TAP_WIDTH + ISLAND_TAP_GAP + RULES["nwell.6"])


# laygo2 templates

def _template(name, shapes_func, bbox_func):
    def bbox(params):
        x0, y0, x1, y1 = bbox_func(params)
        return np.array([[x0, y0], [x1, y1]])

    def pins(params):
        return shapes_func(params).laygo_pins()

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        shapes = shapes_func(params)
        return VirtualInstance(
            name=name, libname=LIBNAME, cellname=params.get("cellname", name), xy=np.array([0, 0]),
            native_elements=shapes.native_elements(), shape=shape, pitch=pitch,
            unit_size=bbox(params)[1] - bbox(params)[0], pins=shapes.laygo_pins(),
            transform=transform, params=params,
        )

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=name)


def templates():
    """Return the template library of the technology by name."""
    return {
        "mos_row": _template("mos_row", mos_row_shapes, mos_row_bbox),
        "tap_ring": _template("tap_ring", tap_ring_shapes, tap_ring_bbox),
        "pwell_island": _template("pwell_island", island_shapes, island_bbox),
    }
