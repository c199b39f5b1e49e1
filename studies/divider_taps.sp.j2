* Divider feedback taps with the centre tap at a rail
* Rendered by studies/divider_taps.py. Do not edit.
*
* Both outputs sit at VDD/2 while a source holds the centre tap at VDD, then
* at VSS, the farthest an injector could pull it. The string is built of
* ideal resistors, so this checks the tap arithmetic, not the kit's resistor.

.param runit = {{ unit_ohm }}

.subckt array4x4 a b
{% for row in range(4) %}
r{{ row }}0 a n{{ row }}1 {runit}
r{{ row }}1 n{{ row }}1 n{{ row }}2 {runit}
r{{ row }}2 n{{ row }}2 n{{ row }}3 {runit}
r{{ row }}3 n{{ row }}3 b {runit}
{% endfor %}
.ends array4x4

voutp outp 0 {{ output_common_mode }}
voutn outn 0 {{ output_common_mode }}
vct ct 0 {{ rails[0] }}

* OUTP side
rp5 outp tap5p {runit*{{ gain5_units }}}
rp100 tap5p tap100p {runit*{{ gain100_units - gain5_units }}}
xap tap100p ct array4x4

* OUTN side
xan ct tap100n array4x4
rn100 tap100n tap5n {runit*{{ gain100_units - gain5_units }}}
rn5 tap5n outn {runit*{{ gain5_units }}}

.control
echo divider_taps begin
{% for rail in rails %}

* Hold the centre tap at {{ rail }} V
alter vct dc = {{ rail }}
op
let current = -i(vct)
echo taps {{ rail }} $&v(tap5p) $&v(tap5n) $&v(tap100p) $&v(tap100n) $&current
{% endfor %}
echo divider_taps end
.endc
.end
