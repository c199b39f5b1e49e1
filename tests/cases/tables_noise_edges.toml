# Conducting biases whose noise lookups were once refused. The first two sit
# near the top of VGS, where a node's threshold-shifted VGS left the grid.
# The other three lie in the VDS gap above a subgrid node at 0.8 V where the
# kit's channel noise is not a number, so the lookup refuses them and names
# that node.

[[point]]
corner = "sf"
device = "nfet_g5v0d10v5"
length_um = 2.0
width_um = 20.0
vgs = 3.2994
vds = 2.7604
vsb = 1.9759
refused = ""

[[point]]
corner = "fs"
device = "pfet_g5v0d10v5"
length_um = 2.0
width_um = 2.0
vgs = 3.1979
vds = 0.7016
vsb = 0.0997
refused = ""

[[point]]
corner = "ff_cold"
device = "nfet_03v3_nvt"
length_um = 0.5
width_um = 2.0
vgs = 3.2807
vds = 0.9878
vsb = 2.4019
refused = "no number at its subgrid node at VGS 3.2 V, VDS 0.8 V, VSB 2 V"

[[point]]
corner = "ff_cold"
device = "nfet_03v3_nvt"
length_um = 0.9
width_um = 2.0
vgs = 3.1667
vds = 0.9145
vsb = 1.7053
refused = "no number at its subgrid node at VGS 3.1 V, VDS 0.8 V, VSB 1.5 V"

[[point]]
corner = "ff_cold"
device = "nfet_03v3_nvt"
length_um = 0.5
width_um = 1.0
vgs = 2.9437
vds = 0.9767
vsb = 1.9132
refused = "no number at its subgrid node at VGS 3 V, VDS 0.8 V, VSB 1.5 V"
