"""Transconductance of icfia_gm"""

import argparse
import csv
import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib

import jinja2

from whitefloor import design as parameters
from whitefloor import spice

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "icfia_gm_gm.spice.j2"
LIMITS = ROOT / "signoff" / "icfia.limits.toml"
DESIGN = ROOT / "design" / "icfia_gm.yaml"
RUN = ROOT / "build" / "run" / "gm"
PLOT = ROOT / "doc" / "icfia_gm_gm.png"

CELL = "icfia_gm"
PORTS = ("VDD", "VSS", "INP", "INN", "ONP", "ONN", "OPP", "OPN", "IBP", "VREF")
MODELS = pathlib.Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"

# Bench operating point
N_DRAIN_V = 2.9
P_DRAIN_V = 0.4

# Each sweep runs once at +Vd and once at -Vd, and Gm is their central difference.
DIFFERENTIAL_V = 0.5e-3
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
AC_TOLERANCE = 0.02

# ngspice carries on after most errors, so its log is searched for them.
LOG_FAULTS = re.compile(
    r"error|fatal|abort|no such|not found|can't|cannot|singular|too small|iteration limit|checkvalid",
    re.IGNORECASE,
)
VCM_TOLERANCE = 1e-6


class GmError(Exception):
    """A characterisation that cannot run or whose output cannot be read."""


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
    sweeps: tuple
    ac_points: tuple


PLAN = Plan(
    sweeps=(Sweep("coarse", 0.0, 3.3, 0.1), Sweep("fine", 0.0, 3.3, 0.01)),
    ac_points=(0.5, 3.0),
)


@dataclasses.dataclass
class Result:
    """Gm in siemens against common mode in volts, for one corner."""

    corner: str
    sweeps: dict
    ac: dict


@dataclasses.dataclass
class Figures:
    corner: str
    gm_mid: float
    rail_changes: list
    worst_step: tuple
    ac_checks: list


# Inputs

def load_corners(path, names):
    """Return the named corners of a limits file, in the order asked."""
    path = pathlib.Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GmError(f"{path}: cannot read the limits file: {error}") from error
    defined = {corner.get("name"): corner for corner in limits.get("corner", [])}
    if not names:
        raise GmError("no corner asked for")
    if len(set(names)) != len(names):
        raise GmError(f"a corner is asked for twice: {names}")
    corners = []
    for name in names:
        if name not in defined:
            raise GmError(f"{path}: no corner {name!r}, it defines {sorted(defined)}")
        corner = defined[name]
        for key in ("process", "temp", "vdd"):
            if key not in corner:
                raise GmError(f"{path}: corner {name} has no {key}")
        corners.append(corner)
    return corners


def load_design(path):
    try:
        design = parameters.read(path)
    except (KeyError, ValueError) as error:
        raise GmError(str(error)) from error
    for key in ("switch_reference_v", "bias_current_ua"):
        if not isinstance(design.get(key), (int, float)):
            raise GmError(f"{path}: no number under {key}")
    return design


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


def models_path(environ=None):
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT")
    if not root:
        raise GmError("PDK_ROOT is not set")
    path = pathlib.Path(root) / MODELS
    if not path.is_file():
        raise GmError(f"no sky130A model library at {path}")
    return path


