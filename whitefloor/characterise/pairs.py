"""Gm of each input pair of icfia_gm alone against the hand calculation"""

import argparse
import dataclasses
import sys

from whitefloor import bench, hand, model_cards, spice
from whitefloor import corners as corner_file
from whitefloor.characterise import corners
from whitefloor.characterise import gm
from whitefloor.characterise.corners import CharacterisationError as PairError

ROOT = spice.ROOT
BENCH = ROOT / "benches" / "icfia_gm_pairs.spice.j2"
BENCH_NAME = "pair_bench"
KINDS = ("current", "gm")
DESIGN = gm.DESIGN
RUN = ROOT / "build" / "run" / "pairs"
AC_FREQUENCY_HZ = 1.0

# Limits
HAND_TOLERANCE = gm.HAND_TOLERANCE
IDLE_FRACTION = 0.01

VCM_TOLERANCE = 1e-6


@dataclasses.dataclass(frozen=True)
class PairPoint:
    """One pair alone at its rail: its side currents, the idle pair's and the cell's Gm."""

    corner: str
    group: str
    vcm: float
    side_currents: tuple
    idle_currents: tuple
    gm: float

    @property
    def half_tail(self):
        return sum(self.side_currents) / 2


def common_modes(vdd):
    """Return the common mode of each pair: the NMOS pair at VDD, the PMOS pair at 0 V."""
    return {"nmos_pair": float(vdd), "pmos_pair": 0.0}


# Runs

def run_corners(corner_list, netlist, design, run_dir=RUN, environ=None):
    """Run the pair bench at every corner, side by side, and return each pair's point per corner."""
    gm.check_netlist(netlist, design["ports"])
    supplies = {float(corner["vdd"]) for corner in corner_list}
    if len(supplies) != 1:
        raise PairError(f"the corners run at supplies {sorted(supplies)} V, one bench needs one")
    points = common_modes(supplies.pop())
    context = {
        "design": design,
        "dut": bench.dut_nets(design),
        "common_modes": list(points.values()),
        "ac_frequency": AC_FREQUENCY_HZ,
    }
    outputs = corners.run(
        BENCH, corner_list, netlist, run_dir, BENCH_NAME, KINDS, 2 * len(points), context, environ,
    )
    results = {}
    for name, output in outputs.items():
        results[name] = pair_points(output, points, name, spice.relative(output.log))
        print(f"{name}: read {len(results[name])} pair points", flush=True)
    return results


# Output

def parse_log(text, vdd, corner, source="ngspice output"):
    """Read the whole output of one run and return its pair points."""
    output = spice.read_output(text, BENCH_NAME, KINDS, 2 * len(common_modes(vdd)), source)
    return pair_points(output, common_modes(vdd), corner, source)


def record(records, kind, vcm, width, source):
    """Return the values after the common mode of the one record of a kind at vcm."""
    found = [values for values in records[kind] if abs(values[0] - vcm) <= VCM_TOLERANCE]
    if len(found) != 1:
        raise PairError(f"{source}: {len(found)} {kind} records at {vcm} V, expected one")
    if len(found[0]) != width + 1:
        raise PairError(f"{source}: {kind} record {found[0]} needs a common mode and {width} values")
    return found[0][1:]


def pair_points(output, points, corner, source):
    """Turn the records of one run into a point for each pair, checking the other pair is idle."""
    if output.header[:1] != [corner]:
        raise PairError(f"{source}: output of corner {' '.join(output.header[:1])}, expected {corner}")
    results = {}
    for group, vcm in points.items():
        nmos_a, nmos_b, pmos_a, pmos_b = record(output.records, "current", vcm, 4, source)
        (value,) = record(output.records, "gm", vcm, 1, source)
        sides, idle = ((nmos_a, nmos_b), (pmos_a, pmos_b)) if group == "nmos_pair" else ((pmos_a, pmos_b), (nmos_a, nmos_b))
        if min(sides) <= 0:
            raise PairError(f"{source}: {group} at {vcm} V carries {sides[0]:.4g} A and {sides[1]:.4g} A, not both positive")
        if value <= 0:
            raise PairError(f"{source}: Gm is {value:.4g} S at {vcm} V, not positive")
        if abs(sum(idle)) > IDLE_FRACTION * sum(sides):
            raise PairError(
                f"{source}: at {vcm} V the other pair carries {sum(idle):.4g} A against {sum(sides):.4g} A, "
                f"more than {IDLE_FRACTION:.0%}, so {group} is not alone"
            )
        results[group] = PairPoint(corner, group, vcm, tuple(sides), tuple(idle), value)
    return results


