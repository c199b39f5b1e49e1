"""Table model of the rail-to-rail transconductor icfia_gm"""

import dataclasses

from scipy.optimize import brentq

from whitefloor import corners as corner_file
from whitefloor import equations
from whitefloor.tables import grid

# Bias limits of the tables
#
# A device driven below the table's first VGS is off, so its current is read
# at that first row, where it is below a picoampere.
VGS_FLOOR = grid.VGS[0]
VDS_CEILING = grid.VSB[1]

# Root finding
SOLVE_TOLERANCE = 1e-7

# Body connections of the NMOS pair
BODIES = ("source", "vss")

# Folding-node headroom
#
# A headroom limit is the drain voltage at which Gm has fallen this far
# from its value with the drains 0.1 V from the far rail.
HEADROOM_DROP = 0.01
HEADROOM_REFERENCE = 0.1

# Folding nodes are placed to 2 mV, which moves a rail change by far less
# than its sized limit.
FOLDING_TOLERANCE = 2e-3


class ModelError(ValueError):
    """A bias point that the model cannot solve."""


@dataclasses.dataclass
class OperatingPoint:
    """The solved cell at one corner and input common mode, currents in A."""

    corner: str
    common_mode: float
    diode_v: float
    source_p: float
    source_n: float
    mirror_v: float
    bias_current: float
    tail_current: float
    switch_current: float
    nmos_side_current: float
    pmos_side_current: float
    gm_nmos: float
    gm_pmos: float
    kelvin: float
    gamma_nmos: float = None
    gamma_pmos: float = None
    nmos_bias: tuple = None
    pmos_bias: tuple = None

    @property
    def gm(self):
        """Differential transconductance, the gm of one side of each pair added."""
        return self.gm_nmos + self.gm_pmos

    @property
    def supply_current(self):
        """Current drawn from VDD: the tail and the bias diode's branch."""
        return self.tail_current + self.bias_current

    @property
    def input_noise(self):
        """Input-referred white noise of both input pairs, in V^2/Hz, as the kit's model gives it."""
        return self.pair_noise(shot_floor=False)

    @property
    def input_noise_shot_floor(self):
        """The same with each side's channel noise at least the shot noise 2 q ID of its current.

        The kit's nfet_g5v0d10v5 reads 0.6 to 0.8 of 2 q ID in weak
        inversion at ss_hot, so this figure shows what the noise share
        would be if the silicon follows shot noise instead.
        """
        return self.pair_noise(shot_floor=True)

    def pair_noise(self, shot_floor):
        if self.gamma_nmos is None or self.gamma_pmos is None:
            raise ModelError(f"icfia_gm at {self.corner}: the operating point at {self.common_mode:g} V was solved without noise")
        current = 0.0
        sides = ((self.gm_nmos, self.gamma_nmos, self.nmos_side_current), (self.gm_pmos, self.gamma_pmos, self.pmos_side_current))
        for gm, gamma, side_current in sides:
            if gm > 0 and gamma > 0:
                thermal = equations.thermal_current_noise(gm, gamma, self.kelvin)
                if shot_floor:
                    thermal = max(thermal, equations.shot_current_noise(side_current))
                current += 2 * thermal
        return float(current / self.gm**2)


