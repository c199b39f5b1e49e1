"""Lookups in small tables written by the tests"""

import math

import numpy as np
import pytest

from raw_files import raw_file
from whitefloor import spice
from whitefloor.tables import build, grid
from whitefloor.tables.errors import TableError, UnphysicalPoint
from whitefloor.tables.lookup import Tables
from whitefloor.tables.summary import summarise

DEVICE = "nfet_g5v0d10v5"
SLOPE_V = 0.05


STAND_IN_LIBRARY = "* stand-in model library\n"


def fingerprint():
    """Return the fingerprint of the stand-in kit that the kit fixture writes."""
    import hashlib

    digest = hashlib.sha256()
    digest.update(b"sky130.lib.spice\0")
    digest.update(STAND_IN_LIBRARY.encode())
    return digest.hexdigest()


def table_arrays(**changes):
    """Return the arrays of a small table whose current rises by e every 50 mV of VGS."""
    vgs = np.array([0.0, 0.5, 1.0])
    vds = np.array([0.0, 0.1, 1.0])
    vsb = np.array([0.0, 1.0])
    shape = (2, 1, len(vgs), len(vds), len(vsb))
    current = 1e-9 * np.exp(vgs / SLOPE_V)[:, None, None] * np.ones(shape)
    arrays = {name: np.ones(shape, dtype=np.float32) for name in grid.QUANTITIES}
    arrays["id"] = current.astype(np.float32)
    arrays["gm"] = (current / SLOPE_V).astype(np.float32)
    arrays["vth"] = (0.7 + 0.3 * vsb[None, None, None, None, :] * np.ones(shape)).astype(np.float32)
    noise_shape = (2, 1, 2, 2, 2)
    flicker = np.ones(noise_shape)
    flicker[..., 0] = 1e-22
    flicker[..., 1] = 4e-22
    arrays.update(
        format=np.int64(grid.FORMAT),
        grid=np.str_(grid.signature()),
        kit=np.str_("sky130A"),
        models=np.str_("stand-in"),
        fingerprint=np.str_(fingerprint()),
        device=np.str_(DEVICE),
        corner=np.str_("tt"),
        process=np.str_("tt"),
        temp=np.float64(27.0),
        generator=np.str_("tests"),
        lengths_um=np.array([1.0, 4.0]),
        widths_um=np.array([5.0]),
        vgs=vgs,
        vds=vds,
        vsb=vsb,
        unphysical=np.zeros(shape, dtype=bool),
        noise_vgs=np.array([0.5, 1.0]),
        noise_vds=np.array([0.1, 1.0]),
        noise_vsb=np.array([0.0, 1.0]),
        noise_valid=np.ones(noise_shape, dtype=bool),
        gamma=np.full(noise_shape, 0.8),
        flicker_nf=flicker,
        flicker_exponent=np.full(noise_shape, 0.9),
    )
    arrays.update(changes)
    return arrays


@pytest.fixture
def kit(tmp_path):
    """Return an environment whose PDK_ROOT holds a stand-in sky130A with a one-line model library."""
    library = tmp_path / "pdk" / spice.MODELS
    library.parent.mkdir(parents=True)
    library.write_text(STAND_IN_LIBRARY)
    return {"PDK_ROOT": str(tmp_path / "pdk")}


@pytest.fixture
def folder(tmp_path):
    path = tmp_path / "tables"
    path.mkdir()
    build.save_table(build.table_path(path, DEVICE, "tt"), **table_arrays())
    return path


def tables(folder, kit):
    return Tables(folder, environ=kit)


# Interpolation

def test_weak_inversion_current_is_exact_between_grid_points(folder, kit):
    point = tables(folder, kit).lookup(DEVICE, "tt", 1.0, 5.0, 0.25, 0.55, 0.5)
    expected = 1e-9 * math.exp(0.25 / SLOPE_V)
    print(f"id {float(point.id):.6e} A against {expected:.6e} A")
    assert float(point.id) == pytest.approx(expected, rel=1e-5)
    assert float(point.gm_id) == pytest.approx(1 / SLOPE_V, rel=1e-5)


