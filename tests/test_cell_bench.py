"""Cell bench of icfia_gm on a stand-in cell with hand-calculated figures"""

import json
import math
import pathlib

import pytest

import sign_off_decks
from whitefloor import bench, templating

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "build" / "icfia" / "design.json"
TEMPLATE = ROOT / "benches" / "icfia_gm_cell.sp.j2"
STAND_IN = CASES / "cell_stand_in.spice.j2"

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
FOLDING_N_V = json.loads(DESIGN.read_text())["cells"]["icfia_gm"]["bench"]["folding_n_v"]

# Stand-in with a 2 mV offset, 100 uS of Gm and a flicker corner at 2 kHz
BASE = {
    "supply_a": 9.0e-6,
    "sign": 1,
    "current_a": 10e-6,
    "offset_v": 2e-3,
    "scale_v": 0.1,
    "resistance": 100e3,
    "held_v": 1.9,
    "corner_hz": 2e3,
    "filter_henry": 0,
}


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    path = tmp_path_factory.mktemp("bench") / "icfia_gm_cell.sp"
    assert bench.main([str(TEMPLATE), str(DESIGN), str(path), "--cell", "icfia_gm"]) == 0
    return path.read_text()


def stand_in(folder, **changes):
    """Write the stand-in cell and return its path and settings, with kf set for the planted corner."""
    settings = dict(BASE, **changes)
    current = (FOLDING_N_V - settings["held_v"]) / settings["resistance"]
    settings["kf"] = settings["corner_hz"] * 4 * BOLTZMANN * KELVIN / (current * settings["resistance"])
    path = pathlib.Path(folder) / "stand_in.spice"
    path.write_text(templating.render(STAND_IN, **settings))
    return path, settings


def run_bench(deck, folder, vcm=1.65, **changes):
    netlist, settings = stand_in(folder, **changes)
    text = sign_off_decks.compose(deck, netlist, parameters={"vcm": vcm})
    return sign_off_decks.run(text, folder, "cell"), settings


def figures_of(deck, folder, **changes):
    netlist, settings = stand_in(folder, **changes)
    text = sign_off_decks.compose(deck, netlist, parameters={"vcm": 1.65})
    return sign_off_decks.figures(text, folder, "cell"), settings


# Hand figures of the stand-in

def small_signal_gm(settings):
    ratio = settings["offset_v"] / settings["scale_v"]
    return settings["current_a"] / settings["scale_v"] / math.cosh(ratio) ** 2


def output_current(settings, input_v):
    return settings["current_a"] * math.tanh((input_v - settings["offset_v"]) / settings["scale_v"])


def white_nv2(settings):
    return 2 * 4 * BOLTZMANN * KELVIN / settings["resistance"] / small_signal_gm(settings) ** 2 * 1e18


# Figures

def test_figures_match_the_hand_calculation(deck, tmp_path):
    found, settings = figures_of(deck, tmp_path)
    gm = small_signal_gm(settings)
    expected = {
        "supply_ua": settings["supply_a"] * 1e6 + 1.0,
        "offset_mv": settings["offset_v"] * 1e3,
        "noise_nv2": white_nv2(settings),
        "flicker_corner_hz": settings["corner_hz"],
    }
    for millivolts in (25, 100):
        volts = millivolts * 1e-3
        large = (output_current(settings, volts) - output_current(settings, -volts)) / (2 * volts)
        expected[f"gm_{millivolts}mv_pct"] = 100 * large / gm
    assert sorted(found) == sorted(expected)
    for name, value in expected.items():
        print(f"{name}: bench {found[name]:.6g}, hand {value:.6g}")
    assert found["supply_ua"] == pytest.approx(expected["supply_ua"], rel=1e-4)
    assert found["offset_mv"] == pytest.approx(expected["offset_mv"], abs=1e-4)
    assert found["gm_25mv_pct"] == pytest.approx(expected["gm_25mv_pct"], abs=1e-3)
    assert found["gm_100mv_pct"] == pytest.approx(expected["gm_100mv_pct"], abs=1e-3)
    assert found["noise_nv2"] == pytest.approx(expected["noise_nv2"], rel=1e-3)

    # Interpolation between points a tenth of a decade apart
    assert found["flicker_corner_hz"] == pytest.approx(expected["flicker_corner_hz"], rel=0.01)


