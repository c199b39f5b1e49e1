# Biases below the first VDS step of the gm/ID tables, where the drain pin
# current was once read 99.8% to 99.99% low. The ff_cold points sit 0.1 V
# above the threshold that the tables give at VDS 3 mV and VSB 0.55 V.

[[point]]
corner = "fs"
device = "pfet_g5v0d10v5"
length_um = 0.5
width_um = 20.0
vgs = 2.3051
vds = 0.0035
vsb = 2.3809

[[point]]
corner = "fs"
device = "nfet_03v3_nvt"
length_um = 0.9
width_um = 2.0
vgs = 3.1126
vds = 0.0021
vsb = 0.8723

[[point]]
corner = "ff_cold"
device = "nfet_g5v0d10v5"
length_um = 1.0
width_um = 5.0
vgs = 1.1359
vds = 0.003
vsb = 0.55

[[point]]
corner = "ff_cold"
device = "pfet_g5v0d10v5"
length_um = 1.0
width_um = 5.0
vgs = 1.3343
vds = 0.003
vsb = 0.55

[[point]]
corner = "ff_cold"
device = "nfet_03v3_nvt"
length_um = 0.9
width_um = 2.0
vgs = 0.2603
vds = 0.003
vsb = 0.55