def test_linear_quantities_are_linear(folder, kit):
    point = tables(folder, kit).lookup(DEVICE, "tt", 4.0, 5.0, 0.75, 1.0, 0.25)
    assert float(point.vth) == pytest.approx(0.775, abs=1e-6)


def test_arrays_of_biases_are_looked_up_together(folder, kit):
    point = tables(folder, kit).lookup(DEVICE, "tt", 1.0, 5.0, np.array([0.1, 0.6, 0.9]), 1.0, 0.0)
    assert point.id.shape == (3,)
    assert np.all(np.diff(point.id) > 0)


# Requests the tables do not hold

def test_unknown_device_fails(folder, kit):
    with pytest.raises(TableError, match="no table for device 'nfet_01v8'"):
        tables(folder, kit).lookup("nfet_01v8", "tt", 1.0, 5.0, 0.5, 1.0, 0.0)


def test_missing_corner_fails(folder, kit):
    with pytest.raises(TableError, match="no table of nfet_g5v0d10v5 at corner ss_hot"):
        tables(folder, kit).lookup(DEVICE, "ss_hot", 1.0, 5.0, 0.5, 1.0, 0.0)


def test_missing_length_and_width_fail(folder, kit):
    with pytest.raises(TableError, match="no length 2 um in the table, it holds 1, 4 um"):
        tables(folder, kit).lookup(DEVICE, "tt", 2.0, 5.0, 0.5, 1.0, 0.0)
    with pytest.raises(TableError, match="no finger width 1 um"):
        tables(folder, kit).lookup(DEVICE, "tt", 1.0, 1.0, 0.5, 1.0, 0.0)


@pytest.mark.parametrize("bias, value", [("vgs", 1.000002), ("vgs", -0.000002), ("vds", 1.1), ("vsb", -0.1), ("vsb", float("nan"))])
def test_points_outside_the_grid_fail(folder, kit, bias, value):
    arguments = {"vgs": 0.5, "vds": 1.0, "vsb": 0.0, bias: value}
    with pytest.raises(TableError, match="outside the grid"):
        tables(folder, kit).lookup(DEVICE, "tt", 1.0, 5.0, **arguments)


def test_points_within_a_microvolt_of_the_edge_pass(folder, kit):
    point = tables(folder, kit).lookup(DEVICE, "tt", 1.0, 5.0, 1.0000005, 1.0000005, 0.0)
    assert float(point.id) == pytest.approx(1e-9 * math.exp(1.0 / SLOPE_V), rel=1e-5)


def test_kit_that_is_not_installed_fails(folder, kit):
    with pytest.raises(TableError, match="kit nokit is not installed under PDK_ROOT"):
        Tables(folder, kit="nokit", environ=kit)


def test_kit_without_its_model_library_fails(folder, tmp_path):
    (tmp_path / "bare" / "sky130A").mkdir(parents=True)
    with pytest.raises(TableError, match="no sky130A model library"):
        Tables(folder, environ={"PDK_ROOT": str(tmp_path / "bare")})


def test_build_for_a_kit_that_is_not_installed_fails(tmp_path, kit):
    with pytest.raises(TableError, match="kit nokit is not installed"):
        build.build(["tt"], tmp_path / "out", kit="nokit", environ=kit)


def test_build_for_an_unknown_corner_fails(tmp_path, kit):
    with pytest.raises(TableError, match="no corner 'nocorner'"):
        build.build(["nocorner"], tmp_path / "out", environ=kit)


# Flagged points

