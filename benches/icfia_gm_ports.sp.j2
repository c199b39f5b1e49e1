icfia_gm Gm change for a port common-mode gap, and folding-node headroom
* Rendered by whitefloor.bench from {{ source }}. Do not edit.
{% set bench = design.bench %}
{% set points = 331 %}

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
VINP inp cm dc 0 ac 0.5
VINN inn cm dc 0 ac -0.5

XDUT {{ dut }} {{ design.cell }}

.control
* Declare every result before the first analysis
* Vectors made after an analysis belong to its plot, which destroy all removes.
let gm = vector({{ points }})
let k = 0
let top = 0
let bottom = 0
let top5 = 0
let bottom5 = 0
let lower = 0
let upper = 0
let smaller = 0
let step = 0
let reference = 0
let change = 0
let trial = 0
let passed = 0
let failed = 0
let found = 0

* Gm from .ac at every 10 mV of common mode, with default tolerances
* A .dc central difference converges to false points on the floating source
* of the idle pair at tight tolerances, and a loose reltol only hides them.
* ngspice counts a source's current as flowing from the circuit into its
* positive node, so the current into ONP is -i(vonp) and out of OPN is i(vopn).
let k = 0
while k lt {{ points }}
  alter vcm dc = k / 100
  ac lin 1 1 1
  let gm[k] = real(-i(vonp) + i(vonn) + i(vopn) - i(vopp))
  destroy all
  let k = k + 1
end
if vecmin(gm) le 0
  echo Gm is not positive at every common mode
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
let lower = gm[0,{{ points - 2 }}]
let upper = gm[1,{{ points - 1 }}]
let smaller = (lower + upper - abs(upper - lower)) / 2
let step = 100 * vecmax(abs(upper - lower) / smaller)
echo handover_step_pct = $&step
{% for search in (
    {"name": "headroom_top_v", "pair": "NMOS", "rail": "VDD", "common_mode": "@vdd[dc]", "sources": ("vonp", "vonn"),
     "reference": "@vdd[dc] - 0.1", "label": "VDD - 0.1 V", "direction": -1, "rest": bench.folding_n_v},
    {"name": "headroom_bottom_v", "pair": "PMOS", "rail": "0 V", "common_mode": "0", "sources": ("vopp", "vopn"),
     "reference": "0.1", "label": "0.1 V", "direction": 1, "rest": bench.folding_p_v},
) %}

* Headroom of the {{ search.pair }}-pair drains at a common mode of {{ search.rail }}
* Find the {{ "lowest" if search.direction < 0 else "highest" }} drain voltage at which Gm stays within 1% of its value at {{ search.label }}.
alter vcm dc = {{ search.common_mode }}
let passed = {{ search.reference }}
{% for source in search.sources %}
alter {{ source }} dc = passed
{% endfor %}
ac lin 1 1 1
let reference = real(-i(vonp) + i(vonn) + i(vopn) - i(vopp))
destroy all

* Step 100 mV at a time until Gm leaves the 1% band
let found = 0
let k = 1
while k le 30
  let trial = passed {{ "+" if search.direction > 0 else "-" }} 0.1
{% for source in search.sources %}
  alter {{ source }} dc = trial
{% endfor %}
  ac lin 1 1 1
  let change = abs(real(-i(vonp) + i(vonn) + i(vopn) - i(vopp)) / reference - 1)
  destroy all
  if change gt 0.01
    let failed = trial
    let found = 1
    break
  end
  let passed = trial
  let k = k + 1
end
if found eq 0
  echo {{ search.pair }}-pair drains keep Gm within 1% over 3 V
  quit 1
end

* Halve the bracket five times, to 3.1 mV
let k = 0
while k lt 5
  let trial = (passed + failed) / 2
{% for source in search.sources %}
  alter {{ source }} dc = trial
{% endfor %}
  ac lin 1 1 1
  let change = abs(real(-i(vonp) + i(vonn) + i(vopn) - i(vopp)) / reference - 1)
  destroy all
  if change gt 0.01
    let failed = trial
  else
    let passed = trial
  end
  let k = k + 1
end
echo {{ search.name }} = $&passed
{% for source in search.sources %}
alter {{ source }} dc = {{ search.rest }}
{% endfor %}
{% endfor %}
.endc
.end
