"""Testbench decks from templates"""

import argparse
import sys

from whitefloor import design as parameters
from whitefloor import templating


def dut_nets(design):
    """Return the testbench nets on the cell's ports, in the schematic's port order."""
    return " ".join(port.lower() for port in design["ports"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a sign-off testbench from a cell's parameter file.")
    parser.add_argument("template", help="jinja2 testbench template")
    parser.add_argument("design", help="parameter file of the cell")
    parser.add_argument("output", help="deck to write")
    parser.add_argument("--cell", help="cell to read from a file of several")
    args = parser.parse_args(argv)
    try:
        design = parameters.read(args.design, args.cell)
        text = templating.render(args.template, design=design, dut=dut_nets(design), source=args.design)
    except ValueError as error:
        print(f"bench: error: {error}", file=sys.stderr)
        return 2
    templating.write(args.output, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