# Comparison

def hand_figures(design, point, environ=None):
    """Return the hand figures of a pair at the half tail that the simulation gave it."""
    try:
        return hand.pair_gm(design, point.group, point.corner, point.half_tail, environ)
    except (model_cards.ModelCardError, corner_file.CornerError, spice.SpiceError) as error:
        raise PairError(f"hand calculation of {point.group} at {point.corner}: {error}") from error


def compare(design, results, environ=None):
    """Print every pair against its hand figure and return (corner, group, simulated, hand, passed) rows."""
    print(f"\nGm of each pair alone against the hand calculation, limit {HAND_TOLERANCE * 100:.0f} %")
    rows = []
    for corner, points in results.items():
        for group, point in points.items():
            figures = hand_figures(design, point, environ)
            simulated = point.gm * 1e6
            passed = gm.hand_passes(simulated, figures["gm_us"])
            rows.append((corner, group, simulated, figures["gm_us"], passed))
            print(f"{corner:>8}  {group} at {point.vcm:.2f} V  half tail {point.half_tail * 1e6:.3f} uA  "
                  f"bin {figures['model']}  simulated {simulated:8.3f} uS  hand {figures['gm_us']:8.3f} uS  "
                  f"{gm.hand_error(simulated, figures['gm_us']) * 100:+.2f} %  {'pass' if passed else 'FAIL'}", flush=True)
    return rows


def print_hand_table(design, results, environ=None):
    """Print the intermediate values of every hand figure."""
    keys = ("model", "leff_um", "weff_um", "k1", "u0", "toxe", "ndep", "ute", "slope", "mu_cox_ua",
            "specific_current_ua", "inversion", "gm_over_id", "gm_us")
    print("\nHand calculation of each pair side")
    for corner, points in results.items():
        for group, point in points.items():
            figures = hand_figures(design, point, environ)
            values = ", ".join(f"{key} {figures[key]}" if isinstance(figures[key], str) else f"{key} {figures[key]:.5g}" for key in keys)
            print(f"{corner:>8}  {group}: {values}", flush=True)


def characterise(netlist, corner_names, design_path=DESIGN, run_dir=RUN, limits=corner_file.LIMITS, environ=None):
    """Simulate every corner and return the design, the pair points and the comparison rows."""
    corner_list = corner_file.load_corners(limits, corner_names)
    design = gm.load_design(design_path)
    print(f"simulating each pair of {spice.relative(netlist)} alone at {', '.join(corner_names)}", flush=True)
    results = run_corners(corner_list, netlist, design, run_dir, environ)
    print_hand_table(design, results, environ)
    rows = compare(design, results, environ)
    return design, results, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gm of each input pair of icfia_gm alone against the hand calculation.")
    parser.add_argument("--netlist", required=True, help="netlist that defines icfia_gm")
    parser.add_argument("--corner", action="append", required=True, help="corner name from the limits file")
    parser.add_argument("--design", default=DESIGN, help="design.json that the sizing tool wrote")
    parser.add_argument("--run", default=RUN, help="scratch folder for the ngspice runs")
    parser.add_argument("--limits", default=corner_file.LIMITS, help="limits file with the corners")
    args = parser.parse_args(argv)
    try:
        _, _, rows = characterise(args.netlist, args.corner, args.design, args.run, args.limits)
    except (PairError, corner_file.CornerError, spice.SpiceError, model_cards.ModelCardError, ValueError) as error:
        print(f"pairs: error: {error}", file=sys.stderr)
        return 2
    passed = all(row[-1] for row in rows)
    print(f"\npairs: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
