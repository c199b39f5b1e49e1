"""Noise lookups at the edges of the subgrid against a direct noise simulation"""

import pathlib
import tomllib

import pytest

from corner_decks import run_corner_decks
from test_tables_noise import BAND, DECK, FLICKER_TOLERANCE, FREQUENCIES, WHITE_TOLERANCE
from whitefloor import corners as corner_file
from whitefloor import devices, spice
from whitefloor.tables import build, grid
from whitefloor.tables.errors import TableError

CASES = pathlib.Path(__file__).parent / "cases" / "tables_noise_edges.toml"
RUNS = spice.ROOT / "build" / "tests" / "tables_noise_edges"
POINTS = tomllib.loads(CASES.read_text())["point"]


@pytest.fixture(scope="module")
def simulated():
    """Run one direct noise deck per corner, side by side, and return the drain noise densities of every point."""

    def members(tables, corner):
        return [
            dict(point, model=devices.model_name(point["device"]), polarity=grid.POLARITY[point["device"]])
            for point in POINTS if point["corner"] == corner
        ]

    corners = sorted({point["corner"] for point in POINTS})
    densities = {}
    for _, chosen, records in run_corner_decks(None, DECK, "noise", "density", members, FREQUENCIES, RUNS, corners, band=BAND).values():
        for index, point in enumerate(chosen):
            densities[label(point)] = [(frequency, density) for number, frequency, density in records if int(number) == index]
    return densities


def label(point):
    return (
        f"{point['corner']} {point['device']} {point['width_um']:g} x {point['length_um']:g} um"
        f" VGS {point['vgs']} V, VDS {point['vds']} V, VSB {point['vsb']} V"
    )


def arguments(point):
    return (point["device"], point["corner"], point["length_um"], point["width_um"], point["vgs"], point["vds"], point["vsb"])


@pytest.mark.parametrize("point", [point for point in POINTS if not point["refused"]], ids=label)
def test_noise_near_the_top_of_the_gate_drive_agrees(built_tables, simulated, point):
    entry = corner_file.load_corners(corner_file.LIMITS, [point["corner"]])[0]
    temperature = entry["temp"] + 273.15
    noise = built_tables.noise(*arguments(point))
    gm = float(built_tables.lookup(*arguments(point)).gm)
    area = point["length_um"] * point["width_um"] * 1e-12
    white = 4 * build.BOLTZMANN * temperature * float(noise.gamma) * gm
    failures = []
    assert len(simulated[label(point)]) == FREQUENCIES
    for frequency, density in simulated[label(point)]:
        flicker = float(noise.nf) * gm ** 2 / (area * grid.FLICKER_REFERENCE_HZ) * (grid.FLICKER_REFERENCE_HZ / frequency) ** float(noise.exponent)
        error = (white + flicker) / density ** 2 - 1
        kind = "white" if white > flicker else "flicker"
        bar = WHITE_TOLERANCE if kind == "white" else FLICKER_TOLERANCE
        print(f"{label(point)} at {frequency:6.0e} Hz: table {white + flicker:.4e} A^2/Hz, simulated {density ** 2:.4e}, {error:+.2%} ({kind})")
        if abs(error) > bar:
            failures.append(f"{frequency:.0e} Hz {error:+.2%}")
    assert not failures, ", ".join(failures)


@pytest.mark.parametrize("point", [point for point in POINTS if point["refused"]], ids=label)
def test_noise_beside_a_node_without_kit_noise_is_refused_with_its_cause(built_tables, simulated, point):
    densities = simulated[label(point)]
    print(f"{label(point)}: direct noise {densities[0][1]:.3e} A/rtHz at {densities[0][0]:.0e} Hz to {densities[-1][1]:.3e} A/rtHz at {densities[-1][0]:.0e} Hz")
    assert len(densities) == FREQUENCIES and all(density > 0 for _, density in densities)
    with pytest.raises(TableError, match=point["refused"]) as refusal:
        built_tables.noise(*arguments(point))
    print(f"refused: {refusal.value}")
