* icfia_gm port order as the schematic has it
.subckt icfia_gm VDD VSS INP INN ONP ONN
+ OPP OPN IBP VREF
.ends icfia_gm
