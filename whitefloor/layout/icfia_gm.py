"""icfia_gm layout generator."""

import itertools
import sys

from whitefloor import design as parameters
from whitefloor.layout import floorplan, rings, templates
from whitefloor.layout.floorplan import ROW_GAP_X, ROW_GAP_Y
from whitefloor.layout.templates import Gate, RULES

CELL = "icfia_gm"
GROUPS = ("nmos_pair", "pmos_pair", "pmos_tail", "pmos_bias", "tail_cascode", "current_switch", "nmos_mirror")

# Isolated p-well
#
# Magic reads p-well as the diffusion and tap outside n-well grown by 130 nm,
# and closes gaps under 840 nm (the pwell layer of sky130A.tech's GDS
# input). Keep every diffusion of the island within ISLAND_REACH of its p
# tap ring, or Magic cuts the device body off the ring.
MAGIC_PWELL_GROW = 130
MAGIC_PWELL_BRIDGE = 840
ISLAND_REACH = 2 * MAGIC_PWELL_GROW + MAGIC_PWELL_BRIDGE

# Floorplan spacings in nm
#
# These are the floorplan's own choices, each above the rule that bounds it.
WELL_GAP = 1800        # n-well to the VSS tap ring, above hvdifftap.20
RING_GAP = 800         # switch ring to PMOS pair ring, above nsd.2 between their implants
CHANNEL_GAP = 1000     # outer well or ring implant to the first channel track
EDGE_MARGIN = 1500     # outer well to the port ends of the channel tracks
ROUTE_GAP = 1000       # input stage's VDD n-well to the VM route above it
RING_ROUTE_GAP = 1200  # VM route to the mirror ring's implant
CASCODE_GAP = 1200     # tail diffusion to cascode diffusion, above npc.2 between their gate heads

# Supply stubs on met2, by their drop below the row they serve
SUPPLY_STUB_WIDTH = 600
VDD_STUB_DROP = 1600
VSS_STUB_DROP = 3000
SWITCH_STUB_DROP = 2400


def load_design(path):
    """Read the parameter file of icfia_gm and check that it has every device group."""
    design = parameters.read(path, CELL)
    if design["cell"] != CELL:
        raise ValueError(f"{path}: cell is {design['cell']!r}, not {CELL}")
    for name in GROUPS:
        if name not in design["groups"]:
            raise ValueError(f"{path}: group {name} is missing")
    return design


# Finger plans

# Search the unit orders of rows up to this many two-finger units, which
# takes under a second.
LARGEST_SEARCH = 32


def longest_run(order):
    """Return the length of the longest run of one side in a unit order."""
    return max(len(list(run)) for _, run in itertools.groupby(order))


def pair_order(units):
    """Return the A and B order of a pair row's two-finger units, left to right.

    A takes the left end and B the right one. Read from the right, the order
    is the order from the left with A and B swapped, so that the row is its
    own image under a half turn with the sides exchanged, and both sides
    share one centroid. Of such orders the one with the shortest runs of one
    side wins, then the one with the least third moment about the centre.
    """
    if units < 8 or units % 4:
        raise ValueError(f"a pair row needs at least 8 two-finger units in fours, not {units}")
    if units > LARGEST_SEARCH:
        raise ValueError(f"a pair row of {units} two-finger units is past the {LARGEST_SEARCH} that the order search covers")
    half = units // 2
    swap = {"A": "B", "B": "A"}
    best = None
    for tail in itertools.product("AB", repeat=half - 1):
        left = ["A", *tail]
        order = left + [swap[side] for side in reversed(left)]
        positions = [k for k, side in enumerate(order) if side == "A"]
        if 2 * sum(positions) != half * (units - 1):
            continue
        third = abs(sum((2 * k - units + 1) ** 3 for k in positions))
        score = (longest_run(order), third, "".join(order))
        if best is None or score < best:
            best = score
    if best is None:
        raise ValueError(f"no common-centroid order of {units} two-finger units has A and B at one end each")
    return list(best[2])


