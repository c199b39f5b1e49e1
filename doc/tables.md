# gm/ID tables

The gm/ID tables hold the DC operating point of every finger that the layout templates offer, at the five corners of the specification. The sizing tool reads them through `whitefloor.tables.lookup` instead of simulating each candidate size. Each corner is one ngspice run that loads the kit's models once and sweeps all fingers of all three devices together.

## Devices and grid

Every finger is swept as its own instance with nf = 1, exactly as the netlists write it and as Magic extracts it. The kit bins its models by finger width, so a table never crosses a bin.

| Device | Lengths (um) | Finger widths (um) |
| --- | --- | --- |
| nfet_g5v0d10v5 | 0.5, 1, 2, 4 | 1, 2, 5, 20 |
| pfet_g5v0d10v5 | 0.5, 1, 2, 4 | 1, 2, 5, 20 |
| nfet_03v3_nvt | 0.5, 0.9 | 1, 2, 5 |

The native device has model bins only from 0.5 um to 0.908 um, so its lengths stay inside that range. The 20 um finger is where the widest model bin of both 5 V devices starts. It lets an input pair side of 160 um stay at eight fingers, so that the chopped runs keep their instance count.

Biases are magnitudes for the PMOS, and VSB is |VBS|. The source is the reference of every bias, and VDS is never negative. For a switch or an idle device whose current reverses, you swap drain and source and take VSB from the new source.

| Bias | From | To | Step |
| --- | --- | --- | --- |
| VGS | -0.5 V | 3.3 V | 25 mV |
| VDS | 0 V | 50 mV | 6.25 mV |
| VDS | 62.5 mV | 100 mV | 12.5 mV |
| VDS | 125 mV | 400 mV | 25 mV |
| VDS | 0.5 V | 1.1 V | 100 mV |
| VDS | 1.3 V | 3.3 V | 200 mV |
| VSB | 0 V | 3.3 V | 100 mV |

VGS starts below 0 V because the native device's threshold lies between -0.25 V and 0.11 V across corners and geometries, and its weak inversion would otherwise fall off the grid. The VDS steps shrink toward 0 V so that moderate inversion in triode stays within 3% at -40 C, where UT is only 20 mV. Above 1.1 V the current and gm change slowly with VDS, and 200 mV steps hold the same bars there, which the random points of the accuracy tests show. The 100 mV step in VSB keeps the strong body effect of nfet_g5v0d10v5 interpolable, which a 0.5 V step does not (design review finding R4).

## Stored quantities

| Name | Unit | Meaning | Interpolated in |
| --- | --- | --- | --- |
| id | A | channel current | logarithm |
| id_terminal | A | current into the drain pin | logarithm |
| gm, gds, gmb | S | gate, drain and body transconductance | logarithm |
| vth, vdsat | V | threshold and saturation voltage, positive magnitudes for the PMOS | value |
| cgg | F | total gate capacitance, overlaps included | value |
| cgs, cgd | F | gate-source and gate-drain capacitance, overlaps included | value |

ngspice reports the intrinsic capacitances of a BSIM4 instance apart from its overlap capacitances cgso, cgdo and cgbo. The tables store the sums, cgg + cgso + cgdo + cgbo, cgso - dQg/dVs and cgdo - dQg/dVd, so that cgd of a saturated device is its overlap capacitance and not nearly zero.

`Point.id` is the channel current of the model. `Point.id_terminal` is the current into the drain pin, read from each finger's own drain source, and it adds junction leakage, GIDL and impact ionisation. The two agree within 1% below 1 V of VDS, but at high VDS the PMOS pin current grows by several percent: 8% more for a 2 x 0.5 um pfet_g5v0d10v5 finger at sf, VGS 0.96 V and VDS 2.73 V (design review finding H3). Use `id_terminal` for supply current and for any comparison with a simulated pin current, and `id` with `gm` for the transconductance efficiency.

