* Drain current noise of single fingers beside the table's noise factors at corner {{ corner }}
.lib {{ models }} {{ process }}
.temp {{ temp }}

* Each drain sits behind a noiseless 1 ohm resistor, whose voltage is the output
{% for point in points %}
{% set sign = -1 if point.polarity == "p" else 1 %}
VG{{ loop.index0 }} g{{ loop.index0 }} 0 {{ "%.6f" | format(sign * point.vgs) }} ac 1
VD{{ loop.index0 }} s{{ loop.index0 }} 0 {{ "%.6f" | format(sign * point.vds) }}
VB{{ loop.index0 }} b{{ loop.index0 }} 0 {{ "%.6f" | format(-sign * point.vsb) }}
R{{ loop.index0 }} s{{ loop.index0 }} d{{ loop.index0 }} 1 noisy=0
X{{ loop.index0 }} d{{ loop.index0 }} g{{ loop.index0 }} 0 b{{ loop.index0 }} {{ point.model }} w={{ point.width_um }} l={{ point.length_um }} nf=1
{% endfor %}

.control
echo noise begin {{ corner }}
{% for point in points %}
noise v(d{{ loop.index0 }}, s{{ loop.index0 }}) vg{{ loop.index0 }} dec 1 {{ band[0] }} {{ band[1] }}
setplot noise1
let f = frequency
let s = onoise_spectrum
let k = 0
while k < length(f)
  let x = f[k]
  let y = s[k]
  echo density {{ loop.index0 }} $&x $&y
  let k = k + 1
end
destroy all
{% endfor %}
echo noise end
.endc
.end