def pair_plan(group, prefix, body, gates_nets, drains_nets):
    """Return the gates and strip nets of a common-centroid pair row with a dummy at each end.

    Side A has its gates contacted on top and side B below. The left dummy,
    beside an A unit, is tied below and the right one, beside a B unit, on
    top, so that each tie stays clear of its neighbour's gate line.
    """
    fingers = int(group["fingers"])
    if fingers % 4:
        raise ValueError(f"{prefix} pair: rows of two-finger units need fingers per side in fours, not {fingers}")
    if int(group.get("dummies", 0)) != 2:
        raise ValueError(f"{prefix} pair: the row has one dummy at each end, so dummies must be 2")
    count = {"A": 0, "B": 0}
    gates = [Gate(f"XM{prefix}D0", body, side="bottom", tie="right")]
    drains = [body]
    for unit in pair_order(fingers):
        for _ in range(2):
            gates.append(Gate(f"XM{prefix}{unit}{count[unit]}", gates_nets[unit], side="top" if unit == "A" else "bottom", tag=True))
            drains.append(drains_nets[unit])
            count[unit] += 1
    gates.append(Gate(f"XM{prefix}D1", body, side="top", tie="left"))
    drains.append(body)
    return gates, templates.plan_strips(gates, drains, body)


def row_params(group, gates, straps, symmetric=False):
    """Return the mos_row parameters of a device group, for its frame and keep-out."""
    return {
        "device": group["device"], "width_um": group["width_um"], "length_um": group["length_um"],
        "gates": gates, "straps": straps, "symmetric": symmetric,
    }


def single_plan(names, gate_net, drains, source, side):
    """Return the gates and strips of a row whose fingers share one gate net."""
    gates = [Gate(name, gate_net, side=side) for name in names]
    return gates, templates.plan_strips(gates, drains, source)


def mirror_order(count):
    """Order diode and output fingers of the mirror so that neighbours share drains."""
    order = ["D"]
    left = {"D": count - 1, "O": count}
    kind = "O"
    while left["D"] or left["O"]:
        take = min(2, left[kind])
        order.extend([kind] * take)
        left[kind] -= take
        kind = "D" if kind == "O" else "O"
    return order


