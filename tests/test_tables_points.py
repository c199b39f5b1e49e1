"""Table lookups against direct ngspice operating points at every corner"""

import pathlib

import numpy as np
import pytest

from corner_decks import off_grid, run_corner_decks
from whitefloor import corners as corner_file
from whitefloor import devices, spice, templating
from whitefloor.tables import build, grid
from whitefloor.tables.errors import TableError, UnphysicalPoint

DECK = pathlib.Path(__file__).parent / "cases" / "tables_points.spice.j2"
RUNS = spice.ROOT / "build" / "tests" / "tables_points"
NAMES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo")

# Bias points
#
# The VSB values of design review finding R4. VGS is set from the table's
# threshold and moved to the middle of a 25 mV step, VDS sits in the middle
# of a 200 mV step in saturation.
BODY_BIASES = (0.25, 0.75, 1.5, 2.05, 2.5, 3.3)
LEVELS = {"weak": -0.1, "moderate": 0.1, "strong": 0.6}
SATURATED_VDS = 1.6
TOLERANCE = 0.03

# Triode points in the middle of a step of each VDS segment, and across the
# step between the last two segments
TRIODE_VDS = (0.028125, 0.08125, 0.2625, 0.45)
TRIODE_BODY_BIASES = (0.75, 2.05)
TRIODE_LEVELS = ("moderate", "strong")

# Random points where the VDS steps are 0.2 V, from just below the threshold
# up to full drive, so that triode at high VGS is sampled too
RANDOM_SEED = 20261222
RANDOM_POINTS = 6
RANDOM_VDS = (1.1, 3.3)


def plan_points(tables, corner):
    """Return every bias point of one corner, with the ones that fall outside the grid apart."""
    points, outside = [], []
    for device in grid.POLARITY:
        for geometry in grid.geometries(device):
            biases = [(vsb, level, SATURATED_VDS) for vsb in BODY_BIASES for level in LEVELS]
            biases += [(vsb, level, vds) for vsb in TRIODE_BODY_BIASES for level in TRIODE_LEVELS for vds in TRIODE_VDS]
            for vsb, level, vds in biases:
                threshold = float(tables.lookup(device, corner, geometry.length_um, geometry.width_um, 2.0, SATURATED_VDS, vsb).vth)
                label = level if vds == SATURATED_VDS else f"{level} triode"
                point = point_at(device, geometry, label, off_grid(threshold + LEVELS[level]), vds, vsb)
                (points if grid.VGS[0] <= point["vgs"] <= grid.VGS[1] else outside).append(point)
    return points + random_points(tables, corner), outside


def random_points(tables, corner):
    """Return points at random biases in the coarse VDS segment, the same for every run of a corner."""
    generator = np.random.default_rng([RANDOM_SEED, build.CORNERS.index(corner)])
    points = []
    for device in grid.POLARITY:
        for geometry in grid.geometries(device):
            for _ in range(RANDOM_POINTS):
                vsb = generator.uniform(0.0, 3.3)
                threshold = float(tables.lookup(device, corner, geometry.length_um, geometry.width_um, 2.0, SATURATED_VDS, vsb).vth)
                vgs = generator.uniform(max(threshold - 0.1, grid.VGS[0]), 3.3)
                vds = generator.uniform(*RANDOM_VDS)
                points.append(point_at(device, geometry, "random", vgs, vds, vsb))
    return points


def point_at(device, geometry, level, vgs, vds, vsb):
    return {
        "device": device,
        "geometry": geometry,
        "model": devices.model_name(device),
        "polarity": grid.POLARITY[device],
        "length_um": geometry.length_um,
        "width_um": geometry.width_um,
        "level": level,
        "vgs": vgs,
        "vds": vds,
        "vsb": vsb,
    }


@pytest.fixture(scope="module")
def measured(built_tables):
    """Plan the points of every corner from the tables and run one direct operating point per corner."""

    def inside(tables, corner):
        points = plan_points(tables, corner)[0]
        return [dict(point, index=index) for index, point in enumerate(points)]

    results = run_corner_decks(built_tables, DECK, "points", "written", inside, 0, RUNS, names=NAMES)
    measured = {}
    for name, (_, points, records) in results.items():
        assert records == [(float(len(points)),)]
        vectors = spice.read_raw(RUNS / name / "points.raw")
        rows = [
            tuple(vectors[build.vector_name(point["index"], "m" + point["model"], quantity)][0] for quantity in NAMES)
            + (build.TERMINAL_SIGN[point["polarity"]] * vectors[f"i(vd{point['index']})"][0],)
            for point in points
        ]
        measured[name] = ((points, plan_points(built_tables, name)[1]), rows)
    return built_tables, measured


