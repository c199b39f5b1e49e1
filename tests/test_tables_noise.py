"""Noise factors of the tables against a second noise simulation"""

import pathlib

import pytest

from corner_decks import off_grid, run_corner_decks
from whitefloor import devices, spice
from whitefloor.tables import build, grid
from whitefloor.tables.errors import TableError

DECK = pathlib.Path(__file__).parent / "cases" / "tables_noise.spice.j2"
RUNS = spice.ROOT / "build" / "tests" / "tables_noise"
BAND = (10.0, 1e8)
FREQUENCIES = 8

# Bars
#
# Where white noise is most of the density the bar is 5%, and 10% where
# flicker noise is.
WHITE_TOLERANCE = 0.05
FLICKER_TOLERANCE = 0.10

# Fingers and biases, all off the noise subgrid in VGS, VDS and most VSB
FINGERS = (
    ("nfet_g5v0d10v5", 1.0), ("nfet_g5v0d10v5", 4.0),
    ("pfet_g5v0d10v5", 1.0), ("pfet_g5v0d10v5", 4.0),
    ("nfet_03v3_nvt", 0.5), ("nfet_03v3_nvt", 0.9),
)
BODY_BIASES = (0.25, 0.75, 1.5, 2.05, 2.5, 3.3)
LEVELS = {"weak": -0.1, "moderate": 0.1, "strong": 0.6}
DRAIN_BIASES = (0.3, 1.55)

# Points inside every VDS gap of the subgrid, for one finger of each device,
# among them the pair finger of 20 um. VGS 3.265 V drives the native finger
# through the end of triode, where a 0.7 V gap read its white noise 7% low.
GAP_FINGERS = (("nfet_g5v0d10v5", 4.0, 20.0), ("pfet_g5v0d10v5", 4.0, 20.0), ("nfet_03v3_nvt", 0.9, 2.0))
GAP_BODY_BIAS = 1.782
GAP_LEVELS = ("moderate", "strong")
FULL_DRIVE = 3.265
REVIEW_DRAIN_BIASES = (1.637, 1.75)


def gap_drain_biases():
    return [round((low + high) / 2, 6) for low, high in zip(grid.NOISE_VDS, grid.NOISE_VDS[1:])]


def point_at(device, length, width, level, vgs, vds, vsb):
    return {
        "device": device, "model": devices.model_name(device), "polarity": grid.POLARITY[device],
        "length_um": length, "width_um": width, "level": level, "vgs": vgs, "vds": vds, "vsb": vsb, "gap": False,
    }


def plan_gaps(tables, corner):
    """Return the gap points, leaving out those where the kit's channel noise is not a number."""
    points = []
    for device, length, width in GAP_FINGERS:
        threshold = float(tables.lookup(device, corner, length, width, 2.0, 1.55, GAP_BODY_BIAS).vth)
        drains = gap_drain_biases() + (list(REVIEW_DRAIN_BIASES) if device == "nfet_03v3_nvt" else [])
        for vds in drains:
            for level in GAP_LEVELS:
                points.append(point_at(device, length, width, level, off_grid(threshold + LEVELS[level]), vds, GAP_BODY_BIAS))
            if device == "nfet_03v3_nvt":
                points.append(point_at(device, length, width, "full", FULL_DRIVE, vds, GAP_BODY_BIAS))

    # Keep out the points that the tables refuse beside a node where the
    # kit's noise is not a number. The edge cases test that refusal.
    kept = []
    for point in points:
        try:
            tables.noise(point["device"], corner, point["length_um"], point["width_um"], point["vgs"], point["vds"], point["vsb"])
        except TableError as error:
            if "gives no number" not in str(error):
                raise
            print(f"{corner} {point['device']} VGS {point['vgs']:.4f} VDS {point['vds']:.4f}: no model noise, not simulated")
            continue
        kept.append(dict(point, gap=True))
    return kept


def plan(tables, corner):
    points = plan_gaps(tables, corner)
    for device, length in FINGERS:
        for vsb in BODY_BIASES:
            threshold = float(tables.lookup(device, corner, length, 5.0, 2.0, 1.55, vsb).vth)
            for level, offset in LEVELS.items():
                for vds in DRAIN_BIASES:
                    points.append(point_at(device, length, 5.0, level, off_grid(threshold + offset), vds, vsb))
    return points


