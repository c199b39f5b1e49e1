"""Sign-off decks run straight in ngspice, for the tests of what they compute"""

import pathlib
import re
import shutil
import subprocess
import time

from whitefloor import spice

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class DeckError(Exception):
    """A sign-off deck that fails, or whose figures cannot be read."""


def compose(deck, netlist, corner=None, models=None, parameters=None):
    """Return a runnable deck: the sign-off deck with the models, corner, parameters and cells that signoff would add."""
    lines = deck.splitlines()
    header = [lines[0]]
    if corner is not None:
        header += [f".lib {models} {corner['process']}", f".temp {corner['temp']}"]
    values = {"vdd": corner["vdd"] if corner else 3.3, **(parameters or {})}
    header += [f".param {name}={value}" for name, value in values.items()]
    header.append(f".include {pathlib.Path(netlist).resolve().as_posix()}")
    return "\n".join(header + lines[1:]) + "\n"


def read_figures(text, source):
    """Return the 'name = number' lines of a run's output, failing on a fault word or a repeated name."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line.strip())
        if match:
            name, value = match.groups()
            if name in figures:
                raise DeckError(f"{source}:{number}: {name} printed twice")
            try:
                figures[name] = float(value)
            except ValueError:
                raise DeckError(f"{source}:{number}: unparsed figure: {line.strip()}") from None
        elif spice.FAULTS.search(line):
            raise DeckError(f"{source}:{number}: ngspice reported: {line.strip()}")
    return figures


def run(deck, folder, name="deck"):
    """Run a composed deck in batch mode and return its figures, its exit code and its output."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise DeckError("ngspice is not on the PATH")
    folder = spice.prepare_folder(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"{name}: ngspice started in {spice.relative(folder)}", flush=True)
    start = time.monotonic()
    result = subprocess.run(
        [ngspice, "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
        env=spice.environment(),
    )
    seconds = time.monotonic() - start
    (folder / f"{name}.log").write_text(result.stdout)
    (folder / f"{name}.err").write_text(result.stderr)
    print(f"{name}: ngspice finished with exit code {result.returncode} after {seconds:.1f} s", flush=True)
    return result.returncode, result.stdout, result.stderr


def figures(deck, folder, name="deck"):
    """Run a composed deck that must pass, and return its figures."""
    code, output, errors = run(deck, folder, name)
    source = spice.relative(pathlib.Path(folder) / f"{name}.log")
    if code != 0:
        raise DeckError(f"{name}: ngspice exited with code {code}, see {source}")
    spice.check_errors(errors, spice.relative(pathlib.Path(folder) / f"{name}.err"))
    found = read_figures(output, source)
    for figure, value in found.items():
        print(f"  {figure} = {value:.6g}", flush=True)
    return found
