* Stand-in matching constants, the PMOS one left out
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 1.000e-02 ;  5V Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat = 5.000e-03 ;  Native VT
+ sw_mm_sky130_fd_pr__res_high_po = 2.000e-02 ;  Poly resistor body
+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.000e-02 ;  Poly resistor head
