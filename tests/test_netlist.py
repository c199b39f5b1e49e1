"""Schematic netlist rendering."""

import pathlib
import re

import json

import pytest

from whitefloor import design as parameters
from whitefloor import devices, netlist

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "build" / "icfia" / "design.json"


def sized():
    return json.loads(DESIGN.read_text())["cells"]["icfia_gm"]


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_every_finger_is_its_own_instance():
    text = netlist.render(DESIGN, "icfia_gm")
    design = sized()
    rows = instances(text)
    print(f"icfia_gm: {len(rows)} instances")
    assert all("nf=1" in row for row in rows)
    assert not re.search(r"\bm\s*=", text)
    expected = 0
    for name, group in design["groups"].items():
        per_side = 2 if name.endswith("_pair") or name == "nmos_mirror" else 1
        expected += group["fingers"] * per_side + group.get("dummies", 0)
        print(f"  {name}: {group['fingers']} fingers x {per_side}, {group.get('dummies', 0)} dummies")
    assert len(rows) == expected


def test_subcircuit_ports_follow_the_parameter_file():
    text = netlist.render(DESIGN, "icfia_gm")
    design = sized()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == design["ports"]


def test_pair_bodies_are_tied_to_their_sources():
    rows = instances(netlist.render(DESIGN, "icfia_gm"))
    for row in rows:
        if row[0].startswith(("XMNA", "XMNB")):
            assert row[3] == row[4] == "SN", row
        if row[0].startswith(("XMPA", "XMPB")):
            assert row[3] == row[4] == "SP", row


def test_geometry_outside_the_templates_fails():
    with pytest.raises(ValueError, match="finger width 4.0"):
        netlist.render(CASES / "netlist_bad_width.yaml")
    with pytest.raises(ValueError, match="length 1.5"):
        devices.check_geometry("pfet_g5v0d10v5", 5.0, 1.5)
    with pytest.raises(ValueError, match="length 2.0"):
        devices.check_geometry("nfet_03v3_nvt", 5.0, 2.0)


def test_unknown_device_fails():
    with pytest.raises(KeyError, match="nokit"):
        devices.model_name("nokit_nfet")


def test_garbled_or_incomplete_parameter_file_fails():
    with pytest.raises(ValueError, match="cannot read"):
        netlist.load_design(CASES / "netlist_garbled.yaml")
    with pytest.raises(ValueError, match="no fingers"):
        netlist.load_design(CASES / "netlist_no_fingers.yaml")
    with pytest.raises(ValueError, match="cannot read"):
        netlist.load_design(CASES / "missing.yaml")


def test_sized_file_needs_the_cell_named(tmp_path):
    with pytest.raises(ValueError, match="name the one to read"):
        parameters.read(DESIGN)
    with pytest.raises(ValueError, match="no cell 'nokit_cell'"):
        parameters.read(DESIGN, "nokit_cell")
    plain = tmp_path / "icfia_gm.yaml"
    plain.write_text(json.dumps(sized()))
    assert parameters.read(plain, "icfia_gm")["groups"] == sized()["groups"]
    with pytest.raises(ValueError, match="describes 'icfia_gm', not 'finger_mirror'"):
        parameters.read(plain, "finger_mirror")
