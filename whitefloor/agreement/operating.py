"""Operating points of a cell against the gm/ID tables"""

import argparse
import csv
import dataclasses
import json
import math
import pathlib
import sys
import threading

from whitefloor import design as parameters
from whitefloor import bench, devices, spice, templating
from whitefloor import corners as corner_file
from whitefloor.tables import build, grid
from whitefloor.tables.errors import TableError
from whitefloor.tables.lookup import Tables

ROOT = spice.ROOT
BENCHES = ROOT / "benches"
DECK = BENCHES / "agreement_op.spice.j2"
BENCH_NAME = "agreement_op"
RECORD = "device"
RUN = ROOT / "build" / "agreement_operating"
LIMITS = corner_file.LIMITS
CORNERS = build.CORNERS
COMMON_MODES = (0.0, 1.65, 3.3)

# Agreement bar for ID, gm and on-conductance
BAR = 0.10

# Current floor
#
# A device below 10 nA, 1% of the 1 uA bias current, carries no current that
# the cell relies on (a dummy, an idle pair, an open switch). Its pin current
# is leakage, so it is listed as excluded instead of compared.
CURRENT_FLOOR = 10e-9

# Switch that is on
#
# Compare a conducting device below 50 mV of VDS on gds alone, because its gm
# falls to zero with VDS in deep triode and a relative gm error means nothing.
SWITCH_VDS = 0.05

# Values that each cell's bench reads from the parameter mapping
BENCH_KEYS = {
    "icfia_gm": ("bias_current_ua", "switch_reference_v", "bench.folding_n_v", "bench.folding_p_v"),
}

FIELDS = ("common_mode", "index", "drain", "gate", "source", "body", "drain_current", "source_current", "gm", "gds")
SWEPT = ("w", "l", "nf")
COMMON_MODE_TOLERANCE = 1e-6

PRINT_LOCK = threading.Lock()


class AgreementError(Exception):
    """A netlist, parameter mapping or bench that the agreement cannot use."""


# Netlist

@dataclasses.dataclass(frozen=True)
class Instance:
    """One kit finger of the cell, as the netlist writes it."""

    index: int
    name: str
    device: str
    width_um: float
    length_um: float
    drain: str
    gate: str
    source: str
    body: str
    line: int

    @property
    def polarity(self):
        return grid.POLARITY[self.device]

    @property
    def geometry(self):
        return f"{self.device} w={self.width_um:g} l={self.length_um:g}"


@dataclasses.dataclass
class Netlist:
    path: pathlib.Path
    cell: str
    ports: list
    lines: list
    instances: list


