* Stand-in for icfia_gm with figures known by hand, for the tests of the cell bench
.subckt icfia_gm VDD VSS INP INN ONP ONN OPP OPN IBP VREF

* Supply current, with the IBP branch
ISUPPLY VDD VSS {{ "%.9e" | format(supply_a) }}
RBIAS VDD IBP 1meg

* Differential output current, a tanh law about a planted offset
BPAIR ONP ONN I = {{ "%.9e" | format(sign * current_a / 2) }} * tanh((v(INP) - v(INN) - {{ "%.9e" | format(offset_v) }}) / {{ "%.9e" | format(scale_v) }})

* Noise of one resistor on each output, white and 1/f
{% for side in ("P", "N") %}
{% if filter_henry %}
RN{{ side }} FN{{ side }} N{{ side }} noisy {{ "%.9e" | format(resistance) }}
LN{{ side }} ON{{ side }} FN{{ side }} {{ "%.9e" | format(filter_henry) }}
{% else %}
RN{{ side }} ON{{ side }} N{{ side }} noisy {{ "%.9e" | format(resistance) }}
{% endif %}
VN{{ side }} N{{ side }} VSS {{ held_v }}
{% endfor %}
.model noisy R (kf={{ "%.9e" | format(kf) }} af=1)
.ends icfia_gm
