"""Operating points of a cell against the gm/ID tables"""

import json
import pathlib
import types

import pytest
import yaml

from whitefloor import netlist as schematic
from whitefloor import spice
from whitefloor.agreement import operating
from whitefloor.tables.errors import TableError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = CASES / "agreement_operating_icfia_gm.yaml"
TWO_FINGERS = CASES / "agreement_operating_two_fingers.spice"

NMOS = operating.Instance(0, "XMN0", "nfet_g5v0d10v5", 5.0, 1.0, "D", "G", "S", "B", 3)
PMOS = operating.Instance(1, "XMP0", "pfet_g5v0d10v5", 5.0, 4.0, "D", "G", "S", "B", 4)


class StubTables:
    """Answers every lookup with fixed values and records the biases asked for."""

    def __init__(self, id_terminal=1e-6, gm=1e-5, gds=1e-7, error=None):
        self.values = types.SimpleNamespace(id_terminal=id_terminal, gm=gm, gds=gds)
        self.error = error
        self.asked = []

    def lookup(self, device, corner, length_um, width_um, vgs, vds, vsb):
        self.asked.append((device, corner, length_um, width_um, round(vgs, 9), round(vds, 9), round(vsb, 9)))
        if self.error:
            raise TableError(self.error)
        return self.values


def point(instance=NMOS, drain=2.0, gate=1.0, source=0.5, body=0.0, current=1e-6, gm=1e-5, gds=1e-7, common_mode=1.65):
    return operating.OperatingPoint(instance, "tt", common_mode, drain, gate, source, body, current, -current, gm, gds)


def write_netlist(tmp_path, old, new):
    text = TWO_FINGERS.read_text()
    assert old in text
    path = tmp_path / "icfia_gm.spice"
    path.write_text(text.replace(old, new))
    return path


# Bar

