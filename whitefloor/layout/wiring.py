"""Wiring capacitance of matched nets in an extracted netlist."""

import argparse
import math
import pathlib
import re
import sys

# Magic names the pieces of a net NET__label..., so a node's net is the part
# of its name before the first double underscore.
PIECE_MARK = "__"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


class WiringError(ValueError):
    """An extracted netlist that cannot be read, or a net that it does not hold."""


def spice_number(text):
    """Return the value of a SPICE number such as 2.5e-15, 2.5f or 2.5fF, or None."""
    match = NUMBER.match(text)
    if not match:
        return None
    value = float(match[1])
    if match[2]:
        value *= SCALES[match[2].lower()]
    return value


def net_of(node):
    """Return the net that a node of an extracted netlist is a piece of."""
    return node.split(PIECE_MARK, 1)[0]


def cell_lines(text, cell, source):
    """Return (line number, line) of a cell's subcircuit body, with continuation lines joined."""
    lines = []
    inside = False
    found = False
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        fields = stripped.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if inside:
                raise WiringError(f"{source}:{number}: .subckt inside .subckt {cell}")
            if len(fields) >= 2 and fields[1] == cell:
                if found:
                    raise WiringError(f"{source}:{number}: second .subckt {cell}")
                inside = found = True
            continue
        if keyword == ".ends" and inside:
            inside = False
            continue
        if not inside:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise WiringError(f"{source}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    if not found:
        raise WiringError(f"{source}: no .subckt {cell}")
    if inside:
        raise WiringError(f"{source}: .subckt {cell} has no .ends")
    return lines


def read_capacitors(path, cell):
    """Return the capacitors of a cell in an extracted netlist as (name, node, node, farads)."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"{path}: cannot read the netlist: {error}") from error
    capacitors = []
    for number, line in cell_lines(text, cell, path):
        fields = line.split()
        if fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise WiringError(f"{path}:{number}: a capacitor needs two nodes and one value: {line}")
        value = spice_number(fields[3])
        if value is None or not math.isfinite(value):
            raise WiringError(f"{path}:{number}: unparsed capacitor value: {line}")
        if value < 0:
            raise WiringError(f"{path}:{number}: negative capacitor: {line}")
        capacitors.append((fields[0], fields[1], fields[2], value))
    if not capacitors:
        raise WiringError(f"{path}: .subckt {cell} holds no capacitor, so it was not extracted with parasitics")
    return capacitors


def net_totals(capacitors):
    """Return the total capacitance of every net to all other nets, and the count of capacitors inside one net.

    A capacitor between two pieces of one net is shorted by the net's own
    wiring and loads it with nothing.
    """
    totals = {}
    inside = 0
    for _, first, second, value in capacitors:
        a, b = net_of(first), net_of(second)
        if a == b:
            inside += 1
            continue
        totals[a] = totals.get(a, 0.0) + value
        totals[b] = totals.get(b, 0.0) + value
    return totals, inside


def mismatch_pct(first, second):
    """Return the difference of two capacitances in percent of the smaller."""
    smaller = min(first, second)
    if smaller <= 0:
        raise WiringError("a net without capacitance has no mismatch")
    return abs(first - second) / smaller * 100


def balance(path, cell, pairs):
    """Return the capacitance in fF of every net of the pairs and each pair's mismatch in percent.

    pairs maps a pair's name to its two nets. Raises WiringError for a net
    that no capacitor touches.
    """
    capacitors = read_capacitors(path, cell)
    totals, inside = net_totals(capacitors)
    print(f"wiring: {len(capacitors)} capacitors of {cell} on {len(totals)} nets, {inside} inside one net", flush=True)
    figures = {}
    for name, nets in pairs.items():
        for net in nets:
            if totals.get(net, 0.0) <= 0:
                raise WiringError(f"{path}: no capacitor of {cell} touches net {net}")
            figures[f"{net.lower()}_ff"] = totals[net] * 1e15
        figures[f"{name}_pct"] = mismatch_pct(totals[nets[0]], totals[nets[1]])
    return figures


def parse_pair(text):
    """Read a pair given as NAME=NET,NET."""
    name, _, nets = text.partition("=")
    nets = nets.split(",")
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or len(nets) != 2 or not all(nets) or nets[0] == nets[1]:
        raise argparse.ArgumentTypeError(f"a pair is NAME=NET,NET with two different nets, not {text!r}")
    return name, tuple(nets)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the wiring capacitance of matched nets and the mismatch of each pair.")
    parser.add_argument("netlist", help="netlist extracted with parasitics")
    parser.add_argument("--cell", required=True, help="subcircuit to read")
    parser.add_argument("--pair", type=parse_pair, action="append", required=True, help="NAME=NET,NET, once per pair")
    args = parser.parse_args(argv)
    pairs = dict(args.pair)
    if len(pairs) != len(args.pair):
        parser.error("two pairs share a name")
    print(f"wiring: reading {args.netlist}, cell {args.cell}", flush=True)
    try:
        figures = balance(args.netlist, args.cell, pairs)
    except WiringError as error:
        print(f"wiring: FAIL: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
