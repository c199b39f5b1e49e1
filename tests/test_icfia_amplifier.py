"""Noise and supply model of the amplifier"""

import math
import pathlib

import pytest

from whitefloor.icfia import amplifier

ROOT = pathlib.Path(__file__).resolve().parent.parent
INPUTS = ROOT / "design" / "icfia_amplifier.yaml"
KT_358 = 1.380649e-23 * (85 + 273.15)


def stand_in_cell(noise=(300.0, 310.0, 320.0), gm_us=80.0, supply_ua=10.2, tail_ua=9.2, headroom=(2.75, 0.85), capacitance_pf=5.0):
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
    )


@pytest.fixture(scope="module")
def inputs():
    return amplifier.read_inputs(INPUTS)


def resistances(unit_ohm=5000.0, scales=(0.5, 1.0)):
    return {corner: {scale: unit_ohm * scale for scale in scales} for corner in ("tt", "ss_hot", "ff_cold", "sf", "fs")}


# Lines against hand calculations

def test_folding_source_noise_against_a_hand_calculation(inputs):
    # 10 uA over 0.4 V is 25 uS, and the device adds 1 / (10 /V x 0.4 V) of it
    stage = inputs["summing_stage"]
    found = amplifier.folding_source_noise(10e-6, 0.4, stage, 358.15)
    hand = 4 * KT_358 * 25e-6 * 1.25
    print(f"folding source {found:.4e} A^2/Hz against {hand:.4e}")
    assert found == pytest.approx(hand, rel=1e-9)


def test_source_without_degeneration_fails(inputs):
    with pytest.raises(amplifier.ModelError, match="leaves no room"):
        amplifier.folding_source_noise(10e-6, 0.0, inputs["summing_stage"], 358.15)


def test_lines_at_one_point_against_hand_calculations(inputs):
    cell = stand_in_cell()
    point = amplifier.evaluate(cell, inputs, resistances(), 1.0, 0.2, {"body": "source"})

    # Divider: R1' of two 5 kOhm units beside 2 x 99 units, 4 k T R1' (1 - beta)
    divider = 4 * KT_358 * 10e3 * (1 - 10e3 / (10e3 + 2 * 495e3)) * 1e18
    print(f"divider {point.noise_nv2['divider']:.2f} nV^2/Hz against {divider:.2f}")
    assert point.noise_nv2["divider"] == pytest.approx(divider, rel=1e-9)

    # Folding at 3.3 V: top sources carry 9.2 + 1 uA over 3.3 - 2.75 - 0.15 = 0.4 V,
    # bottom sources 1 uA over 0.85 - 0.15 = 0.7 V, both sides, over (80 uS)^2
    top = 4 * KT_358 * 10.2e-6 / 0.4 * (1 + 1 / (10 * 0.4))
    bottom = 4 * KT_358 * 1e-6 / 0.7 * (1 + 1 / (10 * 0.7))
    folding = 2 * (top + bottom) / 80e-6**2 * 1e18
    assert point.noise_worst_common_mode == 3.3
    print(f"folding {point.noise_nv2['folding']:.2f} nV^2/Hz against {folding:.2f}")
    assert point.noise_nv2["folding"] == pytest.approx(folding, rel=1e-9)
    assert point.noise_nv2["gm_input"] == point.noise_nv2["gm_feedback"] == 320.0

    # Shift current: 2 x (1.65 - 0.2) V over 100 units of 5 kOhm
    assert point.supply_ua["cmda_shift"] == pytest.approx(2 * 1.45 / 500e3 * 1e6, rel=1e-9)
    assert point.supply_ua["transconductors"] == pytest.approx(20.4)
    assert point.supply_ua["summing_stage"] == pytest.approx(2 * (1.0 + 9.2))

    # Tap pole: 80 units beside 20 units is 16 units, 80 kOhm with 5 pF,
    # against a crossover at 20 x 4 kHz
    pole = 1 / (2 * math.pi * 80e3 * 5e-12)
    print(f"tap pole {point.tap_phase_deg:.3f} degrees")
    assert point.tap_phase_deg == pytest.approx(math.degrees(math.atan(80e3 / pole)), rel=1e-9)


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
    cell = stand_in_cell(noise=noise, tail_ua=0.0)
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
