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
| Folding sources, noise | 4 k T (1/R + gamma gm / (1 + gm R)^2) for each of the four sources, over the cell's Gm squared, with gm at gm/ID 10 /V and the source's present current. The top sources are fixed at the tail and a 1 uA cascode current, and the bottom ones carry the rest, up to twice the tail and the cascode current at 0 V. Each resistor R is sized for its source's largest current and drops what the folding node leaves after the device's saturation voltage, read from the tables where gds falls to 2.5% of gm |
| Divider, noise | 4 k T R1' (1 - beta) with R1' of two units and each R2 of 99 units, the unit's resistance from an ngspice run of res_high_po at the corner |
| OTA1, CMDA injector, switches | booked at 100 nV^2/Hz |
| Transconductors, supply | the cell's supply current at ff_cold, twice |
| Summing stage, supply | twice the top folding source's current |
| CMDA shift current | 2 (VDD/2 - shift) / R2, with R2 of 99 units at ff_cold, because the current must move the feedback taps, and the shift of the output common mode toward the input common mode |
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

The folding nodes sit where the cell's rail changes reach their sized limit of 0.07% at the worst of the five sign-off corners, rounded 10 mV toward more headroom, and the tool then holds every bench of the cell there. For the chosen cell that is 2.84 V at the top and 0.73 V at the bottom. Those corners pair ff devices with -40 C only. At ff and 85 C, with 3.3 V and the passives low, both rail rows fail at these folding nodes. There the extracted cell's Gm changes by 0.14% at the top rail and 0.46% at the bottom rail against the 0.1% of gm_rail_gap_top and gm_rail_gap_bottom, and the schematic's by 0.22% and 0.46%. The input pairs' |VGS| is smallest at that crossing, so each pair nears the edge of saturation at its rail. The bottom headroom limit falls there to 0.747 V, 17 mV above the 0.73 V folding node, against 0.991 V at ff_cold. These figures come from `signoff sim signoff/icfia.toml gmcell --corner ff_cold --at temp=85`, with and without `--schematic`, at 9ee2493.

### Chosen point

The point with the most noise margin within 58 uA has the NMOS pair's body at its source, 4 um pairs, a 10.2 uA booking and so a tail of 9 fingers, a unit of 0.9 times 43 um and the output common mode 0.2 V toward the input. These are its lines from `make size` at 5277f22. The transconductor lines were taken with the cell at the input folding nodes of 2.9 V and 0.4 V; at 2.84 V the cell reads 461 nV^2/Hz.

| Source at ss_hot, 3.3 V | nV^2/Hz |
| --- | --- |
| Transconductor on the input port | 472 |
| Transconductor on the feedback port | 472 |
| Summing-stage folding sources, referred to the input, with 0.21 V and 0.45 V of degeneration | 895 |
| Divider, R1' | 209 |
| OTA1, CMDA injector, switches (booked) | 100 |
| Total | 2149, so 46.35 nV/rtHz |

| Part at ff_cold | uA |
| --- | --- |
| Two transconductors with their IBP branches | 19.49 |
| Summing-stage folding sources | 19.61 |
| OTA1 input stage (booked) | 2.00 |
| Class-AB Miller output stage (booked) | 4.00 |
| CMFB (booked) | 1.50 |
| CMDA amplifier (booked) | 1.50 |
| CMDA shift current | 7.76 |
| Bias (booked) | 1.50 |
| Clock block (booked) | 0.50 |
| Total | 57.85 |

No point reaches the noise row of 40 nV/rtHz, let alone the 36 nV/rtHz of the 10% margin. These are the three attempts that came nearest, from the same run.

| Attempt | Levers | Result |
| --- | --- | --- |
| 1, chosen | body at source, 4 um pairs, 10.2 uA, unit 0.9, shift 0.2 V | 46.35 nV/rtHz at 57.85 uA |
| 2 | body at source, 4 um pairs, 9.2 uA (tail of 8), unit 0.6, shift 0.2 V | 48.08 nV/rtHz at 57.66 uA |
| 3 | body at VSS, 4 um pairs, 10.2 uA | refused, the top rail change at 309% of its sized limit |

