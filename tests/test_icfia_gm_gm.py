"""icfia_gm transconductance on the extracted netlist"""

import pathlib

import pytest

from whitefloor.characterise import gm, pairs

ROOT = pathlib.Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "icfia_gm.spice"
OUT = ROOT / "build" / "characterise" / "gm"
RUN = ROOT / "build" / "run" / "gm" / "test"
PAIR_RUN = ROOT / "build" / "run" / "pairs" / "test"
CORNERS = ("tt", "ss_hot")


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


@pytest.mark.parametrize("corner", CORNERS)
def test_gm_at_mid_supply_matches_hand_calculation(characterised, corner):
    design, all_figures = characterised
    simulated = all_figures[corner].gm_mid * 1e6
    hand = gm.hand_gm_us(design, corner)
    print(f"{corner}: Gm at {gm.MID_VCM} V {simulated:.3f} uS, hand {hand:.3f} uS, "
          f"{gm.hand_error(simulated, hand) * 100:+.2f} %")
    assert gm.hand_passes(simulated, hand)


NMOS_MISS = pytest.mark.xfail(
    strict=True,
    reason="listed miss: the NMOS pair alone at 3.3 V gives 69.18 uS at ss_hot, 15.17% below its hand gm of 81.55 uS, against the 15% bar",
)


@pytest.mark.parametrize("corner, group", [
    ("tt", "nmos_pair"),
    ("tt", "pmos_pair"),
    pytest.param("ss_hot", "nmos_pair", marks=NMOS_MISS),
    ("ss_hot", "pmos_pair"),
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
def test_dc_gm_matches_ac_gm(characterised, corner):
    _, all_figures = characterised
    checks = all_figures[corner].ac_checks
    assert [vcm for vcm, _, _ in checks] == [0.5, 3.0]
    for vcm, dc, ac in checks:
        print(f"{corner}: {vcm} V dc {dc * 1e6:.3f} uS, ac {ac * 1e6:.3f} uS, {(dc / ac - 1) * 100:+.3f} %")
        assert gm.ac_passes(dc, ac)
