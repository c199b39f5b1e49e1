* icfia_gm transconductance against input common mode
* Rendered by whitefloor.characterise.gm for corner {{ corner }}. Do not edit.
.lib {{ models }} {{ process }}
.include {{ netlist }}
.temp {{ temp }}
{% set bench = design.bench %}

* Supply, bias and switch reference
VDD vdd 0 {{ vdd }}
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
echo gm_bench begin {{ corner }} {{ process }} {{ temp }}

* Declare every result before the first analysis
* Vectors made after an analysis belong to its plot, which destroy all removes.
let k = 0
let x = 0
let y = 0

* Differential output current
* ngspice counts a source's current as flowing from the circuit into its
* positive node, so the current into ONP is -i(vonp) and out of OPN is i(vopn).
{% for sweep in sweeps %}

* Gm from .ac at every point of the {{ sweep.name }} sweep, with default tolerances
* A .dc central difference converges to false points on the floating source
* of the idle pair at tight tolerances, and a loose reltol only hides them.
let k = 0
while k lt {{ sweep.points() | length }}
  let x = {{ sweep.start }} + k * {{ sweep.step }}
  alter vcm dc = x
  ac lin 1 {{ ac_frequency }} {{ ac_frequency }}
  let y = real(-i(vonp) + i(vonn) + i(vopn) - i(vopp))
  destroy all
  echo {{ sweep.name }} $&x $&y
  let k = k + 1
end
{% endfor %}

* Operating points at each sign of the differential input, for a check of the .ac Gm
{% for point in dc_points %}
alter vcm dc = {{ point }}
{% for sign, vd in (("pos", differential_v), ("neg", -differential_v)) %}
alter vinp dc = {{ "%.6e" | format(vd / 2) }}
alter vinn dc = {{ "%.6e" | format(-vd / 2) }}
op
let x = {{ point }}
let y = -i(vonp) + i(vonn) + i(vopn) - i(vopp)
destroy all
echo dc_{{ sign }} $&x $&y
{% endfor %}
{% endfor %}

echo gm_bench end
.endc
.end
