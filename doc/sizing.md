# Sizing of icfia_gm

This note describes the rail-to-rail transconductor icfia_gm and how the sizing tool sizes it from the gm/ID tables. You give the tool its targets and fixed choices in design/icfia_gm.yaml. `make size` runs `whitefloor.icfia.size`, which writes build/icfia/design.json, and the netlist, the sign-off benches and the layout are all generated from that file. The tool sets the finger counts of both pairs and of the tail, and the length of the tail, its bias diode and the switch mirror. The pair length, the finger widths and the finger counts of the switch and the mirror are fixed inputs.

## Circuit

The cell has two input pairs that share one tail current. A PMOS tail, mirrored from a bias diode that takes 1 uA through IBP, feeds the PMOS pair. A PMOS current switch, with its gate at VREF, sits beside the PMOS pair on the same common source. When the input common mode rises towards VREF, the switch takes the tail current away from the PMOS pair and sends it into a 1:1 NMOS mirror, whose output is the tail of the NMOS pair. One pair or the other therefore carries the whole tail at every common mode, and the sum of their transconductances stays nearly constant.

| Port | Direction | Use |
| --- | --- | --- |
| VDD, VSS | supply | 3.3 V and ground |
| INP, INN | input | gates of both pairs |
| ONP, ONN | output | NMOS pair drains, to the PMOS folding nodes of the summing stage |
| OPP, OPN | output | PMOS pair drains, to the NMOS folding nodes of the summing stage |
| IBP | bias | bias diode, 1 uA drawn out of the pin by the bias block |
| VREF | bias | switch reference, 1.65 V |

