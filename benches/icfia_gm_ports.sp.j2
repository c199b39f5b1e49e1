icfia_gm Gm change for a port common-mode gap
* Rendered by whitefloor.bench from {{ source }}. Do not edit.
{% set bench = design.bench %}
{% set half = "%.6e" | format(bench.differential_mv * 0.5e-3) %}

* Tolerances
* Keep reltol at 1e-4. Tighter settings let single sweep points converge
* short, and those show up as steps of 0.3% to 1% in Gm.
.options reltol=1e-4

* Supply, bias and switch reference
VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS ibp vss {{ "%.6e" | format(design.bias_current_ua * 1e-6) }}
VREF vref vss {{ design.switch_reference_v }}

* Folding nodes of the summing stage
VONP onp vss {{ bench.folding_n_v }}
VONN onn vss {{ bench.folding_n_v }}
VOPP opp vss {{ bench.folding_p_v }}
VOPN opn vss {{ bench.folding_p_v }}

* Input common mode and differential input
VCM cm vss 0
VINP inp cm {{ half }}
VINN inn cm -{{ half }}

XDUT {{ dut }} {{ design.cell }}

.control
* Sweep the common mode in 10 mV steps at each sign of the input
dc vcm 0 3.3 0.01
let ipos = -i(vonp) + i(vonn) + i(vopn) - i(vopp)
alter vinp dc = -{{ half }}
alter vinn dc = {{ half }}
dc vcm 0 3.3 0.01
let ineg = -i(vonp) + i(vonn) + i(vopn) - i(vopp)
let gm = (dc1.ipos - ineg) / {{ "%.6e" | format(bench.differential_mv * 2e-3) }}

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