def region_of(point):
    if point["level"] == "random":
        return "random"
    return "saturation" if point["vds"] == SATURATED_VDS else "triode"


def compare(measured, corner, region):
    """Compare ID and gm at the saturated, the triode or the random points of one corner."""
    tables, results = measured
    (points, outside), records = results[corner]
    assert len(records) == len(points)
    worst = {"id": 0.0, "gm": 0.0, "id_terminal": 0.0}
    failures = []
    count = 0
    for point, record in zip(points, records):
        if region_of(point) != region:
            continue
        count += 1
        values = dict(zip(NAMES + ("id_terminal",), record))
        looked = tables.lookup(point["device"], corner, point["length_um"], point["width_um"], point["vgs"], point["vds"], point["vsb"])
        errors = {
            "id": float(looked.id) / abs(values["id"]) - 1,
            "gm": float(looked.gm) / abs(values["gm"]) - 1,
            "id_terminal": float(looked.id_terminal) / values["id_terminal"] - 1,
        }
        for name, error in errors.items():
            worst[name] = max(worst[name], abs(error))
        line = (
            f"{corner} {point['geometry'].key} {point['level']:15s} VGS {point['vgs']:.4f} VDS {point['vds']:.4f} VSB {point['vsb']:.2f}"
            f" gm/ID {values['gm'] / abs(values['id']):5.1f} id {errors['id']:+.2%} gm {errors['gm']:+.2%} pin {errors['id_terminal']:+.2%}"
        )
        print(line)
        if max(abs(error) for error in errors.values()) > TOLERANCE:
            failures.append(line)
    for point in outside:
        print(f"{corner} {point['geometry'].key} {point['level']:15s} VGS {point['vgs']:.4f} VSB {point['vsb']:.2f} lies outside the grid")
        with pytest.raises(TableError, match="outside the grid"):
            tables.lookup(point["device"], corner, point["length_um"], point["width_um"], point["vgs"], point["vds"], point["vsb"])
    print(f"{corner} {region}: {count} points, worst id {worst['id']:.2%}, worst gm {worst['gm']:.2%}, worst pin current {worst['id_terminal']:.2%}, {len(outside)} outside the grid")
    assert not failures, f"{len(failures)} points beyond {TOLERANCE:.0%}:\n" + "\n".join(failures)


@pytest.mark.parametrize("corner", build.CORNERS)
def test_current_and_gm_agree_with_ngspice_in_saturation(measured, corner):
    compare(measured, corner, "saturation")


@pytest.mark.parametrize("corner", build.CORNERS)
def test_current_and_gm_agree_with_ngspice_in_triode(measured, corner):
    compare(measured, corner, "triode")


@pytest.mark.parametrize("corner", build.CORNERS)
def test_current_and_gm_agree_with_ngspice_at_random_points(measured, corner):
    compare(measured, corner, "random")


@pytest.mark.parametrize("corner", build.CORNERS)
def test_other_quantities_agree_with_ngspice(measured, corner):
    """Check the sign and scale of every other stored quantity, with bars loose enough for gds."""
    tables, results = measured
    (points, _), records = results[corner]
    failures = []
    for point, record in zip(points, records):
        values = dict(zip(NAMES, record[:len(NAMES)]))
        looked = tables.lookup(point["device"], corner, point["length_um"], point["width_um"], point["vgs"], point["vds"], point["vsb"])
        total = {
            "cgg": values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"],
            "cgs": values["cgso"] - values["cgs"],
            "cgd": values["cgdo"] - values["cgd"],
        }
        checks = {
            "gds": (float(looked.gds), abs(values["gds"]), 0.1 * abs(values["gds"])),
            "gmb": (float(looked.gmb), abs(values["gmbs"]), 0.05 * abs(values["gmbs"])),
            "vth": (float(looked.vth), values["vth"], 0.005),
            "vdsat": (float(looked.vdsat), values["vdsat"], 0.05 * abs(values["vdsat"]) + 0.002),
            "cgg": (float(looked.cgg), total["cgg"], 0.05 * total["cgg"]),
            "cgs": (float(looked.cgs), total["cgs"], 0.05 * total["cgg"]),
            "cgd": (float(looked.cgd), total["cgd"], 0.05 * total["cgg"]),
        }
        for name, (table_value, direct, bar) in checks.items():
            if abs(table_value - direct) > bar:
                failures.append(f"{corner} {point['geometry'].key} {point['level']} VDS {point['vds']} VSB {point['vsb']}: {name} {table_value:.4g} against {direct:.4g}")
    print(f"{corner}: {len(points)} points, {len(failures)} beyond their bars")
    assert not failures, "\n".join(failures)


