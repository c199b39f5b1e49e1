* icfia_gm with the two NMOS drains swapped
.subckt icfia_gm VDD VSS INP INN ONN ONP OPP OPN IBP VREF
.ends icfia_gm
