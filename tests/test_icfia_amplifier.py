"""Noise and supply model of the amplifier"""

import math
import pathlib

import pytest

from whitefloor.icfia import amplifier

ROOT = pathlib.Path(__file__).resolve().parent.parent
INPUTS = ROOT / "design" / "icfia_amplifier.yaml"
KT_358 = 1.380649e-23 * (85 + 273.15)


def stand_in_cell(noise=(300.0, 310.0, 320.0), gm_us=80.0, supply_ua=10.2, tail_ua=9.2, headroom=(2.75, 0.85), capacitance_pf=5.0, folding=(2.8, 0.8), saturation=(0.25, 0.2)):
    """Return cell figures with round numbers, the same at every corner."""
    corners = ("tt", "ss_hot", "ff_cold", "sf", "fs")
    modes = (0.0, 1.65, 3.3)
    keys = [(corner, vcm) for corner in corners for vcm in modes]
    top = {(corner, vcm): {0.0: 0.0, 1.65: tail_ua / 2, 3.3: tail_ua}[vcm] for corner, vcm in keys}
    return amplifier.CellFigures(
        design={},
        noise_nv2=dict(zip(modes, noise)),
        gm_us={key: gm_us for key in keys},
        top_current_ua=top,
        bottom_current_ua={key: tail_ua - value for key, value in top.items()},
        supply_ua={key: supply_ua for key in keys},
        tail_ua=tail_ua,
        headroom_top_v=headroom[0],
        headroom_bottom_v=headroom[1],
        input_capacitance_pf={key: capacitance_pf for key in keys},
        flicker_corner_hz={key: 3000.0 for key in keys},
        offset_mv={"nmos_pair": 0.3, "pmos_pair": 0.45},
        rails=None,
        vdd=3.3,
        folding_n_v=folding[0],
        folding_p_v=folding[1],
        saturation_v=saturation,
    )


@pytest.fixture(scope="module")
def inputs():
    return amplifier.read_inputs(INPUTS)


def resistances(unit_ohm=5000.0, scales=(0.5, 1.0)):
    return {corner: {scale: unit_ohm * scale for scale in scales} for corner in ("tt", "ss_hot", "ff_cold", "sf", "fs")}


# Lines against hand calculations

def test_folding_source_noise_against_a_hand_calculation(inputs):
    # 10 uA at gm/ID 10 /V is 100 uS, 40 kOhm gives gm R = 4, so the device
    # adds 100 uS / 25 to the resistor's 25 uS
    stage = inputs["summing_stage"]
    found = amplifier.folding_source_noise(10e-6, 40e3, stage, 358.15)
    hand = 4 * KT_358 * (25e-6 + 100e-6 / 25)
    print(f"folding source {found:.4e} A^2/Hz against {hand:.4e}")
    assert found == pytest.approx(hand, rel=1e-9)


def test_source_without_degeneration_fails(inputs):
    with pytest.raises(amplifier.ModelError, match="without degeneration"):
        amplifier.folding_source_noise(10e-6, 0.0, inputs["summing_stage"], 358.15)


def test_folding_nodes_without_room_fail(inputs):
    cell = stand_in_cell(folding=(3.1, 0.8))
    with pytest.raises(amplifier.ModelError, match="leave no degeneration"):
        amplifier.evaluate(cell, inputs, resistances(), 1.0, 0.2, {})


def source_noise(current, resistance):
    device = 10.0 * current
    return 4 * KT_358 * (1 / resistance + device / (1 + device * resistance) ** 2)


