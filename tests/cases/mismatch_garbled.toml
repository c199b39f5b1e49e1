# Mismatch constants cut off in the middle of a table
format = 1
generator = "whitefloor.mismatch.build"
kit = "sky130A"

[device.nfet_g5v0d10v5
c_vt_mv_um = 11.6
