icfia_gm Gm change for a port common-mode gap
* Tolerances
* Keep reltol at 1e-4. Tighter settings let single sweep points converge
* short, and those show up as steps of 0.3% to 1% in Gm.
.options reltol=1e-4

* Supply, bias and switch reference
VDD vdd 0 {vdd}
IBIAS ibp 0 1u
VREF vref 0 1.65

* Folding nodes of the summing stage
VONP onp 0 2.9
VONN onn 0 2.9
VOPP opp 0 0.4
VOPN opn 0 0.4

* Input common mode and differential input
VCM cm 0 0
VINP inp cm 0.25m
VINN inn cm -0.25m

XDUT vdd 0 inp inn onp onn opp opn ibp vref icfia_gm

.control
* Sweep the common mode in 10 mV steps at each sign of the input
dc vcm 0 3.3 0.01
let ipos = -i(vonp) + i(vonn) + i(vopn) - i(vopp)
alter vinp dc = -0.25m
alter vinn dc = 0.25m
dc vcm 0 3.3 0.01
let ineg = -i(vonp) + i(vonn) + i(vopn) - i(vopp)
let gm = (dc1.ipos - ineg) / 1m

* Fail the run unless the sweep has every point
if length(gm) ne 331
  echo sweep_points = $&{length(gm)}
  quit 1
end

* Gap of 50 mV at each rail
let top = 100 * abs(gm[330] / gm[325] - 1)
let bottom = 100 * abs(gm[0] / gm[5] - 1)
echo rail_gap_top_pct = $&top
echo rail_gap_bottom_pct = $&bottom

* Gap of 0.33 V at each rail, as at gain 5
let top5 = 100 * abs(gm[330] / gm[297] - 1)
let bottom5 = 100 * abs(gm[0] / gm[33] - 1)
echo gain5_gap_top_pct = $&top5
echo gain5_gap_bottom_pct = $&bottom5

* Largest change over one 10 mV step
let lower = gm[0,329]
let upper = gm[1,330]
let smaller = (lower + upper - abs(upper - lower)) / 2
let step = 100 * vecmax(abs(upper - lower) / smaller)
echo handover_step_pct = $&step
.endc
.end