@pytest.mark.parametrize("quantity", ["id_terminal", "gm"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("error, verdict", [(0.1001, "fail"), (0.0999, "pass")])
def test_error_at_the_bar(quantity, sign, error, verdict):
    values = {"id_terminal": 1e-6, "gm": 1e-5}
    values[quantity] *= 1 + sign * error
    comparison = operating.compare(point(), StubTables(**values))
    print(operating.describe(comparison))
    assert comparison.method == "current"
    assert comparison.verdict == verdict
    assert comparison.worst().error == pytest.approx(sign * error)


@pytest.mark.parametrize("error, verdict", [(0.1001, "fail"), (-0.1001, "fail"), (0.0999, "pass"), (-0.0999, "pass")])
def test_switch_that_is_on_is_compared_on_gds(error, verdict):
    tables = StubTables(id_terminal=1.0, gm=1.0, gds=1e-4 * (1 + error))
    comparison = operating.compare(point(drain=0.52, source=0.5, current=2e-6, gds=1e-4), tables)
    print(operating.describe(comparison))
    assert comparison.method == "conductance"
    assert [quantity.name for quantity in comparison.quantities] == ["gds"]
    assert comparison.verdict == verdict


# Floor and worst

def test_device_below_the_floor_is_excluded_and_listed():
    tables = StubTables(id_terminal=9.9e-9)
    below = operating.compare(point(current=9.9e-9), tables)
    assert below.verdict == "excluded" and tables.asked == []
    above = operating.compare(point(current=10.1e-9), StubTables(id_terminal=10.1e-9))
    assert above.verdict == "pass" and above.method == "current"
    summary = operating.summarise("tt", 1.65, [below, above])
    text = operating.describe_summary(summary)
    print(text)
    assert summary.excluded == [below] and summary.compared == 1
    assert "excluded below 1e-08 A, largest 9.90e-09 A in XMN0" in text


def test_nothing_compared_fails():
    summary = operating.summarise("tt", 1.65, [operating.compare(point(current=1e-12), StubTables())])
    print(operating.describe_summary(summary))
    assert summary.compared == 0 and not summary.passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_failing_devices(order):
    small = operating.compare(point(instance=NMOS), StubTables(gm=1.15e-5))
    large = operating.compare(point(instance=PMOS, drain=-2.0, gate=-1.0, source=-0.5, body=0.0), StubTables(id_terminal=1.3e-6))
    comparisons = [(small, large)[index] for index in order]
    summary = operating.summarise("tt", 1.65, comparisons)
    print(operating.describe_summary(summary))
    comparison, quantity = summary.worst
    assert comparison is large and quantity.name == "id"
    assert quantity.error == pytest.approx(0.3)
    assert len(summary.failed) == 2 and not summary.passed


def test_lookup_error_is_a_failure():
    comparison = operating.compare(point(), StubTables(error="VSB -0.2 V is outside the grid"))
    summary = operating.summarise("tt", 1.65, [comparison])
    print(operating.describe_summary(summary))
    assert comparison.verdict == "fail" and "outside the grid" in comparison.message
    assert summary.failed == [comparison] and not summary.passed


# Signs

def test_pmos_biases_are_magnitudes_in_its_own_sign():
    netlist = operating.Netlist(TWO_FINGERS, "icfia_gm", [], [], [NMOS, PMOS])
    tables = StubTables(id_terminal=1e-6, gm=1e-5)
    collector = operating.Collector("tt", netlist, [1.65], tables)

    # Give the drain and source currents as ngspice does: out of each pin
    collector.feed("device", (1.65, 1, 0.4, 1.0, 2.6, 3.3, 1e-6, -1e-6, 1e-5, 1e-7))
    comparison = collector.comparisons[(1.65, 1)]
    assert tables.asked == [("pfet_g5v0d10v5", "tt", 4.0, 5.0, 1.6, 2.2, 0.7)]
    assert not comparison.bias.reversed
    assert comparison.bias.current == pytest.approx(1e-6)
    assert comparison.verdict == "pass"


def test_reversed_nmos_uses_its_source_as_the_drain():
    netlist = operating.Netlist(TWO_FINGERS, "icfia_gm", [], [], [NMOS, PMOS])
    tables = StubTables(id_terminal=1e-6, gm=1e-5)
    collector = operating.Collector("tt", netlist, [1.65], tables)
    collector.feed("device", (1.65, 0, 0.2, 1.5, 1.0, 0.1, 1e-6, -1e-6, 1e-5, 1e-7))
    comparison = collector.comparisons[(1.65, 0)]
    assert tables.asked == [("nfet_g5v0d10v5", "tt", 1.0, 5.0, 1.3, 0.8, 0.1)]
    assert comparison.bias.reversed and comparison.bias.current == pytest.approx(1e-6)
    assert comparison.verdict == "pass"


# Netlist

def test_netlist_gives_kit_instances_and_testbench_copy():
    design = operating.load_design(DESIGN)
    netlist = operating.read_netlist(TWO_FINGERS, design)
    assert [(item.name, item.device, item.width_um, item.length_um) for item in netlist.instances] == [
        ("XMNA0", "nfet_g5v0d10v5", 5.0, 1.0), ("XMT0", "pfet_g5v0d10v5", 5.0, 4.0),
    ]
    copy = operating.testbench_copy(netlist)
    print(copy)
    assert "VD1 agreement_d1 SP 0\nVS1 agreement_s1 VDD 0\nXMT0 agreement_d1 IBP agreement_s1 VDD sky130_fd_pr__pfet_g5v0d10v5" in copy


def test_cell_is_read_from_a_file_of_several(tmp_path):
    path = tmp_path / "design.json"
    path.write_text(json.dumps({"cells": {"icfia_gm": yaml.safe_load(DESIGN.read_text())}}))
    assert operating.load_design(path, "icfia_gm")["cell"] == "icfia_gm"
    with pytest.raises(operating.AgreementError, match="name the one to read"):
        operating.load_design(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(operating.AgreementError, match="netlist not found"):
        operating.read_netlist(tmp_path / "none.spice", operating.load_design(DESIGN))


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("XMNA0 ONP INP SN SN", "XMNA0 ONP INP SN", "garbled instance line"),
        ("w=5.0 l=1.0 nf=1", "w=5.0 l=1.0 nf=1 m=2", "m= multiplier"),
        ("w=5.0 l=1.0 nf=1", "w=5.0 l=1.0 nf=2", "nf=2"),
        ("w=5.0 l=1.0 nf=1", "w=5.O l=1.0 nf=1", "garbled value"),
        ("w=5.0 l=1.0 nf=1", "w=5.0 nf=1", "has no l"),
        ("nfet_g5v0d10v5 w=5.0 l=1.0", "nfet_01v8 w=5.0 l=1.0", "no gm/ID table"),
        ("sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=1.0", "half_cell w=5.0 l=1.0", "not a kit device"),
        ("w=5.0 l=1.0 nf=1", "w=2.0 l=1.0 nf=1", "no group of the parameter mapping"),
        (".ends icfia_gm", "", "no .ends"),
        ("VDD VSS INP INN", "VDD VSS INN INP", "expected VDD VSS INP INN"),
    ],
)
def test_unusable_netlist_fails(tmp_path, old, new, message):
    path = write_netlist(tmp_path, old, new)
    with pytest.raises(operating.AgreementError, match=message):
        operating.read_netlist(path, operating.load_design(DESIGN))


# Runs with a stand-in ngspice

def run_stand_in(fake_ngspice, tmp_path, name, tables=None):
    fake_ngspice(f"cat '{CASES / name}'\n")
    return operating.run(DESIGN, TWO_FINGERS, ["tt"], [1.65], tmp_path / "run", tables=tables or StubTables(1e-6, 1e-5))


def test_stand_in_run_gives_operating_points(fake_ngspice, tmp_path):
    result = run_stand_in(fake_ngspice, tmp_path, "agreement_operating_good.out", StubTables(id_terminal=9.86e-7, gm=9.1e-6))
    operating.report(result)
    tail = result.operating_point("tt", 1.65, "XMT0")
    assert (tail.drain_v, tail.gate_v, tail.source_v, tail.body_v) == (2.5, 0.6, 3.3, 3.3)
    assert tail.bias().current == pytest.approx(9.8584e-7)
    pair = result.operating_point("tt", 1.65, "XMNA0")
    assert pair.bias().current == pytest.approx(7.7094e-8)
    assert [item.verdict for item in result.comparisons] == ["fail", "pass"]
    deck = (tmp_path / "run" / "tt" / "agreement_op.spice").read_text()
    assert "let idrain = i(v.xdut.vd1)" in deck and "@m.xdut.xmt0.msky130_fd_pr__pfet_g5v0d10v5[gm]" in deck


@pytest.mark.parametrize(
    "name, message",
    [
        ("agreement_operating_garbled.out", "has 9 fields, expected 10"),
        ("agreement_operating_truncated.out", "truncated"),
        ("agreement_operating_icfia_gm.yaml", "begin line missing"),
    ],
)
def test_unreadable_output_fails(fake_ngspice, tmp_path, name, message):
    with pytest.raises(spice.SpiceError, match=message):
        run_stand_in(fake_ngspice, tmp_path, name)


def test_main_exit_codes(fake_ngspice, tmp_path):
    fake_ngspice(f"cat '{CASES / 'agreement_operating_good.out'}'\n")
    common = ["--design", str(DESIGN), "--corner", "tt", "--common-mode", "1.65", "--out", str(tmp_path / "out"), "--run", str(tmp_path / "run")]
    assert operating.main(common + ["--netlist", str(tmp_path / "none.spice")]) == 2

    # Fail every device whose table is missing, instead of skipping it
    assert operating.main(common + ["--netlist", str(TWO_FINGERS), "--tables", str(tmp_path / "no_tables")]) == 1
    assert "no table of nfet_g5v0d10v5 at corner tt" in (tmp_path / "out" / "operating.csv").read_text()


# Real run

def test_icfia_gm_agrees_with_the_tables_at_tt(built_tables, tmp_path):
    netlist = tmp_path / "icfia_gm.spice"
    netlist.write_text(schematic.render(DESIGN))
    result = operating.run(DESIGN, netlist, ["tt"], [1.65], tmp_path / "run", tables=built_tables)
    operating.report(result)
    compared = [item for item in result.comparisons if item.verdict != "excluded"]
    assert len(result.comparisons) == 68 and len(compared) == 64
    assert all(item.verdict == "pass" for item in compared)
    assert result.passed


def test_pair_bodies_at_the_rails_agree_under_body_effect(built_tables, tmp_path):
    # Move the input pair bodies to the rails in a testbench copy, so that the
    # body-effect lookups of a real run reach VSB of about 2 V.
    lines = []
    for line in schematic.render(DESIGN).splitlines():
        fields = line.split()
        if fields and fields[0].startswith(("XMNA", "XMNB", "XMND")):
            fields[4] = "VSS"
        if fields and fields[0].startswith(("XMPA", "XMPB", "XMPD")):
            fields[4] = "VDD"
        lines.append(" ".join(fields) if fields else line)
    netlist = tmp_path / "icfia_gm.spice"
    netlist.write_text("\n".join(lines) + "\n")
    result = operating.run(DESIGN, netlist, ["ss_hot", "ff_cold"], [0.0, 3.3], tmp_path / "run", tables=built_tables, workers=2)
    operating.report(result)
    compared = [item for item in result.comparisons if item.verdict != "excluded"]
    largest = max(item.bias.vsb for item in compared)
    print(f"{len(compared)} fingers compared, largest VSB {largest:.3f} V")
    assert largest > 1.9
    assert result.passed
