# Mismatch constants

The sizing tool predicts the offset of a matched pair and the ratio error of the divider from mismatch constants, not from a Monte Carlo of each candidate size. The constants follow the law of section 1.3.1 of the reference thesis (Design of a rail-to-rail chopper instrumentation amplifier with input impedance boosting):

sigma(dVt) = C_Vt / sqrt(W L), sigma(dbeta/beta) = C_beta / sqrt(W L)

where dVt and dbeta/beta are the differences between the two devices of a pair and W L is the gate area of one device. Because the offset of a pair depends on where it works, the file also gives the offset constant C_os at four values of gm/ID. For res_high_po it gives the relative sigma of one unit of the divider and of one 4 x 4 array of units.

The constants come from a fixed-seed Monte Carlo of the kit's own models at tt. They live in data/mismatch.toml, which `make mismatch` writes and which is committed, because a rebuild takes about 50 CPU minutes (7 minutes on 8 cores). CI does not rebuild the file. Its tests check that the file follows from its own runs, that it was made from the installed model files and the tool's present settings, and they rerun two of its blocks.

## Using the constants

You read the file through `whitefloor.mismatch.constants.load`, which fails with a named message on a missing file, a garbled file, a missing figure, or a figure that does not follow from the figures it is made of. `check_current` fails if the file was made from other model files, other settings, another run list or another divider unit than the tool now has. In either case you run `make mismatch`.

| Function | Returns |
| --- | --- |
| `threshold_constant(data, device, width_um, length_um)` | C_Vt in mV um |
| `offset_constant(data, device, width_um, length_um, gm_id)` | C_os in mV um at a gm/ID from 4 /V to 15 /V, interpolated between the file's points |

The offset sigma of a pair of fingers of W x L is C_os / sqrt(n W L) for n fingers a side. For a ratioed mirror with n_a and n_b fingers it is C_os sqrt((1/(n_a W L) + 1/(n_b W L)) / 2), because C_os holds the difference of two equal devices. `whitefloor.equations.offset_sigma` returns either in volts. An input pair in weak inversion can work above 15 /V, the top of the file, and the agreement test then holds C_os at its 15 /V value, where the constants are already flat. For nfet_g5v0d10v5 and pfet_g5v0d10v5 the constants hold for any finger geometry of the tables. The kit scales the native device's threshold draw by a factor of its finger width, so nfet_03v3_nvt has constants only for the six finger geometries of the tables, and any other geometry fails with a named message.

| Key | Unit | Meaning |
| --- | --- | --- |
| `device.NAME.law` | | `area` for one constant per device, `geometry` for one per finger geometry |
| `device.NAME.c_vt_mv_um` | mV um | C_Vt of an area-law device, the mean of both seed sets |
| `device.NAME.c_beta_pct_um` | % um | C_beta of an area-law device |
| `device.NAME.c_offset_mv_um` | mV um | C_os of an area-law device at each value of `offset_gm_id` |
| `device.NAME.first`, `.second` | | the constants of one seed set with their standard errors |
| `device.NAME.geometry` | | per geometry and seed set: pairs, the sigmas of dVt, dbeta/beta and the offset, their standard errors, and the correlation of dVt with dbeta/beta |
| `resistor.res_high_po` | | the unit geometry, the array shape, the mean resistances of a unit and an array, and their relative sigmas |
| `monte_carlo.runs` | | every run with its seed, its block and the sigma of that block |

The first lines of the file name its generator, the seeds and the sample counts. The file is read and written through whitefloor/data_file.py, which the offset Monte Carlo shares.

## Results

These figures come from `make mismatch` at 4e2eaad on 8 cores. Each Monte Carlo figure is the mean of the two seed sets. Its standard error is about 0.45% of the figure for the device constants, 0.8% for a single native geometry and 0.8% for the resistor. The hand calculation is described below.

| Constant | Monte Carlo | Hand calculation | Difference |
| --- | --- | --- | --- |
| C_Vt nfet_g5v0d10v5 | 11.49 mV um | 11.60 mV um | -0.9% |
| C_Vt pfet_g5v0d10v5 | 16.99 mV um | 16.97 mV um | +0.1% |
| C_beta nfet_g5v0d10v5 | 0.102 % um | 0 | listed miss |
| C_beta pfet_g5v0d10v5 | 0.459 % um | 0 | listed miss |
| unit sigma res_high_po, 2.85 x 43 um | 0.2016% | 0.2008% | +0.4% |
| array sigma res_high_po, 4 x 4 units | 0.0499% | 0.0502% | -0.6% |

The area-law constants are the mean of three geometries. Each geometry has 4,000 pairs in each seed set.

