* icfia_gm transconductance against input common mode
* Rendered by whitefloor.characterise.gm for corner {{ corner }}. Do not edit.
.lib {{ models }} {{ process }}
.include {{ netlist }}
.temp {{ temp }}
{% set bench = design.bench %}

* Tolerances
* Keep reltol at 1e-4. Tighter settings let single sweep points converge
* short, and those show up as steps of 0.3% to 1% in Gm.
.options reltol=1e-4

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

* Differential output current
* ngspice counts a source's current as flowing from the circuit into its
* positive node, so the current into ONP is -i(vonp) and out of OPN is i(vopn).
{% for sweep in sweeps %}

* Sweep {{ sweep.name }} at each sign of the differential input
{% for sign, vd in (("pos", differential_v), ("neg", -differential_v)) %}
alter vinp dc = {{ "%.6e" | format(vd / 2) }}
alter vinn dc = {{ "%.6e" | format(-vd / 2) }}
dc vcm {{ sweep.start }} {{ sweep.stop }} {{ sweep.step }}
let idiff = -i(vonp) + i(vonn) + i(vopn) - i(vopp)
let common = v(cm)
let count = length(idiff)
let k = 0
while k < count
  let x = common[k]
  let y = idiff[k]
  echo {{ sweep.name }}_{{ sign }} $&x $&y
  let k = k + 1
end
{% endfor %}
{% endfor %}

* Small-signal Gm at a few common modes
alter vinp dc = 0
alter vinn dc = 0
{% for point in ac_points %}
alter vcm dc = {{ point }}
ac lin 1 {{ ac_frequency }} {{ ac_frequency }}
let x = {{ point }}
let y = real(-i(vonp) + i(vonn) + i(vopn) - i(vopp))
echo ac $&x $&y
{% endfor %}

echo gm_bench end
.endc
.end