def test_lines_at_one_point_against_hand_calculations(inputs):
    cell = stand_in_cell()
    point = amplifier.evaluate(cell, inputs, resistances(), 1.0, 0.2, {"body": "source"})

    # Divider: R1' of two 5 kOhm units beside 2 x 99 units, 4 k T R1' (1 - beta)
    divider = 4 * KT_358 * 10e3 * (1 - 10e3 / (10e3 + 2 * 495e3)) * 1e18
    print(f"divider {point.noise_nv2['divider']:.2f} nV^2/Hz against {divider:.2f}")
    assert point.noise_nv2["divider"] == pytest.approx(divider, rel=1e-9)

    # Folding at 3.3 V: the top resistors drop 3.3 - 2.8 - 0.25 = 0.25 V at
    # 9.2 + 1 uA, the bottom ones 0.8 - 0.2 = 0.6 V at 2 x 9.2 + 1 uA, and at
    # 3.3 V the bottom sources carry the cascode's 1 uA alone
    top = 0.25 / 10.2e-6
    bottom = 0.6 / 19.4e-6
    folding = 2 * (source_noise(10.2e-6, top) + source_noise(1e-6, bottom)) / 80e-6**2 * 1e18
    assert point.noise_worst_common_mode == 3.3
    print(f"folding {point.noise_nv2['folding']:.2f} nV^2/Hz against {folding:.2f}")
    assert point.noise_nv2["folding"] == pytest.approx(folding, rel=1e-9)
    assert point.degeneration_v == pytest.approx((0.25, 0.6))
    assert point.noise_nv2["gm_input"] == point.noise_nv2["gm_feedback"] == 320.0

    # Shift current: 2 x (1.65 - 0.2) V over the 99 units of R2
    assert point.supply_ua["cmda_shift"] == pytest.approx(2 * 1.45 / 495e3 * 1e6, rel=1e-9)
    assert point.supply_ua["transconductors"] == pytest.approx(20.4)
    assert point.supply_ua["summing_stage"] == pytest.approx(2 * (1.0 + 9.2))

    # Tap pole: 80 units beside 20 units is 16 units, 80 kOhm with 5 pF,
    # against a crossover at 20 x 4 kHz
    pole = 1 / (2 * math.pi * 80e3 * 5e-12)
    print(f"tap pole {point.tap_phase_deg:.3f} degrees")
    assert point.tap_phase_deg == pytest.approx(math.degrees(math.atan(80e3 / pole)), rel=1e-9)


def test_bottom_sources_carry_twice_the_tail_at_the_bottom_rail(inputs):
    # With the PMOS pairs working, the bottom sources carry 2 x 9.2 + 1 uA
    cell = stand_in_cell(noise=(320.0, 310.0, 300.0))
    point = amplifier.evaluate(cell, inputs, resistances(), 1.0, 0.2, {})
    assert point.noise_worst_common_mode == 0.0
    folding = 2 * (source_noise(10.2e-6, 0.25 / 10.2e-6) + source_noise(19.4e-6, 0.6 / 19.4e-6)) / 80e-6**2 * 1e18
    assert point.noise_nv2["folding"] == pytest.approx(folding, rel=1e-9)


def test_shortfalls_name_each_missed_target(inputs):
    point = amplifier.evaluate(stand_in_cell(), inputs, resistances(), 1.0, 0.2, {})
    missed = amplifier.shortfalls(point, dict(inputs, noise_target_nv=point.noise_nv - 1e-6, tap_phase_limit_deg=point.tap_phase_deg))
    assert missed == [f"noise target of {point.noise_nv - 1e-6:g} nV/rtHz, at {point.noise_nv:.2f}"]
    assert amplifier.shortfalls(point, dict(inputs, noise_target_nv=point.noise_nv, tap_phase_limit_deg=point.tap_phase_deg - 1e-6))[0].startswith("tap pole limit")


def test_saturation_voltage_lies_where_gds_falls_to_its_share(inputs, built_tables):
    stage = inputs["summing_stage"]
    found = amplifier.saturation_voltage(built_tables, stage, "top_device", "ss_hot")
    print(f"top device saturates from {found:.4f} V")
    assert 0.05 < found < 1.0
    for vds, above in ((found - 0.01, True), (found + 0.01, False)):
        # Find the gate that gives gm/ID 10 at 1 V, then read gds/gm either side
        vgs = next(v / 1000 for v in range(200, 3300) if float(built_tables.lookup("pfet_g5v0d10v5", "ss_hot", 4.0, 5.0, v / 1000, 1.0, 0.0).gm_id) <= 10.0)
        point = built_tables.lookup("pfet_g5v0d10v5", "ss_hot", 4.0, 5.0, vgs, vds, 0.0)
        assert (float(point.gds / point.gm) > 0.025) is above


def test_largest_shift_keeps_the_full_scale(inputs):
    # 1.65 V less 1.25 V of swing less 0.2 V of headroom
    assert amplifier.largest_shift(inputs, 3.3) == pytest.approx(0.2)


# Choice of the point

