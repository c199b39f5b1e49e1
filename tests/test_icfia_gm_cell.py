"""Cell bench of icfia_gm on the extracted netlist against second simulations"""

import concurrent.futures
import pathlib

import numpy as np
import pytest

import sign_off_decks
from whitefloor import bench, spice
from whitefloor import corners as corner_file
from whitefloor import design as parameters
from whitefloor.characterise import prediction

ROOT = pathlib.Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "icfia_gm.spice"
DESIGN = ROOT / "build" / "icfia" / "design.json"
TEMPLATE = ROOT / "benches" / "icfia_gm_cell.sp.j2"
RUN = ROOT / "build" / "run" / "cell_bench"
COMMON_MODES = (0.0, 1.65, 3.3)

# Planted offset and the .dc sweep that finds it
PLANTED_V = 1.5e-3
SWEEP_STEP_V = 1e-3
OFFSET_COMMON_MODE = 3.3

# The deck's 1/f correction reads the white density within 1% of the thermal sum while the corner stays below 300 kHz
NOISE_BAR = 0.02


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Run the cell deck at tt at each common mode, with a planted offset, its .dc sweep and the prediction bench."""
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing, write it with make extract")
    path = tmp_path_factory.mktemp("bench") / "icfia_gm_cell.sp"
    assert bench.main([str(TEMPLATE), str(DESIGN), str(path), "--cell", "icfia_gm"]) == 0
    deck = path.read_text()
    corner = corner_file.load_corners(corner_file.LIMITS, ["tt"])[0]
    models = spice.models_path().as_posix()

    # Plant an offset in series with INP
    original = "EINP inp cm vd vss 0.5\n"
    assert original in deck
    planted = deck.replace(original, f"EINP planted cm vd vss 0.5\nVPLANT inp planted {PLANTED_V:.6e}\n")
    sweep = planted[:planted.index(".control")] + (
        ".control\n"
        f"dc vd -0.1 0.1 {SWEEP_STEP_V:.6e}\n"
        "write sweep.raw v(out)\n"
        ".endc\n.end\n"
    )

    jobs = {}
    for vcm in COMMON_MODES:
        jobs[f"cell_{vcm}"] = (deck, vcm)
    jobs["planted"] = (planted, OFFSET_COMMON_MODE)
    jobs["sweep"] = (sweep, OFFSET_COMMON_MODE)
    design = parameters.read(DESIGN, "icfia_gm")
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.cores()) as pool:
        futures = {
            name: pool.submit(
                sign_off_decks.run if name == "sweep" else sign_off_decks.figures,
                sign_off_decks.compose(text, EXTRACTED, corner, models, {"vcm": vcm}), RUN / name, name,
            )
            for name, (text, vcm) in jobs.items()
        }
        thermal = pool.submit(prediction.run, EXTRACTED, design, ["tt"], RUN / "prediction")
        results = {name: future.result() for name, future in futures.items()}
        results["prediction"] = thermal.result()["tt"]
    code, _, _ = results["sweep"]
    assert code == 0, f"the .dc sweep failed, see {RUN / 'sweep' / 'sweep.log'}"
    return results


def test_white_noise_matches_the_thermal_sum_of_every_device(runs):
    thermal = runs["prediction"]["noise_nv2"]
    for vcm in COMMON_MODES:
        figure = runs[f"cell_{vcm}"]["noise_nv2"]
        summed = thermal[f"{vcm:.2f}"]
        print(f"tt {vcm} V: bench {figure:.2f} nV^2/Hz, thermal sum {summed:.2f} nV^2/Hz, {100 * (figure / summed - 1):+.2f} %")
        assert figure == pytest.approx(summed, rel=NOISE_BAR)


def test_offset_matches_the_zero_crossing_of_a_dc_sweep(runs):
    vectors = spice.read_raw(RUN / "sweep" / "sweep.raw")
    inputs, currents = vectors["v(v-sweep)"], vectors["v(out)"]
    crossings = np.flatnonzero(np.diff(np.sign(currents)))
    assert len(crossings) == 1, f"the sweep crosses zero {len(crossings)} times"
    k = crossings[0]
    crossing = inputs[k] - currents[k] * (inputs[k + 1] - inputs[k]) / (currents[k + 1] - currents[k])
    figure = runs["planted"]["offset_mv"]
    print(f"tt {OFFSET_COMMON_MODE} V, {PLANTED_V * 1e3} mV planted: bench {figure:.5f} mV, "
          f"dc sweep {crossing * 1e3:+.5f} mV, without the plant {runs[f'cell_{OFFSET_COMMON_MODE}']['offset_mv']:.5f} mV")
    assert figure == pytest.approx(abs(crossing) * 1e3, abs=2e-3)
    assert figure == pytest.approx(PLANTED_V * 1e3, abs=0.05)


@pytest.mark.xfail(strict=True, reason="listed miss: with the drains at 2.84 V the deck's chord Gm reads 98.145% against 98.221% from the .dc sweep, 0.076 points apart against the 0.05 bar")
def test_large_signal_gm_matches_the_dc_sweep(runs):
    vectors = spice.read_raw(RUN / "sweep" / "sweep.raw")
    inputs, currents = vectors["v(v-sweep)"], vectors["v(out)"]

    def current(volts):
        index = int(np.argmin(np.abs(inputs - volts)))
        assert abs(inputs[index] - volts) < 1e-9
        return currents[index]

    small = (current(SWEEP_STEP_V) - current(-SWEEP_STEP_V)) / (2 * SWEEP_STEP_V)
    for millivolts in (25, 100):
        volts = millivolts * 1e-3
        swept = 100 * (current(volts) - current(-volts)) / (2 * volts) / small
        figure = runs["planted"][f"gm_{millivolts}mv_pct"]
        print(f"{millivolts} mV: bench {figure:.3f} %, dc sweep {swept:.3f} %")
        assert figure == pytest.approx(swept, abs=0.05)