@pytest.mark.parametrize("offset_v", [3e-3, -3e-3])
def test_offset_is_the_magnitude_in_either_sense(deck, tmp_path, offset_v):
    found, _ = figures_of(deck, tmp_path, offset_v=offset_v)
    assert found["offset_mv"] == pytest.approx(3.0, abs=1e-4)


def test_large_signal_gm_falls_with_a_stronger_law(deck, tmp_path):
    found, settings = figures_of(deck, tmp_path, offset_v=0.0, scale_v=0.05)
    print(f"tanh(x)/x at 25 mV and 100 mV over 50 mV: {math.tanh(0.5) / 0.5:.5f}, {math.tanh(2) / 2:.5f}")
    assert found["gm_25mv_pct"] == pytest.approx(100 * math.tanh(0.5) / 0.5, abs=1e-3)
    assert found["gm_100mv_pct"] == pytest.approx(100 * math.tanh(2.0) / 2.0, abs=1e-3)


# Edges of the flicker corner search

@pytest.mark.parametrize("corner_hz", [12.0, 8e4])
def test_corner_just_inside_the_sweep_is_found(deck, tmp_path, corner_hz):
    found, _ = figures_of(deck, tmp_path, corner_hz=corner_hz)
    assert found["flicker_corner_hz"] == pytest.approx(corner_hz, rel=0.01)


@pytest.mark.parametrize(
    "corner_hz, message",
    [(9.0, "flicker corner lies below the 10 Hz start of the sweep"), (1.1e5, "flicker corner lies above the 100 kHz of the white estimate")],
)
def test_corner_just_outside_the_sweep_fails(deck, tmp_path, corner_hz, message):
    (code, output, _), _ = run_bench(deck, tmp_path, corner_hz=corner_hz)
    print(output[-400:])
    assert code != 0
    assert message in output
    assert "flicker_corner_hz" not in output


# Runs that must fail

def test_reversed_output_fails(deck, tmp_path):
    (code, output, _), _ = run_bench(deck, tmp_path, sign=-1)
    assert code != 0
    assert "small-signal Gm is not positive" in output
    assert "offset_mv" not in output


def test_offset_that_the_chord_steps_cannot_settle_fails(deck, tmp_path):
    (code, output, _), _ = run_bench(deck, tmp_path, offset_v=0.15, scale_v=0.1)
    print(output[-400:])
    assert code != 0
    assert "offset search did not settle" in output
    assert "offset_mv" not in output


def test_noise_falling_faster_than_one_over_f_fails(deck, tmp_path):
    # A series inductor puts a pole at 30 kHz on the noise currents, which leaves a tenth of the
    # 100 kHz density at 316 kHz, so the 1/f correction goes negative
    (code, output, _), _ = run_bench(deck, tmp_path, filter_henry=BASE["resistance"] / (2 * math.pi * 30e3))
    print(output[-300:])
    assert code != 0
    assert "white noise estimate is not positive" in output
    assert "noise_nv2" not in output


def test_deck_without_the_common_mode_parameter_fails(deck, tmp_path):
    netlist, _ = stand_in(tmp_path)
    text = sign_off_decks.compose(deck, netlist)
    code, output, errors = sign_off_decks.run(text, tmp_path, "cell")
    print((output + errors)[-400:])
    with pytest.raises(sign_off_decks.DeckError):
        sign_off_decks.figures(text, tmp_path, "cell")


# Reading the printed figures

@pytest.mark.parametrize(
    "text, message",
    [
        ("noise_nv2 = 1\nnoise_nv2 = 2\n", "noise_nv2 printed twice"),
        ("noise_nv2 = 1.2.3\n", "unparsed figure"),
        ("Error: no such vector out\n", "ngspice reported"),
    ],
)
def test_repeated_garbled_or_faulty_output_fails(text, message):
    with pytest.raises(sign_off_decks.DeckError, match=message):
        sign_off_decks.read_figures(text, "case")
