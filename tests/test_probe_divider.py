"""Divider tap probe"""

import pytest

from whitefloor import probes


@pytest.fixture(scope="module")
def divider():
    print("running the divider probe")
    return probes.run_divider()


def test_taps_match_the_formula(divider):
    misses = probes.divider_misses(divider)
    print(f"taps off the formula by more than 1 mV: {misses}")
    assert misses == []


@pytest.mark.parametrize(
    "rail, gain, tap, gap",
    [("vdd", 5, 2.97, 0.33), ("vss", 5, 0.33, 0.33), ("vdd", 100, 3.2835, 0.0165), ("vss", 100, 0.0165, 0.0165)],
)
def test_gap_to_the_rail(divider, rail, gain, tap, gap):
    print(f"centre tap at {rail}, gain {gain}: tap {divider[f'ct_{rail}_tap{gain}p']} V")
    assert divider[f"ct_{rail}_tap{gain}p"] == pytest.approx(tap, abs=1e-3)
    assert divider[f"ct_{rail}_gap{gain}"] == pytest.approx(gap, abs=1e-3)


def test_centre_tap_current(divider):
    assert divider["ct_vdd_current"] == pytest.approx(6.6e-6, rel=1e-3)
    assert divider["ct_vss_current"] == pytest.approx(-6.6e-6, rel=1e-3)


# Tolerance edge

@pytest.mark.parametrize("shift, missed", [(0.999e-3, False), (1.001e-3, True), (-0.999e-3, False), (-1.001e-3, True)])
@pytest.mark.parametrize("name", ["ct_vdd_tap5p", "ct_vss_tap100n"])
def test_tolerance_edge(name, shift, missed):
    values = {}
    for rail, centre in probes.RAILS.items():
        for gain in probes.TAP_UNITS:
            for side in "pn":
                values[f"ct_{rail}_tap{gain}{side}"] = probes.tap_voltage(centre, gain)
    values[name] += shift
    assert (probes.divider_misses(values) == [name]) is missed


def test_nan_tap_is_a_miss():
    values = {f"ct_{rail}_tap{gain}{side}": float("nan") for rail in probes.RAILS for gain in probes.TAP_UNITS for side in "pn"}
    assert len(probes.divider_misses(values)) == 8


def test_unknown_gain_raises():
    with pytest.raises(ValueError, match="no divider tap for gain 10"):
        probes.tap_voltage(3.3, 10)


# Output parsing and the runner

def test_missing_value_raises():
    with pytest.raises(probes.ProbeError, match="no value for ct_vss_gap5"):
        probes.read_values("ct_vdd_gap5 = 3.300000e-01\n", ["ct_vdd_gap5", "ct_vss_gap5"])


def test_garbled_value_raises():
    with pytest.raises(probes.ProbeError, match="cannot read the value"):
        probes.read_values("ct_vdd_gap5 = 3.3e-01V\n", ["ct_vdd_gap5"])


def test_unset_kit_root_raises():
    with pytest.raises(probes.ProbeError, match="PDK_ROOT, which is not set"):
        probes.expand_deck(".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss\n", environ={})


def test_missing_kit_raises(tmp_path):
    with pytest.raises(probes.ProbeError, match="model library not found"):
        probes.expand_deck(".lib $PDK_ROOT/nokit/libs.tech/combined/nokit.lib.spice ss\n", environ={"PDK_ROOT": str(tmp_path)})


def test_missing_bench_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(probes, "BENCHES", tmp_path)
    with pytest.raises(probes.ProbeError, match="cannot read bench"):
        probes.run_bench("probe_absent.sp", tmp_path / "run")


def test_missing_simulator_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(probes.ProbeError, match="ngspice is not on the PATH"):
        probes.run_bench("probe_divider_gain5.sp", tmp_path / "run")


@pytest.mark.parametrize(
    "body",
    [
        "r1 a 0 1k\n.control\nop\nprint v(nonode)\n.endc\n",
        "r1 a 0 1k\n.control\nop\nlet x = 1/\nprint x\n.endc\n",
        "x1 a 0 nosuchcell\n.control\nop\n.endc\n",
    ],
)
def test_simulator_error_raises(tmp_path, monkeypatch, body):
    (tmp_path / "probe_broken.sp").write_text(f"* broken\n{body}.end\n")
    monkeypatch.setattr(probes, "BENCHES", tmp_path)
    with pytest.raises(probes.ProbeError, match="ngspice"):
        probes.run_bench("probe_broken.sp", tmp_path / "run")
