* Three fingers of icfia_gm on known lines, for the line numbers of netlist errors
.subckt icfia_gm VDD VSS INP INN ONP ONN OPP OPN IBP VREF
XMT0 SP IBP VDD
+ VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=4.0 nf=1

* Input pair
XMNA0 ONP INP SN SN sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=1.0 nf=1
XMNB0 ONN INN SN SN
+ sky130_fd_pr__nfet_g5v0d10v5
+ w=5.0 l=1.0 nf=1
.ends icfia_gm