Both input pairs have their bodies tied to their common source. The NMOS pair sits in an isolated p-well over deep n-well, and the PMOS pair and the switch share an n-well on their common source. With the bodies at the rails, the transconductance would follow the common mode through the body effect, and at gain 5 the feedback port can sit 0.33 V from the input port at a rail (see the project's design review). Tying the bodies removes that term at the cost of a higher slope factor and so more noise.

## Design equations

whitefloor/equations.py holds the equations that the tool and its checks share, in SI units. Each is compared with a hand calculation in tests/test_equations.py.

| Function | Equation |
| --- | --- |
| `transconductance` | gm = (gm/ID) ID |
| `thermal_current_noise` | 4 k T gamma gm, with `thesis_gamma` = (2/3)(1 + gmb/gm) as the form of section 1.3.3 of the reference thesis |
| `pair_input_noise` | 8 k T gamma / gm for both devices of a pair, referred to the input |
| `flicker_current_noise` | Nf gm^2 / (W L f), the form of section 1.3.3 of the reference thesis, with the tables' exponent about 1 kHz |
| `flicker_corner_hz` | the frequency where flicker and thermal noise of one device are equal |
| `noise_efficiency_factor` | NEF as section 1.1 of the reference thesis defines it |
| `offset_sigma` | C_os / sqrt(n W L) for n fingers a side, and C_os sqrt((1/(n_a W L) + 1/(n_b W L)) / 2) for a ratioed mirror |

## Table model of the cell

`whitefloor.icfia.gm_cell` solves the cell at one corner and input common mode from the tables alone. It finds the bias diode's voltage at the bias current, shares the tail between the PMOS pair and the current switch at the PMOS common source, balances the switch mirror against the NMOS pair at the NMOS common source, and reads every device at its own VGS and VDS. Currents are the drain pin currents of the tables. Gm is the gm of one side of each pair added, the supply current is the tail and the bias diode's branch, and the white noise is the thermal noise of both pairs referred to the input. The folding nodes and VREF are held where the cell bench holds them.

## Targets

| Target | Value | Where it comes from |
| --- | --- | --- |
| White noise of one transconductor at ss_hot and 3.3 V | at most 510 nV^2/Hz | the noise row of 40 nV/rtHz, less the plan's estimates of the other lines (folding sources 250, divider 230, OTA1, CMDA and switches 100 nV^2/Hz), shared by the two transconductors |
| Supply current at ff_cold, at 0 V, 1.65 V and 3.3 V | at most 10.2 uA | the booking of each transconductor with its IBP branch in the plan's supply table |
| Gm change for a 50 mV gap at either rail, every corner | at most 70% of the 0.1% of the rows gm_rail_gap_top and gm_rail_gap_bottom | the rows of the sign-off bench, with 30% left for the model, which read the first cell's rail changes 9% to 24% low |
| Gm of the PMOS pair at 0 V against the NMOS pair at 3.3 V | equal at tt | the step of Gm at the pair handover |

The noise target is a share without margin. Closing the noise row with 10% margin needs the levers of the plan (bodies at VSS, lower R1', larger tails, folding degeneration), which this procedure does not weigh yet.

The noise share is met with the kit's noise model, which sign-off also uses. In weak inversion that model gives the NMOS pair less channel noise than the shot noise 2qI of its current, and the review of the sized cell measured 0.6 to 0.8 of it at ss_hot on a single finger. The wider pair gains only through that, because its gm/ID stays at 15.4 /V to 15.5 /V. The tool therefore also prints the noise with each pair side's channel noise held at 2qI or more. At ss_hot and 3.3 V the sized cell gives 487 nV^2/Hz with the kit's model and 598 nV^2/Hz with that floor, and the review found no width of the pair that brings the floored figure under the share.

## Procedure

The pair length of 1 um and every finger width of 5 um are fixed in the inputs, because the flicker and offset rules that will set the pair length are not part of the procedure yet. The tool tries the lengths 0.5, 1, 2 and 4 um for the tail, its bias diode and the switch mirror, shortest first. At each length it repeats three steps until the finger counts settle.

1. The tail takes the most fingers whose supply current at ff_cold stays within 10.2 uA at all three common modes.
2. The NMOS pair width that meets the noise share is solved with `scipy.optimize.brentq` over a continuous finger count, and rounded up to a multiple of four, because the layout draws the pairs as ABBA rows of two-finger units.
3. The PMOS pair width whose Gm at 0 V equals the NMOS pair's at 3.3 V is solved the same way. The tool takes the nearer multiple of four that keeps both rail targets at every corner, and smaller pairs after it, because a narrower PMOS pair runs with more drain-source voltage at the bottom rail.

The first length at which a PMOS pair keeps the rail targets is taken. These are the attempts of `make size` at 755f91f.

| Length (um) | Tail fingers | Supply at ff_cold (uA) | NMOS fingers, solved and taken | Noise at ss_hot (nV^2/Hz) | PMOS fingers, solved | Outcome |
| --- | --- | --- | --- | --- | --- | --- |
| 0.5 | 5 | 9.90 | 7.7, 8 | 505 | above 64 | top rail change 26 times its sized limit |
| 1 | 8 | 9.71 | 16.3, 20 | 493 | 5.8 | top rail change 2.4 times its sized limit |
| 2 | 8 | 9.50 | 17.2, 20 | 498 | 6.5 | top rail change 1.01 times its sized limit |
| 4 | 9 | 10.19 | 9.7, 12 | 487 | 11.1 | 12 fingers keep the rails at 91% of their sized limit |

At short lengths the tail and mirror carry more current per finger, so fewer tail fingers fit the booking and the NMOS pair must grow to meet the noise share. The mirror's output conductance then moves the NMOS tail, and with it Gm, too much when the common mode moves by 50 mV at the top rail.

## Devices

All devices are 5 V thick-oxide devices, drawn as single fingers with nf = 1. The tail current is 9 uA nominal.

| Group | Device | Finger W x L (um) | Fingers | Set by |
| --- | --- | --- | --- | --- |
| NMOS pair | nfet_g5v0d10v5 | 5 x 1 | 12 per side, 2 dummies | noise share |
| PMOS pair | pfet_g5v0d10v5 | 5 x 1 | 12 per side, 2 dummies | Gm match and rail targets |
| PMOS tail | pfet_g5v0d10v5 | 5 x 4 | 9 | supply booking and rail targets |
| Bias diode | pfet_g5v0d10v5 | 5 x 4 | 1 | inputs, length with the tail |
| Current switch | pfet_g5v0d10v5 | 5 x 1 | 4 | inputs |
| Switch mirror | nfet_g5v0d10v5 | 5 x 4 | 3 diode, 3 output | inputs, length with the tail |

Against the hand-sized first cell, the NMOS pair grew from 8 to 12 fingers a side. Every other size came out as before.

## Prediction against ngspice

`make prediction` simulates the extracted cell at every corner with benches/icfia_gm_prediction.spice.j2. Gm comes from .ac at each common mode, the supply current from the operating point, and the white noise from .noise at 1 kHz with every device's flicker part left out. It compares each figure with what the tool wrote into design.json. The figures below come from its run at 92540af. A rail change is given in percent, and its error in percentage points.

| Corner | Gm at 1.65 V, tool and ngspice (uS) | Supply, tool and ngspice (uA) | Noise at 3.3 V, tool and ngspice (nV^2/Hz) | Top rail change, tool and ngspice | Bottom rail change, tool and ngspice |
| --- | --- | --- | --- | --- | --- |
| tt | 80.93, 81.02 | 10.192, 10.192 | 344.1, 343.9 | 0.021%, 0.027% | 0.037%, 0.043% |
| ss_hot | 69.50, 69.48 | 10.197, 10.198 | 487.1, 487.2 | 0.005%, 0.001% | 0.036%, 0.031% |
| ff_cold | 99.51, 99.62 | 10.188, 10.189 | 210.1, 209.5 | 0.050%, 0.048% | 0.053%, 0.057% |
| sf | 80.54, 80.54 | 10.159, 10.160 | 340.3, 339.1 | 0.008%, 0.005% | 0.064%, 0.053% |
| fs | 81.52, 81.49 | 10.225, 10.226 | 348.0, 346.9 | 0.030%, 0.035% | 0.037%, 0.028% |

Gm agrees within 0.12%, the supply current within 0.01% and the noise within 0.4%, against bars of 3%, 2% and 10%. The rail changes agree within 0.011 points against a bar of 0.02 points. Every target holds on the extracted cell: the noise at ss_hot is 487 nV^2/Hz against the share of 510, the supply current at ff_cold is 10.19 uA against 10.2, and the largest rail change is 0.057%, against the 0.07% that the tool sized to and the 0.1% of the rows. The supply current at fs, 10.23 uA, lies above the booking, which the plan sets at ff_cold only. tests/test_icfia_size.py repeats the comparison on the schematic at tt.

## Agreement with ngspice

`make agreement` runs `whitefloor.agreement.check`. It simulates an operating point of the schematic netlist at every corner and at 0 V, 1.65 V and 3.3 V of common mode, with the cell held as its bench holds it. For every finger it looks up the terminal voltages in that corner's table and compares the drain pin current with the table's `id_terminal` and gm with the table's `gm`. A finger that carries less than 10 nA is listed as excluded, and a conducting finger with less than 50 mV across it would be compared on gds. The bar is 10%. The run at 755f91f compared 146 fingers and excluded 70 at each corner. The excluded ones carry at most 3.7 pA: the idle pair and the switch branch at 0 V, the idle PMOS pair at 3.3 V, and the dummies everywhere.

| Corner | Worst ID error | Worst gm error |
| --- | --- | --- |
| tt | 0.41% | 0.59% |
| ss_hot | 0.28% | 0.41% |
| ff_cold | 0.48% | 0.78% |
| sf | 0.36% | 0.59% |
| fs | 0.36% | 0.59% |

`make agreement` also compares the predicted offset sigma of each matched pair with a Monte Carlo of 4,000 copies of that pair at its operating point, under each of two seed sets, at every corner. The prediction is C_os at the pair's gm/ID from the table, over the square root of its gate area (see the note Mismatch constants). Each copy holds every terminal of the pair at the cell's operating point and nulls the current difference with a loop on the gate of side B. The Monte Carlo takes about 4.6 CPU hours, so `make offset-monte-carlo` writes it into data/offset_monte_carlo.toml, which is committed, and runs again only the blocks that a change makes stale (see the note Offset Monte Carlo). `make agreement` fails unless every block of the file is current, which means made from the installed models and the same deck, for the same pairs and operating points within 1 mV, with the same seeds and copy counts. It names the stale blocks, and it reruns the file's last block under its seed. The file was written again at 574837f from the code of 0d21435, because the digest of each deck and the new seed ranges made every block stale. The comparison below is from `make agreement` at 574837f.

| Pair | Sides | Common mode | Predicted sigma (mV) | Monte Carlo, 20 figures (mV) | Worst difference |
| --- | --- | --- | --- | --- | --- |
| NMOS input pair | 12 and 12 fingers of 5 x 1 um | 3.3 V | 1.495 | 1.475 to 1.532 | -2.4% |
| PMOS input pair | 12 and 12 fingers of 5 x 1 um | 0 V | 2.236 | 2.172 to 2.265 | +3.0% |
| Switch mirror | 3 diode and 3 output fingers of 5 x 4 um | 3.3 V | 1.498 to 1.505 | 1.500 to 1.529 | -1.8% |
| Tail mirror | 1 diode and 9 tail fingers of 5 x 4 um | 0 V | 2.911 to 2.929 | 2.876 to 2.976 | -1.6% |

All 40 comparisons agree within 3.0% against the bar of 10%, and each Monte Carlo figure has a standard error of about 1.1%. The input pairs work at gm/ID 15.5 /V to 23.7 /V, above the 15 /V top of the offset constants, where the prediction holds C_os at its 15 /V value. The mirrors show a systematic offset of -0.7 mV to -1.1 mV and +1.9 mV to +2.7 mV, because their two sides sit at different drain voltages, which the sigma does not include.

## Hand calculation of Gm

The transconductance of the cell is the differential output current per differential input voltage, which for one pair alone equals the gm of one of its devices. The hand calculation uses the EKV interpolation

gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC))), with IC = ID / Ispec and Ispec = 2 n (mu Cox) UT^2 W/L,

