"""finger_mirror against the gm/ID tables and its extraction at sf and fs"""

import math
import pathlib

import pytest
from scipy.optimize import brentq

from whitefloor import corners as corner_file
from whitefloor import netlist, spice, templating
from whitefloor.layout import finger_mirror as layout
from whitefloor.tables import grid

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
DESIGN = ROOT / "design" / "finger_mirror.yaml"
EXTRACTED = ROOT / "build" / "extracted" / "finger_mirror.spice"
BENCH = CASES / "finger_mirror_bench.spice.j2"
ONE_INSTANCE = CASES / "finger_mirror_one_instance.spice.j2"
RUNS = ROOT / "build" / "finger_mirror" / "test"
CELL = "finger_mirror"
PORTS = ["VSS", "IN", "OUT"]
CORNERS = ("sf", "fs")
TOLERANCE = 0.01

# Bias
#
# IN of the held fingers sits on the grid step at or just below the table's
# threshold and OUT on a grid point in saturation, so that the table is read
# at a node and never interpolated. The mirror's diode VGS falls between
# nodes and is solved from the table.
OUTPUT_VDS = 1.5
INPUT_CURRENT = 1e-6
DIODE_BRACKET = (0.25, 1.5)


# Inputs

def require(path, how):
    """Fail the test, naming the file and what writes it, when a file is missing."""
    if not pathlib.Path(path).is_file():
        pytest.fail(f"{spice.relative(path)} is missing, write it with {how}")


def subckt_ports(path, cell):
    """Return the ports of a cell's .subckt line in a netlist, or fail naming the netlist."""
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise ValueError(f"{spice.relative(path)}: no .subckt {cell} line")


def check_ports(path, cell, ports):
    """Raise ValueError unless a netlist's cell has exactly the given ports in order."""
    found = subckt_ports(path, cell)
    if found != ports:
        raise ValueError(f"{spice.relative(path)}: {cell} has ports {found}, expected {ports}")


# Agreement

def relative_error(measured, predicted):
    """Return measured over predicted less one, refusing a prediction that is not a positive number."""
    if not (math.isfinite(predicted) and predicted > 0):
        raise ValueError(f"prediction {predicted!r} is not a positive number")
    return measured / predicted - 1


def agrees(measured, predicted, tolerance=TOLERANCE):
    return abs(relative_error(measured, predicted)) <= tolerance


# Table predictions

def finger(tables, corner, group, vgs, vds):
    """Return the table point of one finger of a group at VSB = 0."""
    return tables.lookup(group["device"], corner, group["length_um"], group["width_um"], vgs, vds, 0.0)


def held_bias(tables, corner, group, vds=OUTPUT_VDS):
    """Return the grid VGS at or just below the threshold, and a VDS that must lie on the grid."""
    table = tables.table(group["device"], corner)
    gates, drains, _ = table.axes
    grid.index_on(drains, vds)
    threshold = float(finger(tables, corner, group, 1.0, vds).vth)
    step = grid.VGS[2]
    vgs = round(math.floor(threshold / step + 1e-9) * step, 9)
    grid.index_on(gates, vgs)
    return vgs, vds


def diode_gate(tables, corner, group, current=INPUT_CURRENT):
    """Solve the VGS at which a diode-connected finger carries a current."""
    def excess(vgs):
        return float(finger(tables, corner, group, vgs, vgs).id_terminal) - current

    return brentq(excess, *DIODE_BRACKET, xtol=1e-7)


def predicted_ratio(tables, corner, diode, output, vds=OUTPUT_VDS):
    """Return the diode VGS at the input current and the mirror ratio that the tables give."""
    vgs = diode_gate(tables, corner, diode)
    outputs = int(output["fingers"]) * float(finger(tables, corner, output, vgs, vds).id_terminal)
    return vgs, outputs / float(finger(tables, corner, diode, vgs, vgs).id_terminal)


# Runs

def render_cells(design):
    """Write the schematic netlist and its one-instance testbench copy into the run folder."""
    schematic = RUNS / f"{CELL}.spice"
    copy = RUNS / f"{CELL}_one_instance.spice"
    templating.write(schematic, netlist.render(DESIGN))
    templating.write(copy, templating.render(ONE_INSTANCE, source=spice.relative(DESIGN), **design))
    check_ports(schematic, CELL, PORTS)
    check_ports(copy, f"{CELL}_one_instance", PORTS)
    return {
        "schematic": [("schematic", CELL, schematic), ("one_instance", f"{CELL}_one_instance", copy)],
        "extracted": [("extracted", CELL, EXTRACTED)],
    }