Lookups interpolate trilinearly in VGS, VDS and VSB. The current and the conductances are interpolated in their logarithm wherever all eight grid corners around the point are positive, which makes weak-inversion current exact between VGS steps. Elsewhere, for example next to VDS = 0 V, they are interpolated in value.

## Noise factors

ngspice gives device noise only from a .noise analysis, so the noise factors come from one small .noise run per point of a coarse subgrid, in the same ngspice run as the tables. The drain current noise of a finger is modelled as

S_id(f) = 4 k T gamma gm + Nf gm^2 / (W L f_ref) (f_ref / f)^EF

with f_ref = 1 kHz and W and L in metres. This is the flicker form of section 1.3.3 of the reference thesis (Design of a rail-to-rail chopper instrumentation amplifier with input impedance boosting), with the kit's exponent EF kept instead of 1.

| Subgrid | Points |
| --- | --- |
| VGS | -0.5 V to 2.0 V in 50 mV steps, then to 3.3 V in 100 mV steps |
| VDS | 0.1, 0.15, 0.2, 0.275, 0.35, 0.5, 0.6, 0.7, 0.8, 1.0, 1.3, 1.5, 1.9, 2.3, 2.7 and 3.3 V |
| VSB | 0, 0.5, 1.0, 1.5, 2.0, 2.5 and 3.3 V |
| Frequencies | 100 Hz, 1 kHz and 10 kHz |

The VDS nodes lie at most 0.15 V apart up to 0.35 V and at most 0.2 V apart up to 1.0 V, where moderate inversion in triode moves fastest. Above that they are up to 0.6 V apart, because a gap of 0.7 V read the white noise of a native finger driven through the end of triode 7% low (design review finding H1).

Each subgrid point lies on the main grid, so gm is a stored table value. The run reads each finger's noise parts from ngspice. gamma comes from the sum of all parts except the flicker part at 10 kHz. That sum holds the channel, the gate-current parts and the series and body resistances. Nf comes from the flicker part at 1 kHz, and EF from the flicker part at 100 Hz and 10 kHz. EF is 1.00 for the native device, 0.89 for nfet_g5v0d10v5 and 0.88 for pfet_g5v0d10v5 at every corner.

gamma moves from weak to strong inversion within a few hundred millivolts of VGS, and a VSB step moves the threshold by a comparable amount. A noise lookup therefore follows the threshold. At each of the four subgrid nodes around the point's VDS and VSB, it reads the factors at the node's threshold plus the point's overdrive VGS - vth, and then blends the four nodes. Only nodes that carry weight are read, so a point on a node is never refused for a neighbour whose threshold shift would leave the grid. Near full drive a node whose threshold lies above the point's would ask for a VGS above 3.3 V, and that node is read at the top row of 3.3 V instead, where the factors barely move. Along VGS the white noise is read as the noise conductance gamma gm, in its logarithm, and gm beside it. In triode gm falls with VDS while the noise conductance stays smooth, so gamma alone would interpolate badly there. Across the four nodes the noise conductance and gm are blended in value, and gamma is their ratio. The kit's channel noise of the native device at ff_cold and full drive rises from nothing near 0.9 V of VDS, roughly in proportion to VDS, and a blend of logarithms read it 34% low in the middle of a 0.3 V gap.

The factors are the model's own. In weak inversion the model's channel noise lies below shot noise, for example gamma 0.41 for a 5 x 4 um pfet_g5v0d10v5 finger at tt and gm/ID 18.3 /V, where shot noise gives 1.06 (design review finding T9). Sign-off uses the same model.

### Subgrid points without a noise factor

Some subgrid points carry no noise factor, and a lookup that puts weight on one of them fails with a message that names the point and the cause. There are two causes.