def logical_lines(text):
    """Return (line number, text) pairs with continuation lines joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def read_instance(fields, index, number, where):
    """Read one kit instance line, or fail naming what is wrong with it."""
    if len(fields) < 6 or any("=" in field for field in fields[:6]):
        raise AgreementError(f"{where}: garbled instance line, expected XNAME D G S B MODEL w=.. l=.. nf=1")
    name, drain, gate, source, body, model = fields[:6]
    if not model.lower().startswith(devices.KIT_PREFIX):
        raise AgreementError(f"{where}: {name} is an instance of {model}, which is not a kit device (the agreement reads flat cells)")
    device = model.lower()[len(devices.KIT_PREFIX):]
    if device not in grid.POLARITY:
        raise AgreementError(f"{where}: {name} is a {device}, which has no gm/ID table (the tables hold {', '.join(grid.POLARITY)})")
    values = {}
    for field in fields[6:]:
        key, equals, text = field.partition("=")
        key = key.lower()
        if not equals or not key or not text:
            raise AgreementError(f"{where}: {name} has a garbled parameter {field!r}")
        if key in values:
            raise AgreementError(f"{where}: {name} sets {key} twice")
        if key == "m":
            raise AgreementError(f"{where}: {name} carries an m= multiplier, which ngspice can drop (repeat the instance)")
        if key not in SWEPT:
            raise AgreementError(f"{where}: {name} sets {key}, which the tables do not sweep")
        try:
            value = float(text)
        except ValueError:
            raise AgreementError(f"{where}: {name} has a garbled value {field!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise AgreementError(f"{where}: {name} has {field}, which is not a positive number")
        values[key] = value
    missing = [key for key in SWEPT if key not in values]
    if missing:
        raise AgreementError(f"{where}: {name} has no {' or '.join(missing)}")
    if values["nf"] != 1:
        raise AgreementError(f"{where}: {name} has nf={values['nf']:g}, and every finger must be its own instance with nf=1")
    return Instance(index, name, device, values["w"], values["l"], drain, gate, source, body, number)


def read_netlist(path, design):
    """Read the cell's kit instances, which must be the only elements of a flat netlist."""
    path = pathlib.Path(path)
    source = spice.relative(path)
    if not path.is_file():
        raise AgreementError(f"{source}: netlist not found")
    cell = design["cell"]
    ports = None
    ended = False
    lines = logical_lines(path.read_text())
    instances = []
    for number, text in lines:
        where = f"{source}:{number}"
        fields = text.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if ports is not None or len(fields) < 2 or fields[1].lower() != cell.lower():
                raise AgreementError(f"{where}: the netlist must hold the one flat subcircuit {cell}, found {text.strip()!r}")
            ports = [field.upper() for field in fields[2:]]
            if ports != [port.upper() for port in design["ports"]]:
                raise AgreementError(f"{where}: {cell} has ports {' '.join(ports)}, expected {' '.join(design['ports'])}")
        elif keyword == ".ends":
            if ports is None or ended:
                raise AgreementError(f"{where}: .ends out of place")
            ended = True
        elif keyword == ".end":
            continue
        elif keyword.startswith("x"):
            if ports is None or ended:
                raise AgreementError(f"{where}: instance {fields[0]} lies outside .subckt {cell}")
            instances.append(read_instance(fields, len(instances), number, where))
        else:
            raise AgreementError(f"{where}: the agreement reads only kit instances, not {text.strip()!r}")
    if ports is None:
        raise AgreementError(f"{source}: no .subckt {cell}")
    if not ended:
        raise AgreementError(f"{source}: .subckt {cell} has no .ends (truncated netlist)")
    if not instances:
        raise AgreementError(f"{source}: {cell} has no kit instance")
    names = [instance.name.lower() for instance in instances]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise AgreementError(f"{source}: instance names {', '.join(repeated)} are used twice")
    check_groups(instances, design, source)
    return Netlist(path, cell, ports, lines, instances)


def check_groups(instances, design, source):
    """Fail on an instance whose device and geometry no group of the parameter mapping has."""
    offered = {
        (group["device"], float(group["width_um"]), float(group["length_um"]))
        for group in design["groups"].values()
    }
    for instance in instances:
        if (instance.device, instance.width_um, instance.length_um) not in offered:
            raise AgreementError(f"{source}:{instance.line}: {instance.name} is a {instance.geometry}, which no group of the parameter mapping has")


# Testbench copy

def drain_net(instance):
    return f"agreement_d{instance.index}"


def source_net(instance):
    return f"agreement_s{instance.index}"


def testbench_copy(netlist):
    """Return the netlist with its own 0 V source at the drain and at the source of every kit instance.

    Each source's positive node is the pin, as in the table deck, so its
    current is the current out of that pin.
    """
    nets = set()
    for instance in netlist.instances:
        nets.update(net.lower() for net in (instance.drain, instance.gate, instance.source, instance.body))
    for instance in netlist.instances:
        for net in (drain_net(instance), source_net(instance)):
            if net in nets:
                raise AgreementError(f"{spice.relative(netlist.path)}: net {net} is used by the netlist and by the testbench copy")
    by_line = {instance.line: instance for instance in netlist.instances}
    copy = [f"* Testbench copy of {spice.relative(netlist.path)} for the agreement, with a 0 V source at each drain and source"]
    for number, text in netlist.lines:
        instance = by_line.get(number)
        if instance is None:
            copy.append(text)
            continue
        fields = text.split()
        copy.append(f"VD{instance.index} {drain_net(instance)} {instance.drain} 0")
        copy.append(f"VS{instance.index} {source_net(instance)} {instance.source} 0")
        copy.append(" ".join([fields[0], drain_net(instance), fields[2], source_net(instance)] + fields[4:]))
    return "\n".join(copy) + "\n"


