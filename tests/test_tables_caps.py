"""Gate capacitances of the tables against the gate current of an .ac run"""

import pathlib

import pytest

from corner_decks import off_grid, run_corner_decks
from whitefloor import devices, spice
from whitefloor.tables import build, grid

DECK = pathlib.Path(__file__).parent / "cases" / "tables_caps.spice.j2"
RUNS = spice.ROOT / "build" / "tests" / "tables_caps"
FREQUENCY = 1e6
TOLERANCE = 0.05

# Fingers, body biases and overdrives
FINGERS = (("nfet_g5v0d10v5", 1.0), ("nfet_g5v0d10v5", 4.0), ("pfet_g5v0d10v5", 1.0), ("pfet_g5v0d10v5", 4.0), ("nfet_03v3_nvt", 0.9))
BODY_BIASES = (0.25, 2.05)
OVERDRIVES = (-0.1, 0.1, 0.6)
VDS = 1.55


def plan(tables, corner):
    points = []
    for device, length in FINGERS:
        for vsb in BODY_BIASES:
            threshold = float(tables.lookup(device, corner, length, 5.0, 2.0, VDS, vsb).vth)
            for overdrive in OVERDRIVES:
                vgs = off_grid(threshold + overdrive)
                points.append({
                    "index": len(points), "device": device, "model": devices.model_name(device),
                    "polarity": grid.POLARITY[device], "length_um": length, "width_um": 5.0,
                    "vgs": vgs, "vds": VDS, "vsb": vsb,
                })
    return points


@pytest.fixture(scope="module")
def measured(built_tables):
    results = run_corner_decks(built_tables, DECK, "caps", "cap", plan, 1, RUNS, frequency=FREQUENCY)
    return built_tables, {name: (points, records) for name, (_, points, records) in results.items()}


@pytest.mark.parametrize("corner", build.CORNERS)
def test_gate_capacitances_agree_with_the_gate_current(measured, corner):
    tables, results = measured
    points, records = results[corner]
    failures = []
    for point, record in zip(points, records):
        assert int(record[0]) == point["index"]
        looked = tables.lookup(point["device"], corner, point["length_um"], point["width_um"], point["vgs"], point["vds"], point["vsb"])
        total, drain = record[1], record[2]
        errors = (float(looked.cgg) / total - 1, (float(looked.cgd) - drain) / total)
        line = (
            f"{corner} {point['device']} l={point['length_um']:g} VGS {point['vgs']:.4f} VSB {point['vsb']:.2f}:"
            f" cgg {float(looked.cgg) * 1e15:.3f} fF against {total * 1e15:.3f} fF ({errors[0]:+.2%}),"
            f" cgd {float(looked.cgd) * 1e15:.3f} fF against {drain * 1e15:.3f} fF ({errors[1]:+.2%} of cgg)"
        )
        print(line)
        if max(abs(error) for error in errors) > TOLERANCE:
            failures.append(line)
    assert not failures, "\n".join(failures)
