"""Rail bars of the comparison of icfia_gm with the sizing tool's prediction"""

import pytest

from whitefloor.characterise import prediction

RAILS = ("rail_gap_top_pct", "rail_gap_bottom_pct")

# Rail figures that differ by exactly the bar in binary, and by a little more
AT_BAR = prediction.RAIL_BAR_PCT
PAST_BAR = 0.0200001


def figures(**rails):
    found = {"gm_mid_us": 80.0, "supply_ua": 10.0, "noise_top_nv2": 340.0, "rail_gap_top_pct": 0.0, "rail_gap_bottom_pct": 0.0}
    found.update(rails)
    return {"tt": found}


def verdicts(predicted, simulated):
    rows = prediction.compare(predicted, simulated)
    prediction.print_rows(rows)
    return {row[1]: row[-1] for row in rows}


def test_bar_values_are_what_they_claim():
    assert AT_BAR - 0.0 == prediction.RAIL_BAR_PCT
    assert PAST_BAR - 0.0 > prediction.RAIL_BAR_PCT


@pytest.mark.parametrize("rail", RAILS)
@pytest.mark.parametrize("order", ["tool_above", "tool_below"])
def test_rail_exactly_at_the_bar_passes(rail, order):
    high, low = figures(**{rail: AT_BAR}), figures()
    predicted, simulated = (high, low) if order == "tool_above" else (low, high)
    found = verdicts(predicted, simulated)
    assert all(found.values()), found


@pytest.mark.parametrize("rail", RAILS)
@pytest.mark.parametrize("order", ["tool_above", "tool_below"])
def test_rail_just_past_the_bar_fails(rail, order):
    high, low = figures(**{rail: PAST_BAR}), figures()
    predicted, simulated = (high, low) if order == "tool_above" else (low, high)
    found = verdicts(predicted, simulated)
    assert not found[rail]
    assert all(passed for key, passed in found.items() if key != rail)


def test_missing_rail_prediction_fails():
    predicted = figures()
    del predicted["tt"]["rail_gap_bottom_pct"]
    with pytest.raises(prediction.PredictionError, match="no rail_gap_bottom_pct at tt"):
        prediction.compare(predicted, figures())
