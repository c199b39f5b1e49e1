"""Agreement of the sizing tool with ngspice on a sized cell"""

import argparse
import pathlib
import re
import sys

from whitefloor import netlist as schematic
from whitefloor import spice
from whitefloor import corners as corner_file
from whitefloor.agreement import offset, operating
from whitefloor.tables.errors import TableError

DESIGN = spice.ROOT / "build" / "icfia" / "design.json"
NETLIST = spice.ROOT / "build" / "netlist" / "icfia_gm.spice"
OUT = spice.ROOT / "build" / "agreement"
CELL = "icfia_gm"


class PairError(ValueError):
    """A matched pair that the netlist or the operating points do not give."""


# Matched pairs at their operating points

def side(points, prefix, pair_name):
    """Return the operating points of one side's fingers, which must share their nodes."""
    pattern = re.compile(rf"{re.escape(prefix)}\d+$", re.IGNORECASE)
    fingers = [point for name, point in points.items() if pattern.match(name)]
    if not fingers:
        raise PairError(f"{pair_name}: no instance {prefix}N in the netlist")
    first = fingers[0]
    for point in fingers[1:]:
        nodes = (point.drain_v, point.gate_v, point.source_v, point.body_v)
        if any(abs(a - b) > 1e-6 for a, b in zip(nodes, (first.drain_v, first.gate_v, first.source_v, first.body_v))):
            raise PairError(f"{pair_name}: finger {point.instance.name} sits on other nodes than {first.instance.name}")
        if (point.instance.device, point.instance.width_um, point.instance.length_um) != (first.instance.device, first.instance.width_um, first.instance.length_um):
            raise PairError(f"{pair_name}: finger {point.instance.name} has another device or geometry than {first.instance.name}")
    return fingers


def pair_entries(result, design):
    """Return one pair-file entry per matched pair and corner, from the operating points of a run."""
    entries = []
    for name, declared in design["matched_pairs"].items():
        common_mode = float(declared["common_mode_v"])
        for corner in result.corners:
            points = result.operating_points(corner, common_mode)
            a = side(points, declared["a"], name)
            b = side(points, declared["b"], name)
            first, second = a[0], b[0]
            if (first.instance.device, first.instance.width_um, first.instance.length_um) != (second.instance.device, second.instance.width_um, second.instance.length_um):
                raise PairError(f"{name}: sides {declared['a']} and {declared['b']} differ in device or geometry")
            if abs(first.source_v - second.source_v) > 1e-6 or abs(first.body_v - second.body_v) > 1e-6:
                raise PairError(f"{name}: sides {declared['a']} and {declared['b']} do not share their source and body")
            entries.append({
                "name": name,
                "corner": corner,
                "device": first.instance.device,
                "width_um": first.instance.width_um,
                "length_um": first.instance.length_um,
                "fingers_a": len(a),
                "fingers_b": len(b),
                "gate_a_v": first.gate_v,
                "drain_a_v": first.drain_v,
                "drain_b_v": second.drain_v,
                "source_v": first.source_v,
                "body_v": first.body_v,
            })
    return entries


def write_pairs(path, entries, cell):
    """Write the pair file that the offset Monte Carlo and its comparison read."""
    lines = [f"# Matched pairs of {cell} at their operating points", "# Written by whitefloor.agreement.check. Do not edit.", ""]
    for entry in entries:
        lines.append("[[pair]]")
        for key, value in entry.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value!r}")
        lines.append("")
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    print(f"wrote {spice.relative(path)}", flush=True)
    return path


# Checks of the inputs

