* Direct operating points beside the gm/ID tables at corner {{ corner }}
.lib {{ models }} {{ process }}
.temp {{ temp }}

* One finger per point, each with its own gate, drain and body sources
{% for point in points %}
{% set sign = -1 if point.polarity == "p" else 1 %}
VG{{ loop.index0 }} g{{ loop.index0 }} 0 {{ "%.6f" | format(sign * point.vgs) }}
VD{{ loop.index0 }} d{{ loop.index0 }} 0 {{ "%.6f" | format(sign * point.vds) }}
VB{{ loop.index0 }} b{{ loop.index0 }} 0 {{ "%.6f" | format(-sign * point.vsb) }}
X{{ loop.index0 }} d{{ loop.index0 }} g{{ loop.index0 }} 0 b{{ loop.index0 }} {{ point.model }} w={{ point.width_um }} l={{ point.length_um }} nf=1
{% endfor %}

.control
op
echo points begin {{ corner }}
{% for point in points %}
{% set device = "@m.x" ~ loop.index0 ~ ".m" ~ point.model %}
let q = vector({{ names | length }})
{% for name in names %}
let q[{{ loop.index0 }}] = {{ device }}[{{ name }}]
{% endfor %}
echo point {{ loop.index0 }} $&q
{% endfor %}
echo points end
.endc
.end
