"""Flicker corner, gate capacitance, headroom and body of the icfia_gm table model"""

import copy
import json
import pathlib
import types

import pytest

from whitefloor.icfia import gm_cell

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "build" / "icfia" / "design.json"


@pytest.fixture(scope="module")
def sized():
    return json.loads(DESIGN.read_text())["cells"]["icfia_gm"]


def stand_in_point(white_current, gm=1e-4):
    return types.SimpleNamespace(
        corner="tt", common_mode=3.3, gamma_nmos=1.0, gm=gm, input_noise=white_current / gm**2,
        nmos_bias=(0.7, 0.5, 0.0), pmos_bias=(-0.5, 2.0, 0.0), nmos_side_current=4.5e-6, pmos_side_current=0.0,
    )


def corner_of(parts, white_current):
    """Return the corner that the model finds for given flicker parts, each (density at 1 kHz, exponent) of one side."""
    model = object.__new__(gm_cell.GmCell)
    model.corner = "tt"
    model.pair_flicker = lambda group, bias, side: parts[group]
    return model.flicker_corner(stand_in_point(white_current))


# Flicker corner against hand calculations

@pytest.mark.parametrize("exponent, expected", [(1.0, 2000.0), (0.9, 1000.0 * 2 ** (1 / 0.9))])
def test_corner_of_one_pair_against_a_hand_calculation(exponent, expected):
    # Both sides give 1e-24 A^2/Hz at 1 kHz against 1e-24 of white noise, so
    # the corner lies where (1 kHz / f)^exponent is one half.
    found = corner_of({"nmos_pair": (1e-24, exponent), "pmos_pair": (0.0, 1.0)}, 1e-24)
    print(f"exponent {exponent}: corner {found:.2f} Hz against {expected:.2f}")
    assert found == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("order", [("nmos_pair", "pmos_pair"), ("pmos_pair", "nmos_pair")])
def test_both_pairs_add_their_flicker(order):
    # 0.75e-24 and 0.25e-24 on each side add to 2e-24 at 1 kHz
    parts = {order[0]: (0.75e-24, 1.0), order[1]: (0.25e-24, 1.0)}
    assert corner_of(parts, 1e-24) == pytest.approx(2000.0, rel=1e-5)


def test_corner_needs_the_noise_of_the_point():
    model = object.__new__(gm_cell.GmCell)
    model.corner = "tt"
    point = stand_in_point(1e-24)
    point.gamma_nmos = None
    with pytest.raises(gm_cell.ModelError, match="solved without noise"):
        model.flicker_corner(point)


# Table model of the sized cell

def test_gate_capacitance_adds_both_pairs(built_tables, sized):
    model = gm_cell.GmCell(sized, built_tables, "tt")
    point = model.operating_point(3.3)
    groups = sized["groups"]
    nmos = model.point("nmos_pair", *point.nmos_bias[:2], vsb=point.nmos_bias[2])
    pmos = model.point("pmos_pair", *point.pmos_bias[:2])
    hand = groups["nmos_pair"]["fingers"] * float(nmos.cgg) + groups["pmos_pair"]["fingers"] * float(pmos.cgg)
    found = model.input_capacitance(point)
    print(f"input capacitance {found * 1e12:.3f} pF")
    assert found == pytest.approx(hand, rel=1e-12)
    assert 0.1e-12 < found < 20e-12


def test_headroom_limits_lie_where_gm_has_fallen_one_percent(built_tables, sized):
    model = gm_cell.GmCell(sized, built_tables, "ss_hot")
    top = model.headroom_top()
    reference = model.with_folding(folding_n=model.vdd - 0.1).operating_point(model.vdd).gm
    above = model.with_folding(folding_n=top + 0.01).operating_point(model.vdd).gm
    below = model.with_folding(folding_n=top - 0.01).operating_point(model.vdd).gm
    print(f"top headroom {top:.4f} V: Gm {100 * (above / reference - 1):.3f}% 10 mV above, {100 * (below / reference - 1):.3f}% 10 mV below")
    assert above > 0.99 * reference > below

    bottom = model.headroom_bottom()
    reference = model.with_folding(folding_p=0.1).operating_point(0.0).gm
    inside = model.with_folding(folding_p=bottom - 0.01).operating_point(0.0).gm
    outside = model.with_folding(folding_p=bottom + 0.01).operating_point(0.0).gm
    print(f"bottom headroom {bottom:.4f} V")
    assert inside > 0.99 * reference > outside
    assert model.vdd / 2 < top < model.vdd and 0 < bottom < model.vdd / 2


def test_body_at_vss_reads_the_body_effect(built_tables, sized):
    tied = gm_cell.GmCell(sized, built_tables, "tt").operating_point(3.3)
    grounded = copy.deepcopy(sized)
    grounded["groups"]["nmos_pair"]["body"] = "vss"
    point = gm_cell.GmCell(grounded, built_tables, "tt").operating_point(3.3)
    print(f"NMOS common source {tied.source_n:.3f} V with the body tied, {point.source_n:.3f} V with it at VSS")
    assert point.nmos_bias[2] == pytest.approx(point.source_n)
    assert point.source_n < tied.source_n - 0.3


def test_unknown_body_fails(built_tables, sized):
    broken = copy.deepcopy(sized)
    broken["groups"]["nmos_pair"]["body"] = "well"
    with pytest.raises(gm_cell.ModelError, match="body 'well' is not one of source, vss"):
        gm_cell.GmCell(broken, built_tables, "tt")


# Folding nodes at the sized rail limit

def test_folding_nodes_lie_where_the_rail_changes_reach_their_limit(built_tables, sized):
    model = gm_cell.GmCell(sized, built_tables, "ss_hot")
    limit = 0.07
    top = model.folding_top(limit)
    inside = model.with_folding(folding_n=top + 0.005)
    outside = model.with_folding(folding_n=top - 0.005)
    inside_change = gm_cell.change_pct(inside.operating_point(3.25), inside.operating_point(3.3))
    outside_change = gm_cell.change_pct(outside.operating_point(3.25), outside.operating_point(3.3))
    print(f"top folding node {top:.4f} V: rail change {inside_change:.4f}% 5 mV above, {outside_change:.4f}% 5 mV below")
    assert inside_change < limit < outside_change
    assert model.headroom_top() < top

    bottom = model.folding_bottom(limit)
    inside = model.with_folding(folding_p=bottom - 0.005)
    outside = model.with_folding(folding_p=bottom + 0.005)
    inside_change = gm_cell.change_pct(inside.operating_point(0.05), inside.operating_point(0.0))
    outside_change = gm_cell.change_pct(outside.operating_point(0.05), outside.operating_point(0.0))
    print(f"bottom folding node {bottom:.4f} V: rail change {inside_change:.4f}% inside, {outside_change:.4f}% outside")
    assert inside_change < limit < outside_change
    assert bottom < model.headroom_bottom()


def test_rail_limit_that_no_folding_node_meets_fails(built_tables, sized):
    model = gm_cell.GmCell(sized, built_tables, "ff_cold")
    with pytest.raises(gm_cell.ModelError, match="top rail change exceeds 0.001%"):
        model.folding_top(0.001)
    with pytest.raises(gm_cell.ModelError, match="bottom rail change exceeds 0.001%"):
        model.folding_bottom(0.001)