| Device | W x L (um) | sigma(dVt), first and second set (mV) | C_Vt (mV um) | Hand (mV um) | Difference |
| --- | --- | --- | --- | --- | --- |
| nfet_g5v0d10v5 | 1 x 0.5 | 16.41, 16.09 | 11.49 | 11.60 | -0.9% |
| nfet_g5v0d10v5 | 2 x 2 | 5.61, 5.79 | 11.40 | 11.60 | -1.7% |
| nfet_g5v0d10v5 | 5 x 4 | 2.56, 2.62 | 11.57 | 11.60 | -0.2% |
| pfet_g5v0d10v5 | 1 x 0.5 | 24.14, 24.13 | 17.07 | 16.97 | +0.6% |
| pfet_g5v0d10v5 | 2 x 2 | 8.46, 8.51 | 16.97 | 16.97 | 0.0% |
| pfet_g5v0d10v5 | 5 x 4 | 3.78, 3.79 | 16.92 | 16.97 | -0.3% |

The native device keeps one set of constants per finger geometry.

| W x L (um) | C_Vt (mV um) | Hand (mV um) | Difference | C_beta (% um) |
| --- | --- | --- | --- | --- |
| 1 x 0.5 | 15.62 | 14.35 | +8.9% | 0.219 |
| 2 x 0.5 | 13.89 | 12.83 | +8.2% | 0.155 |
| 5 x 0.5 | 13.07 | 11.93 | +9.6% | 0.103 |
| 1 x 0.9 | 14.81 | 14.35 | +3.2% | 0.645 |
| 2 x 0.9 | 13.03 | 12.83 | +1.5% | 0.569 |
| 5 x 0.9 | 12.15 | 11.93 | +1.9% | 0.532 |

The offset constant rises toward strong inversion. C_os is the mean over geometries for the area-law devices.

| Device | C_Vt | C_os at gm/ID 4 /V | 8 /V | 12 /V | 15 /V |
| --- | --- | --- | --- | --- | --- |
| nfet_g5v0d10v5 | 11.49 | 11.76 | 11.63 | 11.59 | 11.58 |
| pfet_g5v0d10v5 | 16.99 | 18.14 | 17.59 | 17.40 | 17.32 |
| nfet_03v3_nvt 1 x 0.5 um | 15.62 | 16.23 | 15.87 | 15.66 | 15.53 |
| nfet_03v3_nvt 5 x 0.9 um | 12.15 | 13.48 | 12.86 | 12.63 | 12.53 |

All figures are in mV um. A PMOS pair in strong inversion at gm/ID 4 /V has 6.8% more offset than C_Vt predicts, and the NMOS pair near 15 /V has 0.8% more.

The unit of the divider is 2.85 um wide and 43 um long, as design/icfia_divider.yaml gives it. Its mean resistance in the Monte Carlo is 5041 Ohm at 27 C, and an array's is 5041 Ohm. The two halves of R1' are two independent arrays, so they differ by sqrt(2) x 0.0499% = 0.071% one sigma. At a rail the CMDA shift then gives an offset of about 0.01 x 1.65 V x 0.071% = 12 uV one sigma, which is the figure that the plan budgets.

## Method

### Pairs

Each run holds pairs of one device and one geometry. Every finger is its own instance with nf = 1, with its source and body at 0 V and its own 0 V source in the drain, which reads its current. The kit's library section tt_mm switches on the kit's mismatch draw, one draw per instance. The run sweeps the gate from -0.5 V to 3.3 V in 25 mV steps at VDS = 1.65 V. The PMOS biases are the same magnitudes with the signs reversed.

To first order the drain currents of a pair obey

dI/I = dbeta/beta - (gm/ID) dVt

where I is the pair's mean current and gm/ID comes from the slope of its logarithm over the sweep. For each pair the tool fits this line by least squares through the sweep points with gm/ID from 4 /V to 12 /V, on the strong-inversion side of the gm/ID peak. The window sits in moderate inversion, where a threshold step and a current-factor step change the current by different amounts, so the fit can tell them apart. A pair with fewer than four points in the window fails the run.

The offset of a pair is the gate difference at equal currents. The tool finds the gate voltage where the pair's mean current has the wanted gm/ID, holds the first finger there and moves the second until it carries the same current, on cubic splines of the logarithm of each current. A first finger with the higher threshold gives a positive offset.

The sigma of each figure over the 4,000 pairs has a standard error of sigma / sqrt(2 (N - 1)), about 1.1%. A geometry's constant is its sigma times sqrt(W L), and an area-law device's constant is the mean over its three geometries.

### Resistors

Each unit is one res_high_po instance, heads included, with its body terminal at 0 V and 1 V across it. Each array is four strings of four units in series, with the strings in parallel, so it has the resistance of one unit. An operating point gives every current, and the relative sigma is the standard deviation of the resistances over their mean.

### Seeds and runs

The kit puts its model cards inside each device's subcircuit, so ngspice copies them for every instance. Parse time grows with the square of the instance count, and memory grows by about 0.42 MB a transistor.

| Transistors in one deck | Parse time | Peak memory |
| --- | --- | --- |
| 2,000 | 10 s | 0.9 GB |
| 4,000 | 23 s | 1.7 GB |
| 8,000 | 92 s | 3.3 GB |

