* Stand-in head sheet resistance
.subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1
+ w=1 l=1
.param  rbody_dw = -0.001
+ rhead_ps = 300.0
.ends sky130_fd_pr__res_high_po
