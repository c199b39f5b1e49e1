"""Divider feedback taps with the centre tap at a rail"""

import pathlib
import sys

from whitefloor import spice, templating

ROOT = pathlib.Path(__file__).resolve().parent.parent

DECK = ROOT / "studies" / "divider_taps.sp.j2"
RUN = ROOT / "build" / "run" / "studies" / "divider_taps"

# Divider string
#
# Units from an output to the centre tap, and from an output to each gain tap.
UNIT_OHM = 5000
HALF_STRING_UNITS = 100
TAP_UNITS = {5: 80, 100: 99}
OUTPUT_COMMON_MODE = 1.65
RAILS = (3.3, 0.0)
TOLERANCE_V = 1e-3


def tap_voltage(centre, gain, output_common_mode=OUTPUT_COMMON_MODE):
    """Return the feedback tap voltage with both outputs at one common mode."""
    return output_common_mode + (centre - output_common_mode) * TAP_UNITS[gain] / HALF_STRING_UNITS


def run(run_dir=RUN):
    """Run the deck once and return the taps and centre-tap current for each rail."""
    deck = templating.render(
        DECK, unit_ohm=UNIT_OHM, output_common_mode=OUTPUT_COMMON_MODE, rails=RAILS,
        gain5_units=TAP_UNITS[5], gain100_units=TAP_UNITS[100],
    )
    job = spice.Job(
        name="divider_taps", bench="divider_taps", deck=deck, folder=pathlib.Path(run_dir),
        kinds=("taps",), points=len(RAILS),
    )
    output = spice.run(job)
    return {
        centre: {"taps": {(5, "p"): tap5p, (5, "n"): tap5n, (100, "p"): tap100p, (100, "n"): tap100n}, "current": current}
        for centre, tap5p, tap5n, tap100p, tap100n, current in output.records["taps"]
    }


def main():
    values = run()
    misses = 0
    print(f"{'centre (V)':>10} {'gain':>5} {'tap P (V)':>10} {'tap N (V)':>10} {'formula (V)':>11} {'gap (mV)':>9}")
    for centre, reading in values.items():
        for gain in TAP_UNITS:
            expected = tap_voltage(centre, gain)
            tap_p, tap_n = reading["taps"][(gain, "p")], reading["taps"][(gain, "n")]
            misses += sum(not abs(tap - expected) <= TOLERANCE_V for tap in (tap_p, tap_n))
            print(f"{centre:10.2f} {gain:5d} {tap_p:10.5f} {tap_n:10.5f} {expected:11.5f} {1e3 * abs(centre - tap_p):9.2f}")
        print(f"{centre:10.2f} centre-tap current {1e6 * reading['current']:.3f} uA")
    print(f"divider_taps: {misses} taps off the formula by more than {TOLERANCE_V * 1e3:g} mV")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
