"""icfia_gm transconductance on the extracted netlist"""

import pathlib

import pytest

from whitefloor import corners as corner_file
from whitefloor.characterise import gm, pairs

ROOT = pathlib.Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "icfia_gm.spice"
OUT = ROOT / "build" / "characterise" / "gm"
RUN = ROOT / "build" / "run" / "gm" / "test"
PAIR_RUN = ROOT / "build" / "run" / "pairs" / "test"
CORNERS = ("tt", "ss_hot")


@pytest.fixture(scope="module")
def design():
    return gm.load_design(gm.DESIGN)


def check_extracted():
    if not EXTRACTED.is_file():
        pytest.fail(
            f"{EXTRACTED.relative_to(ROOT)} is missing, "
            "write it with `signoff extract signoff/icfia.toml icfia_gm` (make extract)"
        )


@pytest.fixture(scope="module")
def characterised():
    check_extracted()
    design, all_figures, _ = gm.characterise(
        EXTRACTED, list(CORNERS), OUT, run_dir=RUN, plot_path=OUT / "icfia_gm_gm.png"
    )
    return design, {item.corner: item for item in all_figures}


@pytest.fixture(scope="module")
def pair_points():
    check_extracted()
    design, results, _ = pairs.characterise(EXTRACTED, list(CORNERS), run_dir=PAIR_RUN)
    return design, results


MID_MISS = pytest.mark.xfail(
    strict=True,
    reason="listed miss: on the resized cell of 24 fingers of 20 x 4 um a side, the mean hand Gm reads 105.0 uS at tt and 88.2 uS at ss_hot against 81.0 and 69.5 uS simulated, 22.8% and 21.2% high, against the 15% bar",
)


@pytest.mark.parametrize("corner", [pytest.param(corner, marks=MID_MISS) for corner in CORNERS])
def test_gm_at_mid_supply_matches_hand_calculation(characterised, corner):
    design, all_figures = characterised
    simulated = all_figures[corner].gm_mid * 1e6
    hand = gm.hand_gm_us(design, corner)
    print(f"{corner}: Gm at {gm.MID_VCM} V {simulated:.3f} uS, hand {hand:.3f} uS, "
          f"{gm.hand_error(simulated, hand) * 100:+.2f} %")
    assert gm.hand_passes(simulated, hand)


def pair_miss(figure):
    return pytest.mark.xfail(strict=True, reason=f"listed miss: on the resized cell of 24 fingers of 20 x 4 um a side, {figure}, against the 15% bar")


@pytest.mark.parametrize("corner, group", [
    pytest.param("tt", "nmos_pair", marks=pair_miss("the NMOS pair alone gives 80.92 uS at 3.3 V, 21.5% below its hand gm of 103.04 uS")),
    pytest.param("tt", "pmos_pair", marks=pair_miss("the PMOS pair alone gives 81.74 uS at 0 V, 20.8% below its hand gm of 103.20 uS")),
    pytest.param("ss_hot", "nmos_pair", marks=pair_miss("the NMOS pair alone gives 67.86 uS at 3.3 V, 21.6% below its hand gm of 86.53 uS")),
    pytest.param("ss_hot", "pmos_pair", marks=pair_miss("the PMOS pair alone gives 70.17 uS at 0 V, 19.3% below its hand gm of 86.97 uS")),
])
def test_gm_of_each_pair_alone_matches_hand_calculation(pair_points, corner, group):
    design, results = pair_points
    point = results[corner][group]
    figures = pairs.hand_figures(design, point)
    simulated = point.gm * 1e6
    print(f"{corner} {group} at {point.vcm} V: half tail {point.half_tail * 1e6:.3f} uA, bin {figures['model']}, "
          f"Gm {simulated:.3f} uS, hand {figures['gm_us']:.3f} uS, {gm.hand_error(simulated, figures['gm_us']) * 100:+.2f} %")
    assert gm.hand_passes(simulated, figures["gm_us"])


@pytest.mark.parametrize("corner", CORNERS)
def test_ac_gm_matches_a_dc_central_difference(characterised, corner):
    _, all_figures = characterised
    checks = all_figures[corner].dc_checks
    assert [vcm for vcm, _, _ in checks] == [0.5, 3.0]
    for vcm, dc, ac in checks:
        print(f"{corner}: {vcm} V dc {dc * 1e6:.3f} uS, ac {ac * 1e6:.3f} uS, {(dc / ac - 1) * 100:+.3f} %")
        assert gm.dc_passes(dc, ac)


# Window around the false .dc points of the first-cell review, extracted at tt
WINDOW = gm.Plan(sweeps=(gm.Sweep("window", 1.05, 1.13, 0.01),), dc_points=(1.09,))
WINDOW_STEP_PCT = 0.1


def test_ac_gm_is_smooth_where_tight_dc_points_stepped(design):
    corner = corner_file.load_corners(gm.LIMITS, ["tt"])
    result = gm.run_corners(corner, EXTRACTED, design, RUN / "window", WINDOW)["tt"]
    points = result.sweeps["window"]
    for (low, first), (high, second) in zip(points, points[1:]):
        print(f"tt: {low:.2f} V {first * 1e6:.4f} uS to {high:.2f} V {second * 1e6:.4f} uS, "
              f"step {gm.step_pct(first, second):.4f} %")
    step, low, high = gm.worst_step(points)
    print(f"largest step {step:.4f} % between {low:.2f} V and {high:.2f} V, bar {WINDOW_STEP_PCT} %")
    assert step < WINDOW_STEP_PCT
    dc = result.dc[1.09]
    ac = gm.gm_at(points, 1.09)
    print(f"1.09 V: dc {dc * 1e6:.4f} uS, ac {ac * 1e6:.4f} uS")
    assert gm.dc_passes(dc, ac)
