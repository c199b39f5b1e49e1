* finger_mirror, extraction cut short
.subckt finger_mirror VSS IN
X0 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
