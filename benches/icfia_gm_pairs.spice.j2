* icfia_gm input pairs, each alone at its rail
* Rendered by whitefloor.characterise.pairs for corner {{ corner }}. Do not edit.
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
echo pair_bench begin {{ corner }} {{ process }} {{ temp }}
{% for point in common_modes %}

* Common mode {{ point }} V
* The NMOS sides sink their current from ONP and ONN, which ngspice counts
* as -i(vonp) and -i(vonn). The PMOS sides source theirs into OPP and OPN.
alter vcm dc = {{ point }}
op
let na = -i(vonp)
let nb = -i(vonn)
let pa = i(vopp)
let pb = i(vopn)
echo current {{ point }} $&na $&nb $&pa $&pb
ac lin 1 {{ ac_frequency }} {{ ac_frequency }}
let y = real(-i(vonp) + i(vonn) + i(vopn) - i(vopp))
echo gm {{ point }} $&y
{% endfor %}

echo pair_bench end
.endc
.end