The 11.2 uA booking already draws at least 59.8 uA at any unit length, so more tail is out of reach. The folding sources give 42% of the total. At 3.3 V the top folding node can sit no lower than 2.84 V before the top rail change passes its sized limit, and the source's device needs 0.25 V, which leaves 0.21 V across a resistor that carries 10.2 uA. Its 4kT/R is fixed whatever the current, and the bottom resistors, sized for twice the tail at 0 V, add theirs at every common mode. The two transconductors give 44%, with the NMOS pair at gm/ID of about 15.4 /V and the kit's channel noise of the 4 um fingers close to 2qI. The row noise_floor therefore stays in signoff/pending with this figure, and the summing stage needs another scheme, for example folding sources switched with the pairs, before the noise table can close. The first form of the model, which gave the folding sources 4kT I/V_deg at the headroom limits and a fixed 0.15 V of saturation, read 39.16 nV/rtHz at the same point; the review of the resize showed why that was too low (findings P6 to P8 of the project's review table).

The gate capacitance of one input is 9.2 pF to 9.6 pF at 3.3 V, of which the idle PMOS pair in accumulation takes about 6 pF. The tap pole then costs 20.5 degrees at ff_cold against the 5 degrees that the plan allows. The offset rule sets the PMOS pair's area and the 1/f rule the NMOS pair's, so no size meets all three. `make size` prints both shortfalls and writes them into design.json. The loop bench measures the phase margin that results.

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

The first length at which both pairs keep every rule and target is taken, and the amplifier model then picks the unit length and output shift. At 4 um the pairs take 24 fingers a side: the NMOS pair for its 1/f corner of 4.47 kHz at ff_cold, and the PMOS pair for the Gm match, above the 16 fingers of its offset rule. `make size` took 6 min 43 s on two cores at 5277f22.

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

Sign-off's cell benches measure the extracted cell at every corner, and the table below puts the tool's prediction in design.json beside them. The figures come from `signoff run signoff/icfia.toml` at 8c124e1, with the folding nodes at 2.9 V and 0.4 V. At 2.84 V and 0.73 V (5277f22) sign-off reads at most 460.2 nV^2/Hz, 4469 Hz and 9.832 uA, and top and bottom rail changes of at most 0.066% and 0.055%. Noise and 1/f corner are at 3.3 V, where both are largest, and the supply current is the largest of the three common modes.

| Corner | White noise, tool and sign-off (nV^2/Hz) | 1/f corner, tool and sign-off (Hz) | Supply, tool and sign-off (uA) | Top headroom, tool and sign-off (V) | Bottom headroom, tool and sign-off (V) |
| --- | --- | --- | --- | --- | --- |
| tt | 339.2, 339.0 | 3441, 3470 | 9.785, 9.787 | 2.666, 2.666 | 0.900, 0.903 |
| ss_hot | 471.8, 471.6 | 2865, 2894 | 9.803, 9.806 | 2.752, 2.753 | 0.829, 0.831 |
| ff_cold | 208.3, 209.7 | 4473, 4449 | 9.743, 9.744 | 2.570, 2.566 | 0.989, 0.991 |
| sf | 336.7, 336.1 | 3439, 3475 | 9.731, 9.732 | 2.714, 2.712 | 0.984, 0.984 |
| fs | 341.4, 341.3 | 3440, 3464 | 9.831, 9.832 | 2.618, 2.619 | 0.822, 0.819 |

The noise agrees within 0.7%, the 1/f corner within 1.1%, the supply current within 0.03% and the headroom limits within 4 mV. `make prediction` compares the same cell's Gm, supply, rail changes and white noise with the tool. It was not run on the resized extracted cell. tests/test_icfia_size.py runs it on the schematic at every corner, where the top rail change at ss_hot reads 0.005% in the tool and 0.033% in ngspice, 0.028 points apart against the 0.02 bar, a listed miss.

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

These figures are of the cell before the resize. The file was written again for the resized cell at 5277f22 with `taskset -c 0-6 make offset-monte-carlo WORKERS=7`, 2290 blocks in 61 min on seven cores. There the NMOS pair reads 0.2622 mV to 0.2682 mV against a predicted 0.2642 mV and the PMOS pair 0.3830 mV to 0.3969 mV against 0.3953 mV, and all 40 comparisons pass. All 40 comparisons of the earlier cell agree within 3.0% against the bar of 10%, and each Monte Carlo figure has a standard error of about 1.1%. The input pairs work at gm/ID 15.5 /V to 23.7 /V, above the 15 /V top of the offset constants, where the prediction holds C_os at its 15 /V value. The mirrors show a systematic offset of -0.7 mV to -1.1 mV and +1.9 mV to +2.7 mV, because their two sides sit at different drain voltages, which the sigma does not include.

## Hand calculation of Gm

The transconductance of one pair alone equals the gm of one of its devices. The hand calculation uses the EKV interpolation

gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC))), with IC = ID / Ispec and Ispec = 2 n (mu Cox) UT^2 W/L,