@pytest.mark.parametrize("index", [1, 2])
def test_points_next_to_a_flagged_corner_fail(tmp_path, kit, index):
    unphysical = np.zeros((2, 1, 3, 3, 2), dtype=bool)
    unphysical[0, 0, index, :, :] = True
    build.save_table(build.table_path(tmp_path, DEVICE, "tt"), **table_arrays(unphysical=unphysical))
    with pytest.raises(UnphysicalPoint, match="gm/ID exceeds 1/UT next to VGS 0.75 V"):
        tables(tmp_path, kit).lookup(DEVICE, "tt", 1.0, 5.0, 0.75, 1.0, 0.0)
    point = tables(tmp_path, kit).lookup(DEVICE, "tt", 1.0, 5.0, 0.75, 1.0, 0.0, allow_flagged=True)
    assert bool(point.flagged)


def test_points_clear_of_flagged_corners_pass(tmp_path, kit):
    unphysical = np.zeros((2, 1, 3, 3, 2), dtype=bool)
    unphysical[0, 0, 2, :, :] = True
    unphysical[1, 0, :, :, :] = True
    build.save_table(build.table_path(tmp_path, DEVICE, "tt"), **table_arrays(unphysical=unphysical))
    point = tables(tmp_path, kit).lookup(DEVICE, "tt", 1.0, 5.0, 0.25, 1.0, 0.0)
    assert not bool(point.flagged)


def test_point_on_a_node_beside_a_flagged_node_passes(tmp_path, kit):
    """A flagged neighbour that carries no weight does not refuse a point on a grid node."""
    unphysical = np.zeros((2, 1, 3, 3, 2), dtype=bool)
    unphysical[0, 0, 2, :, :] = True
    build.save_table(build.table_path(tmp_path, DEVICE, "tt"), **table_arrays(unphysical=unphysical))
    point = tables(tmp_path, kit).lookup(DEVICE, "tt", 1.0, 5.0, 0.5, 1.0, 0.0)
    assert not bool(point.flagged)
    with pytest.raises(UnphysicalPoint):
        tables(tmp_path, kit).lookup(DEVICE, "tt", 1.0, 5.0, 0.5000001, 1.0, 0.0)


# Noise factors

def test_noise_factors_interpolate_on_the_subgrid(folder, kit):
    noise = tables(folder, kit).noise(DEVICE, "tt", 1.0, 5.0, 0.75, 0.55, 0.5)
    assert float(noise.gamma) == pytest.approx(0.8)
    assert float(noise.nf) == pytest.approx(2e-22, rel=1e-6, abs=0)
    assert float(noise.exponent) == pytest.approx(0.9)


def test_noise_follows_the_threshold_across_vsb(tmp_path, kit):
    gamma = np.zeros((2, 1, 2, 2, 2))
    gamma[:, :, 0, :, 0] = 0.5
    gamma[:, :, 1, :, 0] = 1.0
    gamma[:, :, 0, :, 1] = 0.3
    gamma[:, :, 1, :, 1] = 0.6
    build.save_table(build.table_path(tmp_path, DEVICE, "tt"), **table_arrays(gamma=gamma))

    # Take VGS 0.75 V at VSB 0.5 V, where the threshold is 0.85 V. At the two
    # VSB nodes the same overdrive of -0.1 V falls at VGS 0.6 V and 0.9 V.
    # Each node's noise conductance gamma gm and gm come from the logarithm
    # along VGS, and gamma is the ratio of their blends over the nodes.
    noise = tables(tmp_path, kit).noise(DEVICE, "tt", 1.0, 5.0, 0.75, 0.55, 0.5)

    def log_gm(vgs):
        return math.log(1e-9 / SLOPE_V) + vgs / SLOPE_V

    low = 0.8 * (math.log(0.5) + log_gm(0.5)) + 0.2 * (math.log(1.0) + log_gm(1.0))
    high = 0.2 * (math.log(0.3) + log_gm(0.5)) + 0.8 * (math.log(0.6) + log_gm(1.0))
    expected = (math.exp(low) + math.exp(high)) / (math.exp(log_gm(0.6)) + math.exp(log_gm(0.9)))
    print(f"gamma {float(noise.gamma):.4f} against {expected:.4f}")
    assert float(noise.gamma) == pytest.approx(expected, rel=1e-5)


