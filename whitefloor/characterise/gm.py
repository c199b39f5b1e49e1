"""Transconductance of icfia_gm"""

import argparse
import dataclasses
import pathlib
import sys

from whitefloor import design as parameters
from whitefloor import bench, spice
from whitefloor import corners as corner_file
from whitefloor.characterise import corners
from whitefloor.characterise.corners import CharacterisationError as GmError

ROOT = spice.ROOT
BENCH = ROOT / "benches" / "icfia_gm_gm.spice.j2"
BENCH_NAME = "gm_bench"
LIMITS = corner_file.LIMITS
DESIGN = ROOT / "build" / "icfia" / "design.json"
RUN = ROOT / "build" / "run" / "gm"
PLOT = ROOT / "doc" / "icfia_gm_gm.png"

CELL = "icfia_gm"

AC_FREQUENCY_HZ = 1.0

# Common modes of the figures
MID_VCM = 1.65
RAIL_STEPS = (
    ("top rail, feedback at 3.0 V", 3.0, 3.3),
    ("top rail, gain-5 tap at 2.97 V", 2.97, 3.3),
    ("bottom rail, tap at 0.33 V", 0.33, 0.0),
)

# Limits
HAND_TOLERANCE = 0.15
DC_TOLERANCE = 0.02

VCM_TOLERANCE = 1e-6


@dataclasses.dataclass(frozen=True)
class Sweep:
    name: str
    start: float
    stop: float
    step: float

    def points(self):
        count = round((self.stop - self.start) / self.step) + 1
        return [round(self.start + index * self.step, 9) for index in range(count)]


@dataclasses.dataclass(frozen=True)
class Plan:
    """Common-mode sweeps of .ac Gm, and the points of the .dc central difference that checks them."""

    sweeps: tuple
    dc_points: tuple

    def kinds(self):
        return tuple(sweep.name for sweep in self.sweeps) + ("dc_pos", "dc_neg")

    def point_count(self):
        return sum(len(sweep.points()) for sweep in self.sweeps) + 2 * len(self.dc_points)


PLAN = Plan(
    sweeps=(Sweep("coarse", 0.0, 3.3, 0.1), Sweep("fine", 0.0, 3.3, 0.01)),
    dc_points=(0.5, 3.0),
)


@dataclasses.dataclass
class Result:
    """Gm in siemens against common mode in volts, for one corner."""

    corner: str
    sweeps: dict
    dc: dict


@dataclasses.dataclass
class Figures:
    corner: str
    gm_mid: float
    rail_changes: list
    worst_step: tuple
    dc_checks: list


# Inputs

def load_design(path):
    """Read the parameter file and check the bench operating point."""
    try:
        design = parameters.read(path, "icfia_gm")
    except (KeyError, ValueError) as error:
        raise GmError(str(error)) from error
    for key in ("switch_reference_v", "bias_current_ua"):
        if not isinstance(design.get(key), (int, float)):
            raise GmError(f"{path}: no number under {key}")
    bench = design.get("bench")
    for key in ("folding_n_v", "folding_p_v", "differential_mv"):
        if not isinstance(bench, dict) or not isinstance(bench.get(key), (int, float)):
            raise GmError(f"{path}: no number under bench: {key}")
    return design


def differential_v(design):
    """Return the differential input of each sweep sign in volts."""
    return design["bench"]["differential_mv"] * 1e-3


def hand_gm_us(design, corner, path=DESIGN):
    """Return the hand-calculated Gm of a corner in uS from the parameter file."""
    hand = design.get("hand")
    table = hand.get("gm_us") if isinstance(hand, dict) else None
    value = table.get(corner) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise GmError(
            f"{path}: no hand-calculated Gm for corner {corner}, "
            f"expected a positive number under hand: gm_us: {corner}"
        )
    return float(value)


