# A pair file whose pair lacks the drain voltage of side B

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
source_v = 2.525292
body_v = 2.525292