def test_noise_outside_the_subgrid_fails(folder, kit):
    with pytest.raises(TableError, match="VGS of the noise subgrid at the node's threshold 0.15 V is outside the grid"):
        tables(folder, kit).noise(DEVICE, "tt", 1.0, 5.0, 0.3, 0.55, 0.5)
    with pytest.raises(TableError, match="VDS of the noise subgrid 0.05 V is outside the grid"):
        tables(folder, kit).noise(DEVICE, "tt", 1.0, 5.0, 0.75, 0.05, 0.5)


def test_noise_on_a_node_ignores_a_neighbour_without_weight(folder, kit):
    """At VSB 0 V the node at 1 V puts the overdrive off the subgrid, but it carries no weight."""
    noise = tables(folder, kit).noise(DEVICE, "tt", 1.0, 5.0, 1.0, 0.55, 0.0)
    assert float(noise.gamma) == pytest.approx(0.8)


def test_noise_near_the_top_of_the_gate_drive_holds_the_node_on_the_grid(folder, kit):
    """At VSB 0.5 V the node at 1 V would ask for VGS 1.15 V, and is read at the top row of 1 V instead."""
    noise = tables(folder, kit).noise(DEVICE, "tt", 1.0, 5.0, 1.0, 0.55, 0.5)
    assert float(noise.gamma) == pytest.approx(0.8)


def test_noise_below_the_current_floor_fails(tmp_path, kit):
    current = np.full((2, 1, 3, 3, 2), 2e-9, dtype=np.float32)
    current[0, 0, 1:, :, :] = 0.5e-9
    build.save_table(build.table_path(tmp_path, DEVICE, "tt"), **table_arrays(id=current))
    assert float(tables(tmp_path, kit).noise(DEVICE, "tt", 4.0, 5.0, 0.75, 0.55, 0.5).gamma) == pytest.approx(0.8)
    with pytest.raises(TableError, match="below the noise current floor of 1e-09 A"):
        tables(tmp_path, kit).noise(DEVICE, "tt", 1.0, 5.0, 0.75, 0.55, 0.5)


def test_noise_at_a_flagged_point_fails(tmp_path, kit):
    unphysical = np.zeros((2, 1, 3, 3, 2), dtype=bool)
    unphysical[0, 0, 2, :, :] = True
    build.save_table(build.table_path(tmp_path, DEVICE, "tt"), **table_arrays(unphysical=unphysical))
    with pytest.raises(UnphysicalPoint, match="no noise factor where the model's gm/ID exceeds 1/UT"):
        tables(tmp_path, kit).noise(DEVICE, "tt", 1.0, 5.0, 0.75, 0.55, 0.5)


def test_noise_next_to_a_point_without_model_noise_fails(tmp_path, kit):
    valid = np.ones((2, 1, 2, 2, 2), dtype=bool)
    valid[0, 0, 1, 1, 1] = False
    gamma = np.full((2, 1, 2, 2, 2), 0.8)
    gamma[0, 0, 1, 1, 1] = np.nan
    build.save_table(build.table_path(tmp_path, DEVICE, "tt"), **table_arrays(noise_valid=valid, gamma=gamma))
    with pytest.raises(TableError, match="VGS 0.75 V, .* the kit's noise model gives no number at its subgrid node at VGS 1 V, VDS 1 V, VSB 1 V"):
        tables(tmp_path, kit).noise(DEVICE, "tt", 1.0, 5.0, 0.75, 0.55, 0.5)


