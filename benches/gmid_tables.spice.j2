* gm/ID tables at corner {{ corner }}
* Rendered by whitefloor.tables.build. Do not edit.
.lib {{ models }} {{ process }}
.temp {{ temp }}

* Bias sources
* Every NMOS source is at 0 V. The PMOS terminals mirror the NMOS ones
* through unity-gain inverters, so one sweep biases both polarities.
VG gn 0 0 ac 1
VD dn 0 0
VB bn 0 0
EG gp 0 gn 0 -1
ED dp 0 dn 0 -1
EB bp 0 bn 0 -1

* Swept fingers
* Each drain has its own 0 V source, so that its current noise reaches the
* summing output alone.
{% for finger in fingers %}
VK{{ finger.index }} k{{ finger.index }} d{{ finger.polarity }} 0
X{{ finger.index }} k{{ finger.index }} g{{ finger.polarity }} 0 b{{ finger.polarity }} {{ finger.model }} w={{ finger.width_um }} l={{ finger.length_um }} nf=1
{% endfor %}

* Drain currents summed for the noise runs
BSUM sum 0 v = {% for finger in fingers %}{% if not loop.first %} + {% endif %}i(VK{{ finger.index }}){% endfor %}

.control
echo tables begin {{ corner }} {{ process }} {{ temp }}

* Sweep VGS and VDS at each VSB
save v(gn) v(dn)
{% for finger in fingers %}
save i(vk{{ finger.index }}){% for name in spice_names %} @m.x{{ finger.index }}.{{ finger.instance }}[{{ name }}]{% endfor %}

{% endfor %}

{% for vsb in vsb_axis %}
alter vb dc = {{ "%.4f" | format(-vsb) }}
{% set outer = loop.index0 %}
{% for segment in vds_segments %}
dc vg {{ vgs[0] }} {{ vgs[1] }} {{ vgs[2] }} vd {{ segment[0] }} {{ segment[1] }} {{ segment[2] }}
write sweep_{{ outer }}_{{ loop.index0 }}.raw
echo sweep {{ outer }} {{ loop.index0 }} {{ "%.4f" | format(vsb) }}
destroy all
{% endfor %}
{% endfor %}

* Noise on the subgrid
delete all
{% for point in noise_points %}
alter vg dc = {{ point[0] }}
alter vd dc = {{ point[1] }}
alter vb dc = {{ "%.4f" | format(-point[2]) }}
noise v(sum) vg dec 1 {{ noise_band[0] }} {{ noise_band[1] }} 1
setplot noise1
write noise_{{ loop.index0 }}.raw
echo noise {{ loop.index0 }} {{ point[0] }} {{ point[1] }} {{ point[2] }}
destroy all
{% endfor %}

echo tables end
.endc
.end
