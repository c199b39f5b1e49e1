* Stand-in res_high_po with the kit's head and body expressions
.subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1
+ w=1 l=1
.param  rbody_dw = {-0.001+sw_polycd*2e6}
+ rhead_ps = 300.0
+ weff = {w+rbody_dw-0.0672*max(0.69-w,0)+2*sw_polycd}
+ leff = {l+0.247}
rhead r0 rb rhead_model w = {weff+0.1558} l = 1
rbody rb r1 rbody_model w = {weff} l = {leff}
.model rhead_model r
+ rsh = {rhead_ps*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
.model rbody_model r
+ rsh = {sw_sky130_fd_pr__res_high_po_rs*(1+sw_mm_sky130_fd_pr__res_high_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
.ends sky130_fd_pr__res_high_po