- Below 1 nA per finger, gm is a leakage slope and gamma runs to absurd values, so the factors are kept out.
- In triode at high VGS, the kit's channel thermal noise (the part ngspice names `id`) is not a number, while the flicker, gate and resistance parts stay finite. A direct .noise a little further up in VDS gives a finite channel noise that rises from nothing, roughly in proportion to VDS. For example, a 2 x 0.5 um native finger at ff_cold, VGS 3.3 V and VSB 2.5 V has no channel noise at 0.75 V and 0.8 V of VDS, and 3.0 pA/rtHz at 0.85 V rising to 6.2 pA/rtHz at 1.0 V. The lookup refuses a point between such a node and the next, because no blend of the two follows that rise.

A noise lookup also fails wherever the DC lookup is flagged. The build prints how many points of each kind every table has. `build/venv/bin/python -m whitefloor.tables.summary` counts the conducting subgrid points (1 nA or more) without kit noise and gives the span of VGS and VDS that they cover. Every such point lies at VDS of 1.0 V or less. Its run at 921c89a, on tables whose grid and deck are those of that commit, gave the counts below. The pfet_g5v0d10v5 has kit noise at every conducting point at every corner, and each span of VSB is the whole axis except at ss_hot for nfet_g5v0d10v5, which stops at 2.0 V.

| Device | Corner | Points without kit noise | Share of conducting points | VGS | VDS |
| --- | --- | --- | --- | --- | --- |
| nfet_g5v0d10v5 | tt | 714 | 1.1% | 2.4 V to 3.3 V | 0.1 V to 0.6 V |
| nfet_g5v0d10v5 | ss_hot | 109 | 0.2% | 2.8 V to 3.3 V | 0.1 V to 0.35 V |
| nfet_g5v0d10v5 | ff_cold | 2095 | 3.5% | 1.95 V to 3.3 V | 0.1 V to 0.7 V |
| nfet_g5v0d10v5 | sf | 1012 | 1.5% | 2.2 V to 3.3 V | 0.1 V to 0.7 V |
| nfet_g5v0d10v5 | fs | 461 | 0.7% | 2.5 V to 3.3 V | 0.1 V to 0.6 V |
| nfet_03v3_nvt | tt | 3837 | 9.9% | 1.0 V to 3.3 V | 0.1 V to 0.8 V |
| nfet_03v3_nvt | ss_hot | 1824 | 4.6% | 1.45 V to 3.3 V | 0.1 V to 0.8 V |
| nfet_03v3_nvt | ff_cold | 6667 | 17.7% | 0.6 V to 3.3 V | 0.1 V to 1.0 V |
| nfet_03v3_nvt | sf | 4478 | 11.3% | 0.85 V to 3.3 V | 0.1 V to 0.8 V |
| nfet_03v3_nvt | fs | 3241 | 8.6% | 1.15 V to 3.3 V | 0.1 V to 0.8 V |

A switch that conducts near VDS = 0 lies below the subgrid's first VDS point of 0.1 V, so its noise does not come from these factors at all. The noise bench gives such a switch the thermal noise 4kT x gds of its own operating point.

## Flagged points

The tables flag every grid point where the model's gm/ID exceeds 1/UT at the corner's temperature, which no real device can do. A lookup whose eight grid corners include a flagged point raises `UnphysicalPoint` and names the bias. With `allow_flagged=True` it returns the values and sets `flagged`.

On this grid the flags fall on nfet_g5v0d10v5, deep below threshold with the body reverse biased, at currents of 1.35 pA and less. The PMOS and the native device have no flagged point at any corner.

## Using the tables

```python
from whitefloor.tables.lookup import Tables

tables = Tables()
bias = dict(length_um=1.0, width_um=5.0, vgs=1.16, vds=1.55, vsb=1.5)
point = tables.lookup("nfet_g5v0d10v5", "ss_hot", **bias)
noise = tables.noise("nfet_g5v0d10v5", "ss_hot", **bias)
print(point.id, point.gm_id, noise.gamma, noise.nf)
```

The biases may be numpy arrays, which are looked up together. Every request that the tables cannot answer raises `TableError` with a message that names what was asked.

