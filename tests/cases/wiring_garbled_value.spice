* icfia_gm wiring case: a capacitor value that is no number
.subckt icfia_gm VDD VSS INP INN ONP ONN OPP OPN IBP VREF
X0 ONP__a1 INP__a1 sn__a1 sn__a1 sky130_fd_pr__nfet_g5v0d10v5 ad=1.025 pd=5.41 as=1.025 ps=5.41 w=5 l=1
X1 ONN__a1 INN__a1 sn__a1 sn__a1 sky130_fd_pr__nfet_g5v0d10v5 ad=1.025 pd=5.41 as=1.025 ps=5.41 w=5 l=1
R0 INP INP__a1 120.5
R1 INN INN__a1 120.5
R2 ONP ONP__a1 80
R3 ONN ONN__a1 80
C0 INP__a1 VSS 6e-15
C1 INP INN__a1 2f
C2 INP__a1 INP 1e-15
C3 INP__a1 sn__a1 0.002p
C4 INN__a1 VSS 8.201e-15
C5 ONP__a1 VSS 4fF
C6 ONP ONN__a1 1e-15
C7 ONN__a1 VSS 4.5e-15
C8 OPP VSS 3.1x
C9 OPP__b1 OPN__b2 2f
C10 OPN
+ VDD 3f
C11 sn__a1 VSS 7e-15
.ends icfia_gm