@pytest.fixture(scope="module")
def measured(built_tables):
    """Run the schematic with its one-instance copy, and the extraction, at sf and fs."""
    require(EXTRACTED, "`signoff extract signoff/icfia.toml finger_mirror` (make extract)")
    check_ports(EXTRACTED, CELL, PORTS)
    design = netlist.load_design(DESIGN)
    output = design["groups"]["output"]
    decks = render_cells(design)
    models = spice.models_path()
    jobs, biases, forms = [], {}, {}
    for corner in corner_file.load_corners(corner_file.LIMITS, list(CORNERS)):
        name = corner["name"]
        vgs, vds = held_bias(built_tables, name, output)
        biases[name] = (vgs, vds)
        print(f"{name}: IN held at {vgs:.3f} V, OUT at {vds:.3f} V, mirror fed {INPUT_CURRENT * 1e6:g} uA", flush=True)
        for deck, cells in decks.items():
            bench = f"{CELL}_{deck}"
            text = templating.render(
                BENCH, bench=bench, corner=name, process=corner["process"], temp=corner["temp"],
                models=models.as_posix(), vgs=vgs, vds=vds, current=INPUT_CURRENT,
                cells=[{"name": cell, "netlist": path.resolve().as_posix()} for _, cell, path in cells],
            )
            jobs.append(spice.Job(f"{bench} {name}", bench, text, RUNS / name / deck, ("held", "mirror"), 2 * len(cells)))
            forms[(name, deck)] = [form for form, _, _ in cells]
    outputs = spice.run_all(jobs, workers=2)

    # Sort the records by netlist form
    results = {}
    for corner in CORNERS:
        results[corner] = {"bias": biases[corner]}
        for deck in decks:
            records = outputs[f"{CELL}_{deck} {corner}"].records
            for index, (form, held, mirror) in enumerate(zip(forms[(corner, deck)], records["held"], records["mirror"])):
                if (held[0], mirror[0]) != (index, index):
                    raise spice.SpiceError(f"{CELL}_{deck} {corner}: records of {form} carry indices {held[0]:g} and {mirror[0]:g}, not {index}")
                results[corner][form] = {"held": held[1], "mirror": mirror[1], "gate": mirror[2]}
    return built_tables, design, results


# Checks at sf and fs

@pytest.mark.parametrize("corner", CORNERS)
def test_twenty_fingers_match_the_tables(measured, corner):
    tables, design, results = measured
    output = design["groups"]["output"]
    vgs, vds = results[corner]["bias"]
    point = finger(tables, corner, output, vgs, vds)
    predicted = int(output["fingers"]) * float(point.id_terminal)
    simulated = results[corner]["schematic"]["held"]
    error = relative_error(simulated, predicted)
    print(f"{corner}: VGS {vgs:.3f} V, VDS {vds:.3f} V, gm/ID {float(point.gm_id):.1f} /V, "
          f"OUT {simulated * 1e6:.4f} uA, tables {predicted * 1e6:.4f} uA, {error * 100:+.3f} %")
    assert agrees(simulated, predicted)


@pytest.mark.parametrize("corner", CORNERS)
def test_mirror_ratio_matches_the_tables(measured, corner):
    tables, design, results = measured
    groups = design["groups"]
    vgs, predicted = predicted_ratio(tables, corner, groups["diode"], groups["output"])
    schematic = results[corner]["schematic"]
    ratio = schematic["mirror"] / INPUT_CURRENT
    error = relative_error(ratio, predicted)
    print(f"{corner}: diode VGS {schematic['gate']:.4f} V, tables {vgs:.4f} V; "
          f"ratio {ratio:.4f}, tables {predicted:.4f}, {error * 100:+.3f} %")
    assert agrees(ratio, predicted)


@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_mirror_ratio_matches_the_schematic(measured, corner):
    _, _, results = measured
    schematic = results[corner]["schematic"]["mirror"] / INPUT_CURRENT
    extracted = results[corner]["extracted"]["mirror"] / INPUT_CURRENT
    error = relative_error(extracted, schematic)
    print(f"{corner}: ratio extracted {extracted:.4f}, schematic {schematic:.4f}, {error * 100:+.3f} %; "
          f"diode VGS extracted {results[corner]['extracted']['gate']:.4f} V")
    assert agrees(extracted, schematic)


