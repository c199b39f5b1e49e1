# Layout of icfia_gm

This note describes how the layout generator draws the input pairs and the tail of icfia_gm and routes their nets, and how you check the balance of the pairs' wiring on the extracted netlist.

## Design

`make layout` runs `whitefloor.layout.icfia_gm` on build/icfia/design.json and writes build/gds/icfia_gm.gds. The schematic netlist comes from the same file through `whitefloor.netlist`, which is separate code. The input stage sits at the bottom of the cell. The NMOS pair row is on the left, in its isolated p-well over deep n-well, and the PMOS pair row is on the right, in its n-well. The current switch has a tap ring of its own below the PMOS pair, on the same well. The tail with its bias diode and its cascode, and the switch mirror, sit above the input stage. Every finger is its own instance with nf = 1, and both pairs have their bodies on their common source.

## Pair rows

Each pair row is a row of two-finger units that share a drain strip, with a dummy at each end tied to the common source. Side A carries INP and drives ONP or OPP, and its gates are contacted on the top gate line. Side B carries INN and drives ONN or OPN, and its gates are contacted on the bottom gate line. The order of the units has three properties:

1. A takes the left end of the row and B the right end.
2. Read from the right, the order is the order from the left with A and B exchanged.
3. Both sides share one centroid.

The row itself is drawn symmetric. Its diffusion is centred on a met2 track, its drain straps and gate lines lie in mirror pairs about that track, the left dummy is tied on the bottom and the right dummy on the top. A half turn of the row about its centre therefore maps the row onto itself with A and B exchanged, so the INP gate line and its fingers have the same shape and the same neighbours as the INN gate line and its fingers, and the same holds for the two drain straps.

Among the orders with these properties the generator takes the one with the shortest runs of one side, and then the one with the least third moment about the centre. You need a multiple of 4 fingers a side, at least 8 and at most 32.

| Fingers a side | Unit order |
| --- | --- |
| 8 | ABBA BAAB |
| 12 | ABAB BBAA ABAB |
| 16 | ABBA BAAB ABBA BAAB |
| 20 | ABAB ABBA BBAA BAAB ABAB |
| 24 | ABBA BAAB BAAB ABBA ABBA BAAB |

Counts that are multiples of 8 give rows of ABBA BAAB blocks. Twelve and twenty fingers a side have no such order, and the only order for twelve has runs of three units.

## Routing

Each pair of nets leaves the input stage on two neighbouring met3 tracks of one length, with the same neighbour on the outer side of each track.

| Nets | Route |
| --- | --- |
| INP, INN | The gate lines of the two rows are joined at their own heights. Two tracks between the rows run from the ports up to the top gate line, so that each crosses the other's gate line once. |
| ONP, ONN | Both drain straps run out to the outer of the two tracks in the left channel. Both tracks run from the ports past the top of the ONN strap, between the VSS track and a VSS shield track that the VSS stub joins. |
| OPP, OPN | As ONP and ONN, in the right channel, between the VDD track and a VDD shield track. |

## Tail and cascode rows

The tail row starts with the bias diode XMB0 and continues with the tail fingers XMT, whose sources are on VDD and whose drains are on ST. The tail cascode XMC has a row of its own to the right of the tail, because its length differs from the tail's. Both rows share the tail's n-well and its tap ring on VDD, which is the cascode's body. The cascode row has ST on its outer strips and SP on its inner ones, which keeps the diffusion on SP small, so it needs an even finger count. The ST and VDD straps of the two rows lie at the same heights, so both rows need one finger width.

| Net | Route |
| --- | --- |
| ST | A met2 bridge between the rows joins the tail's ST strap to the cascode's. |
| SP | The cascode's SP strap runs out to the SP track of the right channel, which also joins the PMOS pair and the current switch. |
| VREF | The cascode's gate line runs out to the VREF track, which runs from the port past the switch's gate line up to it. |
| VDD | The tail's VDD strap runs on through the cascode row, on a strap there that has no strips, to the tail ring and the VDD track. |
| IBP | The diode's drain strap and the tail's gate line run out to the middle channel. |

The VREF track crosses the exits of OPP and OPN once each, so both drains see it alike.

## Wiring balance

The bench wiring in signoff/icfia.toml runs `whitefloor.layout.wiring` on the netlist that sign-off extracts with rc parasitics. It prints the total wiring capacitance of INP, INN, ONP, ONN, OPP and OPN in fF, and the difference of each pair in percent of the smaller net. A net's total is the sum of every capacitor that has one end on the net or on one of its pieces, named NET__*, and the other end on another net. A capacitor between two pieces of one net is left out, because the net's own wiring shorts it. The rows wiring_input, wiring_nmos_drains and wiring_pmos_drains hold the three differences. The extraction does not change with the corner, so every corner reads the same figures.

To print the figures while you work, run the bench alone:

    signoff sim signoff/icfia.toml wiring --corner tt

The figures below come from that command. The first design had 12 fingers of 5 x 1 um a side in both pairs and no tail cascode. The sized design is the present build/icfia/design.json, with 24 fingers of 20 x 4 um a side in both pairs, 9 tail fingers and 4 cascode fingers. The trial design is tests/cases/layout_trial_sizes.yaml, with 24 NMOS and 20 PMOS fingers of 20 x 4 um a side and 12 tail fingers, and from b3ded10 on it has the same cascode as the sized design.

| Design | Generator at | INP, INN (fF) | ONP, ONN (fF) | OPP, OPN (fF) | Differences (%) |
| --- | --- | --- | --- | --- | --- |
| first | 7b789a5 | 55.09, 49.96 | 25.51, 25.01 | 24.85, 26.01 | 10.27, 1.99, 4.66 |
| first | 174db38 | 54.88, 54.83 | 27.64, 27.65 | 27.49, 27.51 | 0.08, 0.03, 0.09 |
| trial | 7b789a5 | 427.29, 416.54 | 188.36, 190.42 | 158.35, 162.68 | 2.58, 1.09, 2.73 |
| trial | 174db38 | 442.72, 442.51 | 207.55, 207.57 | 176.43, 176.47 | 0.05, 0.01, 0.02 |
| trial | b3ded10 | 442.72, 442.51 | 207.55, 207.57 | 176.60, 176.65 | 0.05, 0.01, 0.02 |
| sized | b3ded10 | 482.52, 482.22 | 207.55, 207.57 | 207.48, 207.53 | 0.06, 0.01, 0.02 |

The unit test tests/test_layout_wiring.py compares each total with an ngspice .ac run of the extracted wiring alone, with the net driven and every other net grounded, and the two agree to better than 0.1%.

## Layouts of other sizes

Both generators take the design file as their first argument:

    build/venv/bin/python -m whitefloor.netlist DESIGN build/netlist/icfia_gm.spice --cell icfia_gm
    build/venv/bin/python -m whitefloor.layout.icfia_gm DESIGN build/gds/icfia_gm.gds

Sign-off reads the netlist and the GDS at those two paths, so to check a trial design you write it there, run `signoff run signoff/icfia.toml --only drc,lvs,pex` and the wiring bench, and then delete both files and run `make netlist layout` to restore the sized design. Do not use `make DESIGN=...` for a trial file, because make re-sizes into that file whenever a sizing input such as signoff/icfia.toml is newer than it.