def check_netlist(path, ports):
    """Fail unless the netlist defines icfia_gm with the schematic's ports."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise GmError(f"{path}: netlist not found")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == CELL:
            found = tuple(field.upper() for field in fields[2:] if "=" not in field)
            if found != tuple(ports):
                raise GmError(f"{path}: {CELL} has ports {' '.join(found)}, expected {' '.join(ports)}")
            return
    raise GmError(f"{path}: no .subckt {CELL}")


# Bench

def bench_context(design, plan=PLAN):
    return {
        "design": design,
        "dut": bench.dut_nets(design),
        "differential_v": differential_v(design),
        "sweeps": plan.sweeps,
        "dc_points": plan.dc_points,
        "ac_frequency": AC_FREQUENCY_HZ,
    }


def run_corners(corner_list, netlist, design, run_dir=RUN, plan=PLAN, environ=None):
    """Run the Gm bench at every corner, side by side, and return Gm per corner."""
    check_netlist(netlist, design["ports"])
    outputs = corners.run(
        BENCH, corner_list, netlist, run_dir, BENCH_NAME, plan.kinds(), plan.point_count(),
        bench_context(design, plan), environ,
    )
    results = {}
    for name, output in outputs.items():
        source = spice.relative(output.log)
        results[name] = gm_from_output(output, plan, name, differential_v(design), source)
        print(f"{name}: read {sum(len(points) for points in results[name].sweeps.values())} ac points "
              f"and {len(results[name].dc)} dc points", flush=True)
    return results


# Output

def parse_log(text, plan, corner, differential, source="ngspice output"):
    """Read the whole output of one run and return Gm per common mode."""
    output = spice.read_output(text, BENCH_NAME, plan.kinds(), plan.point_count(), source)
    return gm_from_output(output, plan, corner, differential, source)


def gm_from_output(output, plan, corner, differential, source):
    """Turn the echoed .ac Gm and .dc currents of one run into Gm per common mode."""
    if corner is not None and output.header[:1] != [corner]:
        raise GmError(f"{source}: output of corner {' '.join(output.header[:1])}, expected {corner}")
    for kind, points in output.records.items():
        for values in points:
            if len(values) != 2:
                raise GmError(f"{source}: {kind} record {values} needs a common mode and a value")

    # Small-signal Gm per sweep
    sweeps = {}
    for sweep in plan.sweeps:
        grid = sweep.points()
        points = output.records[sweep.name]
        if len(points) != len(grid):
            raise GmError(f"{source}: {sweep.name} has {len(points)} points, expected {len(grid)}")
        for (vcm, _), expected in zip(points, grid):
            if abs(vcm - expected) > VCM_TOLERANCE:
                raise GmError(f"{source}: {sweep.name} has a point at {vcm} V where {expected} V was expected")
        sweeps[sweep.name] = [(expected, gm) for (_, gm), expected in zip(points, grid)]

    # Central difference of .dc operating points
    currents = {}
    for sign in ("pos", "neg"):
        kind = f"dc_{sign}"
        found = {}
        for vcm, value in output.records[kind]:
            match = [point for point in plan.dc_points if abs(point - vcm) <= VCM_TOLERANCE]
            if not match or match[0] in found:
                raise GmError(f"{source}: unexpected or repeated {kind} point at {vcm} V")
            found[match[0]] = value
        missing = [point for point in plan.dc_points if point not in found]
        if missing:
            raise GmError(f"{source}: no {kind} point at {missing} V")
        currents[sign] = found
    dc = {point: (currents["pos"][point] - currents["neg"][point]) / (2 * differential) for point in plan.dc_points}

    # Sign convention
    for name, points in sweeps.items():
        for vcm, gm in points:
            if gm <= 0:
                raise GmError(f"{source}: {name} Gm is {gm:.4g} S at {vcm} V, not positive")
    for vcm, gm in dc.items():
        if gm <= 0:
            raise GmError(f"{source}: dc Gm is {gm:.4g} S at {vcm} V, not positive")
    return Result(corner=corner, sweeps=sweeps, dc=dc)


# Figures

def gm_at(points, vcm):
    for point, gm in points:
        if abs(point - vcm) <= VCM_TOLERANCE:
            return gm
    raise GmError(f"no Gm at {vcm} V common mode")


def change_pct(points, inner, rail):
    """Return the change of Gm from an inner common mode to a rail, in percent."""
    return (gm_at(points, rail) / gm_at(points, inner) - 1) * 100


def step_pct(first, second):
    """Return the relative difference of two Gm values, over the smaller one, in percent."""
    return abs(first - second) / min(first, second) * 100


def worst_step(points):
    """Return the largest relative Gm change between neighbouring common modes."""
    ordered = sorted(points)
    if len(ordered) < 2:
        raise GmError("a step search needs at least two points")
    worst = None
    for (low, first), (high, second) in zip(ordered, ordered[1:]):
        step = step_pct(first, second)
        if worst is None or step > worst[0]:
            worst = (step, low, high)
    return worst


def hand_error(simulated, hand):
    return simulated / hand - 1


def hand_passes(simulated, hand, tolerance=HAND_TOLERANCE):
    return abs(hand_error(simulated, hand)) <= tolerance


def dc_passes(dc, ac, tolerance=DC_TOLERANCE):
    return abs(dc / ac - 1) <= tolerance


def figures(result):
    fine = result.sweeps["fine"]
    rail_changes = [(label, inner, rail, change_pct(fine, inner, rail)) for label, inner, rail in RAIL_STEPS]
    dc_checks = [(vcm, dc, gm_at(fine, vcm)) for vcm, dc in sorted(result.dc.items())]
    return Figures(
        corner=result.corner,
        gm_mid=gm_at(fine, MID_VCM),
        rail_changes=rail_changes,
        worst_step=worst_step(fine),
        dc_checks=dc_checks,
    )


# Reports

def print_table(results, sweep="coarse"):
    names = list(results)
    print(f"\nGm against input common mode ({sweep} sweep), uS")
    print(f"{'VCM V':>6}" + "".join(f"{name:>10}" for name in names))
    grid = [vcm for vcm, _ in results[names[0]].sweeps[sweep]]
    for index, vcm in enumerate(grid):
        print(f"{vcm:6.2f}" + "".join(f"{results[name].sweeps[sweep][index][1] * 1e6:10.3f}" for name in names), flush=True)


def write_csv(results, all_figures, out):
    out = pathlib.Path(out)
    names = list(results)
    for sweep in results[names[0]].sweeps:
        rows = [
            [f"{vcm:.3f}"] + [f"{results[name].sweeps[sweep][index][1] * 1e6:.5f}" for name in names]
            for index, (vcm, _) in enumerate(results[names[0]].sweeps[sweep])
        ]
        path = out / ("gm.csv" if sweep == "coarse" else f"gm_{sweep}.csv")
        corners.write_table(path, ["vcm_v"] + [f"gm_us_{name}" for name in names], rows)
    rows = []
    for item in all_figures:
        rows.append([item.corner, f"gm_at_{MID_VCM:.2f}v", f"{item.gm_mid * 1e6:.4f}", "uS"])
        for _, inner, rail, change in item.rail_changes:
            rows.append([item.corner, f"change_{inner:.2f}v_to_{rail:.2f}v", f"{change:.4f}", "%"])
        step, low, high = item.worst_step
        rows.append([item.corner, f"worst_10mv_step_{low:.2f}v_{high:.2f}v", f"{step:.4f}", "%"])
        for vcm, dc, ac in item.dc_checks:
            rows.append([item.corner, f"dc_over_ac_{vcm:.2f}v", f"{(dc / ac - 1) * 100:.4f}", "%"])
    corners.write_table(out / "gm_figures.csv", ["corner", "figure", "value", "unit"], rows)


def plot(results, path, netlist):
    """Plot Gm against common mode and its 10 mV steps at every corner."""
    curves = []
    steps = []
    for name, result in results.items():
        fine = result.sweeps["fine"]
        coarse = result.sweeps["coarse"]
        curves.append(corners.Series(name, [v for v, _ in fine], [g * 1e6 for _, g in fine]))
        curves.append(corners.Series(name, [v for v, _ in coarse], [g * 1e6 for _, g in coarse], markers=True))
        pairs = list(zip(fine, fine[1:]))
        steps.append(corners.Series(
            name, [low + 0.005 for (low, _), _ in pairs], [step_pct(first, second) for (_, first), (_, second) in pairs]
        ))
    title = f"icfia_gm transconductance against input common mode\n{spice.relative(netlist)}"
    corners.plot(path, title, "input common mode (V)", [("Gm (uS)", curves), ("10 mV step (%)", steps)], heights=(2, 1))


def print_figures(all_figures):
    print("\nGm change toward the rails")
    for item in all_figures:
        for label, inner, rail, change in item.rail_changes:
            print(f"{item.corner:>8}  {label}: {inner:.2f} V to {rail:.2f} V  {change:+.3f} %")

    print("\nLargest Gm change over one 10 mV step of common mode")
    for item in all_figures:
        step, low, high = item.worst_step
        print(f"{item.corner:>8}  {step:.3f} % between {low:.2f} V and {high:.2f} V")

    print(f"\nac Gm against a dc central difference, limit {DC_TOLERANCE * 100:.0f} %")
    passed = True
    for item in all_figures:
        for vcm, dc, ac in item.dc_checks:
            ok = dc_passes(dc, ac)
            passed &= ok
            print(f"{item.corner:>8}  {vcm:.2f} V  dc {dc * 1e6:8.3f} uS  ac {ac * 1e6:8.3f} uS  "
                  f"{(dc / ac - 1) * 100:+.3f} %  {'pass' if ok else 'FAIL'}")
    return passed


def check_hand(all_figures, design, design_path=DESIGN, hand_corners=None):
    """Print Gm at mid-supply against the hand calculation and return whether every corner passes."""
    print(f"\nGm at {MID_VCM} V against the hand calculation, limit {HAND_TOLERANCE * 100:.0f} %")
    simulated_corners = [item.corner for item in all_figures]
    for corner in hand_corners or ():
        if corner not in simulated_corners:
            raise GmError(f"hand comparison asked for corner {corner}, which was not simulated")
    rows = []
    for item in all_figures:
        if hand_corners and item.corner not in hand_corners:
            continue
        hand = hand_gm_us(design, item.corner, spice.relative(design_path))
        simulated = item.gm_mid * 1e6
        ok = hand_passes(simulated, hand)
        rows.append((item.corner, simulated, hand, ok))
        print(f"{item.corner:>8}  simulated {simulated:8.3f} uS  hand {hand:8.3f} uS  "
              f"{hand_error(simulated, hand) * 100:+.2f} %  {'pass' if ok else 'FAIL'}", flush=True)
    return rows


def characterise(netlist, corner_names, out, limits=LIMITS, design_path=DESIGN, run_dir=RUN, plot_path=PLOT):
    """Simulate every corner, print and write the table and figures, and return the figures."""
    corner_list = corner_file.load_corners(limits, corner_names)
    design = load_design(design_path)
    print(f"characterising {spice.relative(netlist)} at {', '.join(corner_names)}", flush=True)
    results = run_corners(corner_list, netlist, design, run_dir)
    print_table(results)
    all_figures = [figures(result) for result in results.values()]
    write_csv(results, all_figures, out)
    plot(results, plot_path, netlist)
    dc_ok = print_figures(all_figures)
    return design, all_figures, dc_ok


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gm of icfia_gm against input common mode.")
    parser.add_argument("--netlist", required=True, help="netlist that defines icfia_gm")
    parser.add_argument("--corner", action="append", required=True, help="corner name from the limits file")
    parser.add_argument("--out", required=True, help="folder for the CSV files")
    parser.add_argument("--limits", default=LIMITS, help="limits file with the corners")
    parser.add_argument("--design", default=DESIGN, help="design.json that the sizing tool wrote")
    parser.add_argument("--run", default=RUN, help="scratch folder for the ngspice runs")
    parser.add_argument("--plot", default=PLOT, help="plot to write")
    parser.add_argument("--hand", action="append", help="corner to compare with the hand calculation (default: every corner)")
    args = parser.parse_args(argv)
    try:
        design, all_figures, dc_ok = characterise(
            args.netlist, args.corner, args.out, args.limits, args.design, args.run, args.plot
        )
        rows = check_hand(all_figures, design, args.design, args.hand)
    except (GmError, corner_file.CornerError, spice.SpiceError, ValueError) as error:
        print(f"gm: error: {error}", file=sys.stderr)
        return 2
    passed = dc_ok and all(ok for *_, ok in rows)
    print(f"\ngm: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