def test_flagged_points_of_the_long_nmos_are_refused(built_tables):
    tables = built_tables
    table = tables.table("nfet_g5v0d10v5", "tt")
    place = table.geometry(4.0, 5.0)
    flagged = np.argwhere(table.data["unphysical"][place])
    assert len(flagged) > 0, "the long NMOS shows no gm/ID above 1/UT at tt"
    vgs, vds, vsb = (axis[index] for axis, index in zip(table.axes, flagged[len(flagged) // 2]))
    print(f"flagged point VGS {vgs} V, VDS {vds} V, VSB {vsb} V")
    with pytest.raises(UnphysicalPoint, match="gm/ID exceeds 1/UT"):
        tables.lookup("nfet_g5v0d10v5", "tt", 4.0, 5.0, vgs, vds, vsb)
    assert bool(tables.lookup("nfet_g5v0d10v5", "tt", 4.0, 5.0, vgs, vds, vsb, allow_flagged=True).flagged)


def test_node_beside_a_flagged_node_of_the_long_nmos_passes(built_tables):
    """A grid node is looked up although its neighbour one VSB step up is flagged."""
    tables = built_tables
    table = tables.table("nfet_g5v0d10v5", "tt")
    flags = table.data["unphysical"][table.geometry(4.0, 5.0)]
    beside = np.argwhere(~flags[:, :, :-1] & flags[:, :, 1:])
    assert len(beside) > 0, "no unflagged node of the long NMOS sits below a flagged one in VSB"
    vgs, vds, vsb = (float(axis[index]) for axis, index in zip(table.axes, beside[len(beside) // 2]))
    print(f"node VGS {vgs} V, VDS {vds} V, VSB {vsb} V beside a flagged node at VSB {vsb + grid.VSB[2]:.1f} V")
    assert not bool(tables.lookup("nfet_g5v0d10v5", "tt", 4.0, 5.0, vgs, vds, vsb).flagged)


def test_drain_pin_current_holds_where_it_leaves_the_channel_current(built_tables):
    """A short PMOS finger at sf and VDS 2.73 V draws over 5% more at its drain pin than its channel carries."""
    corner = corner_file.load_corners(corner_file.LIMITS, ["sf"])[0]
    geometry = grid.Geometry("pfet_g5v0d10v5", 0.5, 2.0)
    point = dict(point_at("pfet_g5v0d10v5", geometry, "strong", 0.9625, 2.73, 0.05), index=0)
    deck = templating.render(
        DECK, corner="sf", process=corner["process"], temp=corner["temp"],
        models=spice.models_path().as_posix(), points=[point], names=NAMES,
    )
    folder = RUNS / "drain_pin"
    spice.run(spice.Job("drain pin sf", "points", deck, folder, ("written",), 1))
    vectors = spice.read_raw(folder / "points.raw")
    channel = abs(vectors[build.vector_name(0, "m" + point["model"], "id")][0])
    pin = build.TERMINAL_SIGN["p"] * vectors["i(vd0)"][0]
    looked = built_tables.lookup("pfet_g5v0d10v5", "sf", 0.5, 2.0, point["vgs"], point["vds"], point["vsb"])
    print(f"channel {channel:.4e} A, pin {pin:.4e} A ({pin / channel - 1:+.2%}), table pin {float(looked.id_terminal):.4e} A, table channel {float(looked.id):.4e} A")
    assert pin / channel - 1 > 0.05
    assert float(looked.id_terminal) == pytest.approx(pin, rel=TOLERANCE)
    assert float(looked.id) == pytest.approx(channel, rel=TOLERANCE)