@pytest.fixture(scope="module")
def measured(built_tables):
    """Run one deck per corner that takes the drain noise of every point in turn."""
    results = run_corner_decks(built_tables, DECK, "noise", "density", plan, FREQUENCIES, RUNS, band=BAND)
    return built_tables, {name: ((corner, points), records) for name, (corner, points, records) in results.items()}


def compare(measured, corner_name, gaps):
    """Compare the drain noise of the table with the second run at the gap points or at the others."""
    tables, results = measured
    (corner, points), records = results[corner_name]
    temperature = corner["temp"] + 273.15
    failures, refused, compared, count = [], [], 0, 0
    worst = {"white": 0.0, "flicker": 0.0}
    for index, point in enumerate(points):
        if point["gap"] != gaps:
            continue
        count += 1
        arguments = (point["device"], corner_name, point["length_um"], point["width_um"], point["vgs"], point["vds"], point["vsb"])
        label = f"{corner_name} {point['device']} {point['width_um']:g} x {point['length_um']:g} {point['level']:8s} VGS {point['vgs']:.4f} VDS {point['vds']:.4f} VSB {point['vsb']:.2f}"
        densities = [record for record in records if int(record[0]) == index]
        assert len(densities) == FREQUENCIES
        try:
            noise = tables.noise(*arguments)
        except TableError as error:
            print(f"{label}: refused, {error}")
            refused.append(label)
            continue
        gm = float(tables.lookup(*arguments).gm)
        area = point["length_um"] * point["width_um"] * 1e-12
        white = 4 * build.BOLTZMANN * temperature * float(noise.gamma) * gm
        for _, frequency, density in densities:
            flicker = float(noise.nf) * gm ** 2 / (area * grid.FLICKER_REFERENCE_HZ) * (grid.FLICKER_REFERENCE_HZ / frequency) ** float(noise.exponent)
            error = (white + flicker) / density ** 2 - 1
            kind = "white" if white > flicker else "flicker"
            worst[kind] = max(worst[kind], abs(error))
            bar = WHITE_TOLERANCE if kind == "white" else FLICKER_TOLERANCE
            line = f"{label} at {frequency:6.0e} Hz: table {white + flicker:.4e} A^2/Hz, simulated {density ** 2:.4e}, {error:+.2%} ({kind})"
            if abs(error) > bar:
                failures.append(line)
        compared += 1
        print(f"{label}: gamma {float(noise.gamma):.3f}, worst so far white {worst['white']:.2%}, flicker {worst['flicker']:.2%}")
    print(f"{corner_name}: {compared} points compared, {len(refused)} refused, worst white {worst['white']:.2%}, worst flicker {worst['flicker']:.2%}")
    assert compared > 0.9 * count, f"{len(refused)} of {count} points refused"
    assert not failures, f"{len(failures)} densities beyond their bars:\n" + "\n".join(failures)


@pytest.mark.parametrize("corner_name", build.CORNERS)
def test_noise_factors_predict_a_second_simulation(measured, corner_name):
    compare(measured, corner_name, gaps=False)


@pytest.mark.parametrize("corner_name", build.CORNERS)
def test_noise_factors_hold_inside_every_drain_gap(measured, corner_name):
    compare(measured, corner_name, gaps=True)


@pytest.mark.parametrize("length_um, width_um", [(0.5, 1.0), (0.9, 2.0), (0.9, 5.0)])
def test_native_noise_is_given_where_a_node_without_weight_leaves_the_subgrid(built_tables, length_um, width_um):
    """At VSB 2.0 V the node at 2.5 V would need VGS above 3.3 V, but it carries no weight."""
    noise = built_tables.noise("nfet_03v3_nvt", "tt", length_um, width_um, 3.3, 1.5, 2.0)
    print(f"nfet_03v3_nvt {width_um:g} x {length_um:g} um at VGS 3.3 V, VDS 1.5 V, VSB 2.0 V: gamma {float(noise.gamma):.3f}")
    assert float(noise.gamma) > 0 and float(noise.nf) > 0
