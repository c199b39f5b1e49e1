# Sizing of icfia_gm

This note describes the rail-to-rail transconductor icfia_gm, how the sizing tool weighs the noise and supply of the whole amplifier to choose its operating point, and how it sizes the cell there from the gm/ID tables. You give the tool the cell's fixed choices in design/icfia_gm.yaml and the amplifier's bookings and levers in design/icfia_amplifier.yaml. `make size` runs `whitefloor.icfia.size`, which writes build/icfia/design.json, and the netlist, the sign-off benches and the layout are all generated from that file. The tool sets the length and finger counts of both pairs, the body connection of the NMOS pair, the tail's finger count, and the length of the tail, its bias diode and the switch mirror. The finger widths and the finger counts of the switch, the tail cascode and the mirror are fixed inputs.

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

The tail drives the PMOS common source through a cascode whose gate sits at VREF, beside the current switch. The cascode holds the tail's drain about 0.4 V below VDD, so the tail current no longer follows the common source at the bottom rail. Without it, the tail's output conductance moved Gm by 0.08% to 0.12% over the 50 mV gap at the bottom rail once the PMOS pair had grown to the offset rule, against the 0.1% of the row gm_rail_gap_bottom. Near the handover the cascode leaves saturation, where the switch already carries most of the tail.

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

