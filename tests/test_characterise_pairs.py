"""Pair bench parser and the per-pair comparison"""

import pathlib

import pytest

from whitefloor import hand, spice
from whitefloor.characterise import pairs

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GOOD = (CASES / "pairs_good.out").read_text()
STAND_IN = {"PDK_ROOT": str(CASES / "hand_kit")}
DESIGN = {
    "tail_current_ua": 9.0,
    "groups": {
        "nmos_pair": {"device": "nfet_g5v0d10v5", "width_um": 20.0, "length_um": 4.0, "fingers": 8},
        "pmos_pair": {"device": "pfet_g5v0d10v5", "width_um": 20.0, "length_um": 4.0, "fingers": 8},
    },
}


def parse(text, corner="tt"):
    return pairs.parse_log(text, 3.3, corner, source="pairs case")


# Parser

def test_good_output_gives_each_pair_alone():
    points = parse(GOOD)
    nmos, pmos = points["nmos_pair"], points["pmos_pair"]
    print(f"NMOS half tail {nmos.half_tail} A, Gm {nmos.gm} S; PMOS half tail {pmos.half_tail} A, Gm {pmos.gm} S")
    assert (nmos.vcm, pmos.vcm) == (3.3, 0.0)
    assert nmos.half_tail == pytest.approx((4.4516e-6 + 4.45144e-6) / 2)
    assert pmos.half_tail == pytest.approx((4.59627e-6 + 4.59586e-6) / 2)
    assert (nmos.gm, pmos.gm) == (pytest.approx(8.23693e-5), pytest.approx(8.3129e-5))
    assert nmos.idle_currents == (pytest.approx(2.83446e-11), pytest.approx(2.83445e-11))


@pytest.mark.parametrize("old, new, error, message", [
    ("current 3.3 4.4516E-06", "current 3.3 4.4516E-06x", spice.SpiceError, "unparsed line"),
    ("gm 0.0 8.3129E-05\n", "", spice.SpiceError, "printed 3 points, expected 4"),
    ("pair_bench end", "", spice.SpiceError, "truncated"),
    ("gm 0.0 8.3129E-05", "gm 0.0 nan", spice.SpiceError, "not a finite number"),
    ("gm 0.0 8.3129E-05", "gm 0.0 -8.3129E-05", pairs.PairError, "Gm is -8.313e-05 S at 0.0 V, not positive"),
    ("4.59627E-06 4.59586E-06", "4.59627E-06 -4.59586E-06", pairs.PairError, "pmos_pair at 0.0 V carries .* not both positive"),
    ("4.4516E-06 4.45144E-06 2.83446E-11 2.83445E-11", "4.4516E-06 4.45144E-06 2.83446E-11", pairs.PairError, "needs a common mode and 4 values"),
    ("gm 0.0 8.3129E-05", "gm 0.5 8.3129E-05", pairs.PairError, "0 gm records at 0.0 V, expected one"),
])
def test_unreadable_output_fails(old, new, error, message):
    assert old in GOOD
    with pytest.raises(error, match=message):
        parse(GOOD.replace(old, new, 1))


def test_output_of_another_corner_fails():
    with pytest.raises(pairs.PairError, match="output of corner tt, expected ss_hot"):
        parse(GOOD, "ss_hot")


# Idle pair

@pytest.mark.parametrize("idle, alone", [("4.45E-08", True), ("4.46E-08", False)])
def test_idle_pmos_pair_edge(idle, alone):
    # The NMOS pair carries 8.903 uA, so 1% is 89.03 nA over both idle sides.
    text = GOOD.replace("2.83446E-11 2.83445E-11", f"{idle} {idle}", 1)
    if alone:
        assert parse(text)["nmos_pair"].idle_currents[0] == pytest.approx(float(idle))
    else:
        with pytest.raises(pairs.PairError, match="so nmos_pair is not alone"):
            parse(text)


@pytest.mark.parametrize("idle, alone", [("4.59E-08", True), ("4.60E-08", False)])
def test_idle_nmos_pair_edge(idle, alone):
    # The PMOS pair carries 9.192 uA, so 1% is 91.92 nA over both idle sides.
    text = GOOD.replace("5.15693E-12 5.14783E-12", f"{idle} {idle}", 1)
    if alone:
        assert parse(text)["pmos_pair"].idle_currents[1] == pytest.approx(float(idle))
    else:
        with pytest.raises(pairs.PairError, match="so pmos_pair is not alone"):
            parse(text)


# Comparison

def point(group, gm, half_tail=4.5e-6):
    return pairs.PairPoint("tt", group, 3.3 if group == "nmos_pair" else 0.0, (half_tail, half_tail), (0.0, 0.0), gm)


@pytest.mark.parametrize("ratio, passed", [(0.8501, True), (0.8499, False), (1.1499, True), (1.1501, False)])
def test_comparison_edge_of_the_bar(ratio, passed):
    expected = hand.pair_gm(DESIGN, "nmos_pair", "tt", 4.5e-6, STAND_IN)["gm_us"]
    results = {"tt": {"nmos_pair": point("nmos_pair", expected * ratio * 1e-6)}}
    (row,) = pairs.compare(DESIGN, results, STAND_IN)
    assert row[:2] == ("tt", "nmos_pair")
    assert row[3] == pytest.approx(expected)
    assert row[4] is passed


def test_comparison_uses_the_simulated_half_tail_of_each_pair():
    results = {"tt": {"nmos_pair": point("nmos_pair", 80e-6, 4.0e-6), "pmos_pair": point("pmos_pair", 80e-6, 5.0e-6)}}
    rows = pairs.compare(DESIGN, results, STAND_IN)
    nmos = hand.pair_gm(DESIGN, "nmos_pair", "tt", 4.0e-6, STAND_IN)["gm_us"]
    pmos = hand.pair_gm(DESIGN, "pmos_pair", "tt", 5.0e-6, STAND_IN)["gm_us"]
    print(f"hand NMOS {nmos:.3f} uS at 4 uA, PMOS {pmos:.3f} uS at 5 uA")
    assert [row[3] for row in rows] == [pytest.approx(nmos), pytest.approx(pmos)]
    assert nmos != pytest.approx(pmos, rel=0.01)


def test_hand_calculation_that_cannot_read_its_kit_fails(tmp_path):
    results = {"tt": {"nmos_pair": point("nmos_pair", 80e-6)}}
    with pytest.raises(pairs.PairError, match="hand calculation of nmos_pair at tt: .*not installed"):
        pairs.compare(DESIGN, results, {"PDK_ROOT": str(tmp_path)})
