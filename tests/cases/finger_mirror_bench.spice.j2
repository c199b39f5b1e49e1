* finger_mirror fingers and mirror at corner {{ corner }}
* Rendered by tests/test_finger_mirror.py. Do not edit.
.lib {{ models }} {{ process }}
.temp {{ temp }}
{% for cell in cells %}
.include {{ cell.netlist }}
{% endfor %}

* Tolerances
.options reltol=1e-5

{% for cell in cells %}
{% set i = loop.index0 %}
* {{ cell.name }}: twenty output fingers with IN held
VHELDIN{{ i }} held_in{{ i }} 0 {{ "%.6f" | format(vgs) }}
VHELDOUT{{ i }} held_out{{ i }} 0 {{ "%.6f" | format(vds) }}
XHELD{{ i }} 0 held_in{{ i }} held_out{{ i }} {{ cell.name }}

* {{ cell.name }}: mirror with its input current pushed into IN
IMIRROR{{ i }} 0 mirror_in{{ i }} {{ "%.6e" | format(current) }}
VMIRROROUT{{ i }} mirror_out{{ i }} 0 {{ "%.6f" | format(vds) }}
XMIRROR{{ i }} 0 mirror_in{{ i }} mirror_out{{ i }} {{ cell.name }}

{% endfor %}
.control
op
echo {{ bench }} begin {{ corner }} {{ process }} {{ temp }}

* Drain currents
* ngspice counts a source's current as flowing from the circuit into its
* positive node, so the current into OUT is -i(source).
{% for cell in cells %}
{% set i = loop.index0 %}
let held = -i(vheldout{{ i }})
let mirror = -i(vmirrorout{{ i }})
let gate = v(mirror_in{{ i }})
echo held {{ i }} $&held
echo mirror {{ i }} $&mirror $&gate
{% endfor %}
echo {{ bench }} end
.endc
.end