with n = 1 + gamma / (2 sqrt(2 phiF)) at VSB = 0, because the bodies are tied to the sources. whitefloor/model_cards.py reads the parameters from the library that ngspice loads for the corner. It picks the bin that the finger's W and L select, applies the bin terms P0 + LP/Leff + WP/Weff + PP/(Leff Weff) with the card's own length and width offsets, and scales the mobility by (T/Tnom)^ute. The calculation ignores mobility degradation and short-channel effects, so it is expected to read high. `python3 -m whitefloor.hand build/icfia/design.json --corner tt` prints it, and the sizing step writes each pair's figures into design.json.

`make pairs` compares each pair alone at its rail, the NMOS pair at 3.3 V and the PMOS pair at 0 V, at half the simulated tail, against the cell's .ac Gm at that common mode, with a bar of 15%. The figures below come from `make pairs` at cd3f189 on the cell before the resize, 12 fingers of 5 x 1 um a side. On the resized cell the cell test reads the NMOS pair 21.5% and the PMOS pair 20.8% below the hand figure at tt, and 21.6% and 19.3% at ss_hot, all listed misses.

| Corner | NMOS pair at 3.3 V, simulated and hand (uS) | Error | PMOS pair at 0 V, simulated and hand (uS) | Error |
| --- | --- | --- | --- | --- |
| tt | 82.37, 96.83 | -14.93% | 83.13, 90.30 | -7.94% |
| ss_hot | 69.18, 81.55 | -15.17% | 71.41, 76.64 | -6.82% |
| ff_cold | 105.45, 122.62 | -14.00% | 101.80, 113.49 | -10.31% |
| sf | 81.98, 96.44 | -15.00% | 82.73, 90.06 | -8.13% |
| fs | 82.70, 97.18 | -14.89% | 83.51, 90.54 | -7.76% |

With the bin terms the PMOS error fell from 20.2% to 7.9% at tt. The NMOS pair reads about 15% high whether or not its drains have headroom, and the cause is not found. The EKV slope from k1 leaves out the kit's nfactor and interface terms, which the weakly inverted 20 x 4 um pairs feel most. The mean of both pairs at 1.65 V stays as a looser check, and reads 22.8% high at tt on the resized cell, also a listed miss.

## Operating range

The PMOS pair works while its source, one |VGS| above the input, stays at least the tail's saturation voltage below VDD, which holds up to about 2.0 V of common mode. The NMOS pair works from about 1.1 V, where its source is high enough for the mirror to stay saturated. The switch reference of 1.65 V places the handover inside that overlap, so one pair always carries the full tail. With the folding nodes at 2.84 V and 0.73 V, the NMOS pair at 3.3 V and the PMOS pair at 0 V work near the edge of saturation, which the table model carries.

## Cell bench

