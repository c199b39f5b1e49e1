"""Noise factors of the tables against a second noise simulation"""

import pathlib

import pytest

from whitefloor import devices, spice, templating
from whitefloor.characterise import corners as corner_file
from whitefloor.tables import build, grid
from whitefloor.tables.lookup import Tables

DECK = pathlib.Path(__file__).parent / "cases" / "tables_noise.spice.j2"
RUNS = spice.ROOT / "build" / "tests" / "tables_noise"
BAND = (10.0, 1e8)
TOLERANCE = 0.05

# Fingers and subgrid points, one per device
POINTS = (
    ("nfet_g5v0d10v5", 1.0, 5.0, 0.9, 1.5, 1.0),
    ("pfet_g5v0d10v5", 1.0, 5.0, 1.1, 1.5, 0.0),
    ("nfet_03v3_nvt", 0.9, 5.0, 0.3, 1.5, 0.0),
)


@pytest.mark.parametrize("corner_name", ["tt", "ss_hot"])
def test_noise_factors_predict_a_second_simulation(tmp_path, corner_name):
    tables = Tables(build.DEFAULT_FOLDER)
    corner = corner_file.load_corners(corner_file.LIMITS, [corner_name])[0]
    points = [
        {"device": device, "model": devices.model_name(device), "polarity": grid.POLARITY[device],
         "length_um": length, "width_um": width, "vgs": vgs, "vds": vds, "vsb": vsb}
        for device, length, width, vgs, vds, vsb in POINTS
    ]
    deck = templating.render(
        DECK, corner=corner_name, process=corner["process"], temp=corner["temp"],
        models=spice.models_path().as_posix(), points=points, band=BAND,
    )
    frequencies = 8
    output = spice.run(spice.Job(f"noise {corner_name}", "noise", deck, RUNS / corner_name, ("density",), frequencies * len(points)))
    temperature = corner["temp"] + 273.15
    failures = []
    for index, point in enumerate(points):
        arguments = (point["device"], corner_name, point["length_um"], point["width_um"], point["vgs"], point["vds"], point["vsb"])
        gm = float(tables.lookup(*arguments).gm)
        noise = tables.noise(*arguments)
        area = point["length_um"] * point["width_um"] * 1e-12
        for record in output.records["density"]:
            if int(record[0]) != index:
                continue
            frequency, density = record[1], record[2]
            white = 4 * build.BOLTZMANN * temperature * float(noise.gamma) * gm
            flicker = float(noise.nf) * gm ** 2 / (area * grid.FLICKER_REFERENCE_HZ) * (grid.FLICKER_REFERENCE_HZ / frequency) ** float(noise.exponent)
            error = (white + flicker) / density ** 2 - 1
            line = f"{corner_name} {point['device']} at {frequency:8.0e} Hz: table {white + flicker:.4e} A^2/Hz, simulated {density ** 2:.4e}, {error:+.2%}"
            print(line)
            if abs(error) > TOLERANCE:
                failures.append(line)
    assert not failures, "\n".join(failures)
