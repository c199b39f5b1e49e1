"""Device geometries offered by the layout templates."""

# Finger geometry
#
# The gm/ID tables are swept at exactly these finger widths and lengths with
# nf = 1, so a netlist or layout that uses any other geometry has no table.
#
# The 5 V devices also offer 20 um, where their widest model bin starts, so
# that an input pair side of 160 um stays at eight fingers.
FINGER_WIDTHS_UM = {
    "nfet_g5v0d10v5": (1.0, 2.0, 5.0, 20.0),
    "pfet_g5v0d10v5": (1.0, 2.0, 5.0, 20.0),
    "nfet_03v3_nvt": (1.0, 2.0, 5.0),
}

LENGTHS_UM = {
    "nfet_g5v0d10v5": (0.5, 1.0, 2.0, 4.0),
    "pfet_g5v0d10v5": (0.5, 1.0, 2.0, 4.0),
    # The native device has model bins only from 0.5 um to 0.908 um.
    "nfet_03v3_nvt": (0.5, 0.9),
}

KIT_PREFIX = "sky130_fd_pr__"


def model_name(device):
    """Return the kit subcircuit name of a device."""
    if device not in LENGTHS_UM:
        raise KeyError(f"no layout template for device {device!r}")
    return KIT_PREFIX + device


def check_geometry(device, width_um, length_um):
    """Raise ValueError unless the finger geometry is one the templates offer."""
    if device not in LENGTHS_UM:
        raise KeyError(f"no layout template for device {device!r}")
    if not any(abs(width_um - w) < 1e-9 for w in FINGER_WIDTHS_UM[device]):
        raise ValueError(f"{device}: finger width {width_um} um is not one of {FINGER_WIDTHS_UM[device]}")
    if not any(abs(length_um - l) < 1e-9 for l in LENGTHS_UM[device]):
        raise ValueError(f"{device}: length {length_um} um is not one of {LENGTHS_UM[device]}")
