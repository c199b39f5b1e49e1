"""Switch noise study claim"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import switch_noise  # noqa: E402


@pytest.fixture(scope="module")
def study():
    print("running the switch noise study")
    return switch_noise.run(ROOT / "build" / "run" / "studies" / "switch_noise_test")


def test_switch_is_on_with_no_drain_voltage(study):
    print(f"VDS {study['vds']} V, Ron {study['ron']} ohm")
    assert abs(study["vds"]) < 1e-9
    assert 100 < study["ron"] < 2000
    assert study["fourktron"] == pytest.approx(4 * switch_noise.BOLTZMANN * (85 + 273.15) * study["ron"], rel=1e-5, abs=0)


def test_fully_on_switch_reports_negative_thermal_noise(study):
    print(f"thermal {study['thermal']} V^2/Hz, 4kT Ron {study['fourktron']} V^2/Hz, 4kT Re(Z) {study['nyquist']} V^2/Hz")
    assert study["thermal"] < 0 < study["fourktron"]
    assert study["total"] < 0 < study["nyquist"]


def test_ratios_stay_in_the_claimed_band(study):
    for vgs, ratio in study["ratios"].items():
        print(f"VGS {vgs} V: ratio {ratio:.3f}, claimed {switch_noise.CLAIMED_RATIOS[vgs]}")
    assert switch_noise.band_misses(study["ratios"]) == []


# Band edges

def claimed(**changes):
    ratios = dict(switch_noise.CLAIMED_RATIOS)
    ratios.update(changes)
    return ratios


@pytest.mark.parametrize("shift, missed", [(0.029, False), (0.031, True), (-0.029, False), (-0.031, True)])
@pytest.mark.parametrize("vgs", [3.3, 1.5])
def test_band_edge(vgs, shift, missed):
    ratios = claimed()
    ratios[vgs] += shift
    misses = switch_noise.band_misses(ratios)
    print(f"{vgs} V shifted by {shift}: {misses}")
    assert bool(misses) is missed


def test_missing_or_nan_reading_is_a_miss():
    ratios = claimed()
    del ratios[2.1]
    ratios[1.8] = float("nan")
    assert switch_noise.band_misses(ratios) == ["2.1 V: no reading", "1.8 V: ratio nan, claimed 0.63 +/- 0.03"]
