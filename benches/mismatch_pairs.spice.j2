* Mismatch pairs of {{ device }}, {{ width_um }} x {{ length_um }} um, run {{ name }}
* Rendered by whitefloor.mismatch.runs. Do not edit.
.lib {{ models }} {{ library }}
.temp {{ temp }}
.option seed={{ seed }}

* Bias
VG g 0 0
VD d 0 {{ drain_v }}

* Pairs
* Each finger has its own 0 V source in its drain, which reads its current.
{% for pair in range(pairs) %}
VA{{ pair }} d ka{{ pair }} 0
XA{{ pair }} ka{{ pair }} g 0 0 {{ model }} w={{ width_um }} l={{ length_um }} nf=1
VB{{ pair }} d kb{{ pair }} 0
XB{{ pair }} kb{{ pair }} g 0 0 {{ model }} w={{ width_um }} l={{ length_um }} nf=1
{% endfor %}

.control
echo pairs begin {{ seed }} {{ pairs }}
dc vg {{ sweep[0] }} {{ sweep[1] }} {{ sweep[2] }}
write pairs.raw
echo sweep 1
echo pairs end
.endc
.end
