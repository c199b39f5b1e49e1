* Stand-in transistor cards
*
* The NMOS device has four bins that meet at W = 20 um and L = 4 um, with
* bin terms in metres. The PMOS device has one bin with bin terms in
* micrometres and limits written with unit suffixes.

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b mult=1
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_g5v0d10v5 d g s b nhv_model l = {l} w = {w} nf = {nf}

.model nhv_model.1 nmos
+ level = 54 lmin = 4E-6 lmax = 8E-6 wmin = 2E-5
+ wmax = 1E-4 version = 4.5 binunit = 2
+ epsrox = 3.9 toxe = 1.2E-8 ndep = 1.7E17 tnom = 30
+ wint = {2E-8+sw_activecd} lint = {5E-8-sw_polycd}
+ k1 = 0.8 lk1 = 4E-7 wk1 = -2E-6 pk1 = 8E-12
+ u0 = 4E-2 lu0 = 4E-8 wu0 = 1E-7 pu0 = -2E-12
+ ute = -1.3 up = 0 lp = 1

.model nhv_model.2 nmos
+ level = 54 lmin = 2E-6 lmax = 4E-6 wmin = 2E-5
+ wmax = 1E-4 version = 4.5 binunit = 2
+ epsrox = 3.9 toxe = 1.2E-8 ndep = 1.7E17 tnom = 30
+ wint = {2E-8+sw_activecd} lint = {5E-8-sw_polycd}
+ k1 = 0.7 u0 = 4E-2 ute = -1.3

.model nhv_model.3 nmos
+ level = 54 lmin = 4E-6 lmax = 8E-6 wmin = 1E-5
+ wmax = 2E-5 version = 4.5 binunit = 2
+ epsrox = 3.9 toxe = 1.2E-8 ndep = 1.7E17 tnom = 30
+ wint = {2E-8+sw_activecd} lint = {5E-8-sw_polycd}
+ k1 = 0.6 u0 = 4E-2 ute = -1.3

.model nhv_model.4 nmos
+ level = 54 lmin = 2E-6 lmax = 4E-6 wmin = 1E-5
+ wmax = 2E-5 version = 4.5 binunit = 2
+ epsrox = 3.9 toxe = 1.2E-8 ndep = 1.7E17 tnom = 30
+ wint = {2E-8+sw_activecd} lint = {5E-8-sw_polycd}
+ k1 = 0.5 u0 = 4E-2 ute = -1.3
.ends sky130_fd_pr__nfet_g5v0d10v5

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b mult=1
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_g5v0d10v5 d g s b phv_model l = {l} w = {w} nf = {nf}

.model phv_model.1 pmos
+ level = 54 lmin = 0.5u lmax = 8u wmin = 1u
+ wmax = 100u version = 4.5 binunit = 1
+ toxe = 1.2E-8 ndep = 1.7E17 lint = 1E-7 wint = 5E-8
+ k1 = 0.5 lk1 = 0.1 wk1 = 0.2 pk1 = -0.4
+ u0 = 200 lu0 = 10
.ends sky130_fd_pr__pfet_g5v0d10v5