def check_netlist(path):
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
            ports = tuple(field.upper() for field in fields[2:] if "=" not in field)
            if ports != PORTS:
                raise GmError(f"{path}: {CELL} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
            return
    raise GmError(f"{path}: no .subckt {CELL}")


# Bench

def render_bench(corner, models, netlist, design, plan=PLAN):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(BENCH.parent),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    template = environment.get_template(BENCH.name)
    return template.render(
        corner=corner["name"],
        process=corner["process"],
        temp=corner["temp"],
        vdd=corner["vdd"],
        models=pathlib.Path(models).as_posix(),
        netlist=pathlib.Path(netlist).resolve().as_posix(),
        bias_a=f"{design['bias_current_ua'] * 1e-6:.6e}",
        vref=design["switch_reference_v"],
        n_drain_v=N_DRAIN_V,
        p_drain_v=P_DRAIN_V,
        differential_v=DIFFERENTIAL_V,
        sweeps=plan.sweeps,
        ac_points=plan.ac_points,
        ac_frequency=AC_FREQUENCY_HZ,
    )


def run_corners(corners, netlist, design, run_dir=RUN, plan=PLAN, environ=None):
    """Run one ngspice process per corner, side by side, and parse each log."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise GmError("ngspice is not on the PATH")
    models = models_path(environ)
    check_netlist(netlist)
    environment = spice.environment(environ)

    # Start every corner
    runs = []
    try:
        for corner in corners:
            folder = spice.prepare_folder(pathlib.Path(run_dir) / corner["name"])
            (folder / "gm.spice").write_text(render_bench(corner, models, netlist, design, plan))
            # Keep stderr apart, because its unbuffered progress lines would land inside records.
            log = folder / "gm.log"
            with open(log, "w") as stream, open(log.with_suffix(".err"), "w") as errors:
                process = subprocess.Popen(
                    [ngspice, "-b", "gm.spice"],
                    cwd=folder,
                    stdin=subprocess.DEVNULL,
                    stdout=stream,
                    stderr=errors,
                    env=environment,
                )
            runs.append((corner["name"], process, log, time.monotonic()))
            print(f"{corner['name']}: ngspice started in {relative(folder)}", flush=True)

        # Wait for all of them
        failures = []
        for name, process, log, start in runs:
            code = process.wait()
            print(f"{name}: ngspice finished with exit code {code} after {time.monotonic() - start:.1f} s", flush=True)
            if code != 0:
                failures.append(f"{name}: ngspice exited with code {code}, see {relative(log)}")
    finally:
        for _, process, _, _ in runs:
            if process.poll() is None:
                process.kill()
                process.wait()
    if failures:
        raise GmError("; ".join(failures))

    # Parse every log
    results = {}
    for name, _, log, _ in runs:
        errors = log.with_suffix(".err")
        check_faults(errors.read_text(), relative(errors))
        results[name] = parse_log(log.read_text(), plan, name, source=relative(log))
        print(f"{name}: read {sum(len(points) for points in results[name].sweeps.values())} sweep points "
              f"and {len(results[name].ac)} ac points", flush=True)
    return results


# Output parser

def check_faults(text, source):
    """Fail on any line of ngspice's error stream that reports a fault."""
    for number, line in enumerate(text.splitlines(), 1):
        if LOG_FAULTS.search(line):
            raise GmError(f"{source}:{number}: ngspice reported: {line.strip()}")


def parse_log(text, plan=PLAN, corner=None, source="ngspice output"):
    """Read the differential currents that the bench echoes and return Gm per common mode."""
    kinds = {f"{sweep.name}_{sign}" for sweep in plan.sweeps for sign in ("pos", "neg")} | {"ac"}
    records = {kind: [] for kind in kinds}
    begun = ended = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] not in kinds and LOG_FAULTS.search(line):
            raise GmError(f"{source}:{number}: ngspice reported: {line.strip()}")
        if fields[0] == "gm_bench":
            if fields[1:2] == ["begin"]:
                if corner is not None and fields[2:3] != [corner]:
                    raise GmError(f"{source}:{number}: output of corner {' '.join(fields[2:3])}, expected {corner}")
                begun = True
            elif fields[1:] == ["end"]:
                ended = True
            else:
                raise GmError(f"{source}:{number}: unparsed line: {line.strip()}")
            continue
        if fields[0] not in kinds:
            continue
        if not begun or ended:
            raise GmError(f"{source}:{number}: record outside the bench's output: {line.strip()}")
        try:
            if len(fields) != 3:
                raise ValueError
            vcm, value = float(fields[1]), float(fields[2])
        except ValueError:
            raise GmError(f"{source}:{number}: unparsed line: {line.strip()}") from None
        if not (math.isfinite(vcm) and math.isfinite(value)):
            raise GmError(f"{source}:{number}: not a finite number: {line.strip()}")
        records[fields[0]].append((vcm, value))
    if not begun:
        raise GmError(f"{source}: no bench output (begin line missing)")
    if not ended:
        raise GmError(f"{source}: output is truncated (end line missing)")

    # Central difference per sweep
    sweeps = {}
    for sweep in plan.sweeps:
        grid = sweep.points()
        currents = {}
        for sign in ("pos", "neg"):
            kind = f"{sweep.name}_{sign}"
            points = records[kind]
            if len(points) != len(grid):
                raise GmError(f"{source}: {kind} has {len(points)} points, expected {len(grid)}")
            for (vcm, _), expected in zip(points, grid):
                if abs(vcm - expected) > VCM_TOLERANCE:
                    raise GmError(f"{source}: {kind} has a point at {vcm} V where {expected} V was expected")
            currents[sign] = [current for _, current in points]
        gm = [(pos - neg) / (2 * DIFFERENTIAL_V) for pos, neg in zip(currents["pos"], currents["neg"])]
        sweeps[sweep.name] = list(zip(grid, gm))

    # Small-signal points
    ac = {}
    for vcm, value in records["ac"]:
        match = [point for point in plan.ac_points if abs(point - vcm) <= VCM_TOLERANCE]
        if not match or match[0] in ac:
            raise GmError(f"{source}: unexpected or repeated ac point at {vcm} V")
        ac[match[0]] = value
    missing = [point for point in plan.ac_points if point not in ac]
    if missing:
        raise GmError(f"{source}: no ac point at {missing} V")

    # Sign convention
    for name, points in sweeps.items():
        for vcm, gm in points:
            if gm <= 0:
                raise GmError(f"{source}: {name} Gm is {gm:.4g} S at {vcm} V, not positive")
    for vcm, gm in ac.items():
        if gm <= 0:
            raise GmError(f"{source}: ac Gm is {gm:.4g} S at {vcm} V, not positive")
    return Result(corner=corner, sweeps=sweeps, ac=ac)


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


