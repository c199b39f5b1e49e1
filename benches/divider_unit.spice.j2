* res_high_po unit resistance at corner {{ corner }}
* Rendered by whitefloor.icfia.amplifier. Do not edit.
.lib {{ models }} {{ library }}
.temp {{ temp }}

* Units of every candidate length, each read through its own 0 V source
VD d 0 {{ drive_v }}
{% for length in lengths %}
VR{{ loop.index }} d k{{ loop.index }} 0
XR{{ loop.index }} k{{ loop.index }} 0 0 {{ model }} w={{ width_um }} l={{ length }}
{% endfor %}

.control
echo divider_unit begin {{ corner }}
op
{% for length in lengths %}
let resistance = {{ drive_v }} / i(vr{{ loop.index }})
echo unit {{ length }} $&resistance
{% endfor %}
echo divider_unit end
.endc
.end
