"""Run time of an ngspice run"""

import pytest

from whitefloor import spice

# Bound of a two-point resistor divider, which ngspice runs in well under a second
LONGEST_S = 5.0
PAUSE_S = 0.5

DIVIDER = """* divider
v1 top 0 1
r1 top mid 1k
r2 mid 0 3k
.control
echo divider begin tt
op
let x = v(mid)
echo tap 1 $&x
echo divider end
.endc
.end
"""


def job(tmp_path):
    return spice.Job(name="divider", bench="divider", deck=DIVIDER, folder=tmp_path / "divider", kinds=("tap",), points=1)


def test_real_run_takes_a_positive_and_bounded_time(tmp_path):
    output = spice.run(job(tmp_path))
    print(f"divider ran in {output.seconds:.3f} s", flush=True)
    assert output.records["tap"] == [pytest.approx((1.0, 0.75))]
    assert 0 < output.seconds < LONGEST_S


def test_run_time_counts_the_whole_run(tmp_path, fake_ngspice):
    # Pause the stand-in before it prints, so the run cannot take less than the pause
    fake_ngspice(f"sleep {PAUSE_S}\necho divider begin tt\necho tap 1 0.75\necho divider end\n")
    output = spice.run(job(tmp_path))
    print(f"stand-in ran in {output.seconds:.3f} s", flush=True)
    assert PAUSE_S <= output.seconds < LONGEST_S