def ac_passes(dc, ac, tolerance=AC_TOLERANCE):
    return abs(dc / ac - 1) <= tolerance


def figures(result):
    fine = result.sweeps["fine"]
    rail_changes = [(label, inner, rail, change_pct(fine, inner, rail)) for label, inner, rail in RAIL_STEPS]
    ac_checks = [(vcm, gm_at(fine, vcm), ac) for vcm, ac in sorted(result.ac.items())]
    return Figures(
        corner=result.corner,
        gm_mid=gm_at(fine, MID_VCM),
        rail_changes=rail_changes,
        worst_step=worst_step(fine),
        ac_checks=ac_checks,
    )


# Reports

def relative(path):
    path = pathlib.Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def print_table(results, sweep="coarse"):
    names = list(results)
    print(f"\nGm against input common mode ({sweep} sweep), uS")
    print(f"{'VCM V':>6}" + "".join(f"{name:>10}" for name in names))
    grid = [vcm for vcm, _ in results[names[0]].sweeps[sweep]]
    for index, vcm in enumerate(grid):
        print(f"{vcm:6.2f}" + "".join(f"{results[name].sweeps[sweep][index][1] * 1e6:10.3f}" for name in names), flush=True)


def write_csv(results, all_figures, out):
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    names = list(results)
    for sweep in results[names[0]].sweeps:
        path = out / ("gm.csv" if sweep == "coarse" else f"gm_{sweep}.csv")
        with open(path, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["vcm_v"] + [f"gm_us_{name}" for name in names])
            for index, (vcm, _) in enumerate(results[names[0]].sweeps[sweep]):
                writer.writerow([f"{vcm:.3f}"] + [f"{results[name].sweeps[sweep][index][1] * 1e6:.5f}" for name in names])
        print(f"wrote {relative(path)}")
    path = out / "gm_figures.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "figure", "value", "unit"])
        for item in all_figures:
            writer.writerow([item.corner, f"gm_at_{MID_VCM:.2f}v", f"{item.gm_mid * 1e6:.4f}", "uS"])
            for _, inner, rail, change in item.rail_changes:
                writer.writerow([item.corner, f"change_{inner:.2f}v_to_{rail:.2f}v", f"{change:.4f}", "%"])
            step, low, high = item.worst_step
            writer.writerow([item.corner, f"worst_10mv_step_{low:.2f}v_{high:.2f}v", f"{step:.4f}", "%"])
            for vcm, dc, ac in item.ac_checks:
                writer.writerow([item.corner, f"dc_over_ac_{vcm:.2f}v", f"{(dc / ac - 1) * 100:.4f}", "%"])
    print(f"wrote {relative(path)}")