@pytest.mark.parametrize("order", [(0.5, 1.0), (1.0, 0.5)])
def test_best_point_is_the_quietest_within_the_supply(inputs, order):
    # The shorter unit is quieter but draws more shift current
    trial = dict(inputs, levers=dict(inputs["levers"], unit_length_scale=list(order), output_shift_v=[0.2]))
    cell = stand_in_cell()
    wide = dict(trial, supply_target_ua=100.0)
    best, tried = amplifier.best_point(cell, wide, resistances(), {})
    print(f"{order}: {[(p.levers['unit_length_scale'], round(p.noise_total_nv2), round(p.supply_total_ua, 2)) for p in tried]}")
    assert best.levers["unit_length_scale"] == 0.5
    tight = dict(trial, supply_target_ua=min(p.supply_total_ua for p in tried) + 0.01)
    best, _ = amplifier.best_point(cell, tight, resistances(), {})
    assert best.levers["unit_length_scale"] == 1.0


def test_point_just_past_the_supply_target_is_refused(inputs):
    trial = dict(inputs, levers=dict(inputs["levers"], unit_length_scale=[1.0], output_shift_v=[0.2]))
    cell = stand_in_cell()
    _, tried = amplifier.best_point(cell, dict(trial, supply_target_ua=1000.0), resistances(), {})
    supply = tried[0].supply_total_ua
    assert amplifier.best_point(cell, dict(trial, supply_target_ua=supply), resistances(), {})[0] is not None
    assert amplifier.best_point(cell, dict(trial, supply_target_ua=supply - 1e-6), resistances(), {})[0] is None


def test_shift_beyond_the_full_scale_is_not_tried(inputs):
    trial = dict(inputs, levers=dict(inputs["levers"], unit_length_scale=[1.0], output_shift_v=[0.2, 0.2001]))
    _, tried = amplifier.best_point(stand_in_cell(), trial, resistances(), {})
    assert [point.levers["output_shift_v"] for point in tried] == [0.2]


@pytest.mark.parametrize("noise", [(300.0, 310.0, 320.0), (320.0, 310.0, 300.0)])
def test_worst_common_mode_is_found_in_either_order(inputs, noise):
    cell = stand_in_cell(noise=noise, tail_ua=1e-3)
    point = amplifier.evaluate(cell, inputs, resistances(), 1.0, 0.0, {})
    expected = 3.3 if noise[-1] > noise[0] else 0.0
    print(f"{noise}: worst at {point.noise_worst_common_mode} V")
    assert point.noise_worst_common_mode == expected


# Inputs

def test_missing_lever_fails(tmp_path):
    text = INPUTS.read_text()
    assert "  cell_supply_ua:" in text
    path = tmp_path / "inputs.yaml"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("  cell_supply_ua:")))
    with pytest.raises(amplifier.ModelError, match="lever cell_supply_ua has no values"):
        amplifier.read_inputs(path)


def test_missing_booking_fails(tmp_path):
    text = INPUTS.read_text()
    assert "  cmfb: 1.5\n" in text
    path = tmp_path / "inputs.yaml"
    path.write_text(text.replace("  cmfb: 1.5\n", ""))
    with pytest.raises(amplifier.ModelError, match="supply booking cmfb is missing"):
        amplifier.read_inputs(path)


def test_garbled_inputs_fail(tmp_path):
    path = tmp_path / "inputs.yaml"
    path.write_text("levers: [body\n")
    with pytest.raises(amplifier.ModelError, match="cannot read the amplifier inputs"):
        amplifier.read_inputs(path)
    with pytest.raises(amplifier.ModelError, match="cannot read the amplifier inputs"):
        amplifier.read_inputs(tmp_path / "missing.yaml")


# Divider unit

def test_unit_resistance_of_the_kit(inputs, tmp_path):
    # data/mismatch.toml gives 5040.8 ohm for the 43 um unit at tt
    found = amplifier.unit_resistances(inputs["divider"], [1.0, 0.5], ["tt", "ss_hot", "ff_cold"], tmp_path)
    print({corner: {scale: round(value) for scale, value in row.items()} for corner, row in found.items()})
    assert found["tt"][1.0] == pytest.approx(5040.8, rel=2e-3)
    assert found["ss_hot"][1.0] > found["tt"][1.0] > found["ff_cold"][1.0]
    assert 0.45 < found["tt"][0.5] / found["tt"][1.0] < 0.55


def test_unit_run_without_a_length_fails(inputs, tmp_path, fake_ngspice):
    fake_ngspice("echo 'divider_unit begin tt'\necho 'unit 43 5040.8'\necho 'unit 99 1.0'\necho 'divider_unit end'\n")
    with pytest.raises(amplifier.ModelError, match="no positive resistance for l = 21.5 um"):
        amplifier.unit_resistances(inputs["divider"], [1.0, 0.5], ["tt"], tmp_path)
