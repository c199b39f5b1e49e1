# A small NMOS pair in moderate inversion for the rerun test, two fingers a side

[[pair]]
name = "small_pair"
corner = "tt"
device = "nfet_g5v0d10v5"
width_um = 5.0
length_um = 1.0
fingers_a = 2
fingers_b = 2
gate_a_v = 1.0
drain_a_v = 1.65
drain_b_v = 1.65
source_v = 0.0
body_v = 0.0