at ID = 4.5 uA, half the tail. The slope factor comes from the body-effect coefficient, n = 1 + gamma / (2 sqrt(2 phiF)), at VSB = 0 because the bodies are tied to the sources. The kit's model cards for the 5 um by 1 um bin give gamma (k1), the oxide thickness (toxe), the low-field mobility (u0) and the channel doping (ndep), and the mobility falls with temperature as (T/300 K)^-1.5. The calculation ignores the process shift of mobility at the ss corner, mobility degradation and short-channel effects, so it is expected to read high. `python3 -m whitefloor.hand build/icfia/design.json` prints it, and the sizing step writes the two results into design.json.

| Quantity | NMOS tt | PMOS tt | NMOS ss_hot | PMOS ss_hot |
| --- | --- | --- | --- | --- |
| n | 1.48 | 1.30 | 1.50 | 1.31 |
| mu Cox (uA/V^2) | 111 | 88 | 85 | 67 |
| W/L per side | 60 | 60 | 60 | 60 |
| Ispec (uA) | 13.2 | 9.2 | 14.6 | 10.1 |
| IC | 0.34 | 0.49 | 0.31 | 0.45 |
| gm/ID (1/V) | 20.6 | 21.8 | 17.4 | 18.5 |
| gm at 4.5 uA (uS) | 92.9 | 98.3 | 78.2 | 83.2 |

