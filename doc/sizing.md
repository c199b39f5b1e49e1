# Sizing of icfia_gm

This note sizes the rail-to-rail transconductor icfia_gm from the planning budgets, before the sizing tool exists. The parameter file design/icfia_gm.yaml holds every size given here, and both the netlist and the layout are generated from it.

## Circuit

The cell has two input pairs that share one tail current. A PMOS tail of 9 uA, mirrored 9:1 from a bias diode that takes 1 uA through IBP, feeds the PMOS pair. A PMOS current switch, with its gate at VREF, sits beside the PMOS pair on the same common source. When the input common mode rises towards VREF, the switch takes the tail current away from the PMOS pair and sends it into a 1:1 NMOS mirror, whose output is the tail of the NMOS pair. One pair or the other therefore carries the whole tail at every common mode, and the sum of their transconductances stays nearly constant.

| Port | Direction | Use |
| --- | --- | --- |
| VDD, VSS | supply | 3.3 V and ground |
| INP, INN | input | gates of both pairs |
| ONP, ONN | output | NMOS pair drains, to the PMOS folding nodes of the summing stage |
| OPP, OPN | output | PMOS pair drains, to the NMOS folding nodes of the summing stage |
| IBP | bias | bias diode, 1 uA drawn out of the pin by the bias block |
| VREF | bias | switch reference, 1.65 V |

Both input pairs have their bodies tied to their common source. The NMOS pair sits in an isolated p-well over deep n-well, and the PMOS pair and the switch share an n-well on their common source. With the bodies at the rails, the transconductance would follow the common mode through the body effect, and at gain 5 the feedback port can sit 0.33 V from the input port at a rail (see the project's design review). Tying the bodies removes that term at the cost of a higher slope factor and so more noise.

## Devices

All devices are 5 V thick-oxide devices, drawn as single fingers with nf = 1.

| Group | Device | Finger W x L (um) | Fingers | Current per finger |
| --- | --- | --- | --- | --- |
| NMOS pair | nfet_g5v0d10v5 | 5 x 1 | 8 per side, 2 dummies | 0.56 uA |
| PMOS pair | pfet_g5v0d10v5 | 5 x 1 | 12 per side, 2 dummies | 0.38 uA |
| PMOS tail | pfet_g5v0d10v5 | 5 x 4 | 9 | 1 uA |
| Bias diode | pfet_g5v0d10v5 | 5 x 4 | 1 | 1 uA |
| Current switch | pfet_g5v0d10v5 | 5 x 1 | 4 | 2.25 uA when on |
| Switch mirror | nfet_g5v0d10v5 | 5 x 4 | 3 diode, 3 output | 3 uA |

The PMOS pair has 12 fingers per side against the NMOS pair's 8, because the PMOS device has the lower gm/ID at the same current in the kit's models. The extra width brings the two pairs' Gm together at tt and halves the step of Gm across the pair handover. The pair length of 1 um keeps the gate capacitance small, because the chopper removes the flicker noise and offset that a longer gate would reduce. The tail and the mirror use 4 um so that their output conductance moves the tail current, and with it Gm, as little as possible when the common mode moves by 0.33 V. The cell test prints that change.

## Hand calculation of Gm

The transconductance of the cell is the differential output current per differential input voltage, which for one pair alone equals the gm of one of its devices. Each device carries half the tail, ID = 4.5 uA. The hand calculation uses the EKV interpolation

gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC))), with IC = ID / Ispec and Ispec = 2 n (mu Cox) UT^2 W/L.

The slope factor comes from the body-effect coefficient, n = 1 + gamma / (2 sqrt(2 phiF)), at VSB = 0 because the bodies are tied to the sources. The kit's model cards for the 5 um by 1 um bin give gamma (k1), the oxide thickness (toxe), the low-field mobility (u0) and the channel doping (ndep), and the mobility falls with temperature as (T/300 K)^-1.5. The calculation ignores the process shift of mobility at the ss corner, mobility degradation and short-channel effects, so it is expected to read high.

| Quantity | NMOS tt | PMOS tt | NMOS ss_hot | PMOS ss_hot |
| --- | --- | --- | --- | --- |
| Temperature (C) | 27 | 27 | 85 | 85 |
| gamma (V^0.5) | 0.883 | 0.559 | 0.883 | 0.559 |
| 2 phiF (V) | 0.861 | 0.861 | 0.794 | 0.794 |
| n | 1.48 | 1.30 | 1.50 | 1.31 |
| mu Cox (uA/V^2) | 111 | 88 | 85 | 67 |
| W/L per side | 40 | 60 | 40 | 60 |
| Ispec (uA) | 8.8 | 9.2 | 9.7 | 10.1 |
| IC | 0.51 | 0.49 | 0.46 | 0.45 |
| gm/ID (1/V) | 19.1 | 21.8 | 16.1 | 18.5 |
| gm at 4.5 uA (uS) | 85.9 | 98.3 | 72.5 | 83.2 |

