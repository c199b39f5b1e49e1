icfia_gm white noise, flicker corner, supply current, offset and large-signal Gm
* Rendered by whitefloor.bench from {{ source }}. Do not edit.
{% set bench = design.bench %}
{# Noise sweep: 10 points a decade from 10 Hz, so index 10 k is 10^(k+1) Hz #}
{% set noise_start_hz = 10 %}
{% set noise_stop_hz = 1e6 %}
{% set per_decade = 10 %}
{% set low_index = 4 * per_decade %}
{% set high_index = 4 * per_decade + 5 %}
{% set last_index = 5 * per_decade %}

* Supply, bias and switch reference
VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS ibp vss {{ "%.6e" | format(design.bias_current_ua * 1e-6) }}
VREF vref vss {{ design.switch_reference_v }}

* Folding nodes of the summing stage, held without noise
VONP onp vss {{ bench.folding_n_v }}
VONN onn vss {{ bench.folding_n_v }}
VOPP opp vss {{ bench.folding_p_v }}
VOPN opn vss {{ bench.folding_p_v }}

* Common mode from the row, one differential source on both inputs
VCM cm vss {vcm}
VD vd vss dc 0 ac 1
EINP inp cm vd vss 0.5
EINN inn cm vd vss -0.5

* Differential output current as a noiseless voltage
* ngspice counts a source's current as flowing from the circuit into its
* positive node, so the current into ONP is -i(vonp) and out of OPN is i(vopn).
BOUT out vss V = -i(vonp) + i(vonn) + i(vopn) - i(vopp)

XDUT {{ dut }} {{ design.cell }}

.control
* Declare every result before the first analysis
* Vectors made after an analysis belong to its plot, which destroy all removes.
let supply = 0
let gm = 0
let input = 0
let current = 0
let correction = 0
let offset = 0
let positive = 0
let negative = 0
let ratio = 0
let density = 0
let frequency = 0
let white = 0
let twice = 0
let k = 0
let corner = 0
let fraction = 0

* Supply current at zero input
op
let supply = -1e6 * i(vdd)
destroy all
echo supply_ua = $&supply

* Small-signal Gm at zero input
ac lin 1 1 1
let gm = real(v(out))
destroy all
if gm le 0
  echo small-signal Gm is not positive
  quit 1
end

* Offset by chord steps with the small-signal Gm
* The steps shrink by the relative change of Gm over the offset, well below
* 1% for offsets of a few mV, so six steps settle far below 1 uV.
let k = 0
while k lt 6
  alter vd dc = input
  op
  let current = v(out)
  destroy all
  let correction = current / gm
  let input = input - correction
  let k = k + 1
end
if abs(correction) gt 1e-7
  echo offset search did not settle
  quit 1
end
let offset = 1e3 * abs(input)
echo offset_mv = $&offset

{% for millivolts in (25, 100) %}
* Large-signal Gm at {{ millivolts }} mV against the small-signal Gm
alter vd dc = {{ "%.6e" | format(millivolts * 1e-3) }}
op
let positive = v(out)
destroy all
alter vd dc = {{ "%.6e" | format(-millivolts * 1e-3) }}
op
let negative = v(out)
destroy all
let ratio = 100 * (positive - negative) / ({{ "%.6e" | format(2 * millivolts * 1e-3) }} * gm)
echo gm_{{ millivolts }}mv_pct = $&ratio

{% endfor %}
* Input-referred noise density at zero input
alter vd dc = 0
noise v(out) vd dec {{ per_decade }} {{ noise_start_hz }} {{ "%g" | format(noise_stop_hz) }}
let density = noise1.inoise_spectrum * noise1.inoise_spectrum
let frequency = real(noise1.frequency)
destroy all
if length(density) ne {{ last_index + 1 }}
  echo noise sweep has the wrong number of points
  quit 1
end

* White density from 100 kHz and 316 kHz with a 1/f correction
* Stay below 1 MHz, because the 4 um pairs reach their transit frequency
* near 5 MHz, where the input-referred density already falls 2.6% at 1 MHz
* and 70% at 10 MHz. The correction assumes an exponent of 1, while the
* kit's devices fall as about 1/f^0.9, which leaves about +0.4% of the white
* density in the figure for a corner near 5 kHz and less for lower corners.
let white = (frequency[{{ high_index }}] * density[{{ high_index }}] - frequency[{{ low_index }}] * density[{{ low_index }}]) / (frequency[{{ high_index }}] - frequency[{{ low_index }}])
if white le 0
  echo white noise estimate is not positive
  quit 1
end
let white = 1e18 * white
echo noise_nv2 = $&white

* Flicker corner, the highest frequency up to 100 kHz where the density is twice white
let twice = 2e-18 * white
if density[{{ low_index }}] ge twice
  echo flicker corner lies above the 100 kHz of the white estimate
  quit 1
end
if density[0] lt twice
  echo flicker corner lies below the {{ noise_start_hz }} Hz start of the sweep
  quit 1
end
let k = {{ low_index - 1 }}
while k ge 0
  if density[k] ge twice
    break
  end
  let k = k - 1
end

* Interpolate the crossing on logarithmic axes
let fraction = ln(density[k] / twice) / ln(density[k] / density[k + 1])
let corner = frequency[k] * exp(fraction * ln(frequency[k + 1] / frequency[k]))
echo flicker_corner_hz = $&corner
.endc
.end