class Builder(floorplan.Floorplan):
    """Places the rows, rings and routes of icfia_gm."""

    def __init__(self, design):
        super().__init__(CELL)
        self.groups = design["groups"]
        self.ports = design["ports"]

    # Floorplan

    def build(self):
        g = self.groups
        track = self.track_pitch[0]

        # Input pair rows
        n_straps = ["ONP", "SN", "ONN"]
        p_straps = ["OPP", "SP", "OPN"]
        n_gates, n_strips = pair_plan(g["nmos_pair"], "N", "SN", {"A": "INP", "B": "INN"}, {"A": "ONP", "B": "ONN"})
        p_gates, p_strips = pair_plan(g["pmos_pair"], "P", "SP", {"A": "INP", "B": "INN"}, {"A": "OPP", "B": "OPN"})
        n_params = row_params(g["nmos_pair"], n_gates, n_straps, symmetric=True)
        p_params = row_params(g["pmos_pair"], p_gates, p_straps, symmetric=True)
        if templates.row_frame(n_params)["heads"] != templates.row_frame(p_params)["heads"]:
            raise ValueError("the NMOS and PMOS pair rows need one finger width to share their gate lines")
        s_count = int(g["current_switch"]["fingers"])
        s_gates, s_strips = single_plan([f"XMS{i}" for i in range(s_count)], "VREF", ["VM"] * s_count, "SP", "bottom")
        s_params = row_params(g["current_switch"], s_gates, ["VM", "SP"])

        # Island, PMOS pair ring and switch ring, left to right and top to bottom
        x_n, y_n = 0, 0
        n_inner = self.ring_inner(n_params, (x_n, y_n))
        diffusion = templates.row_diffusion(n_params)
        reach = max(y_n + diffusion[1] - n_inner[1], n_inner[3] - y_n - diffusion[3], x_n - n_inner[0])
        if reach > ISLAND_REACH:
            raise ValueError("the isolated NMOS pair row reaches too far from its p tap ring for one p-well")
        island = {"inner": n_inner, "body": "SN", "well": "VDD"}
        island_outer = templates.island_bbox(island)
        dnwell = templates.island_dnwell(island)
        well_skirt = templates.TAP_WIDTH + RULES["hvdifftap.19"]
        x_p = self.up_x(dnwell[2] + RULES["nwell.7"] + well_skirt + ROW_GAP_X)
        y_p = y_n
        ring_pitch = 2 * (ROW_GAP_Y + templates.TAP_WIDTH) + RING_GAP
        y_s = y_p - self.up_y(templates.mos_row_bbox(s_params)[3] - templates.mos_row_bbox(p_params)[1] + ring_pitch)
        p_inner = self.ring_inner(p_params, (x_p, y_p))
        s_inner = self.ring_inner(s_params, (x_p, y_s))
        p_well = rings.grow(p_inner, well_skirt)
        s_well = rings.grow(s_inner, well_skirt)
        sp_well = (min(p_well[0], s_well[0]), s_well[1], max(p_well[2], s_well[2]), p_well[3])
        stage = (min(island_outer[0], sp_well[0]), min(island_outer[1], sp_well[1]), max(island_outer[2], sp_well[2]), max(island_outer[3], sp_well[3]))
        vss_inner = rings.grow(stage, WELL_GAP)
        vss_outer = rings.grow(vss_inner, templates.TAP_WIDTH)
        vdd_inner = rings.grow(vss_outer, WELL_GAP + RULES["hvdifftap.19"])
        vdd_well = rings.grow(vdd_inner, well_skirt)

        print("layout: input stage, isolated p-well, PMOS pair and switch rings, guard rings")
        n_row = self.row("nmos_pair", g["nmos_pair"], n_gates, n_strips, n_straps, (x_n, y_n), symmetric=True)
        p_row = self.row("pmos_pair", g["pmos_pair"], p_gates, p_strips, p_straps, (x_p, y_p), symmetric=True)
        s_row = self.row("current_switch", g["current_switch"], s_gates, s_strips, ["VM", "SP"], (x_p, y_s))
        island_inst = self.place("pwell_island", "island_sn", (0, 0), island)
        sp_ring = self.place("tap_ring", "ring_sp", (0, 0), {"inner": p_inner, "kind": "n", "net": "SP", "well": "fill"})
        switch_ring = self.place("tap_ring", "ring_switch", (0, 0), {"inner": s_inner, "kind": "n", "net": "SP", "well": "fill"})
        self.free.add("nwell", sp_well)
        vss_ring = self.place("tap_ring", "ring_vss", (0, 0), {"inner": vss_inner, "kind": "p", "net": "VSS"})
        vdd_ring = self.place("tap_ring", "ring_vdd", (0, 0), {"inner": vdd_inner, "kind": "n", "net": "VDD", "well": "ring"})

        # Tail, bias and mirror rows above the input stage
        tail = g["pmos_tail"]
        bias = g["pmos_bias"]
        if (tail["device"], tail["width_um"], tail["length_um"]) != (bias["device"], bias["width_um"], bias["length_um"]):
            raise ValueError("the tail and its bias diode share one row, so they need one device geometry")
        b_names = [f"XMB{i}" for i in range(int(bias["fingers"]))]
        t_names = [f"XMT{i}" for i in range(int(tail["fingers"]))]
        if len(b_names) != 1:
            raise ValueError("the tail row starts with one bias finger")
        t_gates, t_strips = single_plan(b_names + t_names, "IBP", ["IBP"] + ["ST"] * len(t_names), "VDD", "bottom")
        t_straps = ["IBP", "ST", "VDD"]

        # Tail cascode row to the right of the tail, in the tail's well
        #
        # The cascode's ST side takes the outer strips and its SP side the
        # inner ones, which keeps the diffusion on SP small. Its row carries
        # a VDD strap without strips at the height of the tail's, through
        # which the tail's sources reach the right channel.
        cascode = g["tail_cascode"]
        c_count = int(cascode["fingers"])
        if c_count % 2:
            raise ValueError(f"tail cascode: a row with ST at both ends needs an even finger count, not {c_count}")
        c_gates, c_strips = single_plan([f"XMC{i}" for i in range(c_count)], "VREF", ["ST"] * c_count, "SP", "bottom")
        c_straps = ["SP", "ST", "VDD"]
        mirror = g["nmos_mirror"]
        m_count = int(mirror["fingers"])
        order = mirror_order(m_count)
        m_names = []
        index = {"D": 0, "O": 0}
        for kind in order:
            m_names.append(f"XMM{kind}{index[kind]}")
            index[kind] += 1
        m_gates, m_strips = single_plan(m_names, "VM", ["VM" if k == "D" else "SN" for k in order], "VSS", "bottom")

        y_h = self.up_y(vdd_well[3] + ROUTE_GAP)
        m_params = row_params(mirror, m_gates, ["VM", "SN", "VSS"])
        t_params = row_params(tail, t_gates, t_straps)
        c_params = row_params(cascode, c_gates, c_straps)
        t_frame = templates.row_frame(t_params)
        c_frame = templates.row_frame(c_params)
        for net in ("ST", "VDD"):
            if t_frame["straps"][net][1::2] != c_frame["straps"][net][1::2]:
                raise ValueError(f"the tail and its cascode join their {net} straps in line, so they need one finger width")
        keep_bottom = min(templates.mos_row_bbox(m_params)[1], templates.mos_row_bbox(t_params)[1])
        ring_skirt = templates.TAP_WIDTH + templates.IMPLANT_TAP["p"]
        y_m = self.up_y(y_h + RING_ROUTE_GAP + ring_skirt + ROW_GAP_Y - keep_bottom)
        x_m = self.up_x(vdd_well[0] + ROW_GAP_X + ring_skirt)
        m_inner = self.ring_inner(m_params, (x_m, y_m))
        m_outer = rings.grow(m_inner, ring_skirt)
        x_vm = self.up_x(m_outer[2] + CHANNEL_GAP)
        x_ibp = x_vm + track
        x_t = self.up_x(x_ibp + CHANNEL_GAP + well_skirt + ROW_GAP_X)
        x_c = self.up_x(x_t + t_frame["diff_length"] + CASCODE_GAP)
        t_inner = self.ring_inner(t_params, (x_t, y_m))
        c_inner = self.ring_inner(c_params, (x_c, y_m))
        t_inner = (t_inner[0], t_inner[1], c_inner[2], t_inner[3])
        t_well = rings.grow(t_inner, well_skirt)

        print("layout: tail, bias and cascode row, switch mirror row")
        t_row = self.row("pmos_tail", tail, t_gates, t_strips, t_straps, (x_t, y_m))
        c_row = self.row("tail_cascode", cascode, c_gates, c_strips, c_straps, (x_c, y_m))
        m_row = self.row("nmos_mirror", mirror, m_gates, m_strips, ["VM", "SN", "VSS"], (x_m, y_m))
        m_ring = self.place("tap_ring", "ring_mirror", (0, 0), {"inner": m_inner, "kind": "p", "net": "VSS"})
        t_ring = self.place("tap_ring", "ring_tail", (0, 0), {"inner": t_inner, "kind": "n", "net": "VDD", "well": "fill"})

        # Channels
        #
        # Each pair of drain nets runs on two neighbouring tracks between a
        # supply track and a shield of the same supply, so that both nets of
        # the pair see the same neighbours.
        left_edge = min(vdd_well[0], m_outer[0])
        right_edge = max(vdd_well[2], t_well[2])
        left_nets = ["SN", "VSS", "ONP", "ONN", "VSS shield"]
        right_nets = ["SP", "VM", "VREF", "VDD", "OPP", "OPN", "VDD shield"]
        left = {net: self.down_x(left_edge - CHANNEL_GAP) - k * track for k, net in enumerate(left_nets)}
        right = {net: self.up_x(right_edge + CHANNEL_GAP) + k * track for k, net in enumerate(right_nets)}
        y_bottom = self.down_y(vdd_well[1] - EDGE_MARGIN)
        y_top = self.up_y(max(t_well[3], m_outer[3]) + EDGE_MARGIN)

        print("layout: routing straps, channels and ports")
        box = self.pin_box
        half = SUPPLY_STUB_WIDTH // 2

        # NMOS pair drains, mirror images about the row's centre line
        #
        # Both drain straps run out to the outer track of the pair, and both
        # tracks and the shield cover both straps, so that each drain crosses
        # the other's track once.
        y_onp = self.exit(box(n_row, "strap_ONP"), left["ONN"])
        y_onn = self.exit(box(n_row, "strap_ONN"), left["ONN"])
        n_bands = (self.down_y(box(n_row, "strap_ONP")[1]), self.up_y(box(n_row, "strap_ONN")[3]))
        y_sn = self.exit(box(n_row, "strap_SN"), left["SN"])
        sn_strap = box(n_row, "strap_SN")
        self.join((left["SN"], sn_strap[1], sn_strap[0], sn_strap[3]), box(island_inst, "ring_left"))
        self.vertical(left["ONP"], y_bottom, n_bands[1], (False, False))
        self.via(left["ONP"], y_onp)
        self.vertical(left["ONN"], y_bottom, n_bands[1], (False, False))
        self.via(left["ONN"], y_onn)
        self.port("ONP", left["ONP"], y_bottom)
        self.port("ONN", left["ONN"], y_bottom)

        # Island n-well ring and outer ring on VDD
        n_ring_left = box(island_inst, "ring_left_n")
        y_vdd = self.down_y(y_n - VDD_STUB_DROP)
        vdd_stub = (box(vdd_ring, "ring_left")[0], y_vdd - half, n_ring_left[2], y_vdd + half)
        self.free.add("met2", vdd_stub)
        self.join(vdd_stub, n_ring_left)
        self.join(vdd_stub, box(vdd_ring, "ring_left"))

        # Input-stage VSS ring to the left channel and its shield track
        y_vss = self.down_y(y_n - VSS_STUB_DROP)
        vss_left = box(vss_ring, "ring_left")
        vss_stub = (left["VSS shield"] - self.exit_overhang, y_vss - half, vss_left[2], y_vss + half)
        self.free.add("met2", vss_stub)
        self.join(vss_stub, vss_left)
        self.vertical(left["VSS shield"], y_bottom, n_bands[1], (False, False))
        self.via(left["VSS shield"], y_vss)

        # Input gate lines, mirror images about the centre line between their tracks
        #
        # Both tracks run from the ports up to the top gate line, so each
        # crosses the other's gate line once.
        for side in ("top", "bottom"):
            n_line = box(n_row, f"gate_{side}")
            p_line = box(p_row, f"gate_{side}")
            self.free.add("met2", (n_line[2], n_line[1], p_line[0], n_line[3]))
        x_mid = (island_outer[2] + sp_well[0]) // 2
        x_inp = self.down_x(x_mid)
        x_inn = x_inp + track
        y_inp = (box(n_row, "gate_top")[1] + box(n_row, "gate_top")[3]) // 2
        y_inn = (box(n_row, "gate_bottom")[1] + box(n_row, "gate_bottom")[3]) // 2
        self.vertical(x_inp, y_inp, y_bottom, (True, False))
        self.vertical(x_inn, y_inp, y_bottom, (False, False))
        self.via(x_inn, y_inn)
        self.port("INP", x_inp, y_bottom)
        self.port("INN", x_inn, y_bottom)

        # PMOS pair drains, mirror images about the row's centre line
        y_opp = self.exit(box(p_row, "strap_OPP"), right["OPN"])
        y_opn = self.exit(box(p_row, "strap_OPN"), right["OPN"])
        p_bands = (self.down_y(box(p_row, "strap_OPP")[1]), self.up_y(box(p_row, "strap_OPN")[3]))
        y_p_sp = self.exit(box(p_row, "strap_SP"), right["SP"])
        ys = {}
        for net in ("VM", "SP"):
            ys[net] = self.exit(box(s_row, f"strap_{net}"), right[net])
        ys["VREF"] = self.exit(box(s_row, "gate_bottom"), right["VREF"])
        for inst, ring in ((p_row, sp_ring), (s_row, switch_ring)):
            sp_strap = box(inst, "strap_SP")
            self.join((sp_strap[2], sp_strap[1], right["SP"], sp_strap[3]), box(ring, "ring_right"))
        self.vertical(right["OPP"], y_bottom, p_bands[1], (False, False))
        self.via(right["OPP"], y_opp)
        self.vertical(right["OPN"], y_bottom, p_bands[1], (False, False))
        self.via(right["OPN"], y_opn)
        self.port("OPP", right["OPP"], y_bottom)
        self.port("OPN", right["OPN"], y_bottom)
        self.port("VREF", right["VREF"], y_bottom)

        # Tail and cascode rows: ST between them, SP, VREF and VDD to the right channel, IBP to the middle channel
        tail_st = box(t_row, "strap_ST")
        cascode_st = box(c_row, "strap_ST")
        self.free.add("met2", (tail_st[2], tail_st[1], cascode_st[0], tail_st[3]))
        y_cascode_sp = self.exit(box(c_row, "strap_SP"), right["SP"])
        y_cascode_gate = self.exit(box(c_row, "gate_bottom"), right["VREF"])
        y_tail_vdd = self.exit(box(t_row, "strap_VDD"), right["VDD"])
        tail_vdd = box(t_row, "strap_VDD")
        self.join((tail_vdd[2], tail_vdd[1], right["VDD"], tail_vdd[3]), box(t_ring, "ring_right"))
        self.vertical(right["SP"], ys["SP"], y_cascode_sp, (True, True))
        self.via(right["SP"], y_p_sp)
        self.vertical(right["VREF"], y_cascode_gate, y_bottom, (True, False))
        self.via(right["VREF"], ys["VREF"])
        y_ibp_strap = self.exit(box(t_row, "strap_IBP"), x_ibp)
        y_ibp_gate = self.exit(box(t_row, "gate_bottom"), x_ibp)
        self.vertical(x_ibp, min(y_ibp_gate, y_ibp_strap), y_top, (True, False))
        self.via(x_ibp, max(y_ibp_gate, y_ibp_strap))
        self.port("IBP", x_ibp, y_top, inward=-1)

        # Outer VDD ring to the right channel VDD track and its shield track
        y_stub = self.down_y(y_s - SWITCH_STUB_DROP)
        vdd_right = box(vdd_ring, "ring_right")
        stub = (vdd_right[0], y_stub - half, right["VDD shield"] + self.exit_overhang, y_stub + half)
        self.free.add("met2", stub)
        self.join(stub, vdd_right)
        self.vertical(right["VDD"], y_tail_vdd, y_bottom, (True, False))
        self.via(right["VDD"], y_stub)
        self.vertical(right["VDD shield"], y_bottom, p_bands[1], (False, False))
        self.via(right["VDD shield"], y_stub)
        self.port("VDD", right["VDD"], y_bottom)

        # Mirror row: SN and VSS to the left channel, VM through the middle channel
        y_m_sn = self.exit(box(m_row, "strap_SN"), left["SN"])
        y_m_vss = self.exit(box(m_row, "strap_VSS"), left["VSS"])
        m_vss = box(m_row, "strap_VSS")
        self.join((left["VSS"], m_vss[1], m_vss[0], m_vss[3]), box(m_ring, "ring_left"))
        self.vertical(left["SN"], n_bands[0], y_m_sn, (False, True))
        self.via(left["SN"], y_sn)
        self.vertical(left["VSS"], y_bottom, y_m_vss, (False, True))
        self.via(left["VSS"], y_vss)
        self.port("VSS", left["VSS"], y_bottom)
        y_m_vm = self.exit(box(m_row, "strap_VM"), x_vm)
        y_m_gate = self.exit(box(m_row, "gate_bottom"), x_vm)
        self.vertical(right["VM"], ys["VM"], y_h, (True, True))
        self.horizontal(y_h, x_vm, right["VM"], (False, False))
        self.vertical(x_vm, y_h, max(y_m_vm, y_m_gate), (True, True))
        self.via(x_vm, min(y_m_vm, y_m_gate))

        return self.finish(self.ports)


def finger_counts(design):
    """Count the fingers of each device group in a built laygo2 design, from the row instances."""
    prefixes = {
        "XMNA": "nmos_pair", "XMNB": "nmos_pair", "XMND": "nmos_pair_dummy",
        "XMPA": "pmos_pair", "XMPB": "pmos_pair", "XMPD": "pmos_pair_dummy",
        "XMT": "pmos_tail", "XMB": "pmos_bias", "XMC": "tail_cascode", "XMS": "current_switch",
        "XMMD": "nmos_mirror", "XMMO": "nmos_mirror",
    }
    return floorplan.count_gates(design, prefixes)


def build(design_path):
    design = load_design(design_path)
    return Builder(design).build()


def main(argv=None):
    return floorplan.main(CELL, build, "design.json that the sizing tool wrote", argv)


if __name__ == "__main__":
    sys.exit(main())