These were scratch runs of nfet_g5v0d10v5 outside the project, on the 8-core machine that made the file. One deck with 4,000 pairs of three geometries, 24,000 transistors, would take about 10 GB and a quarter of an hour of parsing. The tool therefore splits each geometry into four runs of 1,000 pairs, and the arrays into runs of 250 arrays, about 4,000 resistors each. Each run sets its own seed with `.option seed`, numbered upwards from 41001 for the first set and from 52001 for the second, in the order of the run list. Both sets hold 65 runs. The tool runs as many side by side as the cores and the free memory allow, at 1.4 GB a run, the peak of a PMOS run.

## Hand calculation

The hand figures come from the kit's model files under PDK_ROOT, read by `whitefloor.mismatch.kit`. The kit draws one Gaussian threshold shift per instance with a sigma of sw_mm_vth0 / sqrt(l w). A pair differs by sqrt(2) times that.

| Device | Kit constant, one finger | Factor | C_Vt |
| --- | --- | --- | --- |
| nfet_g5v0d10v5 | 8.2 mV um | 1 | 11.60 mV um |
| pfet_g5v0d10v5 | 12.0 mV um | 1 | 16.97 mV um |
| nfet_03v3_nvt | 6.0 mV um | 1.37 (0.26 / w + 0.974) | 14.35, 12.83 and 11.93 mV um at w = 1, 2 and 5 um |

The kit varies no current factor for these devices, so the hand C_beta is zero.

The kit draws threshold mismatch only. The current-factor spread that the fit finds therefore follows the threshold draw and is no second source. The tool never adds C_beta to the offset constant, which comes from the equal-current gate difference of the same pairs and already holds that part.

The res_high_po unit is a head of 345.83 Ohm per unit width over a width of w + 0.155 um, with a draw of 6.3% / sqrt(w), in series with a body of 325 Ohm per square over a length of l + 0.247 um, with a draw of 2.06% / sqrt(w l). At 2.85 x 43 um the head is 115 Ohm with 3.73%, and the body 4933 Ohm with 0.186%. The unit sigma is their weighted sum in quadrature, 0.201%, and an array of 16 units has a quarter of it.

The hand calculation reads the numbers from the kit's files and checks that each subcircuit still holds the expressions it follows. A kit with another expression fails with a message that names it.

## Checks

tests/test_mismatch.py holds the checks. Besides the file's form and error paths, it checks the following.

| Check | Result at 4e2eaad |
| --- | --- |
| every constant against its hand figure, 10% bar | all within, except the eight C_beta rows |
| a C_Vt 12% off the hand figure | fails the comparison |
| each of 86 figures in both seed sets, within two standard errors of their difference | 80 agree |
| the 14 figures from separate samples jointly, chi-square against its 99% quantile | 12.6 against 29.1 |
| a figure raised by 9%, a changed setting, seed or divider unit | each fails with a named message |
| the first pair block and the first array block rerun with their seeds | same sigma as the file to 6 digits |
| the extracted dVt of 200 pairs against the kit's drawn delvto, read per instance | slope 0.996 for nfet_g5v0d10v5 2 x 2 um, 0.999 for pfet_g5v0d10v5 1 x 0.5 um, 1.087 for nfet_03v3_nvt 1 x 0.5 um |
| the equal-current offset of 100 pairs against a loop in ngspice that nulls each pair's current difference | sigmas within 0.07%, every pair within 39 uV, at three gate voltages each for nfet_g5v0d10v5 2 x 2 um and pfet_g5v0d10v5 1 x 0.5 um |
| the fit and the offsets on synthetic pairs with known draws | within 2% and 0.15 mV |

A second run of the generator in a fresh clone of 4e2eaad wrote the same file byte for byte.

## Listed misses

These stand in the tests as expected failures, with their reasons.

| Case | Figure | Reason |
| --- | --- | --- |
| C_beta of every device and native geometry against the hand figure | 0.10 to 0.65 % um against 0 | The kit draws no current-factor mismatch. The fitted dbeta/beta follows dVt with a correlation of -0.87 to -1.00, so it is the part of the threshold draw that the first-order line books as current factor through the model's mobility term. It therefore adds to dVt with the sign of the correlation and not in quadrature. C_os carries it. |
| Seed sets on the 2 x 2 um nfet_g5v0d10v5 pairs, six figures | 5.61 mV and 5.79 mV, 2.08 standard errors apart | One chance miss among the figures from separate samples is expected at two standard errors, and the joint test passes. The eight blocks of that geometry scatter by 2.21%, where independent blocks of 1,000 pairs scatter by 2.24%. The current-factor and offset figures of the same pairs follow. |

The native fingers of 0.5 um length read 8% to 10% above the hand figure, inside the bar. The extracted threshold difference of the 1 x 0.5 um pairs is 1.087 times the kit's drawn one, so the current of that device answers its threshold draw more strongly than its gm does, and its electrical constant lies above the kit's matching constant. The sizing tool uses the Monte Carlo figure of each native geometry.

## Limits

The Monte Carlo runs at tt and 27 C only. Every library section of the kit sets the same mismatch factor. The design review's own decks, which are not in the project, found the same draws at ss_hot, ff_cold, sf and fs and the fitted constant within 0.8% of tt. C_os below a gm/ID of 4 /V, deep in strong inversion, is not in the file, and `offset_constant` refuses it.