The characterisation benches and the sign-off bench of icfia_gm hold the cell at one operating point, written under `bench` in design/icfia_gm.yaml and passed through design.json. The file's folding nodes of 2.9 V and 0.4 V are starting values only, and `make size` writes the sized folding nodes into design.json in their place. Every deck is rendered from design.json and from the port list of the cell.

| Node | Held at | Stands for |
| --- | --- | --- |
| ONP, ONN | 2.84 V | the PMOS folding nodes of the summing stage |
| OPP, OPN | 0.73 V | the NMOS folding nodes of the summing stage |
| IBP | 1 uA drawn out of the pin | the bias block |
| VREF | 1.65 V | the switch reference |
| INP, INN | common mode plus and minus 0.25 mV | a 0.5 mV differential step either side of zero |

Sign-off runs two benches of the cell on the extracted netlist. The gmcell bench, benches/icfia_gm_ports.sp.j2, sweeps the common mode at each corner. The cell bench, benches/icfia_gm_cell.sp.j2, runs at each corner and at 0 V, 1.65 V and 3.3 V, and with 20 mismatch samples at tt for the offset row.

| Row | Figure | Limit | Where it comes from |
| --- | --- | --- | --- |
| gm_noise | white noise, from .noise at 100 kHz and 316 kHz with a 1/f correction | at most 480 nV^2/Hz | each transconductor's line in the amplifier model |
| gm_flicker_corner | frequency where the noise is twice the white figure | at most 5000 Hz | f_chop/10 |
| gm_supply | current from VDD with the IBP branch | at most 9.9 uA | each transconductor's supply line in the amplifier model, at every corner |
| gm_offset | input offset, found by chord steps with the small-signal Gm, every sample | at most 1.5 mV | three times the 0.5 mV one sigma of the offset rule |
| gm_headroom_top, gm_headroom_bottom (stretch) | the headroom limits of the table model | at most 2.9 V, at least 0.4 V | the folding nodes where the benches hold the drains |
| gm_large_signal_25mv, gm_large_signal_100mv (stretch) | chord Gm at the end of each gain's input range, against the small-signal Gm | at least 90%, at least 50% | the input ranges of the port table |

Sign-off at 8c124e1 meets every row. The largest offset of the 20 samples is 0.531 mV, at 0 V. The chord Gm is 97.1% to 98.8% of the small-signal Gm at 25 mV and 69.6% to 83.8% at 100 mV, lowest at ff_cold and 3.3 V. A tenth tail finger, planted as the fault tail_finger, raises the supply current past the gm_supply row at every corner.

## Gm against common mode

The gmcell bench takes Gm from .ac at every 10 mV of common mode from 0 V to 3.3 V, at ngspice's default tolerances, because the idle pair's common source floats and single .dc points at tight tolerances can converge to false values. Its rows gm_rail_gap_top and gm_rail_gap_bottom hold the Gm change for a 50 mV gap between the port common modes at either rail below the 0.1% that the gain budget gives that term. Its stretch rows print the change for the 0.33 V gap of gain 5 and the largest 10 mV step. The figures below come from `signoff run signoff/icfia.toml` at 8c124e1 on the extracted resized cell.

| Corner | Top rail, 50 mV | Bottom rail, 50 mV | Top rail, 0.33 V | Handover step |
| --- | --- | --- | --- | --- |
| tt | 0.021% | 0.023% | 0.177% | 0.060% |
| ss_hot | 0.004% | 0.019% | 0.113% | 0.098% |
| ff_cold | 0.033% | 0.028% | 0.221% | 0.337% |
| sf | 0.016% | 0.025% | 0.166% | 0.063% |
| fs | 0.026% | 0.022% | 0.182% | 0.057% |

The tail cascode brought the bottom rail change from 0.053% at ff_cold on the earlier cell to 0.028%. `make gm`, which draws doc/icfia_gm_gm.png, takes its Gm the same way and checks it against a .dc central difference at 0.5 V and 3.0 V. Its plot was drawn on the cell before the resize and was not drawn again.
