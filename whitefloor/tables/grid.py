"""Sweep grid of the gm/ID tables"""

import dataclasses
import hashlib

import numpy as np

from whitefloor import devices

FORMAT = 3


def axis(start, stop, step):
    """Return the points of one linear sweep, as ngspice steps it."""
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 9)


# Bias axes, in volts
#
# VGS starts at -0.5 V because the native device's threshold lies between
# -0.25 V and 0.11 V, and its weak inversion would otherwise be off the grid.
# VDS is swept in five segments, each one nested .dc command, so that the
# steps shrink toward 0 V. Triode in moderate inversion needs 6.25 mV steps
# at -40 C, where UT is 20 mV, to stay within 3% in ID and gm, and 25 mV steps
# up to 0.4 V keep gds of the PMOS near its knee within 10%. Above 1.1 V the
# steps are 0.2 V, which random points off the grid hold within the same bars.
VGS = (-0.5, 3.3, 0.025)
VDS_SEGMENTS = ((0.0, 0.05, 0.00625), (0.0625, 0.1, 0.0125), (0.125, 0.4, 0.025), (0.5, 1.1, 0.1), (1.3, 3.3, 0.2))
VSB = (0.0, 3.3, 0.1)

# Stored quantities, as ngspice names them for a BSIM4 instance
#
# id is the channel current. id_terminal is the current into the drain pin,
# read from the finger's own drain source, which adds junction leakage, GIDL
# and impact ionisation to it.
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "id_terminal")
INSTANCE_QUANTITIES = QUANTITIES[:-1]
SPICE_NAMES = {
    "id": "id", "gm": "gm", "gds": "gds", "gmb": "gmbs", "vth": "vth", "vdsat": "vdsat",
    "cgg": "cgg", "cgs": "cgs", "cgd": "cgd",
}

# Overlap capacitances, which ngspice keeps out of cgg, cgs and cgd
OVERLAPS = ("cgso", "cgdo", "cgbo")

# Quantities that are positive wherever the device conducts, interpolated in
# their logarithm so that weak-inversion current comes out exact
LOGARITHMIC = ("id", "gm", "gds", "gmb", "id_terminal")

# Noise subgrid
#
# Every noise point lies on the main grid, so its gm is a stored table value.
# The VGS steps are fine because gamma moves from weak to strong inversion
# within a few hundred millivolts. Lookups follow the threshold across VDS and
# VSB, so that those two axes can stay coarse. The VDS steps stay at 0.6 V
# or less, because a 0.7 V step read the white noise of a strongly driven
# native finger 7% low at the end of triode, and at 0.15 V or less below
# 0.8 V, where moderate inversion in triode moves fastest.
NOISE_VGS = tuple(float(value) for value in np.concatenate([axis(-0.5, 2.0, 0.05), axis(2.1, 3.3, 0.1)]))
NOISE_VDS = (0.1, 0.15, 0.2, 0.275, 0.35, 0.5, 0.6, 0.7, 0.8, 1.0, 1.3, 1.5, 1.9, 2.3, 2.7, 3.3)
NOISE_VSB = (0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.3)
NOISE_FREQUENCIES = (100.0, 1e3, 1e4)
FLICKER_REFERENCE_HZ = 1e3

# Noise factors of fingers below this drain current are kept out of lookups,
# because gamma there runs to absurd values where gm is a leakage slope.
NOISE_CURRENT_FLOOR = 1e-9

POLARITY = {"nfet_g5v0d10v5": "n", "pfet_g5v0d10v5": "p", "nfet_03v3_nvt": "n"}


def index_on(axis, value):
    """Return the index of a value that lies on an axis, or raise ValueError."""
    match = np.flatnonzero(np.abs(np.asarray(axis) - value) < 1e-9)
    if len(match) != 1:
        raise ValueError(f"{value} V is not a point of the table's axis")
    return int(match[0])


def subgrid(table, axes, noise_axes):
    """Return a stored quantity at every noise subgrid point, read from the main grid."""
    rows, columns, layers = ([index_on(axis, value) for value in noise_axis] for axis, noise_axis in zip(axes, noise_axes))
    return table[..., rows, :, :][..., columns, :][..., layers].astype(np.float64)


def vgs_axis():
    return axis(*VGS)


def vds_axis():
    return np.concatenate([axis(*segment) for segment in VDS_SEGMENTS])


def vsb_axis():
    return axis(*VSB)


@dataclasses.dataclass(frozen=True)
class Geometry:
    """One swept finger: a device at one length and finger width, with nf = 1."""

    device: str
    length_um: float
    width_um: float

    @property
    def key(self):
        return f"{self.device} l={self.length_um:g} w={self.width_um:g}"


def geometries(device):
    """Return every finger geometry that the layout templates offer for a device."""
    if device not in POLARITY:
        raise KeyError(f"no table for device {device!r}, the tables hold {sorted(POLARITY)}")
    return [
        Geometry(device, length, width)
        for length in devices.LENGTHS_UM[device]
        for width in devices.FINGER_WIDTHS_UM[device]
    ]


def noise_points():
    """Return the noise subgrid as (vgs, vds, vsb) triples, VGS fastest."""
    return [(vgs, vds, vsb) for vsb in NOISE_VSB for vds in NOISE_VDS for vgs in NOISE_VGS]


def signature():
    """Return a digest of everything that fixes a table's contents besides the kit and corner."""
    parts = (FORMAT, VGS, VDS_SEGMENTS, VSB, QUANTITIES, OVERLAPS, NOISE_VGS, NOISE_VDS, NOISE_VSB,
             NOISE_FREQUENCIES, FLICKER_REFERENCE_HZ, NOISE_CURRENT_FLOOR, sorted(devices.FINGER_WIDTHS_UM.items()),
             sorted(devices.LENGTHS_UM.items()))
    return hashlib.sha256(repr(parts).encode()).hexdigest()
