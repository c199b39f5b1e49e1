# Pairs of the hand-sized icfia_gm at its cell bench point, from an operating
# point of the schematic at zero differential input
# The NMOS pair and the switch mirror are taken at 3.3 V common mode, where
# the NMOS pair carries the whole tail, and the PMOS pair at 0 V.

[[pair]]
name = "nmos_pair_3v3"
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
name = "pmos_pair_0v"
corner = "tt"
device = "pfet_g5v0d10v5"
width_um = 5.0
length_um = 1.0
fingers_a = 12
fingers_b = 12
gate_a_v = 0.0
drain_a_v = 0.4
drain_b_v = 0.4
source_v = 1.006819
body_v = 1.006819

[[pair]]
name = "switch_mirror_3v3"
corner = "tt"
device = "nfet_g5v0d10v5"
width_um = 5.0
length_um = 4.0
fingers_a = 3
fingers_b = 3
gate_a_v = 1.000925
drain_a_v = 1.000925
drain_b_v = 2.525292
source_v = 0.0
body_v = 0.0

[[pair]]
name = "nmos_pair_3v3"
corner = "ss_hot"
device = "nfet_g5v0d10v5"
width_um = 5.0
length_um = 1.0
fingers_a = 8
fingers_b = 8
gate_a_v = 3.3
drain_a_v = 2.9
drain_b_v = 2.9
source_v = 2.570802
body_v = 2.570802

[[pair]]
name = "pmos_pair_0v"
corner = "ss_hot"
device = "pfet_g5v0d10v5"
width_um = 5.0
length_um = 1.0
fingers_a = 12
fingers_b = 12
gate_a_v = 0.0
drain_a_v = 0.4
drain_b_v = 0.4
source_v = 0.9457287
body_v = 0.9457287

[[pair]]
name = "switch_mirror_3v3"
corner = "ss_hot"
device = "nfet_g5v0d10v5"
width_um = 5.0
length_um = 4.0
fingers_a = 3
fingers_b = 3
gate_a_v = 0.979494
drain_a_v = 0.979494
drain_b_v = 2.570802
source_v = 0.0
body_v = 0.0
