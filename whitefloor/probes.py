"""Probe benches for the plan's open cases"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

from whitefloor import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
RUN_DIR = ROOT / "build" / "run" / "probes"

BOLTZMANN = 1.380649e-23

# Divider string
#
# Units from an output to the centre tap, and from an output to each gain tap.
HALF_STRING_UNITS = 100
TAP_UNITS = {5: 80, 100: 99}
OUTPUT_COMMON_MODE = 1.65
RAILS = {"vdd": 3.3, "vss": 0.0}

SWITCH_TEMPERATURE_C = 85.0

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
SWEEP_LINE = re.compile(r"^sweep vgs (\S+) thermal (\S+) expected (\S+)\s*$")


class ProbeError(RuntimeError):
    pass


def expand_deck(text, environ=None):
    """Replace $PDK_ROOT in a deck, and check that every .lib file exists."""
    environ = os.environ if environ is None else environ
    if "$PDK_ROOT" in text:
        root = environ.get("PDK_ROOT")
        if not root:
            raise ProbeError("the deck needs $PDK_ROOT, which is not set")
        text = text.replace("$PDK_ROOT", root)
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".lib" and not pathlib.Path(fields[1]).is_file():
            raise ProbeError(f"model library not found: {fields[1]}")
    return text


def run_bench(name, run_dir=RUN_DIR):
    """Run one bench from benches/ in batch mode and return what ngspice printed."""
    bench = BENCHES / name
    try:
        text = expand_deck(bench.read_text())
    except OSError as error:
        raise ProbeError(f"cannot read bench {bench}: {error}") from error
    run_dir = spice.prepare_folder(run_dir)
    deck = run_dir / name
    deck.write_text(text)
    print(f"probe: ngspice -b {deck}")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=run_dir,
            capture_output=True,
            text=True,
            stdin=subprocess.DEVNULL,
            env=spice.environment(),
        )
    except FileNotFoundError as error:
        raise ProbeError("ngspice is not on the PATH") from error
    output = result.stdout + result.stderr
    log = deck.with_suffix(".log")
    log.write_text(output)
    if result.returncode != 0:
        raise ProbeError(f"ngspice failed on {name} with exit code {result.returncode}, see {log}")
    errors = [
        line
        for line in output.splitlines()
        if line.lstrip().lower().startswith("error") or "not available or has zero length" in line
    ]
    if errors:
        raise ProbeError(f"ngspice reported errors on {name}: {errors[0]}")
    return output


def parse_number(text, what):
    try:
        return float(text)
    except ValueError as error:
        raise ProbeError(f"{what}: cannot read the value {text!r}") from error


def read_values(output, names):
    """Return the printed 'name = value' lines that a probe needs."""
    values = {}
    for line in output.splitlines():
        match = VALUE_LINE.match(line)
        if match and match.group(1) in names:
            values[match.group(1)] = parse_number(match.group(2), match.group(1))
    missing = [name for name in names if name not in values]
    if missing:
        raise ProbeError(f"ngspice output has no value for {', '.join(missing)}")
    return values


# Divider taps

def tap_voltage(centre, gain, output_common_mode=OUTPUT_COMMON_MODE):
    """Return the feedback tap voltage with both outputs at one common mode."""
    if gain not in TAP_UNITS:
        raise ValueError(f"no divider tap for gain {gain}, only {sorted(TAP_UNITS)}")
    return output_common_mode + (centre - output_common_mode) * TAP_UNITS[gain] / HALF_STRING_UNITS


def divider_names():
    names = []
    for rail in RAILS:
        for gain in TAP_UNITS:
            names += [f"ct_{rail}_tap{gain}p", f"ct_{rail}_tap{gain}n", f"ct_{rail}_gap{gain}"]
        names.append(f"ct_{rail}_current")
    return names


def divider_misses(values, tolerance=1e-3):
    """Return the printed taps that differ from the formula by more than tolerance volts."""
    misses = []
    for rail, centre in RAILS.items():
        for gain in TAP_UNITS:
            expected = tap_voltage(centre, gain)
            for side in "pn":
                name = f"ct_{rail}_tap{gain}{side}"
                if not abs(values[name] - expected) <= tolerance:
                    misses.append(name)
    return misses


def run_divider(run_dir=RUN_DIR):
    values = read_values(run_bench("probe_divider_gain5.sp", run_dir), divider_names())
    print(f"{'centre tap':>10} {'gain':>5} {'tap P (V)':>10} {'tap N (V)':>10} {'formula (V)':>11} {'gap (mV)':>9}")
    for rail, centre in RAILS.items():
        for gain in TAP_UNITS:
            print(
                f"{rail:>10} {gain:>5} {values[f'ct_{rail}_tap{gain}p']:10.5f} "
                f"{values[f'ct_{rail}_tap{gain}n']:10.5f} {tap_voltage(centre, gain):11.5f} "
                f"{1e3 * values[f'ct_{rail}_gap{gain}']:9.2f}"
            )
        print(f"{rail:>10} centre-tap current {1e6 * values[f'ct_{rail}_current']:.3f} uA")
    return values


# Switch noise

SWITCH_NAMES = (
    "vds",
    "gds",
    "ron",
    "fourktron",
    "zout",
    "nyquist",
    "density_thermal",
    "density_total",
    "psd_thermal",
    "psd_rs",
    "psd_rd",
    "psd_flicker",
    "psd_load",
    "psd_total",
)


def read_sweep(output):
    """Return (vgs, thermal PSD, 4kT/gds) for every sweep line."""
    rows = []
    for line in output.splitlines():
        if line.startswith("sweep"):
            match = SWEEP_LINE.match(line)
            if not match:
                raise ProbeError(f"cannot read the sweep line {line!r}")
            rows.append(tuple(parse_number(field, "sweep") for field in match.groups()))
    if not rows:
        raise ProbeError("ngspice output has no sweep lines")
    return rows


def four_kt_r(resistance, temperature_c=SWITCH_TEMPERATURE_C):
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance


def run_switch_noise(run_dir=RUN_DIR):
    output = run_bench("probe_switch_noise.sp", run_dir)
    values = read_values(output, SWITCH_NAMES)
    values["sweep"] = read_sweep(output)
    print(f"VDS {values['vds']:.3e} V, gds {values['gds']:.4e} S, Ron {values['ron']:.2f} ohm")
    print(f"4kT Ron at {SWITCH_TEMPERATURE_C:g} C: {values['fourktron']:.4e} V^2/Hz")
    print(f"thermal density without sqrnoise: {values['density_thermal']} V/rtHz, total {values['density_total']}")
    print(f"thermal PSD with sqrnoise: {values['psd_thermal']:.4e} V^2/Hz, total {values['psd_total']:.4e}")
    print(f"drain impedance {values['zout']:.2f} ohm, 4kT Re(Z) {values['nyquist']:.4e} V^2/Hz")
    print(f"{'VGS (V)':>8} {'thermal (V^2/Hz)':>17} {'4kT/gds (V^2/Hz)':>17} {'ratio':>7}")
    for vgs, thermal, expected in values["sweep"]:
        print(f"{vgs:8.2f} {thermal:17.4e} {expected:17.4e} {thermal / expected:7.3f}")
    return values


def thermal_is_false(values):
    """True when the reported thermal PSD is below zero or NaN while 4kT Ron is positive."""
    thermal = values["psd_thermal"]
    return values["fourktron"] > 0 and (math.isnan(thermal) or thermal < 0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the probe benches.")
    parser.add_argument("probe", choices=("divider", "switch", "all"))
    parser.add_argument("--run-dir", default=str(RUN_DIR))
    args = parser.parse_args(argv)
    try:
        if args.probe in ("divider", "all"):
            print("probe: divider taps with the centre tap at a rail")
            run_divider(args.run_dir)
        if args.probe in ("switch", "all"):
            print("probe: thermal noise of a fully-on nfet_g5v0d10v5 switch")
            values = run_switch_noise(args.run_dir)
            print(f"reported thermal PSD false (below zero or NaN): {thermal_is_false(values)}")
    except ProbeError as error:
        print(f"probe: error: {error}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
