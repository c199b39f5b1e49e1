# A pair file whose second table is cut off inside a string

[[pair]]
name = "nmos_pair"
corner = "tt"
device = "nfet_g5v0d10v5"
width_um = 5.0
length_um = 1.0
fingers_a = 8
fingers_b = 8
gate_a_v = 3.3
drain_a_v = 2.9
drain_b_v = 2.9
source_v = 2.525292
body_v = 2.525292

[[pair]]
name = "pmos_pair