At 1.65 V common mode the current switch is handing the tail from one pair to the other, so both pairs carry part of it. The hand value there is the mean of the two pairs' gm, 92.1 uS at tt and 77.9 uS at ss_hot. `python3 -m whitefloor.hand design/icfia_gm.yaml` prints this table from the parameter file. The parameter file holds the two results, a test keeps them equal to what whitefloor.hand computes, and the cell test compares the extracted netlist against them within 15%.

## Operating range

The PMOS pair works while its source, one |VGS| above the input, stays at least the tail's saturation voltage below VDD, which holds up to about 2.0 V of common mode. The NMOS pair works from about 1.1 V, where its source is high enough for the mirror to stay saturated. The switch reference of 1.65 V places the handover inside that overlap, so one pair always carries the full tail. The cell draws the tail and the bias current, about 10 uA, from VDD.

## Cell bench

The characterisation bench and the sign-off bench of icfia_gm hold the cell at one operating point, written once under `bench` in design/icfia_gm.yaml. Both decks are rendered from it and from the port list of the same file.

| Node | Held at | Stands for |
| --- | --- | --- |
| ONP, ONN | 2.9 V | the PMOS folding nodes of the summing stage |
| OPP, OPN | 0.4 V | the NMOS folding nodes of the summing stage |
| IBP | 1 uA drawn out of the pin | the bias block |
| VREF | 1.65 V | the switch reference |
| INP, INN | common mode plus and minus 0.25 mV | a 0.5 mV differential step either side of zero |

## Results

`make gm` simulates the netlist that `signoff extract` writes from the layout, at all five corners of the specification, and writes doc/icfia_gm_gm.png. The figures below and the plot come from `make gm` at commit 7aad59a. The hand calculation covers tt and ss_hot only. A rail change is the change of Gm when the common mode moves from the inner point to the rail, and the handover step is the largest change of Gm over one 10 mV step of common mode between 0 V and 3.3 V.

| Corner | Gm at 1.65 V (uS) | Hand (uS) | 3.0 V to 3.3 V | 2.97 V to 3.3 V | 0.33 V to 0 V | Handover step |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 81.1 | 92.1 | +0.15% | +0.17% | +0.39% | 0.21% at 1.70 V |
| ss_hot | 69.6 | 77.9 | +0.06% | +0.08% | +0.33% | 0.16% at 1.86 V |
| ff_cold | 99.7 | none | +0.25% | +0.28% | +0.48% | 0.50% at 1.69 V |
| sf | 80.6 | none | +0.09% | +0.11% | +0.44% | 0.22% at 1.70 V |
| fs | 81.6 | none | +0.19% | +0.21% | +0.33% | 0.20% at 1.70 V |

The simulated Gm at 1.65 V lies 11.9% below the hand value at tt and 10.7% below at ss_hot, inside the 15% that the cell test allows. The hand calculation reads high, most likely because it leaves out mobility degradation. A .ac run at 0.5 V and 3.0 V gives the same Gm as the .dc central difference within 0.001% at every corner.

The widening of the PMOS pair from 8 to 12 fingers per side cut the handover step at tt from 0.43% to 0.21% and at ff_cold from 0.80% to 0.50%. It raised the bottom-rail change at tt from 0.19% to 0.39%, most likely because the wider PMOS pair needs less gate drive and so has less drain-source voltage at 0 V common mode, with its drains held at 0.4 V by the testbench. The 8-finger figures come from `make gm` at the same commit with the PMOS pair set to 8 fingers per side in the parameter file. The bottom-rail change matters only where the ports sit far apart at the rail, which happens at gain 5.

Sign-off runs the bench that make renders from benches/icfia_gm_ports.sp.j2 on the same extracted netlist at every corner. Its rows gm_rail_gap_top and gm_rail_gap_bottom hold the Gm change for a 50 mV gap between the port common modes at either rail below the 0.1% that the gain budget gives that term. Its stretch rows print the change for the 0.33 V gap of gain 5 and the largest 10 mV step, and they agree with `make gm`. `make signoff` at commit 7aad59a read at most 0.034% at the top rail and 0.058% at the bottom rail, both at ff_cold.