def voltage(net, netlist, dut_nets):
    """Return the ngspice expression of a cell net's voltage seen from the testbench."""
    if net == "0":
        return "0"
    if net.upper() in netlist.ports:
        return f"v({dut_nets[netlist.ports.index(net.upper())]})"
    return f"v(xdut.{net.lower()})"


def probes(netlist, dut_nets):
    """Return what the deck reads for each instance."""
    found = []
    for instance in netlist.instances:
        model = "m" + devices.model_name(instance.device)
        found.append({
            "index": instance.index,
            "drain": f"v(xdut.{drain_net(instance)})",
            "gate": voltage(instance.gate, netlist, dut_nets),
            "source": f"v(xdut.{source_net(instance)})",
            "body": voltage(instance.body, netlist, dut_nets),
            "drain_probe": f"v.xdut.vd{instance.index}",
            "source_probe": f"v.xdut.vs{instance.index}",
            "model": f"m.xdut.{instance.name.lower()}.{model}",
        })
    return found


# Parameter mapping and bench

def load_design(path, cell=None):
    """Read the parameter mapping and check the values that the cell's bench reads."""
    try:
        design = parameters.read(path, cell)
    except (KeyError, ValueError) as error:
        raise AgreementError(str(error).strip("\"'")) from error
    cell = design["cell"]
    if cell not in BENCH_KEYS or not (BENCHES / sources_template(cell)).is_file():
        raise AgreementError(f"{path}: no agreement bench for cell {cell} (benches/{sources_template(cell)})")
    for key in BENCH_KEYS[cell]:
        value = design
        for part in key.split("."):
            value = value.get(part) if isinstance(value, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AgreementError(f"{path}: no number under {key}")
    return design


def sources_template(cell):
    return f"agreement_{cell}.spice.j2"


def render(corner, models, copy_path, netlist, design, common_modes):
    """Render the operating-point deck of one corner."""
    dut_nets = bench.dut_nets(design).split()
    return templating.render(
        DECK,
        sources=sources_template(netlist.cell),
        record=RECORD,
        cell=netlist.cell,
        corner=corner["name"],
        process=corner["process"],
        temp=corner["temp"],
        vdd=corner["vdd"],
        models=pathlib.Path(models).as_posix(),
        netlist=pathlib.Path(copy_path).resolve().as_posix(),
        design=design,
        dut=" ".join(dut_nets),
        common_modes=[f"{value:.6g}" for value in common_modes],
        instances=probes(netlist, dut_nets),
    )


# Operating points and comparison

@dataclasses.dataclass(frozen=True)
class Bias:
    """Biases of a finger in its own sign, with drain and source swapped where it conducts backwards."""

    vgs: float
    vds: float
    vsb: float
    current: float
    reversed: bool


@dataclasses.dataclass(frozen=True)
class OperatingPoint:
    """One finger at one corner and common mode, as ngspice gives it.

    The voltages are node voltages in volts. The currents are the drain and
    source pin currents in the device's own sign, into the pin for an NMOS and
    out of it for a PMOS, so the drain current is positive in normal conduction.
    """

    instance: Instance
    corner: str
    common_mode: float
    drain_v: float
    gate_v: float
    source_v: float
    body_v: float
    drain_a: float
    source_a: float
    gm: float
    gds: float

    def bias(self):
        """Return VGS, VDS, VSB and the pin current of the pin that acts as the drain."""
        sign = 1.0 if self.instance.polarity == "n" else -1.0
        drain, gate, source, body = (sign * value for value in (self.drain_v, self.gate_v, self.source_v, self.body_v))
        if drain >= source:
            return Bias(gate - source, drain - source, source - body, self.drain_a, False)
        return Bias(gate - drain, source - drain, drain - body, self.source_a, True)


@dataclasses.dataclass(frozen=True)
class Quantity:
    name: str
    spice: float
    table: float

    @property
    def error(self):
        """Return the table's error relative to ngspice."""
        if self.spice == 0:
            return math.inf
        return (self.table - self.spice) / abs(self.spice)

    def within(self, bar=BAR):
        return abs(self.error) <= bar


@dataclasses.dataclass(frozen=True)
class Comparison:
    """The verdict on one finger: pass, fail or excluded.

    method is "current" for ID and gm, "conductance" for gds of a switch that
    is on, and None for an excluded device or a lookup that failed.
    """

    point: OperatingPoint
    bias: Bias
    verdict: str
    method: str = None
    quantities: tuple = ()
    message: str = ""

    def worst(self):
        """Return the quantity with the largest error, or None."""
        worst = None
        for quantity in self.quantities:
            if worst is None or abs(quantity.error) > abs(worst.error):
                worst = quantity
        return worst


def compare(point, tables, bar=BAR):
    """Compare one finger with the table of its corner at the biases that ngspice gives."""
    bias = point.bias()
    if abs(bias.current) < CURRENT_FLOOR:
        return Comparison(point, bias, "excluded")
    instance = point.instance
    try:
        table = tables.lookup(instance.device, point.corner, instance.length_um, instance.width_um, bias.vgs, bias.vds, bias.vsb)
    except TableError as error:
        return Comparison(point, bias, "fail", message=str(error))
    if bias.vds < SWITCH_VDS:
        method = "conductance"
        quantities = (Quantity("gds", point.gds, float(table.gds)),)
    else:
        method = "current"
        quantities = (
            Quantity("id", bias.current, float(table.id_terminal)),
            Quantity("gm", point.gm, float(table.gm)),
        )
    verdict = "pass" if all(quantity.within(bar) for quantity in quantities) else "fail"
    return Comparison(point, bias, verdict, method, quantities)


# Reports

UNITS = {"id": "A", "gm": "S", "gds": "S"}
LABELS = {"id": "ID", "gm": "gm", "gds": "gds"}


def say(text):
    """Print one line whole, since the runs report from their own threads."""
    with PRINT_LOCK:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()


def describe(comparison):
    """Return the printed line of one comparison."""
    point, bias = comparison.point, comparison.bias
    head = (
        f"{point.corner:>7} {point.common_mode:4.2f} V  {point.instance.name:<8} {point.instance.geometry:<30}"
        f" VGS {bias.vgs:6.3f} VDS {bias.vds:6.3f} VSB {bias.vsb:6.3f}"
    )
    if bias.reversed:
        head += " (drain and source swapped)"
    if comparison.verdict == "excluded":
        return f"{head}  ID {bias.current + 0.0:.3e} A below the floor  excluded"
    if not comparison.quantities:
        return f"{head}  FAIL {comparison.message}"
    parts = [
        f"{LABELS[quantity.name]} ngspice {quantity.spice:.4e} table {quantity.table:.4e} {UNITS[quantity.name]} {quantity.error * 100:+7.2f} %"
        for quantity in comparison.quantities
    ]
    if comparison.method == "conductance":
        parts.append("switch on")
    return f"{head}  {'  '.join(parts)}  {'pass' if comparison.verdict == 'pass' else 'FAIL'}"


@dataclasses.dataclass
class Summary:
    """Comparisons of one corner and common mode."""

    corner: str
    common_mode: float
    compared: int
    failed: list
    excluded: list
    worst: tuple

    @property
    def passed(self):
        return self.compared > 0 and not self.failed


def summarise(corner, common_mode, comparisons):
    """Return the summary of one corner and common mode, with the worst error and where it is."""
    worst = None
    for comparison in comparisons:
        quantity = comparison.worst()
        if quantity is not None and (worst is None or abs(quantity.error) > abs(worst[1].error)):
            worst = (comparison, quantity)
    return Summary(
        corner=corner,
        common_mode=common_mode,
        compared=sum(1 for comparison in comparisons if comparison.verdict != "excluded"),
        failed=[comparison for comparison in comparisons if comparison.verdict == "fail"],
        excluded=[comparison for comparison in comparisons if comparison.verdict == "excluded"],
        worst=worst,
    )


def describe_summary(summary):
    lines = [f"{summary.corner} at {summary.common_mode:.2f} V: {summary.compared} compared, {len(summary.failed)} failed"]
    if summary.worst is None:
        lines.append("  worst: none, no device was compared")
    else:
        comparison, quantity = summary.worst
        lines.append(
            f"  worst: {quantity.error * 100:+.2f} % in {LABELS[quantity.name]} of {comparison.point.instance.name}"
            f" ({comparison.point.instance.geometry})"
        )
    for comparison in summary.failed:
        worst = comparison.worst()
        reason = comparison.message or f"{LABELS[worst.name]} {worst.error * 100:+.2f} %"
        lines.append(f"  failed: {comparison.point.instance.name}, {reason}")
    if summary.excluded:
        largest = max(summary.excluded, key=lambda item: abs(item.bias.current))
        names = ", ".join(item.point.instance.name for item in summary.excluded)
        lines.append(
            f"  excluded below {CURRENT_FLOOR:g} A, largest {abs(largest.bias.current):.2e} A in"
            f" {largest.point.instance.name}: {names}"
        )
    else:
        lines.append("  excluded: none")
    return "\n".join(lines)


@dataclasses.dataclass
class Result:
    """Every comparison of one run, in corner, common-mode and netlist order."""

    cell: str
    netlist: pathlib.Path
    corners: list
    common_modes: list
    instances: list
    comparisons: list

    def find(self, corner, common_mode):
        return [
            comparison for comparison in self.comparisons
            if comparison.point.corner == corner and abs(comparison.point.common_mode - common_mode) <= COMMON_MODE_TOLERANCE
        ]

    def operating_points(self, corner, common_mode):
        """Return the operating point of every instance at one corner and common mode, by instance name."""
        found = {comparison.point.instance.name: comparison.point for comparison in self.find(corner, common_mode)}
        if not found:
            raise AgreementError(f"no operating point at corner {corner} and {common_mode} V common mode")
        return found

    def operating_point(self, corner, common_mode, name):
        points = self.operating_points(corner, common_mode)
        if name not in points:
            raise AgreementError(f"no instance {name} in {self.cell}")
        return points[name]

    def summaries(self):
        return [
            summarise(corner, common_mode, self.find(corner, common_mode))
            for corner in self.corners for common_mode in self.common_modes
        ]

    def failures(self):
        return [comparison for comparison in self.comparisons if comparison.verdict == "fail"]

    @property
    def passed(self):
        return all(summary.passed for summary in self.summaries())


def write_reports(result, out):
    """Write every comparison as CSV and every operating point as JSON."""
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    points = {}
    for comparison in result.comparisons:
        point, bias = comparison.point, comparison.bias
        values = {quantity.name: quantity for quantity in comparison.quantities}
        row = [
            point.corner, f"{point.common_mode:g}", point.instance.name, point.instance.device,
            f"{point.instance.width_um:g}", f"{point.instance.length_um:g}",
            f"{point.drain_v:.6g}", f"{point.gate_v:.6g}", f"{point.source_v:.6g}", f"{point.body_v:.6g}",
            f"{bias.vgs:.6g}", f"{bias.vds:.6g}", f"{bias.vsb:.6g}", int(bias.reversed), f"{bias.current:.6g}",
        ]
        for name in ("id", "gm", "gds"):
            quantity = values.get(name)
            row += [f"{quantity.spice:.6g}", f"{quantity.table:.6g}", f"{quantity.error * 100:.4f}"] if quantity else ["", "", ""]
        rows.append(row + [comparison.method or "", comparison.verdict, comparison.message])
        entry = points.setdefault(point.corner, {}).setdefault(f"{point.common_mode:g}", {})
        entry[point.instance.name] = {
            "device": point.instance.device, "width_um": point.instance.width_um, "length_um": point.instance.length_um,
            "drain_v": point.drain_v, "gate_v": point.gate_v, "source_v": point.source_v, "body_v": point.body_v,
            "vgs_v": bias.vgs, "vds_v": bias.vds, "vsb_v": bias.vsb, "reversed": bias.reversed,
            "current_a": bias.current, "gm_s": point.gm, "gds_s": point.gds,
        }
    header = [
        "corner", "common_mode_v", "instance", "device", "width_um", "length_um",
        "drain_v", "gate_v", "source_v", "body_v", "vgs_v", "vds_v", "vsb_v", "reversed", "current_a",
        "id_spice_a", "id_table_a", "id_error_pct", "gm_spice_s", "gm_table_s", "gm_error_pct",
        "gds_spice_s", "gds_table_s", "gds_error_pct", "method", "verdict", "message",
    ]
    table = out / "operating.csv"
    with open(table, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)
    say(f"wrote {spice.relative(table)}")
    document = {"cell": result.cell, "netlist": spice.relative(result.netlist), "operating_points": points}
    path = out / "operating_points.json"
    path.write_text(json.dumps(document, indent=1) + "\n")
    say(f"wrote {spice.relative(path)}")


# Runs

class Collector:
    """Reads one corner's records as they arrive, compares each finger and prints it."""

    def __init__(self, corner, netlist, common_modes, tables, bar=BAR):
        self.corner = corner
        self.netlist = netlist
        self.common_modes = list(common_modes)
        self.tables = tables
        self.bar = bar
        self.comparisons = {}

    def fail(self, message):
        raise spice.SpiceError(f"{BENCH_NAME} {self.corner}: {message}")

    def feed(self, kind, values):
        if len(values) != len(FIELDS):
            self.fail(f"record {values} has {len(values)} fields, expected {len(FIELDS)}")
        record = dict(zip(FIELDS, values))
        matches = [value for value in self.common_modes if abs(value - record["common_mode"]) <= COMMON_MODE_TOLERANCE]
        if not matches:
            self.fail(f"record at {record['common_mode']} V common mode, which was not asked for")
        index = record["index"]
        if index != int(index) or not 0 <= index < len(self.netlist.instances):
            self.fail(f"record of instance {index}, which the netlist does not have")
        key = (matches[0], int(index))
        if key in self.comparisons:
            self.fail(f"instance {int(index)} at {matches[0]} V common mode is printed twice")
        sign = build.TERMINAL_SIGN[self.netlist.instances[int(index)].polarity]
        point = OperatingPoint(
            instance=self.netlist.instances[int(index)],
            corner=self.corner,
            common_mode=matches[0],
            drain_v=record["drain"],
            gate_v=record["gate"],
            source_v=record["source"],
            body_v=record["body"],
            drain_a=sign * record["drain_current"],
            source_a=sign * record["source_current"],
            gm=record["gm"],
            gds=record["gds"],
        )
        comparison = compare(point, self.tables, self.bar)
        self.comparisons[key] = comparison
        say(describe(comparison))

    def finish(self):
        """Return the comparisons in common-mode and netlist order, or fail on a missing one."""
        ordered = []
        for common_mode in self.common_modes:
            for instance in self.netlist.instances:
                key = (common_mode, instance.index)
                if key not in self.comparisons:
                    self.fail(f"no record of {instance.name} at {common_mode} V common mode")
                ordered.append(self.comparisons[key])
        return ordered


def check_common_modes(common_modes):
    if not common_modes:
        raise AgreementError("no common mode asked for")
    values = [float(value) for value in common_modes]
    if not all(math.isfinite(value) for value in values):
        raise AgreementError(f"common modes {values} are not all numbers")
    for first, value in enumerate(values):
        if any(abs(value - other) <= COMMON_MODE_TOLERANCE for other in values[first + 1:]):
            raise AgreementError(f"common mode {value} V is asked for twice")
    return values


def run(design_path, netlist_path, corner_names=CORNERS, common_modes=COMMON_MODES, run_dir=RUN,
        limits=LIMITS, tables=None, workers=None, environ=None, bar=BAR, cell=None):
    """Simulate the cell's operating points at every corner and compare every finger with the tables."""
    design = load_design(design_path, cell)
    netlist = read_netlist(netlist_path, design)
    common_modes = check_common_modes(common_modes)
    corner_list = corner_file.load_corners(limits, list(corner_names))
    models = spice.models_path(environ)
    tables = tables if tables is not None else Tables()

    # Write the testbench copy once for every corner
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    copy_path = run_dir / f"{netlist.cell}_agreement.spice"
    copy_path.write_text(testbench_copy(netlist))
    say(f"{netlist.cell}: {len(netlist.instances)} kit instances from {spice.relative(netlist.path)}, "
        f"testbench copy in {spice.relative(copy_path)}")
    say(f"comparing at {', '.join(corner['name'] for corner in corner_list)} and "
        f"{', '.join(f'{value:g} V' for value in common_modes)} common mode, bar {BAR * 100:g} %, "
        f"current floor {CURRENT_FLOOR:g} A, switches below {SWITCH_VDS:g} V of VDS on gds")

    # Run the corners side by side
    collectors = {corner["name"]: Collector(corner["name"], netlist, common_modes, tables, bar) for corner in corner_list}
    jobs = [
        spice.Job(
            name=f"{BENCH_NAME} {corner['name']}",
            bench=BENCH_NAME,
            deck=render(corner, models, copy_path, netlist, design, common_modes),
            folder=run_dir / corner["name"],
            kinds=(RECORD,),
            points=len(netlist.instances) * len(common_modes),
            progress=collectors[corner["name"]].feed,
        )
        for corner in corner_list
    ]
    outputs = spice.run_all(jobs, workers=workers, environ=environ)

    # Gather the corners in the order asked
    comparisons = []
    for corner in corner_list:
        output = outputs[f"{BENCH_NAME} {corner['name']}"]
        if output.header[:1] != [corner["name"]]:
            raise spice.SpiceError(f"{spice.relative(output.log)}: output of corner {' '.join(output.header[:1])}, expected {corner['name']}")
        comparisons += collectors[corner["name"]].finish()
    return Result(netlist.cell, netlist.path, [corner["name"] for corner in corner_list], common_modes, netlist.instances, comparisons)


def report(result):
    """Print the summary of every corner and common mode, then the verdict."""
    say("")
    for summary in result.summaries():
        say(describe_summary(summary))
    say(f"\nagreement operating points: {'PASS' if result.passed else 'FAIL'}, "
        f"{len(result.failures())} of {len(result.comparisons)} device points failed")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare every finger of a cell with the gm/ID tables at ngspice's operating points.")
    parser.add_argument("--design", required=True, help="parameter mapping of the cell (YAML or JSON)")
    parser.add_argument("--cell", help="cell to read from a file of several")
    parser.add_argument("--netlist", required=True, help="schematic netlist of the cell")
    parser.add_argument("--corner", action="append", help="corner name from the limits file (default: all five)")
    parser.add_argument("--common-mode", action="append", type=float, help="input common mode in volts (default: 0, 1.65 and 3.3)")
    parser.add_argument("--out", required=True, help="folder for operating.csv and operating_points.json")
    parser.add_argument("--run", default=RUN, help="scratch folder for the ngspice runs")
    parser.add_argument("--limits", default=LIMITS, help="limits file with the corners")
    parser.add_argument("--tables", default=build.DEFAULT_FOLDER, help="folder of the gm/ID tables")
    parser.add_argument("--workers", type=int, help="ngspice runs at a time (default: one per core)")
    args = parser.parse_args(argv)
    try:
        result = run(
            args.design, args.netlist, args.corner or CORNERS, args.common_mode or COMMON_MODES,
            args.run, args.limits, Tables(args.tables), args.workers, cell=args.cell,
        )
        report(result)
        write_reports(result, args.out)
    except (AgreementError, spice.SpiceError, corner_file.CornerError, TableError, ValueError, OSError) as error:
        print(f"agreement operating: error: {error}", file=sys.stderr)
        return 2
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