class GmCell:
    """icfia_gm at one corner, solved from the gm/ID tables."""

    def __init__(self, design, tables, corner, limits=corner_file.LIMITS):
        self.design = design
        self.groups = design["groups"]
        self.tables = tables
        entry = corner_file.load_corners(limits, [corner])[0]
        self.corner = corner
        self.vdd = float(entry["vdd"])
        self.kelvin = equations.kelvin(float(entry["temp"]))
        self.bias_current = float(design["bias_current_ua"]) * 1e-6
        self.reference = float(design["switch_reference_v"])
        self.folding_n = float(design["bench"]["folding_n_v"])
        self.folding_p = float(design["bench"]["folding_p_v"])
        self.body = self.groups["nmos_pair"].get("body", "source")
        if self.body not in BODIES:
            raise ModelError(f"icfia_gm: NMOS pair body {self.body!r} is not one of {', '.join(BODIES)}")
        self.diode = None

    # Device lookups

    def point(self, group, vgs, vds, quantities=grid.QUANTITIES, vsb=0.0, allow_flagged=False):
        """Return one finger's table point, with its body VSB below its source."""
        entry = self.groups[group]
        vgs = max(float(vgs), VGS_FLOOR)
        vds = min(max(float(vds), 0.0), VDS_CEILING)
        return self.tables.lookup(entry["device"], self.corner, entry["length_um"], entry["width_um"], vgs, vds, float(vsb), allow_flagged, quantities)

    def current(self, group, vgs, vds, vsb=0.0):
        """Return the drain pin current of a whole group.

        Flagged grid points are let through here, because the flag marks an
        unphysical gm/ID far below threshold, where the root searches pass
        through picoampere currents that decide nothing.
        """
        return float(self.groups[group]["fingers"]) * float(self.point(group, vgs, vds, ("id_terminal",), vsb, allow_flagged=True).id_terminal)

    def noise(self, group, vgs, vds, vsb=0.0):
        entry = self.groups[group]
        return self.tables.noise(entry["device"], self.corner, entry["length_um"], entry["width_um"], max(float(vgs), VGS_FLOOR), vds, float(vsb))

    def gamma(self, group, vgs, vds, vsb=0.0):
        return float(self.noise(group, vgs, vds, vsb).gamma)

    def nmos_body(self, source_n):
        """Return the NMOS pair's VSB, which is zero unless its body sits at VSS."""
        return float(source_n) if self.body == "vss" else 0.0

    # Branches

    def diode_voltage(self):
        """Solve the bias diode's source-gate voltage at the bias current, once."""
        if self.diode is None:
            self.diode = self.solve(lambda v: self.current("pmos_bias", v, v) - self.bias_current, 0.0, self.vdd, "bias diode")
        return self.diode

    def tail_current(self, diode_v, source_p):
        """Return the current of the tail through its cascode into a PMOS common source."""
        return self.current("pmos_tail", diode_v, self.vdd - self.tail_node(diode_v, source_p))

    def tail_node(self, diode_v, source_p):
        """Return the voltage between the tail and its cascode, whose gate sits at VREF and body at VDD."""
        if source_p >= self.vdd:
            return self.vdd

        def balance(node):
            cascode = self.current("tail_cascode", node - self.reference, node - source_p, self.vdd - node)
            return self.current("pmos_tail", diode_v, self.vdd - node) - cascode

        return self.solve(balance, source_p, self.vdd, "tail cascode")

    def switch_branch(self, source_p):
        """Return the switch current and the mirror diode voltage for a PMOS common source."""
        switch_vgs = source_p - self.reference
        if switch_vgs <= VGS_FLOOR:
            return 0.0, 0.0

        def balance(mirror_v):
            return self.current("nmos_mirror", mirror_v, mirror_v) - self.current("current_switch", switch_vgs, source_p - mirror_v)

        mirror_v = self.solve(balance, 0.0, source_p, "switch mirror")
        return self.current("nmos_mirror", mirror_v, mirror_v), mirror_v

    def pmos_pair_current(self, common_mode, source_p):
        return 2 * self.current("pmos_pair", source_p - common_mode, source_p - self.folding_p)

    def nmos_pair_current(self, common_mode, source_n):
        return 2 * self.current("nmos_pair", common_mode - source_n, self.folding_n - source_n, self.nmos_body(source_n))

    # Operating point

    def solve(self, function, low, high, what):
        try:
            return brentq(function, low, high, xtol=SOLVE_TOLERANCE)
        except ValueError as error:
            raise ModelError(f"icfia_gm at {self.corner}: cannot solve the {what} between {low:.3f} V and {high:.3f} V ({error})") from error

    def operating_point(self, common_mode, noise=False):
        """Solve both common sources at one input common mode with no differential input.

        The noise factors are read only when asked for, because the noise
        subgrid has no point near some biases of the idle pair inside the
        handover band.
        """
        diode_v = self.diode_voltage()

        # Share the tail between the PMOS pair and the switch
        def node_p(source_p):
            return self.tail_current(diode_v, source_p) - self.pmos_pair_current(common_mode, source_p) - self.switch_branch(source_p)[0]

        source_p = self.solve(node_p, self.folding_p, self.vdd, "PMOS common source")
        switch_current, mirror_v = self.switch_branch(source_p)

        # Balance the mirror output against the NMOS pair
        def node_n(source_n):
            return self.current("nmos_mirror", mirror_v, source_n) - self.nmos_pair_current(common_mode, source_n)

        # Leave the node at VSS where the idle NMOS pair carries less than the
        # mirror's leakage at zero VDS, because no root lies above it. Put it
        # at the drains where the idle pair's leakage exceeds the mirror's
        # over the whole range, which a pair with its body at VSS can do.
        source_n = 0.0
        if node_n(0.0) < 0:
            if node_n(self.folding_n) < 0:
                source_n = self.folding_n
            else:
                source_n = self.solve(node_n, 0.0, self.folding_n, "NMOS common source")

        nmos_vgs, nmos_vds = common_mode - source_n, self.folding_n - source_n
        pmos_vgs, pmos_vds = source_p - common_mode, source_p - self.folding_p
        nmos_vsb = self.nmos_body(source_n)
        nmos = self.point("nmos_pair", nmos_vgs, nmos_vds, vsb=nmos_vsb)
        pmos = self.point("pmos_pair", pmos_vgs, pmos_vds)
        nmos_side = self.nmos_pair_current(common_mode, source_n) / 2
        pmos_side = self.pmos_pair_current(common_mode, source_p) / 2
        return OperatingPoint(
            corner=self.corner,
            common_mode=float(common_mode),
            diode_v=diode_v,
            source_p=source_p,
            source_n=source_n,
            mirror_v=mirror_v,
            bias_current=self.bias_current,
            tail_current=self.tail_current(diode_v, source_p),
            switch_current=switch_current,
            nmos_side_current=nmos_side,
            pmos_side_current=pmos_side,
            gm_nmos=float(self.groups["nmos_pair"]["fingers"]) * float(nmos.gm),
            gm_pmos=float(self.groups["pmos_pair"]["fingers"]) * float(pmos.gm),
            kelvin=self.kelvin,
            gamma_nmos=self.pair_gamma("nmos_pair", nmos_vgs, nmos_vds, nmos_side, nmos_vsb) if noise else None,
            gamma_pmos=self.pair_gamma("pmos_pair", pmos_vgs, pmos_vds, pmos_side) if noise else None,
            nmos_bias=(nmos_vgs, nmos_vds, nmos_vsb),
            pmos_bias=(pmos_vgs, pmos_vds, 0.0),
        )

    def pair_gamma(self, group, vgs, vds, side_current, vsb=0.0):
        """Return a pair's noise factor, or zero where the pair carries next to nothing."""
        fingers = float(self.groups[group]["fingers"])
        if side_current / fingers < grid.NOISE_CURRENT_FLOOR:
            return 0.0
        return self.gamma(group, max(vgs, VGS_FLOOR), vds, vsb)

    # Flicker noise

    def pair_flicker(self, group, bias, side_current):
        """Return one side's flicker current density at 1 kHz, in A^2/Hz, and its exponent."""
        entry = self.groups[group]
        fingers = float(entry["fingers"])
        if side_current / fingers < grid.NOISE_CURRENT_FLOOR:
            return 0.0, 1.0
        vgs, vds, vsb = bias
        finger = self.point(group, vgs, vds, vsb=vsb)
        found = self.noise(group, vgs, vds, vsb)
        density = fingers * equations.flicker_current_noise(float(finger.gm), float(found.nf), entry["width_um"] * 1e-6, entry["length_um"] * 1e-6, grid.FLICKER_REFERENCE_HZ, float(found.exponent))
        return float(density), float(found.exponent)

    def flicker_corner(self, point):
        """Return the input-referred 1/f corner of the cell at a solved point, in Hz.

        Both sides of each conducting pair add their flicker and their
        thermal noise. The tail and the switch mirror move both sides
        together, so they do not reach the differential output.
        """
        if point.gamma_nmos is None:
            raise ModelError(f"icfia_gm at {self.corner}: the operating point at {point.common_mode:g} V was solved without noise")
        parts = [
            self.pair_flicker("nmos_pair", point.nmos_bias, point.nmos_side_current),
            self.pair_flicker("pmos_pair", point.pmos_bias, point.pmos_side_current),
        ]
        white = point.input_noise * point.gm**2

        def excess(log_frequency):
            frequency = 10.0**log_frequency
            flicker = sum(2 * density * (grid.FLICKER_REFERENCE_HZ / frequency) ** exponent for density, exponent in parts)
            return flicker - white

        if excess(0.0) <= 0:
            return 1.0
        return float(10.0 ** self.solve(excess, 0.0, 9.0, "1/f corner"))

    # Gate capacitance

    def input_capacitance(self, point):
        """Return the gate capacitance of one input, both pairs' sides together, in F."""
        nmos = self.point("nmos_pair", *point.nmos_bias[:2], vsb=point.nmos_bias[2])
        pmos = self.point("pmos_pair", *point.pmos_bias[:2])
        return float(self.groups["nmos_pair"]["fingers"] * nmos.cgg + self.groups["pmos_pair"]["fingers"] * pmos.cgg)

    # Folding-node headroom

    def with_folding(self, folding_n=None, folding_p=None):
        """Return the same cell with its folding nodes held elsewhere."""
        design = dict(self.design, bench=dict(self.design["bench"]))
        if folding_n is not None:
            design["bench"]["folding_n_v"] = float(folding_n)
        if folding_p is not None:
            design["bench"]["folding_p_v"] = float(folding_p)
        return GmCell(design, self.tables, self.corner)

    def headroom_top(self):
        """Return the lowest NMOS-pair drain voltage at the top rail that keeps Gm within its drop."""
        reference = self.with_folding(folding_n=self.vdd - HEADROOM_REFERENCE).operating_point(self.vdd).gm

        def shortfall(drain_v):
            return self.with_folding(folding_n=drain_v).operating_point(self.vdd).gm - (1 - HEADROOM_DROP) * reference

        return self.solve(shortfall, self.vdd / 2, self.vdd - HEADROOM_REFERENCE, "top headroom")

    def folding_top(self, limit_pct, gap=0.05):
        """Return the lowest NMOS-pair drain voltage at which the top rail change stays within a limit."""

        def excess(drain_v):
            cell = self.with_folding(folding_n=drain_v)
            return change_pct(cell.operating_point(self.vdd - gap), cell.operating_point(self.vdd)) - limit_pct

        low, high = self.headroom_top(), self.vdd - HEADROOM_REFERENCE
        if excess(high) > 0:
            raise ModelError(f"icfia_gm at {self.corner}: the top rail change exceeds {limit_pct:g}% at any NMOS-pair drain voltage")
        if excess(low) <= 0:
            return low
        return brentq(excess, low, high, xtol=FOLDING_TOLERANCE)

    def folding_bottom(self, limit_pct, gap=0.05):
        """Return the highest PMOS-pair drain voltage at which the bottom rail change stays within a limit."""

        def excess(drain_v):
            cell = self.with_folding(folding_p=drain_v)
            return change_pct(cell.operating_point(gap), cell.operating_point(0.0)) - limit_pct

        low, high = HEADROOM_REFERENCE, self.headroom_bottom()
        if excess(low) > 0:
            raise ModelError(f"icfia_gm at {self.corner}: the bottom rail change exceeds {limit_pct:g}% at any PMOS-pair drain voltage")
        if excess(high) <= 0:
            return high
        return brentq(excess, low, high, xtol=FOLDING_TOLERANCE)

    def headroom_bottom(self):
        """Return the highest PMOS-pair drain voltage at the bottom rail that keeps Gm within its drop."""
        reference = self.with_folding(folding_p=HEADROOM_REFERENCE).operating_point(0.0).gm

        def shortfall(drain_v):
            return self.with_folding(folding_p=drain_v).operating_point(0.0).gm - (1 - HEADROOM_DROP) * reference

        return self.solve(shortfall, HEADROOM_REFERENCE, self.vdd / 2, "bottom headroom")


# Figures of the sign-off bench

def change_pct(inner, rail):
    """Return the magnitude of the Gm change from the inner point to the rail, in percent."""
    return float(100 * abs(rail.gm / inner.gm - 1))


def figures(cell, top=None, gap=0.05, gain5_gap=0.33):
    """Return the predicted Gm, supply and rail figures of one corner."""
    top = cell.vdd if top is None else top
    points = {vcm: cell.operating_point(vcm, noise=vcm == top) for vcm in (0.0, gap, gain5_gap, cell.vdd / 2, top - gain5_gap, top - gap, top)}
    return {
        "points": points,
        "gm_mid_us": points[cell.vdd / 2].gm * 1e6,
        "supply_ua": max(point.supply_current for point in points.values()) * 1e6,
        "rail_gap_top_pct": change_pct(points[top - gap], points[top]),
        "rail_gap_bottom_pct": change_pct(points[gap], points[0.0]),
        "gain5_gap_top_pct": change_pct(points[top - gain5_gap], points[top]),
        "gain5_gap_bottom_pct": change_pct(points[gain5_gap], points[0.0]),
        "noise_top_nv2": points[top].input_noise * 1e18,
        "noise_top_shot_floor_nv2": points[top].input_noise_shot_floor * 1e18,
    }

