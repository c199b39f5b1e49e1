* Stand-in transistor subcircuits with the kit's mismatch expressions
.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
+ delvto = {swx_vth+sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__nfet_g5v0d10v5

.subckt  sky130_fd_pr__pfet_g5v0d10v5  d g s b  mult=1
+ delvto = {swx_vth+sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_g5v0d10v5

.subckt  sky130_fd_pr__nfet_03v3_nvt  d g s b  mult=1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8_nat+sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_nat_mc}
+ delvto = {-0.0387+1.37*swx_vth*(0.026*10/w+0.974)+0.0058/w}
.ends sky130_fd_pr__nfet_03v3_nvt
