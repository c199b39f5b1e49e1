* icfia_gm wiring case: extracted without parasitics, so no capacitor at all
.subckt icfia_gm VDD VSS INP INN ONP ONN OPP OPN IBP VREF
X0 ONP__a1 INP__a1 sn__a1 sn__a1 sky130_fd_pr__nfet_g5v0d10v5 ad=1.025 pd=5.41 as=1.025 ps=5.41 w=5 l=1
X1 ONN__a1 INN__a1 sn__a1 sn__a1 sky130_fd_pr__nfet_g5v0d10v5 ad=1.025 pd=5.41 as=1.025 ps=5.41 w=5 l=1
R0 INP INP__a1 120.5
R1 INN INN__a1 120.5
R2 ONP ONP__a1 80
R3 ONN ONN__a1 80
.ends icfia_gm
