"""Thermal noise of an nfet_g5v0d10v5 switch near VDS = 0"""

import pathlib
import sys

from whitefloor import spice, templating

ROOT = pathlib.Path(__file__).resolve().parent.parent

DECK = ROOT / "studies" / "switch_noise.sp.j2"
RUN = ROOT / "build" / "run" / "studies" / "switch_noise"

BOLTZMANN = 1.380649e-23
TEMPERATURE_C = 85.0

# Ratio of the reported thermal PSD to 4kT/gds that the study claims at each
# gate voltage, with the band each reading must stay inside.
CLAIMED_RATIOS = {3.3: -0.72, 3.0: -0.33, 2.7: 0.0, 2.4: 0.27, 2.1: 0.48, 1.8: 0.63, 1.5: 0.72}
RATIO_BAND = 0.03

KINDS = ("onstate", "impedance", "psd", "sweep")


def run(run_dir=RUN):
    """Run the deck once and return its readings."""
    deck = templating.render(
        DECK, models=spice.models_path().as_posix(), temp=TEMPERATURE_C, boltzmann=BOLTZMANN, gate_steps=list(CLAIMED_RATIOS),
    )
    job = spice.Job(
        name="switch_noise", bench="switch_noise", deck=deck, folder=pathlib.Path(run_dir),
        kinds=KINDS, points=3 + len(CLAIMED_RATIOS),
    )
    output = spice.run(job)
    (vds, gds, ron, fourktron), = output.records["onstate"]
    (zout, nyquist), = output.records["impedance"]
    (thermal, flicker, load, total), = output.records["psd"]
    return {
        "vds": vds, "gds": gds, "ron": ron, "fourktron": fourktron, "zout": zout, "nyquist": nyquist,
        "thermal": thermal, "flicker": flicker, "load": load, "total": total,
        "ratios": {vgs: psd / expected for vgs, psd, expected in output.records["sweep"]},
    }


def band_misses(ratios):
    """Return one line for each gate voltage whose ratio is missing or leaves the claimed band."""
    misses = []
    for vgs, claimed in CLAIMED_RATIOS.items():
        if vgs not in ratios:
            misses.append(f"{vgs} V: no reading")
        elif not abs(ratios[vgs] - claimed) <= RATIO_BAND:
            misses.append(f"{vgs} V: ratio {ratios[vgs]:.3f}, claimed {claimed} +/- {RATIO_BAND}")
    return misses


def report(values):
    print(f"VDS {values['vds']:.3e} V, gds {values['gds']:.4e} S, Ron {values['ron']:.2f} ohm")
    print(f"4kT Ron at {TEMPERATURE_C:g} C: {values['fourktron']:.4e} V^2/Hz")
    print(f"drain impedance {values['zout']:.2f} ohm, 4kT Re(Z) {values['nyquist']:.4e} V^2/Hz")
    print(f"reported PSDs at VGS 3.3 V: thermal {values['thermal']:.4e}, flicker {values['flicker']:.4e}, "
          f"load {values['load']:.4e}, total {values['total']:.4e} V^2/Hz")
    print(f"{'VGS (V)':>8} {'thermal / (4kT/gds)':>20} {'claimed':>8}")
    for vgs, ratio in values["ratios"].items():
        print(f"{vgs:8.2f} {ratio:20.3f} {CLAIMED_RATIOS.get(vgs, float('nan')):8.2f}")


def main():
    values = run()
    report(values)
    misses = band_misses(values["ratios"])
    for miss in misses:
        print(f"outside the claim: {miss}")
    print(f"switch_noise: {'claim holds' if not misses else 'claim FAILS'}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