| Request | Error |
| --- | --- |
| a kit that is not under PDK_ROOT | kit nokit is not installed under PDK_ROOT |
| a device without tables | no table for device |
| a corner whose table file is missing | no table of DEVICE at corner CORNER |
| a length or finger width not swept | no length ... in the table, it holds ... |
| a bias more than 1 uV outside the grid | ... is outside the grid |
| a truncated, garbled or inconsistent file | garbled or truncated table file, or the part that is wrong |
| a table built with another grid, other model files or another corner definition | table was built with ... (run make tables) |
| a point next to a flagged grid point | `UnphysicalPoint`, the model's gm/ID exceeds 1/UT |
| noise below 1 nA per finger | below the noise current floor |
| noise next to a subgrid point without kit noise | ... has no noise factor, because the kit's noise model gives no number at its subgrid node at ... |
| noise next to a subgrid point below 1 nA | ... has no noise factor, because its subgrid node at ... carries ... A, below the noise current floor |

## Building

`make tables` renders benches/gmid_tables.spice.j2 for each corner and runs one ngspice process per corner, one more at a time than there are cores, so three at a time on two cores and all five on eight. The note Performance gives the build time on two cores. Each run prints its progress as every VSB step and every group of noise points arrives. It writes build/tables/DEVICE_CORNER.npz and build/tables/index.json, which lists the files and the run time of each corner. The fifteen files take 1.7 GB on disk.

After a build, `build/venv/bin/python -m whitefloor.tables.summary` prints for every table the number of flagged points and the largest current among them, the range of the flicker exponent, the range of the threshold at VGS = 1 V, VDS = 1.5 V and VSB = 0 V, and the number of noise points kept out. The figures of this note on flags, exponents and thresholds are from its run at 6b2b81b on the tables of 08decbf, whose grid is the same.

Each file records a digest of the grid, a digest of the kit's model files and the corner's process and temperature. A lookup refuses a file whose record differs from the present grid, the installed kit or the limits file, so stale tables cannot be used by mistake. make rebuilds the tables when the grid, the deck, the limits file or the kit's model library changes.

## Accuracy

The tests compare lookups with direct ngspice operating points at every corner. Each finger geometry is placed at the VSB values of finding R4 (0.25, 0.75, 1.5, 2.05, 2.5 and 3.3 V) in weak, moderate and strong inversion, with VGS at 0.1 V below, 0.1 V above and 0.6 V above the table's threshold. Every VGS sits in the middle of a 25 mV step and VDS in the middle of a 200 mV step, at 1.6 V. A second set of points lies in triode, at the middle of a step of each VDS segment. A third set takes six random biases per geometry with a fixed seed, VDS from 1.1 V to 3.3 V and VGS from 0.1 V below the threshold to 3.3 V, so that the coarse VDS steps are read off the grid in triode and in saturation. ID, gm and the drain pin current must agree within 3%, and the test prints every comparison.

The largest errors per corner, from `build/venv/bin/python -m pytest tests/test_tables_points.py -s` at 13bb87a, are these. Each corner has 684 points in saturation, 608 in triode and 228 at random, and no point falls outside the grid. The pin current agrees as closely as ID at every point.

| Corner | Saturation, ID | Saturation, gm | Triode, ID | Triode, gm | Random, ID | Random, gm |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1.22% | 1.51% | 1.67% | 1.83% | 0.91% | 1.16% |
| ss_hot | 0.86% | 1.20% | 1.40% | 1.58% | 0.62% | 1.03% |
| ff_cold | 1.83% | 1.91% | 2.08% | 2.44% | 1.31% | 2.21% |
| sf | 1.20% | 1.52% | 1.68% | 1.84% | 0.78% | 1.08% |
| fs | 1.23% | 1.56% | 1.69% | 1.84% | 0.84% | 1.19% |

Lookups read slightly low, because the logarithm of the current is concave between VGS steps and linear interpolation cuts under it. Over all corners in the same run, the mean signed errors are these. Where you need the last half percent, for example in a current budget, allow for this bias.

