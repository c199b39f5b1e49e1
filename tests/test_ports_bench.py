"""Sign-off bench gmcell of icfia_gm on a stand-in cell with hand-calculated figures"""

import math
import pathlib

import pytest

import sign_off_decks
from whitefloor import bench, templating

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "build" / "icfia" / "design.json"
TEMPLATE = ROOT / "benches" / "icfia_gm_ports.sp.j2"
STAND_IN = CASES / "ports_stand_in.spice.j2"

FOLDING_N_V = 2.9
FOLDING_P_V = 0.4
BISECTION_V = 0.1 / 2**5

# Knees of the headroom factors lie off the search points, so that no point falls on a step
TOP_KNEE = 2.6004
BOTTOM_KNEE = 0.7996
BASE = {
    "sign": 1,
    "gm_s": 80e-6,
    "slope": 0.002,
    "first_step": 0.02,
    "first_at": 1.655,
    "second_step": 0.01,
    "second_at": 2.005,
    "top_law": f"(1 - 0.02 * u({TOP_KNEE} - v(ONP)))",
    "bottom_law": f"(1 - 0.02 * u(v(OPP) - {BOTTOM_KNEE}))",
}


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    path = tmp_path_factory.mktemp("bench") / "icfia_gm_ports.sp"
    assert bench.main([str(TEMPLATE), str(DESIGN), str(path), "--cell", "icfia_gm"]) == 0
    return path.read_text()


def compose(deck, folder, **changes):
    settings = dict(BASE, **changes)
    path = pathlib.Path(folder) / "stand_in.spice"
    path.write_text(templating.render(STAND_IN, **settings))
    return sign_off_decks.compose(deck, path), settings


def figures_of(deck, folder, **changes):
    text, settings = compose(deck, folder, **changes)
    return sign_off_decks.figures(text, folder, "gmcell"), settings


# Hand figures of the stand-in

def gm_at(settings, vcm):
    steps = sum(settings[f"{name}_step"] for name in ("first", "second") if vcm > settings[f"{name}_at"])
    return settings["gm_s"] * (1 + settings["slope"] * vcm + steps)


def gap_pct(settings, inner, rail):
    return 100 * abs(gm_at(settings, rail) / gm_at(settings, inner) - 1)


def largest_step_pct(settings):
    values = [gm_at(settings, k / 100) for k in range(331)]
    return max(100 * abs(b - a) / min(a, b) for a, b in zip(values, values[1:]))


# Figures

def test_figures_match_the_hand_calculation(deck, tmp_path):
    found, settings = figures_of(deck, tmp_path)
    expected = {
        "rail_gap_top_pct": gap_pct(settings, 3.25, 3.3),
        "rail_gap_bottom_pct": gap_pct(settings, 0.05, 0.0),
        "gain5_gap_top_pct": gap_pct(settings, 2.97, 3.3),
        "gain5_gap_bottom_pct": gap_pct(settings, 0.33, 0.0),
        "handover_step_pct": largest_step_pct(settings),
    }
    for name, value in expected.items():
        print(f"{name}: bench {found[name]:.6g}, hand {value:.6g}")
        assert found[name] == pytest.approx(value, rel=1e-4)
    assert sorted(found) == sorted([*expected, "headroom_top_v", "headroom_bottom_v"])
    print(f"headroom: bench {found['headroom_top_v']} V and {found['headroom_bottom_v']} V, "
          f"knees {TOP_KNEE} V and {BOTTOM_KNEE} V")
    assert TOP_KNEE < found["headroom_top_v"] <= TOP_KNEE + BISECTION_V
    assert BOTTOM_KNEE - BISECTION_V <= found["headroom_bottom_v"] < BOTTOM_KNEE


@pytest.mark.parametrize(
    "first_step, second_step",
    [(0.02, 0.01), (0.01, 0.02), (-0.02, -0.01), (-0.01, -0.02)],
    ids=["larger rise first", "larger rise second", "larger fall first", "larger fall second"],
)
def test_largest_step_is_found_in_either_order_and_sense(deck, tmp_path, first_step, second_step):
    found, settings = figures_of(deck, tmp_path, first_step=first_step, second_step=second_step)
    expected = largest_step_pct(settings)
    print(f"steps {first_step:+.2f} and {second_step:+.2f}: bench {found['handover_step_pct']:.5f} %, hand {expected:.5f} %")
    assert found["handover_step_pct"] == pytest.approx(expected, rel=1e-4)
    assert found["handover_step_pct"] > 1.9


# Headroom searches

@pytest.mark.parametrize("change", [-0.0101, 0.0101, 0.3], ids=["just below 1% low", "just above 1% high", "30% low"])
def test_headroom_is_found_for_a_change_just_past_the_band(deck, tmp_path, change):
    found, _ = figures_of(
        deck, tmp_path,
        top_law=f"(1 + {change} * u({TOP_KNEE} - v(ONP)))",
        bottom_law=f"(1 + {change} * u(v(OPP) - {BOTTOM_KNEE}))",
    )
    assert TOP_KNEE < found["headroom_top_v"] <= TOP_KNEE + BISECTION_V
    assert BOTTOM_KNEE - BISECTION_V <= found["headroom_bottom_v"] < BOTTOM_KNEE


def test_headroom_of_a_smooth_law_matches_its_crossing(deck, tmp_path):
    # Gm falls as 5% exp(-(V - 2.4 V) / 50 mV), 1% at 2.4 V + 50 mV ln 5
    found, _ = figures_of(deck, tmp_path, top_law="(1 - 0.05 * exp(-(v(ONP) - 2.4) / 0.05))")
    crossing = 2.4 + 0.05 * math.log(5)
    print(f"bench {found['headroom_top_v']:.5f} V, hand {crossing:.5f} V")
    assert crossing < found["headroom_top_v"] <= crossing + BISECTION_V


@pytest.mark.parametrize(
    "law, message",
    [
        ({"top_law": f"(1 - 0.0099 * u({TOP_KNEE} - v(ONP)))"}, "NMOS-pair drains keep Gm within 1% over 3 V"),
        ({"bottom_law": f"(1 + 0.0099 * u(v(OPP) - {BOTTOM_KNEE}))"}, "PMOS-pair drains keep Gm within 1% over 3 V"),
    ],
    ids=["NMOS 0.99% low", "PMOS 0.99% high"],
)
def test_headroom_change_just_inside_the_band_fails(deck, tmp_path, law, message):
    text, _ = compose(deck, tmp_path, **law)
    code, output, _ = sign_off_decks.run(text, tmp_path, "gmcell")
    print(output[-300:])
    assert code != 0
    assert message in output


def test_reversed_output_fails(deck, tmp_path):
    text, _ = compose(deck, tmp_path, sign=-1)
    code, output, _ = sign_off_decks.run(text, tmp_path, "gmcell")
    assert code != 0
    assert "Gm is not positive at every common mode" in output
    assert "rail_gap_top_pct" not in output
