* Gate capacitances from the gate current at 1 MHz beside the gm/ID tables at corner {{ corner }}
.lib {{ models }} {{ process }}
.temp {{ temp }}

* Two copies of each finger, one with the gate driven and one with the drain driven
{% for point in points %}
{% set sign = -1 if point.polarity == "p" else 1 %}
{% for copy in ("a", "b") %}
VG{{ copy }}{{ point.index }} g{{ copy }}{{ point.index }} 0 dc {{ "%.6f" | format(sign * point.vgs) }} ac {{ 1 if copy == "a" else 0 }}
VD{{ copy }}{{ point.index }} d{{ copy }}{{ point.index }} 0 dc {{ "%.6f" | format(sign * point.vds) }} ac {{ 0 if copy == "a" else 1 }}
VB{{ copy }}{{ point.index }} b{{ copy }}{{ point.index }} 0 {{ "%.6f" | format(-sign * point.vsb) }}
X{{ copy }}{{ point.index }} d{{ copy }}{{ point.index }} g{{ copy }}{{ point.index }} 0 b{{ copy }}{{ point.index }} {{ point.model }} w={{ point.width_um }} l={{ point.length_um }} nf=1
{% endfor %}
{% endfor %}

.control
ac lin 1 {{ frequency }} {{ frequency }}
echo caps begin {{ corner }}
{% for point in points %}
let a = -imag(i(vga{{ point.index }})) / (2 * pi * {{ frequency }})
let b = imag(i(vgb{{ point.index }})) / (2 * pi * {{ frequency }})
echo cap {{ point.index }} $&a $&b
{% endfor %}
echo caps end
.endc
.end