| Points | Mean error, ID | Mean error, gm | Share that reads low |
| --- | --- | --- | --- |
| weak inversion | -0.20% | -0.26% | 68% |
| moderate inversion | -0.67% | -0.72% | 100% |
| strong inversion | -0.06% | -0.04% | 100% |
| moderate inversion, triode | -1.06% | -1.16% | 100% |
| strong inversion, triode | -0.46% | -0.53% | 100% |
| random | -0.09% | -0.12% | 90% |

The gm/ID of the points in saturation, over all corners and geometries, shows the three levels apart. For the native device at low VSB, the weak and moderate points sit at negative VGS.

| Device | Weak (/V) | Moderate (/V) | Strong (/V) |
| --- | --- | --- | --- |
| nfet_g5v0d10v5 | 14.5 to 28.1 | 9.2 to 16.6 | 2.0 to 3.2 |
| pfet_g5v0d10v5 | 16.9 to 32.6 | 11.1 to 16.3 | 2.5 to 3.1 |
| nfet_03v3_nvt | 20.0 to 38.1 | 8.7 to 13.2 | 1.6 to 2.4 |

The other stored quantities are checked at the same points against the operating point with wider bars: gds within 10%, gmb, vdsat and cgg within 5%, vth within 5 mV, and cgs and cgd within 5% of cgg.

Two tests compare stored figures with a second kind of simulation. Their results are from `build/venv/bin/python -m pytest tests/test_tables_noise.py tests/test_tables_caps.py -s` at 13bb87a.

| Test | What it compares | Points | Bar | Largest difference |
| --- | --- | --- | --- | --- |
| tests/test_tables_noise.py | drain noise from the noise factors against a .noise run with each drain behind a noiseless 1 ohm resistor, 10 Hz to 100 MHz | 216 per corner off the subgrid, and 102 to 111 per corner inside the VDS gaps | 5% where white noise dominates, 10% where flicker does | 2.94% and 8.00% off the subgrid, 4.60% and 5.30% inside the gaps |
| tests/test_tables_caps.py | cgg and cgd against the gate current of an .ac run at 1 MHz, with the gate and then the drain driven | 30 per corner | 5% of cgg | 0.66% for cgg, 0.03% of cgg for cgd |

Two more tests hold the edges of the grid, with their points committed in tests/cases. Their results are from `build/venv/bin/python -m pytest tests/test_tables_pin_current.py tests/test_tables_noise_edges.py -s` at 921c89a.

| Test | Points | Result |
| --- | --- | --- |
| tests/test_tables_pin_current.py | five fingers of all three devices at fs and ff_cold with VDS from 2.1 mV to 3.5 mV, below the first VDS step, and the same five at VDS = 0 | the pin current within 1.12% of a direct operating point, and at VDS = 0 the junction leakage exactly, with zero channel current |
| tests/test_tables_noise_edges.py | two fingers near VGS = 3.3 V whose neighbouring nodes would need a VGS above the grid, and three native fingers at ff_cold inside the VDS gap above a node without kit noise | the first two within 0.46% of a direct .noise from 10 Hz to 100 MHz, the three native fingers refused with the node named, although a direct .noise gives them finite noise |

The drain pin current is blended in value, like the channel current, wherever the channel current is zero at a corner of the grid cell. At VDS = 0 the pin carries a few pA of junction leakage, and a blend of logarithms between that and the current one VDS step up read the pin current 99.8% to 99.99% low below the first step.

The first set of noise points is six fingers at the six VSB values of R4, in weak, moderate and strong inversion, at 0.3 V and 1.55 V of VDS. The second set puts a point in the middle of every VDS gap of the subgrid, for a 20 x 4 um finger of each 5 V device and a 2 x 0.9 um native finger at VSB 1.782 V, in moderate and strong inversion and, for the native finger, at VGS 3.265 V. Points where the kit gives no channel noise are left out of the second set, and no point was refused by the lookup.
