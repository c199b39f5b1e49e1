"""Sizing searches of icfia_gm and the predicted figures of the sized cell"""

import pathlib
import types

import pytest

from whitefloor import design as parameters
from whitefloor.icfia import gm_cell, size

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "build" / "icfia" / "design.json"

LIMITS = {"rail_gap_top_pct": 0.1, "rail_gap_bottom_pct": 0.1}
MARGIN = 0.7
STEP = 4


# Predicted figures

def test_figures_reproduce_the_predictions_of_design_json(built_tables):
    design = parameters.read(DESIGN, "icfia_gm")
    predicted = design["predicted"]["tt"]
    print(f"solving the figures of {DESIGN.name} at tt", flush=True)
    figures = gm_cell.figures(gm_cell.GmCell(design, built_tables, "tt"))
    points = figures.pop("points")
    for key, value in figures.items():
        print(f"  {key}: {value:.6g} against {predicted[key]:.6g}", flush=True)
        assert value == pytest.approx(predicted[key], rel=1e-9, abs=0), key
    assert sorted(f"{vcm:.2f}" for vcm in points) == sorted(predicted["common_modes"])
    for vcm, point in points.items():
        entry = predicted["common_modes"][f"{vcm:.2f}"]
        print(f"  {vcm:.2f} V: Gm {point.gm * 1e6:.4f} uS against {entry['gm_us']:.4f} uS", flush=True)
        assert point.gm * 1e6 == pytest.approx(entry["gm_us"], rel=1e-9, abs=0)
        assert point.supply_current * 1e6 == pytest.approx(entry["supply_ua"], rel=1e-9, abs=0)
        assert point.source_p == pytest.approx(entry["source_p_v"], rel=1e-9, abs=0)


# PMOS pair search

def stub_rails(monkeypatch, shares):
    """Give each PMOS pair width fixed rail figures, as shares of the sized limit, and record the widths tried."""
    tried = []

    def rail_figures(design, tables, corners):
        fingers = design["groups"]["pmos_pair"]["fingers"]
        tried.append(fingers)
        top, bottom = shares[fingers]
        sized = {key: limit * MARGIN for key, limit in LIMITS.items()}
        return {"tt": {"rail_gap_top_pct": top * sized["rail_gap_top_pct"], "rail_gap_bottom_pct": bottom * sized["rail_gap_bottom_pct"]}}

    monkeypatch.setattr(size, "pmos_match", lambda design, tables, targets: (10.0, 80e-6))
    monkeypatch.setattr(size, "rail_figures", rail_figures)
    return tried


def search(monkeypatch, shares, least=None):
    tried = stub_rails(monkeypatch, shares)
    design = {"groups": {"pmos_pair": {"fingers": STEP}}}
    targets = {"match_corner": "tt", "rail_margin": MARGIN}
    found = size.pmos_fingers(design, None, targets, STEP, LIMITS, print, corners=("tt",), least=least)
    print(f"tried {tried}, found {found[0]}", flush=True)
    return tried, found


def test_candidates_run_nearest_the_match_first_then_narrower(monkeypatch):
    tried, (fingers, exact, worst) = search(monkeypatch, {8: (0.5, 1.2), 12: (0.5, 1.1), 4: (0.5, 0.9)})
    assert tried == [8, 12, 4]
    assert (fingers, exact) == (4, 10.0)
    assert worst == pytest.approx(0.9)


@pytest.mark.parametrize("top", [0.99, 1.0])
def test_search_goes_on_while_the_top_rail_is_within_its_limit(monkeypatch, top):
    tried, (fingers, _, _) = search(monkeypatch, {8: (top, 1.2), 12: (top, 1.1), 4: (0.5, 0.9)})
    assert tried == [8, 12, 4]
    assert fingers == 4


@pytest.mark.parametrize("top", [1.0001, 1.05, 1.0999])
def test_search_stops_where_the_top_rail_is_just_past_its_limit(monkeypatch, top):
    tried, (fingers, _, worst) = search(monkeypatch, {8: (top, 0.5), 12: (0.5, 0.5), 4: (0.5, 0.5)})
    assert tried == [8]
    assert fingers is None
    assert worst == pytest.approx(top)


def test_pairs_below_the_rule_count_are_left_out(monkeypatch):
    tried, (fingers, _, _) = search(monkeypatch, {8: (0.5, 1.2), 12: (0.5, 1.1), 4: (0.5, 0.9)}, least=8)
    assert tried == [8, 12]
    assert fingers is None


def test_match_below_the_rule_count_tries_the_rule_count_alone(monkeypatch):
    tried, (fingers, _, _) = search(monkeypatch, {16: (0.5, 0.9)}, least=16)
    assert tried == [16]
    assert fingers == 16


# Tail search

class PeakedSupply:
    """Stand-in cell model whose supply current is one bias current a tail finger, raised at one common mode."""

    def __init__(self, fingers, peak, rise):
        self.vdd = 3.3
        self.fingers = fingers
        self.peak = peak
        self.rise = rise

    def operating_point(self, common_mode):
        scale = self.rise if abs(common_mode - self.peak * self.vdd) < 1e-9 else 1.0
        return types.SimpleNamespace(supply_current=self.fingers * 1e-6 * scale)


def tail_search(monkeypatch, peak, booking_ua=10.2, rise=1.25):
    asked = []

    def cell(design, tables, corner, pmos_tail):
        asked.append((corner, pmos_tail))
        return PeakedSupply(pmos_tail, peak, rise)

    monkeypatch.setattr(size, "cell", cell)
    targets = {"supply_corner": "ff_cold"}
    return size.tail_fingers({"bias_current_ua": 1.0}, None, targets, booking_ua, print), asked


@pytest.mark.parametrize("peak", [0.0, 0.5, 1.0], ids=["bottom", "mid_supply", "top"])
def test_tail_is_limited_where_the_supply_current_peaks(monkeypatch, peak):
    # A peak of 1.25 uA a finger against 10.2 uA leaves 8 fingers, and 10 without the peak
    (fingers, current), asked = tail_search(monkeypatch, peak)
    print(f"peak at {peak * 3.3:.2f} V: {fingers} fingers at {current * 1e6:.2f} uA", flush=True)
    assert fingers == 8
    assert current == pytest.approx(10e-6)
    assert asked == [("ff_cold", 10), ("ff_cold", 9), ("ff_cold", 8)]


def test_tail_just_inside_the_booking_at_mid_supply_is_kept(monkeypatch):
    (fingers, current), _ = tail_search(monkeypatch, 0.5, booking_ua=10.0)
    assert fingers == 8 and current == pytest.approx(10e-6)
    (fingers, _), _ = tail_search(monkeypatch, 0.5, booking_ua=9.9999)
    assert fingers == 7


def test_no_tail_within_the_booking_fails(monkeypatch):
    with pytest.raises(size.SizingError, match="no tail meets the supply booking of 2.00 uA at ff_cold"):
        tail_search(monkeypatch, 0.5, booking_ua=2.0, rise=2.5)
