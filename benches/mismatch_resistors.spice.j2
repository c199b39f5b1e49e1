* Mismatch of res_high_po {{ width_um }} x {{ length_um }} um, run {{ name }}
* Rendered by whitefloor.mismatch.runs. Do not edit.
.lib {{ models }} {{ library }}
.temp {{ temp }}
.option seed={{ seed }}

* Array of units, strings of units in series, strings in parallel
.subckt unit_array a b sub
{% for string in range(parallel) %}
{% for unit in range(series) %}
X{{ string }}_{{ unit }} {{ "a" if unit == 0 else "s%d_%d" % (string, unit) }} {{ "b" if unit == series - 1 else "s%d_%d" % (string, unit + 1) }} sub {{ model }} w={{ width_um }} l={{ length_um }}
{% endfor %}
{% endfor %}
.ends unit_array

* Bias
VD d 0 {{ drive_v }}

* Resistors
* Each has its own 0 V source, which reads its current.
{% for item in range(count) %}
VR{{ item }} d k{{ item }} 0
{% if kind == "units" %}
XR{{ item }} k{{ item }} 0 0 {{ model }} w={{ width_um }} l={{ length_um }}
{% else %}
XR{{ item }} k{{ item }} 0 0 unit_array
{% endif %}
{% endfor %}

.control
echo resistors begin {{ seed }} {{ count }}
op
write resistors.raw
echo point 1
echo resistors end
.endc
.end