def test_noise_next_to_a_node_below_the_current_floor_names_it(tmp_path, kit):
    current = table_arrays()["id"].copy()
    current[0, 0, 1, :, :] = 0.9e-9
    valid = np.ones((2, 1, 2, 2, 2), dtype=bool)
    valid[0, 0, 0, :, :] = False
    build.save_table(build.table_path(tmp_path, DEVICE, "tt"), **table_arrays(id=current, noise_valid=valid))
    with pytest.raises(TableError, match="its subgrid node at VGS 0.5 V, VDS 0.1 V, VSB 0 V carries 9e-10 A, below the noise current floor"):
        tables(tmp_path, kit).noise(DEVICE, "tt", 1.0, 5.0, 0.75, 0.55, 0.5)



# Damaged files

def test_truncated_file_fails(folder, kit):
    path = build.table_path(folder, DEVICE, "tt")
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match="garbled or truncated table file"):
        tables(folder, kit).lookup(DEVICE, "tt", 1.0, 5.0, 0.5, 1.0, 0.0)


def test_garbled_file_fails(folder, kit):
    path = build.table_path(folder, DEVICE, "tt")
    data = bytearray(path.read_bytes())
    start = data.find(b"id.npy")
    for offset in range(start + 200, start + 260):
        data[offset] ^= 0x5A
    path.write_bytes(bytes(data))
    with pytest.raises(TableError, match="garbled or truncated table file"):
        tables(folder, kit).lookup(DEVICE, "tt", 1.0, 5.0, 0.5, 1.0, 0.0)


def test_text_in_place_of_a_table_fails(folder, kit):
    build.table_path(folder, DEVICE, "tt").write_text("id gm gds\n1 2 3\n")
    with pytest.raises(TableError, match="garbled or truncated table file"):
        tables(folder, kit).lookup(DEVICE, "tt", 1.0, 5.0, 0.5, 1.0, 0.0)


@pytest.mark.parametrize("change, message", [
    ({"gm": None}, "table file lacks gm"),
    ({"gds": np.ones((2, 1, 3, 3), dtype=np.float32)}, "gds has shape"),
    ({"cgg": np.full((2, 1, 3, 3, 2), np.nan, dtype=np.float32)}, "cgg holds values that are not finite"),
    ({"vsb": np.array([1.0, 0.0])}, "axis vsb is not a rising list"),
    ({"kit": np.str_("nokit")}, "built for kit nokit, not sky130A"),
    ({"corner": np.str_("ff_cold")}, "built for corner ff_cold, not tt"),
    ({"format": np.int64(0)}, "table format 0"),
    ({"grid": np.str_("0" * 64)}, "built with another grid"),
    ({"fingerprint": np.str_("0" * 64)}, "built from other model files"),
    ({"temp": np.float64(25.0)}, "built at process tt and 25 C, the limits file gives tt and 27 C"),
    ({"process": np.str_("ss")}, "built at process ss and 27 C"),
])
def test_inconsistent_file_fails(tmp_path, kit, change, message):
    arrays = table_arrays(**change)
    arrays = {key: value for key, value in arrays.items() if value is not None}
    build.save_table(build.table_path(tmp_path, DEVICE, "tt"), **arrays)
    with pytest.raises(TableError, match=message):
        tables(tmp_path, kit).lookup(DEVICE, "tt", 1.0, 5.0, 0.5, 1.0, 0.0)


# Records of a table run

def collector(tmp_path):
    corner = {"name": "tt", "process": "tt", "temp": 27, "vdd": 3.3}
    return build.Collector(corner, tmp_path, build.fingers(["nfet_03v3_nvt"]))


def test_sweep_without_its_raw_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read the raw file"):
        collector(tmp_path).feed("sweep", (0.0, 0.0, 0.0))


@pytest.mark.parametrize("values, message", [
    ((1.0, 0.0, 0.0), "sweep 1 is at VSB 0.0 V, expected 0.1 V"),
    ((40.0, 0.0, 4.0), "sweep 40 0 is not on the grid"),
    ((0.0, 0.0), "does not have three fields"),
])
def test_sweep_records_out_of_place_fail(tmp_path, values, message):
    with pytest.raises(spice.SpiceError, match=message):
        collector(tmp_path).feed("sweep", values)


