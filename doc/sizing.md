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
| PMOS pair | pfet_g5v0d10v5 | 5 x 1 | 8 per side, 2 dummies | 0.56 uA |
| PMOS tail | pfet_g5v0d10v5 | 5 x 4 | 9 | 1 uA |
| Bias diode | pfet_g5v0d10v5 | 5 x 4 | 1 | 1 uA |
| Current switch | pfet_g5v0d10v5 | 5 x 1 | 4 | 2.25 uA when on |
| Switch mirror | nfet_g5v0d10v5 | 5 x 4 | 3 diode, 3 output | 3 uA |

The pair length of 1 um keeps the gate capacitance small, because the chopper removes the flicker noise and offset that a longer gate would reduce. The tail and the mirror use 4 um so that their output conductance moves the tail current, and with it Gm, as little as possible when the common mode moves by 0.33 V. The cell test prints that change.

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
| W/L per side | 40 | 40 | 40 | 40 |
| Ispec (uA) | 9.0 | 6.1 | 9.7 | 6.7 |
| IC | 0.51 | 0.74 | 0.46 | 0.67 |
| gm/ID (1/V) | 19.1 | 19.9 | 16.1 | 16.9 |
| gm at 4.5 uA (uS) | 85.9 | 89.6 | 72.5 | 76.1 |

At 1.65 V common mode the current switch is handing the tail from one pair to the other, so both pairs carry part of it. The hand value there is the mean of the two pairs' gm, 87.7 uS at tt and 74.3 uS at ss_hot. The parameter file holds these two values, and the cell test compares the extracted netlist against them within 15%.

## Operating range

The PMOS pair works while its source, one |VGS| above the input, stays at least the tail's saturation voltage below VDD, which holds up to about 2.0 V of common mode. The NMOS pair works from about 1.1 V, where its source is high enough for the mirror to stay saturated. The switch reference of 1.65 V places the handover inside that overlap, so one pair always carries the full tail. The cell draws the tail and the bias current, about 10 uA, from VDD.
