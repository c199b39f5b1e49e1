* Supply, bias and switch reference of the icfia_gm sign-off benches
VDD vdd 0 {{ vdd }}
VSS vss 0 0
IBIAS ibp vss {{ "%.6e" | format(design.bias_current_ua * 1e-6) }}
VREF vref vss {{ design.switch_reference_v }}

* Folding nodes of the summing stage
VONP onp vss {{ design.bench.folding_n_v }}
VONN onn vss {{ design.bench.folding_n_v }}
VOPP opp vss {{ design.bench.folding_p_v }}
VOPN opn vss {{ design.bench.folding_p_v }}

* Input common mode, both inputs at VCM
VCM cm vss 0
VINP inp cm 0
VINN inn cm 0