def test_noise_record_off_the_subgrid_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="noise point 0 is at"):
        collector(tmp_path).feed("noise", (0.0, 0.35, 0.5, 0.0))


# Drain pin current of one sweep, read in the segment from 0.5 V to 1.1 V
# and in the one from 1.3 V to 3.3 V
PIN_SEGMENT = 3
HIGH_SEGMENT = 4
PIN_CURRENT = 1e-5


def pin_sweep(folder, ratio, segment=PIN_SEGMENT):
    """Write the raw file of one segment at VSB 0 V, with the pin current at ratio(VDS) times the channel current."""
    vgs = grid.vgs_axis()
    drains = grid.axis(*grid.VDS_SEGMENTS[segment])
    vds = np.repeat(drains, len(vgs))
    names, columns = ["v(gn)", "v(dn)"], [np.tile(vgs, len(drains)), vds]
    for finger in build.fingers(["nfet_03v3_nvt"]):
        for name in grid.INSTANCE_QUANTITIES + grid.OVERLAPS + ("id_terminal",):
            names.append(build.vector_name(finger["index"], finger["instance"], name))
            if name == "id_terminal":
                columns.append(build.TERMINAL_SIGN[finger["polarity"]] * ratio(vds) * PIN_CURRENT)
            else:
                columns.append(np.full(len(vds), PIN_CURRENT if name == "id" else 1e-15))
    return raw_file(folder / f"sweep_0_{segment}.raw", np.column_stack(columns), names=names)


@pytest.mark.parametrize("ratio", [1.0, 1.0099, 0.9901])
def test_pin_current_within_a_percent_passes(tmp_path, ratio):
    pin_sweep(tmp_path, lambda vds: np.full(len(vds), ratio))
    run = collector(tmp_path)
    run.feed("sweep", (0.0, float(PIN_SEGMENT), 0.0))
    start = sum(len(grid.axis(*segment)) for segment in grid.VDS_SEGMENTS[:PIN_SEGMENT])
    stored = run.values[0]["id_terminal"][:, start, 0]
    assert stored == pytest.approx(np.full(len(stored), ratio * PIN_CURRENT), rel=1e-6)


@pytest.mark.parametrize("ratio, message", [
    (-1.0, "drain pin current is -1 times the channel current"),
    (1.0101, "drain pin current is 1.01 times the channel current"),
    (0.9899, "drain pin current is 0.9899 times the channel current"),
])
def test_pin_current_off_the_channel_current_fails(tmp_path, ratio, message):
    pin_sweep(tmp_path, lambda vds: np.full(len(vds), ratio))
    with pytest.raises(spice.SpiceError, match=message):
        collector(tmp_path).feed("sweep", (0.0, float(PIN_SEGMENT), 0.0))


def test_impact_ionisation_above_1_v_passes_the_pin_check(tmp_path):
    pin_sweep(tmp_path, lambda vds: np.full(len(vds), 1.1), segment=HIGH_SEGMENT)
    collector(tmp_path).feed("sweep", (0.0, float(HIGH_SEGMENT), 0.0))


def test_run_that_stops_early_fails(tmp_path):
    sweeps = len(grid.vsb_axis()) * len(grid.VDS_SEGMENTS)
    with pytest.raises(spice.SpiceError, match=f"0 of {sweeps} sweeps and 0 noise points arrived"):
        collector(tmp_path).finish(tmp_path, "sky130A", "stand-in")


# Summary of a table

SUMMARY_BIAS = {"vgs": 1.0, "vds": 1.0, "vsb": 0.0}