def statements(text):
    """Return the lines of a netlist that are not comments, which name the file they came from."""
    return [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def check_netlist(design_path, netlist_path, cell):
    """Fail unless the netlist is what the sized design renders, so that no hand edit goes unseen."""
    expected = statements(schematic.render(design_path, cell))
    try:
        found = statements(pathlib.Path(netlist_path).read_text())
    except OSError as error:
        raise PairError(f"cannot read the netlist {netlist_path}: {error}") from error
    if found != expected:
        raise PairError(f"{netlist_path} is not the netlist that {design_path} renders for {cell} (run make netlist)")


def spot_check(path, folder, tables):
    """Rerun the last block of the offset file under its seed, and return a failure message or None."""
    data = offset.load(path)
    index = len(data.runs) - 1
    run, listed = data.runs[index].run, data.runs[index].figure
    again = offset.rerun(data, index, folder, tables)
    print(f"agreement offset sigma: last block {run.name} reruns to {1e3 * again.sigma_v:.5f} mV, file {1e3 * listed.sigma_v:.5f} mV", flush=True)
    if abs(again.sigma_v / listed.sigma_v - 1) > offset.ROUNDING:
        return f"the last block of {spice.relative(path)} reruns to {1e3 * again.sigma_v:.5f} mV against {1e3 * listed.sigma_v:.5f} mV in the file"
    return None


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the sizing tool with ngspice on a sized cell: ID and gm of every finger, and offset sigma of every matched pair.")
    parser.add_argument("--design", default=DESIGN, help="design.json that the sizing tool wrote")
    parser.add_argument("--cell", default=CELL, help="cell to compare")
    parser.add_argument("--netlist", default=NETLIST, help="schematic netlist of the cell")
    parser.add_argument("--out", default=OUT, help="folder of the reports and the pair file")
    parser.add_argument("--offset-file", default=offset.DEFAULT_FILE, help="offset Monte Carlo file")
    parser.add_argument("--generate", action="store_true", help="run the offset Monte Carlo and write the offset file in place of comparing with it")
    parser.add_argument("--workers", type=int, help="ngspice runs at a time")
    parser.add_argument("--allow-uncommitted", action="store_true", help="generate although the files that make the offset decks have uncommitted changes, and say so in the file")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)

    # Name the commit before the operating points run, so that a tree with
    # uncommitted deck inputs fails at once.
    commit = None
    if args.generate:
        try:
            commit = offset.generator_commit(args.allow_uncommitted)
        except offset.OffsetError as error:
            print(f"agreement: error: {error}", file=sys.stderr)
            return 2
    try:
        design = operating.load_design(args.design, args.cell)
        if "matched_pairs" not in design:
            raise PairError(f"{args.design}: the cell lists no matched_pairs")
        check_netlist(args.design, args.netlist, args.cell)
        result = operating.run(args.design, args.netlist, run_dir=out / "operating", workers=args.workers, cell=args.cell)
        operating.report(result)
        operating.write_reports(result, out)
        pairs_path = write_pairs(out / "pairs.toml", pair_entries(result, design), args.cell)
    except (operating.AgreementError, PairError, spice.SpiceError, corner_file.CornerError, TableError, ValueError, OSError) as error:
        print(f"agreement: error: {error}", file=sys.stderr)
        return 2

    # Judge the offsets even where the operating points failed, and count an
    # offset part that cannot run as failed.
    try:
        if args.generate:
            pairs = offset.read_pairs(pairs_path)
            data = offset.generate(pairs, spice.relative(pairs_path), args.offset_file, out / "offset", workers=args.workers, commit=commit)
            verdicts, failures = offset.compare(pairs, data, offset.tables_for(), offset.mismatch_for(spice.models_path()))
        else:
            verdicts, failures = offset.check(pairs_path, args.offset_file)
            if not failures:
                message = spot_check(args.offset_file, out / "rerun", offset.tables_for())
                failures += [message] if message else []
    except (offset.OffsetError, spice.SpiceError, TableError, ValueError, OSError) as error:
        print(f"agreement offset sigma: cannot run: {error}", flush=True)
        verdicts, failures = [], [str(error)]
    offsets_passed = offset.passed(verdicts, failures)
    beyond = sum(not verdict.passes for verdict in verdicts)
    print(f"agreement offset sigma: {'PASS' if offsets_passed else 'FAIL'}, {beyond} of {len(verdicts)} comparisons beyond {100 * offset.BAR:g}%, {len(failures)} not compared", flush=True)
    if result.passed and offsets_passed:
        print(f"agreement: PASS on {args.cell}", flush=True)
        return 0
    print(f"agreement: FAIL on {args.cell}", flush=True)
    return 1


if __name__ == "__main__":
    sys.exit(main())
