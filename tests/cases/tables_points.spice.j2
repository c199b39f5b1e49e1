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
* Save every quantity and write them in one raw file, because reading
* instance quantities one by one in the control language slows with the
* number of instances.
{% for point in points %}
save i(vd{{ point.index }}){% for name in names %} @m.x{{ point.index }}.m{{ point.model }}[{{ name }}]{% endfor %}

{% endfor %}
op
write points.raw
echo points begin {{ corner }}
echo written {{ points | length }}
echo points end
.endc
.end