def plot(results, path, netlist):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 6), height_ratios=(2, 1))
    for name, result in results.items():
        fine = result.sweeps["fine"]
        coarse = result.sweeps["coarse"]
        line, = top.plot([v for v, _ in fine], [g * 1e6 for _, g in fine], label=name)
        top.plot([v for v, _ in coarse], [g * 1e6 for _, g in coarse], "o", markersize=3, color=line.get_color())
        steps = [(low + 0.005, step_pct(first, second)) for (low, first), (_, second) in zip(fine, fine[1:])]
        bottom.plot([v for v, _ in steps], [s for _, s in steps], color=line.get_color())
    top.set_ylabel("Gm (uS)")
    top.set_title(f"icfia_gm transconductance against input common mode\n{relative(netlist)}", fontsize=10)
    top.grid(True, alpha=0.3)
    top.legend()
    bottom.set_ylabel("10 mV step (%)")
    bottom.set_xlabel("input common mode (V)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    print(f"wrote {relative(path)}")


def print_figures(all_figures):
    print("\nGm change toward the rails")
    for item in all_figures:
        for label, inner, rail, change in item.rail_changes:
            print(f"{item.corner:>8}  {label}: {inner:.2f} V to {rail:.2f} V  {change:+.3f} %")

    print("\nLargest Gm change over one 10 mV step of common mode")
    for item in all_figures:
        step, low, high = item.worst_step
        print(f"{item.corner:>8}  {step:.3f} % between {low:.2f} V and {high:.2f} V")

    print(f"\nDC central difference against ac Gm, limit {AC_TOLERANCE * 100:.0f} %")
    passed = True
    for item in all_figures:
        for vcm, dc, ac in item.ac_checks:
            ok = ac_passes(dc, ac)
            passed &= ok
            print(f"{item.corner:>8}  {vcm:.2f} V  dc {dc * 1e6:8.3f} uS  ac {ac * 1e6:8.3f} uS  "
                  f"{(dc / ac - 1) * 100:+.3f} %  {'pass' if ok else 'FAIL'}")
    return passed


def check_hand(all_figures, design, design_path=DESIGN, corners=None):
    """Print Gm at mid-supply against the hand calculation and return whether every corner passes."""
    print(f"\nGm at {MID_VCM} V against the hand calculation, limit {HAND_TOLERANCE * 100:.0f} %")
    simulated_corners = [item.corner for item in all_figures]
    for corner in corners or ():
        if corner not in simulated_corners:
            raise GmError(f"hand comparison asked for corner {corner}, which was not simulated")
    rows = []
    for item in all_figures:
        if corners and item.corner not in corners:
            continue
        hand = hand_gm_us(design, item.corner, relative(design_path))
        simulated = item.gm_mid * 1e6
        ok = hand_passes(simulated, hand)
        rows.append((item.corner, simulated, hand, ok))
        print(f"{item.corner:>8}  simulated {simulated:8.3f} uS  hand {hand:8.3f} uS  "
              f"{hand_error(simulated, hand) * 100:+.2f} %  {'pass' if ok else 'FAIL'}", flush=True)
    return rows


def characterise(netlist, corner_names, out, limits=LIMITS, design_path=DESIGN, run_dir=RUN, plot_path=PLOT):
    """Simulate every corner, print and write the table and figures, and return the figures."""
    corners = load_corners(limits, corner_names)
    design = load_design(design_path)
    print(f"characterising {relative(netlist)} at {', '.join(corner_names)}", flush=True)
    results = run_corners(corners, netlist, design, run_dir)
    print_table(results)
    all_figures = [figures(result) for result in results.values()]
    write_csv(results, all_figures, out)
    plot(results, plot_path, netlist)
    ac_ok = print_figures(all_figures)
    return design, all_figures, ac_ok


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gm of icfia_gm against input common mode.")
    parser.add_argument("--netlist", required=True, help="netlist that defines icfia_gm")
    parser.add_argument("--corner", action="append", required=True, help="corner name from the limits file")
    parser.add_argument("--out", required=True, help="folder for the CSV files")
    parser.add_argument("--limits", default=LIMITS, help="limits file with the corners")
    parser.add_argument("--design", default=DESIGN, help="parameter file of icfia_gm")
    parser.add_argument("--run", default=RUN, help="scratch folder for the ngspice runs")
    parser.add_argument("--plot", default=PLOT, help="plot to write")
    parser.add_argument("--hand", action="append", help="corner to compare with the hand calculation (default: every corner)")
    args = parser.parse_args(argv)
    try:
        design, all_figures, ac_ok = characterise(
            args.netlist, args.corner, args.out, args.limits, args.design, args.run, args.plot
        )
        rows = check_hand(all_figures, design, args.design, args.hand)
    except GmError as error:
        print(f"gm: error: {error}", file=sys.stderr)
        return 2
    passed = ac_ok and all(ok for *_, ok in rows)
    print(f"\ngm: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
