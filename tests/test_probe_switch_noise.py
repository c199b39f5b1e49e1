"""Switch thermal noise probe"""

import math

import pytest

from whitefloor import probes


@pytest.fixture(scope="module")
def switch():
    print("running the switch noise probe")
    return probes.run_switch_noise()


def test_switch_is_on_with_no_drain_voltage(switch):
    print(f"VDS {switch['vds']} V, Ron {switch['ron']} ohm")
    assert abs(switch["vds"]) < 1e-9
    assert 100 < switch["ron"] < 2000


def test_reported_thermal_noise_is_below_zero_while_four_kt_ron_is_positive(switch):
    print(f"thermal {switch['psd_thermal']} V^2/Hz, 4kT Ron {switch['fourktron']} V^2/Hz")
    assert switch["fourktron"] == pytest.approx(probes.four_kt_r(switch["ron"]), rel=1e-5)
    assert switch["fourktron"] > 0
    assert switch["psd_thermal"] < 0
    assert probes.thermal_is_false(switch)


def test_density_reads_nan(switch):
    assert math.isnan(switch["density_thermal"])
    assert math.isnan(switch["density_total"])


def test_total_is_below_zero_while_the_equilibrium_noise_is_positive(switch):
    print(f"total {switch['psd_total']} V^2/Hz, 4kT Re(Z) {switch['nyquist']} V^2/Hz")
    assert switch["nyquist"] > 0
    assert switch["psd_total"] < 0


def test_thermal_noise_turns_negative_only_at_high_gate_voltage(switch):
    by_vgs = {vgs: thermal for vgs, thermal, _ in switch["sweep"]}
    assert by_vgs[3.3] < 0
    assert by_vgs[1.5] > 0


# Verdict edges

@pytest.mark.parametrize(
    "thermal, fourktron, false",
    [
        (float("nan"), 1e-17, True),
        (-1e-30, 1e-17, True),
        (0.0, 1e-17, False),
        (1e-30, 1e-17, False),
        (-1e-18, 0.0, False),
        (-1e-18, float("nan"), False),
    ],
)
def test_thermal_verdict(thermal, fourktron, false):
    assert probes.thermal_is_false({"psd_thermal": thermal, "fourktron": fourktron}) is false


# Sweep parsing

def test_sweep_reads_rows():
    rows = probes.read_sweep("sweep vgs 3.3 thermal -7.2E-18 expected 1.0E-17\nnoise done\n")
    assert rows == [(3.3, -7.2e-18, 1.0e-17)]


def test_garbled_sweep_raises():
    with pytest.raises(probes.ProbeError, match="cannot read the sweep line"):
        probes.read_sweep("sweep vgs 3.3 thermal -7.2E-18 expected\n")


def test_missing_sweep_raises():
    with pytest.raises(probes.ProbeError, match="no sweep lines"):
        probes.read_sweep("psd_thermal = -7.2e-18\n")