@pytest.mark.parametrize("corner", CORNERS)
def test_one_instance_misses_the_bar(measured, corner):
    tables, design, results = measured
    output = design["groups"]["output"]
    vgs, vds = results[corner]["bias"]
    predicted = int(output["fingers"]) * float(finger(tables, corner, output, vgs, vds).id_terminal)
    copy = results[corner]["one_instance"]
    error = relative_error(copy["held"], predicted)
    ratio = copy["mirror"] / INPUT_CURRENT
    schematic = results[corner]["schematic"]["mirror"] / INPUT_CURRENT
    print(f"{corner}: w={output['width_um'] * output['fingers']:g} nf={output['fingers']} as one instance: "
          f"OUT {copy['held'] * 1e6:.4f} uA, tables {predicted * 1e6:.4f} uA, {error * 100:+.2f} %, "
          f"past the {TOLERANCE * 100:g} % bar by {(abs(error) - TOLERANCE) * 100:.2f} points; "
          f"mirror ratio {ratio:.4f} against {schematic:.4f}")
    assert not agrees(copy["held"], predicted)
    assert not agrees(ratio, schematic)


# The checks' own inputs and bar

def test_agreement_bar_just_past_the_limit():
    for measured, passes in ((1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)):
        print(f"{measured} against 1.0: {relative_error(measured, 1.0) * 100:+.2f} %, passes {passes}")
        assert agrees(measured, 1.0) is passes


def test_prediction_that_is_not_positive_fails():
    for predicted in (0.0, -1e-6, float("nan")):
        with pytest.raises(ValueError, match="not a positive number"):
            relative_error(1e-6, predicted)


def test_missing_extracted_netlist_fails_with_its_name(tmp_path):
    missing = tmp_path / "finger_mirror.spice"
    with pytest.raises(pytest.fail.Exception, match="finger_mirror.spice is missing"):
        require(missing, "signoff extract")


def test_garbled_extracted_netlist_fails():
    garbled = CASES / "finger_mirror_garbled.spice"
    with pytest.raises(ValueError, match=r"ports \['VSS', 'IN'\], expected"):
        check_ports(garbled, CELL, PORTS)
    with pytest.raises(ValueError, match="no .subckt finger_mirror_one_instance line"):
        check_ports(garbled, f"{CELL}_one_instance", PORTS)


def test_bias_off_the_grid_is_refused(built_tables):
    output = netlist.load_design(DESIGN)["groups"]["output"]
    vgs, vds = held_bias(built_tables, "sf", output)
    print(f"sf: held bias {vgs:.3f} V, {vds:.3f} V")
    with pytest.raises(ValueError, match="not a point of the table's axis"):
        held_bias(built_tables, "sf", output, vds=OUTPUT_VDS - 0.1)


# Netlist and layout of the structure

def test_every_finger_is_its_own_instance():
    rows = [line.split() for line in netlist.render(DESIGN).splitlines() if line.startswith("X")]
    groups = netlist.load_design(DESIGN)["groups"]
    outputs = [row for row in rows if row[0].startswith("XMO") and not row[0].startswith("XMOD")]
    print(f"{CELL}: {len(rows)} instances, {len(outputs)} output fingers")
    assert all("nf=1" in row for row in rows)
    assert not any(field.startswith("m=") for row in rows for field in row)
    assert len(outputs) == groups["output"]["fingers"]
    assert all(row[1:5] == ["OUT", "IN", "VSS", "VSS"] for row in outputs)
    assert len(rows) == sum(group["fingers"] + group["dummies"] for group in groups.values())


def test_layout_row_holds_every_finger_with_the_diode_in_the_middle():
    counts = layout.finger_counts(layout.build(DESIGN))
    print(f"fingers per kind: {counts}")
    assert counts == {"output_dummy": 2, "output": 20, "diode": 1, "diode_dummy": 1}
    gates, strips = layout.row_plan(20)
    names = [gate.name for gate in gates]
    assert names.index("XMD0") in (len(names) // 2 - 1, len(names) // 2)
    assert strips[0] == strips[-1] == "VSS"


def test_output_fingers_outside_the_row_plan_are_refused(tmp_path):
    text = DESIGN.read_text()
    assert "fingers: 20" in text
    for fingers in (18, 22):
        path = tmp_path / f"finger_mirror_{fingers}.yaml"
        path.write_text(text.replace("fingers: 20", f"fingers: {fingers}"))
        with pytest.raises(ValueError, match=f"come in fours, not {fingers}"):
            layout.load_design(path)
