"""Mismatch constants from fixed-seed Monte Carlo, written to data/mismatch.toml"""

import argparse
import collections
import pathlib
import sys

import numpy as np

from whitefloor import spice
from whitefloor.data_file import inline, number, numbers, write
from whitefloor import corners as corner_file
from whitefloor.mismatch import constants, extract, runs
from whitefloor.mismatch.errors import MismatchError
from whitefloor.mismatch.kit import Kit

DEFAULT_FOLDER = spice.ROOT / "build" / "mismatch"
GENERATOR = "whitefloor.mismatch.build"

# Peak memory of the largest run, a PMOS block of 2,000 transistors, in bytes
RUN_MEMORY = 1.4e9


def workers_for_memory(cores, meminfo=pathlib.Path("/proc/meminfo")):
    """Return how many runs fit side by side in the cores and the memory that is free."""
    try:
        fields = dict(line.split(":", 1) for line in meminfo.read_text().splitlines() if ":" in line)
        available = int(fields["MemAvailable"].split()[0]) * 1024
    except (OSError, KeyError, ValueError):
        return max(1, cores)
    return max(1, min(cores, int(available // RUN_MEMORY)))


# Gathering

class Gathered:
    """Samples of every seed set, device and geometry, gathered run by run."""

    def __init__(self):
        self.threshold = collections.defaultdict(list)
        self.beta = collections.defaultdict(list)
        self.offset = collections.defaultdict(list)
        self.resistance = collections.defaultdict(list)
        self.run_figures = []

    def add(self, run, folder):
        path = pathlib.Path(folder) / run.folder_name
        if run.kind == "pairs":
            gate, first, second = extract.read_pairs(path / "pairs.raw", run.count, runs.sign(run.device))
            threshold, beta = extract.pair_differences(gate, first, second)
            key = (run.seed_set, run.device, run.width_um, run.length_um)
            self.threshold[key].append(threshold)
            self.beta[key].append(beta)
            self.offset[key].append(extract.pair_offsets(gate, first, second))
            figure = 1e3 * extract.spread(threshold).sigma
            print(f"mismatch {run.name}: sigma of the threshold difference {figure:.3f} mV over {run.count} pairs", flush=True)
        else:
            resistance = extract.read_resistors(path / "resistors.raw", run.count, runs.DRIVE_V)
            self.resistance[(run.seed_set, run.kind)].append(resistance)
            figure = 100 * extract.relative_spread(resistance).sigma
            print(f"mismatch {run.name}: relative sigma {figure:.4f}% over {run.count} {run.kind}", flush=True)
        self.run_figures.append((run, figure))

    def pairs(self, seed_set, device, width_um, length_um):
        key = (seed_set, device, width_um, length_um)
        if key not in self.threshold:
            raise MismatchError(f"no pair runs of {device} {width_um} x {length_um} um in seed set {seed_set}")
        return np.concatenate(self.threshold[key]), np.concatenate(self.beta[key]), np.concatenate(self.offset[key], axis=1)

    def resistors(self, seed_set, kind):
        if (seed_set, kind) not in self.resistance:
            raise MismatchError(f"no {kind} runs in seed set {seed_set}")
        return np.concatenate(self.resistance[(seed_set, kind)])


def summarise(gathered, unit):
    """Return the figures of the file: geometries and device constants by seed set, and the resistors."""
    summary = {"device": {}, "resistor": {}}
    for device, geometries in runs.GEOMETRIES.items():
        rows = []
        by_set = {}
        for seed_set in runs.SEED_SETS:
            spreads = {"c_vt": [], "c_beta": [], "c_offset": []}
            for width_um, length_um in geometries:
                threshold, beta, offset = gathered.pairs(seed_set, device, width_um, length_um)
                row = {
                    "width_um": width_um,
                    "length_um": length_um,
                    "seed_set": seed_set,
                    "threshold": extract.spread(1e3 * threshold),
                    "beta": extract.spread(100 * beta),
                    "offset": [extract.spread(1e3 * values) for values in offset],
                    "correlation": float(np.corrcoef(threshold, beta)[0, 1]),
                }
                rows.append(row)
                spreads["c_vt"].append(row["threshold"])
                spreads["c_beta"].append(row["beta"])
                spreads["c_offset"].append(row["offset"])
            areas = [width_um * length_um for width_um, length_um in geometries]
            by_set[seed_set] = {
                "c_vt": extract.law_constant(spreads["c_vt"], areas),
                "c_beta": extract.law_constant(spreads["c_beta"], areas),
                "c_offset": [extract.law_constant([item[index] for item in spreads["c_offset"]], areas) for index in range(len(extract.OFFSET_GM_ID))],
            }
        summary["device"][device] = {"law": runs.LAWS[device], "sets": by_set, "geometries": rows}
    by_set = {}
    for seed_set in runs.SEED_SETS:
        units = gathered.resistors(seed_set, "units")
        arrays = gathered.resistors(seed_set, "arrays")
        by_set[seed_set] = {
            "unit_ohm": float(np.mean(units)),
            "array_ohm": float(np.mean(arrays)),
            "unit": extract.relative_spread(units),
            "array": extract.relative_spread(arrays),
        }
    summary["resistor"][runs.RESISTOR] = {"sets": by_set, "unit": unit}
    return summary


# File

def file_text(summary, run_figures, kit, fingerprint, corner):
    """Return the text of data/mismatch.toml."""
    sets = list(runs.SEED_SETS)
    seeds = {seed_set: [run.seed for run, _ in run_figures if run.seed_set == seed_set] for seed_set in sets}
    unit = summary["resistor"][runs.RESISTOR]["unit"]
    lines = [
        f"# Mismatch constants of the {kit} devices at {corner['name']}, {corner['temp']} C",
        f"# Generated by {GENERATOR} (make mismatch) from benches/mismatch_pairs.spice.j2",
        "# and benches/mismatch_resistors.spice.j2. Do not edit.",
        "# Seeds: " + ", ".join(f"{seed_set} set {min(seeds[seed_set])} to {max(seeds[seed_set])}" for seed_set in sets)
        + ", one per run in the order of the run list at the end.",
        f"# Samples per seed set: {runs.PAIRS} pairs of each device geometry, {runs.UNITS} res_high_po units"
        f" and {runs.ARRAYS} arrays of {unit['series']} x {unit['parallel']} units.",
        "",
        f"format = {constants.FORMAT}",
        f'generator = "{GENERATOR}"',
        f'kit = "{kit}"',
        f'fingerprint = "{fingerprint}"',
        f'corner = "{corner["name"]}"',
        f'library = "{runs.library(corner)}"',
        f"temp = {number(float(corner['temp']))}",
        f"drain_v = {number(runs.DRAIN_V)}",
        f"window_gm_id = {numbers(extract.WINDOW)}",
        f"offset_gm_id = {numbers(extract.OFFSET_GM_ID)}",
        "seed_sets = [" + ", ".join(f'"{seed_set}"' for seed_set in sets) + "]",
    ]

    # Devices
    for device, figures in summary["device"].items():
        lines += ["", f"[device.{device}]", f'law = "{figures["law"]}"']
        if figures["law"] == "area":
            found = figures["sets"]
            lines += [
                f"c_vt_mv_um = {number(constants.mean([found[seed_set]['c_vt'][0] for seed_set in sets]))}",
                f"c_beta_pct_um = {number(constants.mean([found[seed_set]['c_beta'][0] for seed_set in sets]))}",
                "c_offset_mv_um = " + numbers(constants.mean([found[seed_set]["c_offset"][index][0] for seed_set in sets]) for index in range(len(extract.OFFSET_GM_ID))),
            ]
            for seed_set in sets:
                lines.append(f"{seed_set} = " + inline([
                    ("c_vt_mv_um", number(found[seed_set]["c_vt"][0])),
                    ("c_vt_error_mv_um", number(found[seed_set]["c_vt"][1])),
                    ("c_beta_pct_um", number(found[seed_set]["c_beta"][0])),
                    ("c_beta_error_pct_um", number(found[seed_set]["c_beta"][1])),
                    ("c_offset_mv_um", numbers(item[0] for item in found[seed_set]["c_offset"])),
                    ("c_offset_error_mv_um", numbers(item[1] for item in found[seed_set]["c_offset"])),
                ]))
        for width_um, length_um in runs.GEOMETRIES[device]:
            lines += ["", f"[[device.{device}.geometry]]", f"width_um = {number(width_um)}", f"length_um = {number(length_um)}"]
            for row in figures["geometries"]:
                if (row["width_um"], row["length_um"]) != (width_um, length_um):
                    continue
                lines.append(f"{row['seed_set']} = " + inline([
                    ("pairs", row["threshold"].count),
                    ("sigma_vt_mv", number(row["threshold"].sigma)),
                    ("sigma_vt_error_mv", number(row["threshold"].error)),
                    ("sigma_beta_pct", number(row["beta"].sigma)),
                    ("sigma_beta_error_pct", number(row["beta"].error)),
                    ("correlation", number(row["correlation"])),
                    ("sigma_offset_mv", numbers(item.sigma for item in row["offset"])),
                    ("sigma_offset_error_mv", numbers(item.error for item in row["offset"])),
                ]))

    # Resistor
    found = summary["resistor"][runs.RESISTOR]["sets"]
    lines += [
        "",
        f"[resistor.{runs.RESISTOR}]",
        f"width_um = {number(unit['width_um'])}",
        f"length_um = {number(unit['length_um'])}",
        f"series = {unit['series']}",
        f"parallel = {unit['parallel']}",
        f"unit_ohm = {number(constants.mean([found[seed_set]['unit_ohm'] for seed_set in sets]))}",
        f"array_ohm = {number(constants.mean([found[seed_set]['array_ohm'] for seed_set in sets]))}",
        f"unit_sigma_pct = {number(constants.mean([100 * found[seed_set]['unit'].sigma for seed_set in sets]))}",
        f"array_sigma_pct = {number(constants.mean([100 * found[seed_set]['array'].sigma for seed_set in sets]))}",
    ]
    for seed_set in sets:
        lines.append(f"{seed_set} = " + inline([
            ("units", found[seed_set]["unit"].count),
            ("unit_ohm", number(found[seed_set]["unit_ohm"])),
            ("unit_sigma_pct", number(100 * found[seed_set]["unit"].sigma)),
            ("unit_sigma_error_pct", number(100 * found[seed_set]["unit"].error)),
            ("arrays", found[seed_set]["array"].count),
            ("array_ohm", number(found[seed_set]["array_ohm"])),
            ("array_sigma_pct", number(100 * found[seed_set]["array"].sigma)),
            ("array_sigma_error_pct", number(100 * found[seed_set]["array"].error)),
        ]))

    # Runs
    lines += ["", "# Runs, with the sigma of each block: threshold difference in mV, or relative resistance in %", "[monte_carlo]", "runs = ["]
    for run, figure in run_figures:
        lines.append("  " + inline([
            ("seed_set", f'"{run.seed_set}"'),
            ("seed", run.seed),
            ("kind", f'"{run.kind}"'),
            ("device", f'"{run.device}"'),
            ("width_um", number(run.width_um)),
            ("length_um", number(run.length_um)),
            ("block", run.block),
            ("count", run.count),
            ("sigma", number(figure)),
        ]) + ",")
    lines.append("]")
    return "\n".join(lines) + "\n"


# Build

def run_and_gather(run_list, corner, models, unit, folder, workers=None, environ=None):
    """Run the decks side by side and gather their samples in the order of the list."""
    jobs = [runs.job(run, corner, models, unit, folder) for run in run_list]
    workers = workers or workers_for_memory(spice.cores())
    print(f"mismatch: {len(jobs)} runs, {workers} side by side", flush=True)
    try:
        spice.run_all(jobs, workers=workers, environ=environ)
    except spice.SpiceError as error:
        raise MismatchError(str(error)) from error
    gathered = Gathered()
    for run in run_list:
        gathered.add(run, folder)
    return gathered


def build(out_file=constants.DEFAULT_FILE, folder=DEFAULT_FOLDER, kit=spice.KIT, workers=None, environ=None):
    """Run every block of both seed sets and write the mismatch file."""
    try:
        corner = corner_file.load_corners(corner_file.LIMITS, [runs.CORNER])[0]
        models = spice.models_path(environ, kit)
    except (corner_file.CornerError, spice.SpiceError) as error:
        raise MismatchError(str(error)) from error
    unit = runs.divider_unit()
    run_list = runs.plan(unit)
    gathered = run_and_gather(run_list, corner, models, unit, pathlib.Path(folder) / "runs", workers, environ)
    summary = summarise(gathered, unit)
    text = file_text(summary, gathered.run_figures, kit, spice.model_fingerprint(models), corner)
    write(out_file, text, "mismatch")
    return pathlib.Path(out_file), Kit(models)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract the mismatch constants from fixed-seed Monte Carlo.")
    parser.add_argument("--out", default=str(constants.DEFAULT_FILE), help="mismatch file to write")
    parser.add_argument("--folder", default=str(DEFAULT_FOLDER), help="folder of the run folders")
    parser.add_argument("--kit", default=spice.KIT, help="kit under PDK_ROOT")
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs side by side")
    arguments = parser.parse_args(argv)
    try:
        path, kit = build(arguments.out, arguments.folder, arguments.kit, arguments.workers)
        data = constants.load(path)
        comparisons = constants.compare(data, kit)
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print(constants.comparison_table(comparisons), flush=True)
    for row in constants.seed_agreement(data):
        verdict = "agree" if row.agrees else "DISAGREE"
        print(f"mismatch: seed sets {verdict} on {row.name}: {row.first:.5g} and {row.second:.5g}, bound {row.bound:.3g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
