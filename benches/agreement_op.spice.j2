* Operating points of {{ cell }} at corner {{ corner }}, beside the gm/ID tables
* Rendered by whitefloor.agreement.operating. Do not edit.
.lib {{ models }} {{ process }}
.include {{ netlist }}
.temp {{ temp }}

{% include sources %}

XDUT {{ dut }} {{ cell }}

.control
echo agreement_op begin {{ corner }} {{ process }} {{ temp }}
{% for common_mode in common_modes %}

* Operating point at {{ common_mode }} V common mode
* Every kit instance of the copy has a 0 V source at its drain and its
* source, so its pin currents are read as the tables read them.
alter vcm dc = {{ common_mode }}
op
let common = v(cm)
{% for instance in instances %}
let vdrain = {{ instance.drain }}
let vgate = {{ instance.gate }}
let vsource = {{ instance.source }}
let vbody = {{ instance.body }}
let idrain = i({{ instance.drain_probe }})
let isource = i({{ instance.source_probe }})
let gm = @{{ instance.model }}[gm]
let gds = @{{ instance.model }}[gds]
echo {{ record }} $&common {{ instance.index }} $&vdrain $&vgate $&vsource $&vbody $&idrain $&isource $&gm $&gds
{% endfor %}
{% endfor %}

echo agreement_op end
.endc
.end
