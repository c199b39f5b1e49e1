* icfia_gm supply, Gm and white noise against the sizing tool
* Rendered by whitefloor.characterise.prediction for corner {{ corner }}. Do not edit.
.lib {{ models }} {{ process }}
.include {{ netlist }}
.temp {{ temp }}
{% set bench = design.bench %}

* Tolerances
* Keep ngspice's default tolerances. With reltol at 1e-4 the first operating
* point of the cascoded cell at 0 V converged to a false state that drew
* 8.9 uA to 10.6 uA from VDD instead of 9.79 uA.

* Supply, bias and switch reference
VDD vdd 0 {{ vdd }}
VSS vss 0 0
IBIAS ibp vss {{ "%.6e" | format(design.bias_current_ua * 1e-6) }}
VREF vref vss {{ design.switch_reference_v }}

* Folding nodes of the summing stage, held without noise
VONP onp vss {{ bench.folding_n_v }}
VONN onn vss {{ bench.folding_n_v }}
VOPP opp vss {{ bench.folding_p_v }}
VOPN opn vss {{ bench.folding_p_v }}

* One differential source drives both inputs
VCM cm vss 0
VD vd vss dc 0 ac 1
EINP inp cm vd vss 0.5
EINN inn cm vd vss -0.5

* Differential output current as a noiseless voltage
BOUT out vss V = -i(vonp) + i(vonn) + i(vopn) - i(vopp)

XDUT {{ dut }} {{ design.cell }}

.control
echo prediction begin {{ corner }} {{ process }} {{ temp }}
{% for point in common_modes %}

* Common mode {{ point }} V
alter vcm dc = {{ point }}
op
let supply = -i(vdd)
echo supply {{ point }} $&supply
ac lin 1 {{ frequency }} {{ frequency }}
let gm = real(v(out))
echo gm {{ point }} $&gm
{% if point in noise_points %}

* Write every device's noise to a raw file, which the characterisation sums
noise v(out) vd lin 1 {{ frequency }} {{ frequency }} 1
write noise_{{ loop.index }}.raw
echo noise {{ point }} {{ loop.index }}
destroy all
{% endif %}
{% endfor %}
echo prediction end
.endc
.end