At 1.65 V common mode the current switch is handing the tail from one pair to the other. The hand value there is the mean of the two pairs' gm, 95.6 uS at tt and 80.7 uS at ss_hot. The cell test compares the extracted netlist against them within 15%. On the resized cell the simulated Gm lies 15.25% below the hand value at tt, so that case is a listed miss, and 13.9% below at ss_hot. The mean of two pairs at half the tail each is a poor model of the handover, where the table model puts 3.8 uA in the PMOS side and 0.6 uA in the NMOS side. The per-pair comparison that replaces it is still open in signoff/pending.

## Operating range

The PMOS pair works while its source, one |VGS| above the input, stays at least the tail's saturation voltage below VDD, which holds up to about 2.0 V of common mode. The NMOS pair works from about 1.1 V, where its source is high enough for the mirror to stay saturated. The switch reference of 1.65 V places the handover inside that overlap, so one pair always carries the full tail. At 3.3 V the NMOS pair's drains sit about 0.35 V above its source, near the edge of saturation, which the table model carries.

## Cell bench

The characterisation benches and the sign-off bench of icfia_gm hold the cell at one operating point, written once under `bench` in design/icfia_gm.yaml and passed through design.json. Every deck is rendered from it and from the port list of the same file.

| Node | Held at | Stands for |
| --- | --- | --- |
| ONP, ONN | 2.9 V | the PMOS folding nodes of the summing stage |
| OPP, OPN | 0.4 V | the NMOS folding nodes of the summing stage |
| IBP | 1 uA drawn out of the pin | the bias block |
| VREF | 1.65 V | the switch reference |
| INP, INN | common mode plus and minus 0.25 mV | a 0.5 mV differential step either side of zero |