@pytest.mark.parametrize("first, second", [(1e-14, 3e-13), (3e-13, 1e-14)])
def test_summary_picks_the_largest_flagged_current_in_either_order(tmp_path, kit, first, second):
    unphysical = np.zeros((2, 1, 3, 3, 2), dtype=bool)
    unphysical[0, 0, 0, 1, 1] = unphysical[1, 0, 0, 2, 0] = True
    current = np.full((2, 1, 3, 3, 2), 1e-6, dtype=np.float32)
    current[0, 0, 0, 1, 1] = first
    current[1, 0, 0, 2, 0] = second
    build.save_table(build.table_path(tmp_path, DEVICE, "tt"), **table_arrays(unphysical=unphysical, id=current))
    summary = summarise(tables(tmp_path, kit).table(DEVICE, "tt"), SUMMARY_BIAS)
    print(summary.line())
    assert summary.flagged == 2
    assert summary.largest_flagged_current == pytest.approx(3e-13, rel=1e-6, abs=0)


def test_summary_ranges_and_gaps(tmp_path, kit):
    exponent = np.full((2, 1, 2, 2, 2), 0.9)
    exponent[0, 0, 1, 0, 0] = 0.85
    exponent[1, 0, 0, 1, 1] = 1.02
    valid = np.ones((2, 1, 2, 2, 2), dtype=bool)
    valid[1, 0, 1, 1, 1] = False
    exponent[1, 0, 1, 1, 1] = 5.0
    vth = np.full((2, 1, 3, 3, 2), 0.7, dtype=np.float32)
    vth[1, 0, 2, 2, 0] = 0.65
    vth[0, 0, 2, 2, 0] = 0.81
    build.save_table(build.table_path(tmp_path, DEVICE, "tt"), **table_arrays(flicker_exponent=exponent, noise_valid=valid, vth=vth))
    summary = summarise(tables(tmp_path, kit).table(DEVICE, "tt"), SUMMARY_BIAS)
    print(summary.line())
    assert summary.flagged == 0 and "none" in summary.line()
    assert summary.exponent_range == pytest.approx((0.85, 1.02))
    assert summary.threshold_range == pytest.approx((0.65, 0.81))
    assert (summary.noise_kept_out, summary.noise_points) == (1, 16)
    assert (summary.kit_gaps, summary.conducting) == (1, 16)
    assert summary.gap_vgs == (1.0, 1.0) and summary.gap_vds == (1.0, 1.0)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_summary_spans_the_nodes_without_kit_noise_in_either_order(tmp_path, kit, first, second):
    """Two gaps at opposite corners of the subgrid, the lower one in either length, and one gap below the floor."""
    valid = np.ones((2, 1, 2, 2, 2), dtype=bool)
    valid[first, 0, 0, 1, 0] = False
    valid[second, 0, 1, 0, 1] = False
    current = table_arrays()["id"].copy()
    current[second, 0, 1, 1, 0] = 0.5e-9
    valid[second, 0, 0, 0, 0] = False
    build.save_table(build.table_path(tmp_path, DEVICE, "tt"), **table_arrays(noise_valid=valid, id=current))
    summary = summarise(tables(tmp_path, kit).table(DEVICE, "tt"), SUMMARY_BIAS)
    print(summary.line())
    assert (summary.kit_gaps, summary.conducting, summary.noise_kept_out) == (2, 15, 3)
    assert summary.gap_vgs == (0.5, 1.0) and summary.gap_vds == (0.1, 1.0)
    assert "no kit noise at 2 of 15 conducting noise points (13.3%), VGS 0.5 V to 1 V, VDS 0.1 V to 1 V" in summary.line()


def test_summary_at_a_bias_off_the_axis_fails(folder, kit):
    with pytest.raises(TableError, match="1.5 V is not a point of the table's axis"):
        summarise(tables(folder, kit).table(DEVICE, "tt"), {"vgs": 1.0, "vds": 1.5, "vsb": 0.0})


def test_summary_of_a_missing_table_fails(folder, kit):
    with pytest.raises(TableError, match="no table of nfet_g5v0d10v5 at corner fs"):
        summarise(tables(folder, kit).table(DEVICE, "fs"), SUMMARY_BIAS)