`whitefloor.icfia.gm_cell` solves the cell at one corner and input common mode from the tables alone. It finds the bias diode's voltage at the bias current, solves the node between the tail and its cascode, shares the tail between the PMOS pair and the current switch at the PMOS common source, balances the switch mirror against the NMOS pair at the NMOS common source, and reads every device at its own VGS, VDS and VSB. Currents are the drain pin currents of the tables. Gm is the gm of one side of each pair added, the supply current is the tail and the bias diode's branch, and the white noise is the thermal noise of both pairs referred to the input. The model also gives the input-referred 1/f corner of the cell (the frequency where both pairs' flicker noise equals their white noise), the gate capacitance of one input with both pairs' sides, and the two folding-node headroom limits: the lowest NMOS-pair drain voltage at 3.3 V and the highest PMOS-pair drain voltage at 0 V at which Gm is still within 1% of its value with the drains 0.1 V from the far rail. The folding nodes and VREF are held where the cell bench holds them.

## Noise and supply of the amplifier

`whitefloor.icfia.amplifier` adds the lines of the plan's noise table at ss_hot and of its supply table at ff_cold, at 0 V, 1.65 V and 3.3 V of input common mode, and takes the worst common mode of each. The transconductor lines come from the table model of the sized cell. The other cells are not built yet, so their lines follow the inputs in design/icfia_amplifier.yaml, and each becomes the allocation that its cell must meet.

| Line | How the model takes it |
| --- | --- |
| Transconductors, noise | the cell's white noise, once for the input port and once for the feedback port |
| Folding sources, noise | 4 k T (I / V_deg)(1 + gamma / (gm/ID x V_deg)) for each of the four sources, over the cell's Gm squared. The sources on the working pair's rail carry the tail and a 1 uA cascode current, the others the cascode current. V_deg is what the cell's headroom limit leaves after 0.15 V for the source's device |
| Divider, noise | 4 k T R1' (1 - beta) with R1' of two units and each R2 of 99 units, the unit's resistance from an ngspice run of res_high_po at the corner |
| OTA1, CMDA injector, switches | booked at 100 nV^2/Hz |
| Transconductors, supply | the cell's supply current at ff_cold, twice |
| Summing stage, supply | twice the top folding source's current |
| CMDA shift current | 2 (VDD/2 - shift) / R_half, with R_half of 100 units at ff_cold and the shift of the output common mode toward the input common mode |
| OTA1, output stage, CMFB, CMDA amplifier, bias, clock | booked as the plan books them |

The output common mode may move at most 0.2 V toward the input common mode, because each output swings 1.25 V at the gain-100 full scale and must stay 0.2 V from a rail. The model also gives the phase that the gain-5 feedback tap's pole costs at the loop crossover. The tap sees R2 beside half of R1', 80 units beside 20, and the cell's input capacitance at its worst common mode. C_M sets the gain-100 bandwidth to 4 kHz at tt, so the gain-5 loop crosses over at 80 kHz scaled by the corner's Gm.

### Levers

The tool weighs the plan's levers together. It sizes a cell for each body connection, pair length and supply booking, and then tries every unit length and output shift for that cell.

| Lever | Values tried | Gain | Cost |
| --- | --- | --- | --- |
| NMOS pair body | at its source, at VSS | 12% less transconductor noise with the body at VSS, and 0.6 V more headroom at the top folding node | the top rail change rises to 0.225% at ff_cold, three times its sized limit |
| Pair length | 2 um, 4 um | longer pairs meet the 1/f rule with less area | 2 um pairs need more than 64 fingers a side |
| Cell supply booking | 9.2 uA to 12.2 uA | tail current, so transconductor and folding lines fall | about 2 uA of amplifier supply for each uA of tail |
| Unit length | 0.5 to 1.2 times 43 um | divider noise falls with R1' | shift current rises as 1/R1' |
| Output shift | 0 V to 0.2 V | shift current falls | output swing, within the full scale |

Folding degeneration is taken as large as the headroom limits allow, because more of it only lowers the folding line.

### Chosen point

The point with the most noise margin within 58 uA has the NMOS pair's body at its source, 4 um pairs, a 10.2 uA booking and so a tail of 9 fingers, a unit of 0.9 times 43 um and the output common mode 0.2 V toward the input. These are its lines from `make size` at cd46b39.

| Source at ss_hot, 3.3 V | nV^2/Hz |
| --- | --- |
| Transconductor on the input port | 472 |
| Transconductor on the feedback port | 472 |
| Summing-stage folding sources, referred to the input, with 0.40 V of degeneration | 280 |
| Divider, R1' | 209 |
| OTA1, CMDA injector, switches (booked) | 100 |
| Total | 1533, so 39.16 nV/rtHz |

| Part at ff_cold | uA |
| --- | --- |
| Two transconductors with their IBP branches | 19.49 |
| Summing-stage folding sources | 19.61 |
| OTA1 input stage (booked) | 2.00 |
| Class-AB Miller output stage (booked) | 4.00 |
| CMFB (booked) | 1.50 |
| CMDA amplifier (booked) | 1.50 |
| CMDA shift current | 7.68 |
| Bias (booked) | 1.50 |
| Clock block (booked) | 0.50 |
| Total | 57.78 |

No point reaches the 36 nV/rtHz of the 10% margin. These are the three attempts that came nearest, from the same run.

| Attempt | Levers | Result |
| --- | --- | --- |
| 1, chosen | body at source, 4 um pairs, 10.2 uA, unit 0.9, shift 0.2 V | 39.16 nV/rtHz at 57.78 uA |
| 2 | body at source, 4 um pairs, 9.2 uA (tail of 8), unit 0.6, shift 0.15 V | 40.13 nV/rtHz at 57.94 uA |
| 3 | body at VSS, 4 um pairs, 9.2 uA | refused, the top rail change at 322% of its sized limit |

The 11.2 uA booking already draws at least 59.8 uA at any unit length, so more tail is out of reach. The two transconductors give 62% of the total. With the bodies tied, the NMOS pair stays at gm/ID of about 15.4 /V, and the kit's channel noise of the 4 um fingers is close to 2qI. The folding line is held by the 0.40 V of degeneration that the top headroom limit of 2.75 V leaves at ss_hot. To reach 36 nV/rtHz the total must fall by 237 nV^2/Hz, which a tail of 11 uA would give only at about 4 uA more supply. The row noise_floor therefore stays in signoff/pending with this figure.

The gate capacitance of one input is 9.2 pF to 9.6 pF at 3.3 V, of which the idle PMOS pair in accumulation takes about 6 pF. The tap pole then costs 20.5 degrees at ff_cold against the 5 degrees that the plan allows. The offset rule sets the PMOS pair's area and the 1/f rule the NMOS pair's, so no size meets all three. The loop bench measures the phase margin that results.

## Rules and targets

| Rule or target | Value | Where it comes from |
| --- | --- | --- |
| 1/f corner of each pair, every corner | at most 90% of 5 kHz | f_chop/10 at f_chop = 50 kHz, with 10% left for the model |
| Offset of each pair at tt | at most 0.5 mV one sigma | the ripple at the OTA1 output, from C_os at the pair's gm/ID |
| Gm change for a 50 mV gap at either rail, every corner | at most 70% of the 0.1% of the rows gm_rail_gap_top and gm_rail_gap_bottom | the rows of the sign-off bench, with 30% left for the model, which read the first cell's rail changes 9% to 24% low |
| Supply current at ff_cold, at 0 V, 1.65 V and 3.3 V | at most the cell's booking | a lever of the amplifier model |
| Gm of the PMOS pair at 0 V against the NMOS pair at 3.3 V | equal at tt | the step of Gm at the pair handover |
| Amplifier supply at ff_cold | at most 58 uA | the supply row's 60 uA, less 2 uA for the lines not built |
| Amplifier noise at ss_hot | least | the noise row's 40 nV/rtHz, with 36 nV/rtHz as the target of 10% margin |

## Procedure

For each body connection, pair length and supply booking, the tool tries the lengths 4, 2, 1 and 0.5 um for the tail, its bias diode and the switch mirror, longest first, because their output resistance sets the rail changes. At each length it repeats these steps until the finger counts settle.

1. The tail takes the most fingers whose supply current at ff_cold stays within the booking at all three common modes. A tail whose amplifier would draw more than 58 uA at any unit length ends the candidate.
2. The NMOS pair takes the fewest fingers, in steps of eight, that keep its 1/f corner at 3.3 V within the rule at every corner and its offset within 0.5 mV. The top rail change is checked here, because the idle PMOS pair cannot move it.
3. The PMOS pair takes the same rules at 0 V for its least size. Above that it takes the width whose Gm at 0 V matches the NMOS pair's at 3.3 V, the nearer multiple of eight that keeps both rail targets at every corner, and smaller pairs after it.

The first length at which both pairs keep every rule and target is taken, and the amplifier model then picks the unit length and output shift. At 4 um the pairs take 24 fingers a side: the NMOS pair for its 1/f corner of 4.47 kHz at ff_cold, and the PMOS pair for the Gm match, above the 16 fingers of its offset rule. `make size` takes 3 min 51 s on two cores.

## Devices

All devices are 5 V thick-oxide devices, drawn as single fingers with nf = 1. The tail current is 9 uA nominal.

| Group | Device | Finger W x L (um) | Fingers | Set by |
| --- | --- | --- | --- | --- |
| NMOS pair | nfet_g5v0d10v5 | 20 x 4 | 24 per side, 2 dummies | 1/f rule |
| PMOS pair | pfet_g5v0d10v5 | 20 x 4 | 24 per side, 2 dummies | Gm match, above the offset rule |
| PMOS tail | pfet_g5v0d10v5 | 5 x 4 | 9 | supply booking |
| Tail cascode | pfet_g5v0d10v5 | 5 x 1 | 4 | inputs |
| Bias diode | pfet_g5v0d10v5 | 5 x 4 | 1 | inputs, length with the tail |
| Current switch | pfet_g5v0d10v5 | 5 x 1 | 4 | inputs |
| Switch mirror | nfet_g5v0d10v5 | 5 x 4 | 3 diode, 3 output | inputs, length with the tail |

The cell has 124 instances, against 72 before the resize. The table model gives these figures of the sized cell.

| Corner | 1/f corner at 3.3 V (Hz) | Input capacitance at 3.3 V (pF) | Top headroom (V) | Bottom headroom (V) | Offset at tt, NMOS and PMOS (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 3441 | 9.44 | 2.666 | 0.900 | 0.264, 0.395 |
| ss_hot | 2865 | 9.19 | 2.752 | 0.829 | |
| ff_cold | 4473 | 9.62 | 2.570 | 0.989 | |
| sf | 3439 | 9.57 | 2.714 | 0.984 | |
| fs | 3440 | 9.13 | 2.618 | 0.822 | |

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
