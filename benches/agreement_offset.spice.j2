* Offset of {{ copies }} copies of {{ pair }} at {{ corner }}, run {{ name }}
* Rendered by whitefloor.agreement.offset. Do not edit.
.lib {{ models }} {{ library }}
.temp {{ temp }}
.option seed={{ seed }}

* Operating point
VGA ga 0 {{ gate_a_v }}
VDA da 0 {{ drain_a_v }}
VDB db 0 {{ drain_b_v }}
VS s 0 {{ source_v }}
VBODY b 0 {{ body_v }}

* Copies
* Each side's drain current is read by its own 0 V source. Side B's gate is
* driven by a loop that sets its current to {{ ratio }} times side A's, and
* starts from side A's gate voltage.
{% for copy in range(copies) %}
VA{{ copy }} da ka{{ copy }} 0
{% for finger in range(fingers_a) %}
XA{{ copy }}_{{ finger }} ka{{ copy }} ga s b {{ model }} w={{ width_um }} l={{ length_um }} nf=1
{% endfor %}
VB{{ copy }} db kb{{ copy }} 0
{% for finger in range(fingers_b) %}
XB{{ copy }}_{{ finger }} kb{{ copy }} gb{{ copy }} s b {{ model }} w={{ width_um }} l={{ length_um }} nf=1
{% endfor %}
BG{{ copy }} gb{{ copy }} 0 V = v(ga) + {{ loop_gain }} * ({{ ratio }} * i(va{{ copy }}) - i(vb{{ copy }}))
.nodeset v(gb{{ copy }})={{ gate_a_v }}
{% endfor %}

.control
echo offset begin {{ seed }} {{ copies }}
op
write offset.raw
echo point 1
echo offset end
.endc
.end
