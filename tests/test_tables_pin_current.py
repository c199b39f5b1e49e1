"""Drain pin current of the tables near VDS = 0 against direct operating points"""

import pathlib
import tomllib

import pytest

from corner_decks import run_corner_decks
from whitefloor import devices, spice
from whitefloor.tables import build, grid

DECK = pathlib.Path(__file__).parent / "cases" / "tables_points.spice.j2"
CASES = pathlib.Path(__file__).parent / "cases" / "tables_pin_current.toml"
RUNS = spice.ROOT / "build" / "tests" / "tables_pin_current"
NAMES = ("id", "gm")
TOLERANCE = 0.03


def planned_points():
    """Return the committed points, each also at VDS = 0 exactly."""
    points = tomllib.loads(CASES.read_text())["point"]
    return points + [dict(point, vds=0.0) for point in points]


@pytest.fixture(scope="module")
def measured(built_tables):
    """Run one direct operating point deck per corner, side by side, and return each point with its pin and channel current."""
    points = planned_points()

    def members(tables, corner):
        chosen = [point for point in points if point["corner"] == corner]
        return [
            dict(point, index=index, model=devices.model_name(point["device"]), polarity=grid.POLARITY[point["device"]])
            for index, point in enumerate(chosen)
        ]

    corners = sorted({point["corner"] for point in points})
    results = []
    for name, (_, chosen, records) in run_corner_decks(built_tables, DECK, "points", "written", members, 0, RUNS, corners, names=NAMES).items():
        assert records == [(float(len(chosen)),)]
        vectors = spice.read_raw(RUNS / name / "points.raw")
        for point in chosen:
            pin = build.TERMINAL_SIGN[point["polarity"]] * vectors[f"i(vd{point['index']})"][0]
            channel = abs(vectors[build.vector_name(point["index"], "m" + point["model"], "id")][0])
            results.append((point, pin, channel))
    return built_tables, results


def label(point):
    return (
        f"{point['corner']} {point['device']} {point['width_um']:g} x {point['length_um']:g} um"
        f" VGS {point['vgs']} V, VDS {point['vds']} V, VSB {point['vsb']} V"
    )


def looked_up(tables, point):
    return tables.lookup(point["device"], point["corner"], point["length_um"], point["width_um"], point["vgs"], point["vds"], point["vsb"])


def test_pin_current_below_the_first_drain_step_agrees(measured):
    tables, results = measured
    failures = []
    for point, pin, channel in results:
        if point["vds"] == 0.0:
            continue
        looked = looked_up(tables, point)
        error = float(looked.id_terminal) / pin - 1
        print(f"{label(point)}: pin {pin:.4e} A, table {float(looked.id_terminal):.4e} A ({error:+.2%}), channel {channel:.4e} A")
        if abs(error) > TOLERANCE or float(looked.id) != pytest.approx(channel, rel=TOLERANCE):
            failures.append(label(point))
    assert not failures, "beyond 3%: " + ", ".join(failures)


def test_pin_current_at_zero_drain_voltage_is_the_leakage(measured):
    tables, results = measured
    failures = []
    for point, pin, channel in results:
        if point["vds"] != 0.0:
            continue
        looked = looked_up(tables, point)
        print(f"{label(point)}: pin {pin:.4e} A, table {float(looked.id_terminal):.4e} A, channel {channel:.4e} A, table {float(looked.id):.4e} A")
        assert channel == 0.0
        if float(looked.id) != 0.0 or float(looked.id_terminal) != pytest.approx(pin, rel=TOLERANCE):
            failures.append(label(point))
    assert not failures, "beyond 3%: " + ", ".join(failures)
