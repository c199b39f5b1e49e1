"""Edges of the operating-point agreement: netlist line numbers, a single finger and the common-mode tolerance"""

import pathlib
import re
import types

import pytest

from whitefloor import spice
from whitefloor.agreement import operating

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = CASES / "agreement_operating_icfia_gm.yaml"
LINE_NUMBERS = CASES / "agreement_operating_line_numbers.spice"

NMOS = operating.Instance(0, "XMN0", "nfet_g5v0d10v5", 5.0, 1.0, "D", "G", "S", "B", 3)

# Common modes a tolerance apart, exact in binary
AT_TOLERANCE = operating.COMMON_MODE_TOLERANCE
PAST_TOLERANCE = 1.0000001e-6


class StubTables:
    """Answers every lookup with the same ID and gm."""

    def __init__(self, id_terminal=1e-6, gm=1e-5, gds=1e-7):
        self.values = types.SimpleNamespace(id_terminal=id_terminal, gm=gm, gds=gds)

    def lookup(self, device, corner, length_um, width_um, vgs, vds, vsb):
        return self.values


def finger(common_mode=1.65, current=1e-6):
    point = operating.OperatingPoint(NMOS, "tt", common_mode, 2.0, 1.0, 0.5, 0.0, current, -current, 1e-5, 1e-7)
    return operating.compare(point, StubTables())


def edited_netlist(tmp_path, old, new):
    text = LINE_NUMBERS.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "icfia_gm.spice"
    path.write_text(text.replace(old, new))
    return path


# Netlist line numbers

def test_instances_keep_the_line_of_their_first_physical_line():
    netlist = operating.read_netlist(LINE_NUMBERS, operating.load_design(DESIGN))
    lines = [(instance.name, instance.line) for instance in netlist.instances]
    print(lines)
    assert lines == [("XMT0", 3), ("XMNA0", 7), ("XMNB0", 8)]


@pytest.mark.parametrize(
    "old, new, line, message",
    [
        ("XMNA0 ONP INP SN SN", "XMNA0 ONP INP SN", 7, "garbled instance line"),
        ("l=1.0 nf=1\nXMNB0", "l=1.0 nf=2\nXMNB0", 7, "XMNA0 has nf=2"),
        ("+ w=5.0 l=1.0 nf=1", "+ w=5.0 l=1.0 nf=1 m=2", 8, "XMNB0 carries an m= multiplier"),
        ("+ w=5.0 l=1.0 nf=1", "+ w=2.0 l=1.0 nf=1", 8, "XMNB0 is a nfet_g5v0d10v5 w=2 l=1"),
        ("* Input pair", "R1 SN VSS 1k", 6, "reads only kit instances"),
        (".ends icfia_gm", ".ends icfia_gm\n.ends icfia_gm", 12, ".ends out of place"),
    ],
)
def test_netlist_error_names_its_line(tmp_path, old, new, line, message):
    path = edited_netlist(tmp_path, old, new)
    with pytest.raises(operating.AgreementError) as caught:
        operating.read_netlist(path, operating.load_design(DESIGN))
    print(caught.value)
    assert re.search(rf"{re.escape(spice.relative(path))}:{line}: .*{re.escape(message)}", str(caught.value))


# One compared finger

def test_corner_with_one_compared_finger_that_passes_passes():
    alone = operating.summarise("tt", 1.65, [finger()])
    print(operating.describe_summary(alone))
    assert alone.compared == 1 and not alone.failed
    assert alone.passed

    # Count the finger beside one that is excluded below the current floor
    beside = operating.summarise("tt", 1.65, [finger(current=1e-12), finger()])
    print(operating.describe_summary(beside))
    assert beside.compared == 1 and len(beside.excluded) == 1
    assert beside.passed


def test_run_of_one_finger_that_passes_passes():
    comparison = finger()
    result = operating.Result("icfia_gm", LINE_NUMBERS, ["tt"], [1.65], [NMOS], [comparison])
    operating.report(result)
    assert result.passed


# Common-mode tolerance

def collector(common_modes=(0.0,)):
    netlist = operating.Netlist(LINE_NUMBERS, "icfia_gm", [], [], [NMOS])
    return operating.Collector("tt", netlist, list(common_modes), StubTables())


def record(common_mode):
    return (common_mode, 0, 2.0, 1.0, 0.5, 0.0, 1e-6, -1e-6, 1e-5, 1e-7)


def test_tolerance_values_are_what_they_claim():
    assert abs(AT_TOLERANCE - 0.0) == operating.COMMON_MODE_TOLERANCE
    assert abs(PAST_TOLERANCE - 0.0) > operating.COMMON_MODE_TOLERANCE


@pytest.mark.parametrize("common_mode", [AT_TOLERANCE, -AT_TOLERANCE])
def test_record_exactly_at_the_tolerance_is_matched(common_mode):
    found = collector()
    found.feed("device", record(common_mode))
    print(operating.describe(found.comparisons[(0.0, 0)]))
    assert list(found.comparisons) == [(0.0, 0)]
    assert found.comparisons[(0.0, 0)].point.common_mode == 0.0


@pytest.mark.parametrize("common_mode", [PAST_TOLERANCE, -PAST_TOLERANCE])
def test_record_just_past_the_tolerance_fails(common_mode):
    with pytest.raises(spice.SpiceError, match="which was not asked for"):
        collector().feed("device", record(common_mode))


def test_result_is_found_exactly_at_the_tolerance():
    result = operating.Result("icfia_gm", LINE_NUMBERS, ["tt"], [0.0], [NMOS], [finger(common_mode=0.0)])
    assert len(result.find("tt", AT_TOLERANCE)) == 1
    assert result.find("tt", PAST_TOLERANCE) == []


def test_common_modes_a_tolerance_apart_are_the_same_one():
    with pytest.raises(operating.AgreementError, match="asked for twice"):
        operating.check_common_modes([0.0, AT_TOLERANCE])
    assert operating.check_common_modes([0.0, PAST_TOLERANCE]) == [0.0, PAST_TOLERANCE]
