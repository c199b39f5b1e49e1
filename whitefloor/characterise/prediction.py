"""icfia_gm against the sizing tool's prediction"""

import argparse
import json
import pathlib
import sys

from whitefloor import spice
from whitefloor import corners as corner_file
from whitefloor import design as parameters
from whitefloor.bench import dut_nets
from whitefloor.characterise import corners

ROOT = spice.ROOT
BENCH = ROOT / "benches" / "icfia_gm_prediction.spice.j2"
DESIGN = ROOT / "build" / "icfia" / "design.json"
RUN = ROOT / "build" / "characterise" / "prediction" / "runs"
CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")
GAP = 0.05
FREQUENCY = 1e3

# Agreement bars of the comparison
#
# Gm and supply current come from the same tables as the agreement test, so
# they hold to a few percent. The rail changes are differences of two Gm
# values within a percent of each other, so they are compared in absolute
# terms against a fraction of their row limit.
BARS = {"gm_mid_us": 0.03, "supply_ua": 0.02, "noise_top_nv2": 0.10}
RAIL_BAR_PCT = 0.02


class PredictionError(Exception):
    """A comparison that cannot run or whose output cannot be read."""


def common_modes(vdd):
    return [0.0, GAP, round(vdd / 2, 6), round(vdd - GAP, 6), vdd]


def run(netlist, design, corner_names, run_dir=RUN, environ=None):
    """Simulate the cell at each corner and return supply, Gm and white noise by common mode."""
    try:
        corner_list = corner_file.load_corners(corner_file.LIMITS, corner_names)
    except corner_file.CornerError as error:
        raise PredictionError(str(error)) from error
    results = {}
    for corner in corner_list:
        points = common_modes(float(corner["vdd"]))
        context = {
            "design": design,
            "dut": dut_nets(design),
            "common_modes": points,
            "noise_points": [points[0], points[2], points[-1]],
            "frequency": FREQUENCY,
        }
        kinds = ("supply", "gm", "noise")
        count = 2 * len(points) + 3
        try:
            output = corners.run(BENCH, [corner], netlist, run_dir, "prediction", kinds, count, context, environ)[corner["name"]]
        except (spice.SpiceError, corners.CharacterisationError) as error:
            raise PredictionError(str(error)) from error
        folder = pathlib.Path(run_dir) / corner["name"]
        figures = {"supply": {}, "gm": {}, "noise": {}}
        for kind in ("supply", "gm"):
            for point, value in output.records[kind]:
                figures[kind][round(point, 6)] = value
        for point, index in output.records["noise"]:
            figures["noise"][round(point, 6)] = white_noise(folder / f"noise_{int(index)}.raw")
        results[corner["name"]] = summarise(figures, float(corner["vdd"]))
    return results


def white_noise(path):
    """Sum every device's noise but its flicker part, and refer it to the input, in V^2/Hz."""
    try:
        vectors = spice.read_raw(path)
    except spice.SpiceError as error:
        raise PredictionError(str(error)) from error
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise PredictionError(f"{spice.relative(path)}: no {name}")
    names = set(vectors)
    parts = [name for name in names if name.startswith("onoise.") and name.rsplit(".", 1)[0] in names]
    if not parts:
        raise PredictionError(f"{spice.relative(path)}: no noise of single devices (the noise command needs a points-per-summary argument)")
    white = sum(float(vectors[name][0]) ** 2 for name in parts if not name.endswith(".1overf"))
    gain = float(vectors["onoise_spectrum"][0]) / float(vectors["inoise_spectrum"][0])
    return white / gain**2


def change_pct(inner, rail):
    return 100 * abs(rail / inner - 1)


def summarise(figures, vdd):
    """Return the simulated counterparts of the tool's predicted figures."""
    points = common_modes(vdd)
    for kind, needed in (("supply", points), ("gm", points), ("noise", [points[-1]])):
        missing = [point for point in needed if round(point, 6) not in figures[kind]]
        if missing:
            raise PredictionError(f"no {kind} at common mode {missing}")
    gm = figures["gm"]
    return {
        "gm_mid_us": gm[points[2]] * 1e6,
        "supply_ua": max(figures["supply"].values()) * 1e6,
        "rail_gap_top_pct": change_pct(gm[points[3]], gm[points[4]]),
        "rail_gap_bottom_pct": change_pct(gm[points[1]], gm[points[0]]),
        "noise_top_nv2": figures["noise"][points[-1]] * 1e18,
        "noise_nv2": {f"{point:.2f}": value * 1e18 for point, value in figures["noise"].items()},
    }


def compare(predicted, simulated):
    """Return one row per corner and figure: prediction, simulation, error and verdict."""
    rows = []
    for corner, figures in simulated.items():
        if corner not in predicted:
            raise PredictionError(f"design.json has no prediction at {corner}")
        for key in ("gm_mid_us", "supply_ua", "noise_top_nv2", "rail_gap_top_pct", "rail_gap_bottom_pct"):
            if key not in predicted[corner]:
                raise PredictionError(f"design.json has no {key} at {corner}")
            tool, spice_value = float(predicted[corner][key]), float(figures[key])
            if key in BARS:
                error = tool / spice_value - 1
                passed = abs(error) <= BARS[key]
            else:
                error = tool - spice_value
                passed = abs(error) <= RAIL_BAR_PCT
            rows.append((corner, key, tool, spice_value, error, passed))
    return rows


def print_rows(rows):
    for corner, key, tool, spice_value, error, passed in rows:
        unit = "%" if key in BARS else " points"
        shown = 100 * error if key in BARS else error
        print(f"{corner:8} {key:20} tool {tool:10.4f} ngspice {spice_value:10.4f} error {shown:+8.3f}{unit} {'ok' if passed else 'FAIL'}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare icfia_gm with the sizing tool's prediction.")
    parser.add_argument("--netlist", required=True, help="netlist of icfia_gm, schematic or extracted")
    parser.add_argument("--design", default=DESIGN, help="design.json that the sizing tool wrote")
    parser.add_argument("--corner", action="append", help="corner to run, every corner if left out")
    parser.add_argument("--out", default=RUN.parent, help="folder of the results")
    args = parser.parse_args(argv)
    try:
        design = parameters.read(args.design, "icfia_gm")
        if "predicted" not in design:
            raise PredictionError(f"{args.design}: no predicted figures (run make size)")
        simulated = run(args.netlist, design, args.corner or list(CORNERS), pathlib.Path(args.out) / "runs")
        rows = compare(design["predicted"], simulated)
    except (PredictionError, ValueError) as error:
        print(f"prediction: error: {error}", file=sys.stderr)
        return 2
    print_rows(rows)
    path = pathlib.Path(args.out) / "simulated.json"
    path.write_text(json.dumps(simulated, indent=2) + "\n")
    print(f"wrote {spice.relative(path)}")
    corners.write_table(pathlib.Path(args.out) / "comparison.csv", ("corner", "figure", "tool", "ngspice", "error", "passed"), rows)
    return 0 if all(row[-1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