## Gm against common mode

`make gm` simulates the netlist that `signoff extract` writes from the layout, at all five corners of the specification, and writes doc/icfia_gm_gm.png. The figures below and the plot come from `make gm` at 92540af. A rail change is the change of Gm when the common mode moves from the inner point to the rail, and the handover step is the largest change of Gm over one 10 mV step of common mode between 0 V and 3.3 V.

| Corner | Gm at 1.65 V (uS) | Hand (uS) | 3.0 V to 3.3 V | 2.97 V to 3.3 V | 0.33 V to 0 V | Handover step |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 81.0 | 95.6 | +0.22% | +0.24% | +0.39% | 0.18% at 1.70 V |
| ss_hot | 69.5 | 80.7 | +0.13% | +0.15% | +0.32% | 0.10% at 1.86 V |
| ff_cold | 99.6 | none | +0.31% | +0.35% | +0.48% | 0.47% at 1.70 V |
| sf | 80.6 | none | +0.17% | +0.20% | +0.44% | 0.19% at 1.70 V |
| fs | 81.5 | none | +0.24% | +0.27% | +0.33% | 0.17% at 1.70 V |

A .ac run at 0.5 V and 3.0 V gives the same Gm as the .dc central difference within 0.001% at every corner. Against the hand-sized cell at 7aad59a, the wider NMOS pair raised the change from 3.0 V to 3.3 V at tt from 0.15% to 0.22% and lowered the handover step at tt from 0.21% to 0.18%.

Sign-off runs the bench that make renders from benches/icfia_gm_ports.sp.j2 on the same extracted netlist at every corner. Its rows gm_rail_gap_top and gm_rail_gap_bottom hold the Gm change for a 50 mV gap between the port common modes at either rail below the 0.1% that the gain budget gives that term. Its stretch rows print the change for the 0.33 V gap of gain 5 and the largest 10 mV step. `make signoff` at b0f4d5a read at most 0.048% at the top rail and 0.058% at the bottom rail, both at ff_cold. Its stretch rows read at most 0.35% and 0.48% for the gain-5 gaps at the top and bottom rail and 0.47% for the handover step, all at ff_cold and all below their 0.5%.
