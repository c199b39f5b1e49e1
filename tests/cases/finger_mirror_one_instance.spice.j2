* finger_mirror with its twenty output fingers written as one instance
* Rendered by tests/test_finger_mirror.py from {{ source }}, as a testbench
* copy of the product netlist. Do not edit.
.subckt finger_mirror_one_instance {{ ports | join(" ") }}
{% set g = groups %}
* Diode finger and the finger held off beside it
{% for i in range(g.diode.fingers) %}
XMD{{ i }} IN IN VSS VSS {{ g.diode.model }} w={{ g.diode.width_um }} l={{ g.diode.length_um }} nf=1
{% endfor %}
{% for i in range(g.diode.dummies) %}
XMDD{{ i }} IN VSS VSS VSS {{ g.diode.model }} w={{ g.diode.width_um }} l={{ g.diode.length_um }} nf=1
{% endfor %}
* Output fingers as one instance of the whole width
XMO OUT IN VSS VSS {{ g.output.model }} w={{ g.output.width_um * g.output.fingers }} l={{ g.output.length_um }} nf={{ g.output.fingers }}
* Row end dummies
{% for i in range(g.output.dummies) %}
XMOD{{ i }} VSS VSS VSS VSS {{ g.output.model }} w={{ g.output.width_um }} l={{ g.output.length_um }} nf=1
{% endfor %}
.ends finger_mirror_one_instance
