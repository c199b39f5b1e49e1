Design review
=============

These tables follow each finding of the eight reviews into the project: the first review of the plan, the second review of the plan, the review after the first cell, the review of the gm/ID tables, the review of the mismatch constants, the tool review, the review of the sized cell and the review of the tables and the tool's code. For each finding a row gives the failing case, the severity, the fix or the reason for none, and the test or run that covers it. Where that test is not built yet, the row says so, and the matching row of signoff/pending stays until it is.

The failing cases quote the figures of the review that found them. The two reviews of the plan worked by reading and hand calculation, and the first-cell review ran decks of its own, which the project does not hold. Every figure that a run of this project made names its command and the commit it ran at. The runs named here are listed below.

.. list-table::
   :header-rows: 1
   :widths: 45 10 45

   * - Command
     - Commit
     - What it prints
   * - ``make signoff``, which runs ``signoff run signoff/icfia.toml``
     - 7aad59a
     - DRC, LVS and pex of icfia_gm and the rows of its cell bench at every corner
   * - ``make gm``
     - 7aad59a
     - Gm of the extracted icfia_gm against common mode at every corner
   * - ``make gm`` with the PMOS pair at 8 fingers per side in design/icfia_gm.yaml
     - 7aad59a
     - the same for the PMOS pair before case S3 widened it
   * - ``build/venv/bin/python -m whitefloor.chopping tests/cases/chopping_case_s1.yaml tests/cases/chopping_fixed_polarity.yaml``
     - 7aad59a
     - the five chopping rules and the loop model for both sequences
   * - ``build/venv/bin/python -m pytest tests/test_tables_points.py tests/test_tables_noise.py tests/test_tables_caps.py -s``
     - 3c6c30d
     - table lookups against direct operating points, noise runs and .ac gate currents at every corner
   * - ``build/venv/bin/python -m pytest tests/test_tables_points.py tests/test_tables_noise.py tests/test_tables_caps.py -s``
     - 08decbf, 13bb87a
     - the same with random points, pin currents and noise points inside the VDS gaps, before and after the change of the noise blend
   * - ``taskset -c 0,1 .ci/run`` on a fresh clone with an empty HOME
     - 3c6c30d, 6b2b81b, 26c437c, fa24beb
     - the wall time of each CI step on two cores
   * - ``taskset -c 0,1 build/venv/bin/python -m whitefloor.tables.build``, timed with ``/usr/bin/time``
     - 73c2828, 08decbf
     - the CPU time and two-core wall time of the table build before and after the grid changes of the tool review
   * - ``build/venv/bin/python studies/table_steps.py``
     - bc46092
     - the table steps study, whose output is given under Studies
   * - ``build/venv/bin/python -m whitefloor.tables.summary``
     - 8905c11, 6b2b81b
     - flags, flicker exponents, thresholds and noise gaps of every table
   * - ``make benchmark``
     - 3c6c30d
     - build time of the tt tables with one model load per corner, per device and per finger
   * - ``make mismatch``
     - 4e2eaad
     - the mismatch constants in data/mismatch.toml, their hand figures and the agreement of both seed sets
   * - ``build/venv/bin/python -m pytest tests/test_mismatch.py -s``
     - 4e2eaad
     - the mismatch checks, with the slope of the extracted threshold difference against the kit's draw and the offsets against a nulling loop
   * - ``make size``
     - 755f91f
     - the sizing attempts of icfia_gm and the tool's predicted figures at every corner
   * - ``make prediction``
     - 92540af
     - supply current, Gm, rail changes and white noise of the extracted icfia_gm against the tool's prediction
   * - ``make gm``
     - 92540af
     - Gm of the extracted, tool-sized icfia_gm against common mode at every corner
   * - ``make offset-monte-carlo``
     - f03318d, 34fd600
     - the offset Monte Carlo of the matched pairs of icfia_gm in data/offset_monte_carlo.toml, the second time with the digest of its sources
   * - ``make agreement``
     - b0f4d5a, c7e7a26
     - ID and gm of every finger of icfia_gm against the tables, and the offset sigma of its matched pairs against the Monte Carlo
   * - ``make signoff``
     - b0f4d5a
     - DRC, LVS and pex of icfia_gm and finger_mirror, the rows of the resized cell's bench at every corner and the wrong_corner fault
   * - ``build/venv/bin/python -m pytest tests/test_finger_mirror.py -s``
     - 8c48602
     - the finger_mirror test structure against the tables and its extraction at sf and fs
   * - ``build/venv/bin/python -m whitefloor.tables.summary``
     - 921c89a
     - the conducting subgrid points without kit noise, per device and corner
   * - ``taskset -c 2-7 make offset-monte-carlo WORKERS=6``
     - 0d21435
     - the offset Monte Carlo in format 3, committed at 574837f
   * - ``make agreement``
     - 574837f
     - the agreement of icfia_gm with the tables and with the offset Monte Carlo in format 3
   * - ``signoff run signoff/icfia.toml --only faults``
     - 574837f
     - the wrong_corner fault and the eleven mutants, each caught
   * - ``taskset -c 0,1 .ci/run`` on a fresh clone with an empty HOME
     - 574837f, a77f4f1, ea64123, c7a6b7a
     - the wall time of each CI step on two cores
   * - ``signoff sim signoff/icfia.toml gmcell --corner ff_cold --at temp=85``, with and without ``--schematic``
     - 9ee2493
     - the gmcell bench of icfia_gm at ff, 85 C and 3.3 V, the fast-and-hot crossing
   * - ``build/venv/bin/python studies/switch_noise.py``
     - 7aad59a
     - the switch noise study, whose output is given under Studies
   * - ``build/venv/bin/python studies/divider_taps.py``
     - 7aad59a
     - the divider tap study, whose output is given under Studies

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At a rail and gain 100, the CMDA shift current through single-unit halves of R1' gives an unchopped offset of about 46 uV one sigma, so the 20-sample offset row fails.
     - high
     - Each half of R1' becomes a 4 x 4 series-parallel array of the standard unit, and the resistor mismatch model counts the contact heads.
     - ``make mismatch`` at 4e2eaad gives the unit of 2.85 x 43 um, heads included, 0.2016% one sigma and a 4 x 4 array 0.0499%, against 0.2008% and 0.0502% from the hand calculation of the kit's law. Two arrays then differ by 0.071%, about 12 uV of offset at a rail. The divider and a Monte Carlo of its centre-tap offset come with icfia_divider.
   * - R2
     - With the input pairs' bodies at the rails, a common-mode gap between the ports changes their Gm through the body effect, which port swapping cannot remove.
     - high
     - Both input pairs of icfia_gm have their bodies tied to their common source, the NMOS pair in an isolated p-well over deep n-well. The plan's primary fix of a 50 mV gap cannot hold at gain 5 (case S2 below).
     - The sign-off rows gm_rail_gap_top and gm_rail_gap_bottom hold the Gm change of icfia_gm for a 50 mV gap at either rail below 0.1% at every corner. ``make signoff`` at 7aad59a read at most 0.034% at the top rail and 0.058% at the bottom rail, both at ff_cold. ``make gm`` at 7aad59a puts the change between 3.0 V and 3.3 V at 0.15% at tt and 0.06% at ss_hot. The gain bench at the rails is not built yet.
   * - R3
     - Noise closed at 27 C fails at ss_hot, and the tails that fix it break the supply at ff_cold.
     - high
     - Noise is budgeted at ss_hot and supply at ff_cold, and both must close in one optimisation of the sizing tool. The source-tied bodies of R2 raise the noise estimate, and the first-cell review (Q2 below) put the amplifier as sized at 38.7 to 40.6 nV/rtHz against the 40 nV/rtHz limit.
     - Not built yet. The sizing tool and the noise and supply benches come later.
   * - R4
     - A coarse VSB grid puts 15% to 18% of weak-inversion current error into lookups, and devices without DC current have no defined comparison.
     - high
     - VSB is swept in steps of at most 0.1 V to 3.3 V, and such devices are compared on on-conductance or excluded below a stated current floor.
     - tests/test_tables_points.py compares table lookups with direct ngspice operating points at every corner, for every finger geometry at the six VSB values 0.25, 0.75, 1.5, 2.05, 2.5 and 3.3 V in weak, moderate and strong inversion. In its run at 3c6c30d the largest error was 1.82% in ID and 1.91% in gm, both at ff_cold, against the 3% bar. The note gm/ID tables gives every corner. ``make agreement`` at b0f4d5a compared 146 fingers of icfia_gm at each corner at 0 V, 1.65 V and 3.3 V of common mode, with the worst error 0.48% in ID and 0.78% in gm, both at ff_cold, and excluded 70 below its 10 nA floor. Every compared finger has its body on its source and none works as a switch, so the body-effect lookups and the on-conductance comparison run only in tests/test_agreement_operating.py until a cell with such devices is built, and the row stays open for that.
   * - R5
     - CI does not finish within 60 minutes on a 2-core machine.
     - high
     - Chopped runs are shared across rows and target 30 s, and the budget is written for two cores.
     - .ci/run prints the wall time of each step. Pinned to two cores at 3c6c30d it passed in 21 min 44 s, and at fa24beb, with the sized cell, the agreement and the finger_mirror structure, in 17 min 28 s. The note Performance gives each step. The tables and the tests are over their lines of the budget, and the parts not built yet are not in the run, so the row stays open.
   * - R6
     - With 400 samples, the offset-sigma agreement depends on the seed.
     - medium
     - 4,000 pairs per geometry and per check, with two fixed seed sets.
     - ``make mismatch`` at 4e2eaad takes the constants from 4,000 pairs per geometry under each of two seed sets. tests/test_mismatch.py holds both sets to two standard errors of their difference on every figure and to a joint chi-square test, and fails a C_Vt 12% off the kit's hand figure. The note Mismatch constants gives the figures. ``make agreement`` at b0f4d5a compares the predicted offset sigma of the four matched pairs of icfia_gm with data/offset_monte_carlo.toml, 4,000 copies of each pair under each of two seed sets at every corner, which ``make offset-monte-carlo`` wrote at f03318d. All 40 comparisons agree within 2.5%. tests/test_agreement_offset.py fails a C_os 12% high and 12% low, one seed set beyond the bar in either order, and a stale file, and reruns the file's first block to its sigma.
   * - R7
     - At sf and fs, one instance with nf = 20 differs from 20 single fingers by about 4 mV of threshold.
     - medium
     - Every netlist writes each finger as its own instance with nf = 1.
     - tests/test_netlist.py checks that every instance of icfia_gm has nf = 1 and that no m= appears. tests/test_finger_mirror.py runs the test structure finger_mirror, a 1:20 mirror of nfet_g5v0d10v5 fingers of 5 x 1 um, which is clean in DRC and LVS, at sf and fs. In its run at 8c48602 twenty single fingers gave the tables' current within 0.001% at a grid bias, the mirror ratio agreed with the tables within 0.006% and with the extracted netlist within 0.016%, and the same twenty fingers written as one instance with w = 100 and nf = 20 missed the 1% bar by 6.9% at sf and 7.4% at fs.
   * - R8
     - A CI-length transient record reads the chopped noise floor only to about 11%.
     - medium
     - The noisetran row is a stretch row, and the binding noise row is the static floor at every corner.
     - The limits file marks the row as stretch. The estimator check with a known 40 nV/rtHz source is not built yet.
   * - R9
     - With a two-unit R1', one of 20 samples misses the gain row with a probability of 5% to 13%.
     - medium
     - The 4 x 4 arrays of R1 bring the ratio sigma to about 0.04%.
     - Not built yet. The divider-only Monte Carlo of the tap ratio comes with icfia_divider.

Second review of the plan
-------------------------

These cases came from reading the plan. Each was run as the shortest simulation that could show it, where a part exists to run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With GmA and GmB summed at fixed opposite signs, a sequence that reverses only the transconductor on the feedback port meets the four chopping rules, yet states 2 and 4 demodulate to Vin + Vfb and the output runs to a rail.
     - high
     - whitefloor.chopping adds a fifth rule, negative feedback in every state. Of all 65,536 four-state sequences, the 12 that meet all five rules keep both input polarities fixed and equal, so the input matrix needs no crossed input switches. The matrix and sequencer, when built, must use such a sequence.
     - tests/test_chopping.py runs the sequence of case S1 and the sequence with fixed polarities, and enumerates all 65,536 sequences. In ``python -m whitefloor.chopping`` at 7aad59a, the sequence of case S1 passes rules 1 to 4, fails rule 5 in states 2 and 4 and ends at the 3.3 V rail for a 10 mV input. The fixed sequence passes all five rules and settles at 1.000000 V, 100 times the input. The matrix and sequencer are not built yet.
   * - S2
     - At gain 5 and 3.3 V common mode, the feedback tap reaches only 2.97 V with the centre tap pulled to VDD, a gap of 330 mV that no injector can close.
     - high
     - Source-tied bodies for both input pairs of icfia_gm, with 4 um tail and mirror devices. The noise and supply budgets for this option must close in the sizing tool, which is not built yet.
     - The divider tap study under Studies puts the tap at 2.970 V at gain 5 and 3.2835 V at gain 100 with the centre tap at VDD. The stretch rows gm_gain5_gap_top and gm_gain5_gap_bottom print the Gm change of icfia_gm for that gap. ``make signoff`` at 7aad59a read at most 0.28% at the top rail and 0.48% at the bottom rail, both at ff_cold.
   * - S3
     - Near the pair handover, a 10 mV gap between the port common modes changes Gm by up to 0.80% at ff_cold with the PMOS pair at 8 fingers per side, between the common modes that the gain row tests.
     - high
     - The PMOS pair of icfia_gm was widened from 8 to 12 fingers per side. ``make gm`` at 7aad59a puts the largest Gm change per 10 mV at 0.43% at tt and 0.80% at ff_cold with 8 fingers, and at 0.21% at tt and 0.50% at ff_cold with 12. The gain bench must sweep 0.275 V either side of each set point in 10 mV steps with the CMDA offset at plus and minus three sigma and print the worst error.
     - The stretch row gm_handover_step and ``make gm`` print the largest 10 mV step at every corner. Still open, because 0.50% at ff_cold leaves no margin and the gain bench is not built yet.
   * - S4
     - No bench sees an unstable loop at gain 5, where the crossover moves up about 20 times, and the output load is not stated.
     - high
     - The port table must state the maximum output load. A stability and step bench at both gains, with no load and the maximum load at every corner, fails below 60 degrees of phase margin.
     - Not built yet. It needs OTA1 and the closed loop.
   * - S5
     - In the static noise bench, fully-on NMOS switches report negative thermal noise, so the floor reads low and can pass above the limit.
     - high
     - Before summing noise.floor_nv, the bench gives every switch that conducts near VDS = 0 the thermal noise 4kT x gds of its operating point, referred to the input, in place of the kit's figure. Finding Q9 widened the rule from fully-on switches to every conducting switch.
     - The switch noise study under Studies runs one nfet_g5v0d10v5 finger at ss and 85 C. Fully on, it reports -7.21e-18 V^2/Hz where 4kT Ron is +1.01e-17 V^2/Hz. The reported noise falls through zero at about 2.7 V of gate-source voltage. tests/test_study_switch_noise.py runs the study in CI. The noise bench is not built yet.

Review after the first cell
---------------------------

The first-cell review measured the extracted icfia_gm with decks of its own, read its GDS and extraction, and mutated its code in a copy. Findings Q1 to Q8 and P1 to P5 concern the circuit and are answered by the resizing of icfia_gm, which is not built yet. Findings Q9 to Q12 concern the code, the documents and the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - At ss_hot and 3.3 V common mode, the NMOS pair has its 1/f corner at 199 kHz (248 kHz at tt), so two cells chopped at 25 kHz leave about 83 nV/rtHz in the baseband. The static noise row leaves flicker out and cannot see it.
     - high
     - f_chop = 50 kHz with a port swap in every state, every device before the demodulator with its 1/f corner below f_chop/10 = 5 kHz, and a binding row of the project's own on noise.chopped_nv.
     - The sizing tool holds each pair's 1/f corner to 90% of 5 kHz at every corner, which takes both pairs to 24 fingers a side of 20 x 4 um (6b33dd9). The cell row gm_flicker_corner of sign-off holds it at every corner and common mode: ``signoff run signoff/icfia.toml`` at 8c124e1 reads at most 4449 Hz, at ff_cold and 3.3 V, against the tool's 4473 Hz. The chopped estimate noise.chopped_nv waits for the noise bench, and its pending row stays.
   * - Q2
     - One transconductor gives 533 nV^2/Hz at ss_hot and 3.3 V against the 460 budgeted. The source-tied NMOS device stays at a gm/ID of 15.1 /V to 15.4 /V from W/L = 40/1 to 3200/8, so the noise table adds to 38.7 to 40.6 nV/rtHz, and tails alone would need about 76 uA to close it.
     - high
     - The sizing tool closes the noise table with the levers of the plan (bodies at VSS, lower R1' with the output common mode moved, tails, degeneration) with 10% margin inside the supply budget, or shows with analysis and three recorded attempts that no point does.
     - whitefloor.icfia.amplifier models the whole noise and supply table and the sizing tool weighs the levers with it (6b33dd9). No point reaches 36 nV/rtHz, nor the row's 40. After the fixes of P6 to P8 (5277f22) the chosen point gives 46.35 nV/rtHz at 57.85 uA, and the note Sizing of icfia_gm gives the analysis and the three nearest attempts, so noise_floor stays pending with that figure. The cell row gm_noise holds each transconductor to its 480 nV^2/Hz allocation, and sign-off at 8c124e1 reads 471.6 nV^2/Hz at ss_hot and 3.3 V, against the tool's 471.8. tests/test_icfia_amplifier.py checks every line against a hand calculation.
   * - Q3
     - At ss_hot and 3.3 V common mode, Gm falls 1% once the NMOS-pair drains go below 2.72 V, which limits the degeneration of the folding sources.
     - medium
     - The pairs grow in L rather than W, and the cell bench prints both headroom limits at every corner for the summing stage to be sized against.
     - The pairs are now 4 um long (6b33dd9). The gmcell bench prints headroom_top_v and headroom_bottom_v at every corner under stretch rows (d0676a6), and the table model predicts them. Sign-off at 8c124e1 reads 2.566 V to 2.753 V at the top and 0.819 V to 0.991 V at the bottom, within 4 mV of the tool. tests/test_gm_cell_rules.py checks the model's limits 10 mV either side.
   * - Q4
     - The offset of one cell before chopping is 1.7 mV to 2.3 mV one sigma (60 samples, tt), which gives a triangle ripple of about 150 mV peak to peak one sigma at the OTA1 output with 40 pF at 25 kHz.
     - high
     - Pairs sized to at most 0.5 mV one sigma. The ripple formula uses sigma(Vos_A - Vos_B) with the folding sources, and the datasheet reports the ripple of the worst sample.
     - The sizing tool holds each pair to 0.5 mV one sigma from C_os at its gm/ID, and predicts 0.264 mV for the NMOS pair and 0.395 mV for the PMOS pair. The cell row gm_offset holds every one of 20 mismatch samples to 1.5 mV at 0 V, 1.65 V and 3.3 V, and sign-off at 8c124e1 reads at most 0.531 mV. The ripple formula and the datasheet's worst sample stay open under P5. The offset Monte Carlo of make agreement is stale for the resized pairs, as its pending row says.
   * - Q5
     - Gm is 1% low at 9 mV to 14 mV of differential input, 5% to 11% low at 29 mV and 50% low at 75 mV to 116 mV, so the gain-5 input range and the loop gain at full scale were undefined.
     - medium
     - The port table states +/-25 mV at gain 100 and +/-100 mV at gain 5, the gain benches sweep the whole range, and the cell bench prints Gm at both ends.
     - The cell bench prints the chord Gm, (I(+V) - I(-V)) / 2V against the small-signal Gm, at 25 mV and 100 mV under stretch rows (18e8d3d), with a test against a .dc sweep. Sign-off at 8c124e1 reads 97.1% to 98.8% at 25 mV and 69.6% to 83.8% at 100 mV, lowest at ff_cold and 3.3 V. The gain benches come later.
   * - Q6
     - The source of the idle pair floats, and single .dc points with tight tolerances converge to wrong solutions that show as Gm steps of 0.4% to 20% (extracted, tt, 1.09 V). A loose reltol hides them.
     - medium
     - Gm from .ac at each common mode, with default tolerances.
     - The gmcell bench and ``make gm`` take Gm from .ac at every 10 mV of common mode with default tolerances (d0676a6, 8885424), and the prediction bench runs at default tolerances too, because at reltol = 1e-4 the cascoded cell's first operating point converged to a false state. tests/test_icfia_gm_gm.py runs the extracted cell from 1.05 V to 1.13 V at tt, where the largest step is 0.023% against a 0.1% bar, and .ac and .dc agree at 1.09 V. The same sweep with tight .dc tolerances reproduced false steps of 26.7%.
   * - Q7
     - The hand Gm leaves out the bin terms of the PMOS model and reads the PMOS pair 18% to 20% high. The mean of both pairs passes the 15% bar only because the NMOS error is 4%.
     - medium
     - Each pair is compared alone, with bin terms from the library that ngspice loads.
     - whitefloor/model_cards.py reads each pair's bin from the library that ngspice loads and applies its bin terms, and ``make pairs`` compares each pair alone at its rail (d7bd7c3 to cd3f189). tests/test_model_cards.py checks the bin that ngspice picks for 14 geometries. On the 12-finger cell the PMOS error fell from 20.2% to 7.9% at tt. The remaining NMOS error of about 15% is not explained, and the NMOS case at ss_hot stays a listed miss, as its pending row says.
   * - Q8
     - INP carries 45.5 fF of wiring capacitance against 40.1 fF on INN, 13% more, and the A fingers take both row ends next to the dummies.
     - medium
     - A and B each take one row end, INP and INN and the drain pairs are routed as mirror images, and a measurement of the project's own holds their extracted capacitances within 2%.
     - The pair rows put A at one end and B at the other, and the generator routes INP and INN and both drain pairs as mirror images (3964097). whitefloor/layout/wiring.py sums each net's extracted capacitance, with tests of a case just past 2%, both orders, a missing net and garbled netlists, and sign-off's wiring rows hold the pairs within 2%. Sign-off at 8c124e1 reads 0.063%, 0.008% and 0.021% on the resized cell, 482.5 fF against 482.2 fF on INP and INN.
   * - Q9
     - The switch noise study reads the kit's channel noise at 0.72, 0.63, 0.48 and 0.27 of 4kT x gds at 1.5, 1.8, 2.1 and 2.4 V of gate-source voltage, yet the rule for the noise bench replaced only fully-on switches. An input switch near mid-rail would be counted about 30% low.
     - high
     - The rule now gives every switch that conducts near VDS = 0 the thermal noise 4kT x gds of its operating point (case S5 and its pending row), and the study asserts the band that it claims.
     - ``build/venv/bin/python studies/switch_noise.py`` at 7aad59a reads 0.721, 0.627, 0.478 and 0.268 at 1.5, 1.8, 2.1 and 2.4 V, -0.003 at 2.7 V, -0.333 at 3.0 V and -0.717 at 3.3 V. tests/test_study_switch_noise.py runs the study and fails when any ratio leaves 0.03 of the claimed value, with cases just inside and just outside that band.
   * - Q10
     - One-off studies lived in the product package (whitefloor/probes.py with benches/probe_*.sp). The divider probe simulated ideal resistors, and its test checked the tap voltages against the numbers that built the deck. The probes had a third ngspice runner, which detected faults more loosely than the characterisation runner.
     - medium
     - The studies moved to studies/, with their commands and outputs recorded under Studies. The divider test was dropped, because it could only repeat the formula. whitefloor.spice is the one ngspice runner, with one set of fault words, and the characterisation, the studies and the tests all use it. Every run echoes a begin line, its points and an end line, and is stopped as soon as it prints more points than it declared.
     - tests/test_spice.py fails a missing ngspice, a deck that errors, a truncated output, an endless run at its point count, and a fault on the error stream, each with its own message. No Python module outside whitefloor/spice.py starts ngspice.
   * - Q11
     - signoff/pending named no row for icfia_cmda or icfia_bias, and the reason of the noise row said that the budget closes in a sizing tool that does not exist. The README said that faults live in tests/faults, which does not exist.
     - medium
     - One plan:cells row for each cell not built yet and one plan:faults row for each fault not built yet, each with a reason that is true at this commit. The README names only folders that exist.
     - ``make signoff`` checks the list against the locked one, and .ci/run prints it at the end of every run.
   * - Q12
     - Design rules stood as bare numbers in the layout generators, the routing grids were 200 nm lattices carrying 300 nm wires, and generic placement helpers lived in the icfia_gm floorplan.
     - medium
     - Every rule value is in the technology under the kit's rule name, and the sizes derived from rules are computed from them. Each routing grid is a set of tracks whose pitch is the wire width plus the spacing (met1 400 nm, met2 420 nm, met3 and met4 630 nm), each wire as wide as the widest via pad across it, and templates are placed on the routing_23 crossings. The generic helpers are in whitefloor/layout/floorplan.py. Two margins that no rule asked for were dropped, and the p tap ring of the isolated p-well now keeps the 430 nm of hvdifftap.20 from its n-well ring.
     - tests/test_layout_tech.py checks every rule name and value against the kit's KLayout decks and Magic technology, and that two routes on neighbouring tracks with vias pass a spacing check that fails 5 nm closer. tests/test_layout_floorplan.py covers the shared helpers. ``make signoff`` at 7aad59a passes DRC, LVS and pex of icfia_gm, whose area is now 3910 um^2.
   * - P1
     - The white-noise closure of Q2.
     - high
     - As Q2.
     - As Q2: the closure is built, and its best point misses the 10% margin.
   * - P2
     - A pair 80 times wider lowers VGS by 118 mV and moves the headroom limit of Q3 to about 2.84 V, which leaves about 0.34 V of degeneration, so the folding line is at least 209 to 249 nV^2/Hz rather than 200.
     - medium
     - As Q3.
     - As Q3. At 4 um the top limit is 2.753 V at ss_hot, and the model leaves 0.40 V of degeneration, which puts the folding line at 280 nV^2/Hz.
   * - P3
     - Each gain-5 feedback tap sees about 93 kOhm. With 6.6 pF of pair gate, 80 times the first pair at ff_cold, the tap pole sits near 260 kHz against an 83 kHz crossover and costs about 18 degrees.
     - medium
     - Pairs grown in L to about 16 times the area at f_chop = 50 kHz give about 1.3 pF and about 4 degrees, and the tool's loop model carries the tap pole.
     - The tool's model carries the tap pole and puts it at 20.5 degrees at ff_cold, past the 5 degrees, because one input now carries 9.2 pF to 9.6 pF, of which the idle PMOS pair in accumulation takes about 6 pF. The 1/f and offset rules set the area, so no size meets all three. The loop bench at gain 5 with 10 pF loads will measure the phase margin, and the pending row stays.
   * - P4
     - Every finger is its own instance, and each added instance costs about 0.15 s of every chopped run. Pairs of 80 times the area would add about 100 s to each of the 75 chopped runs, about 127 minutes of CI on two cores.
     - medium
     - The smaller area that f_chop = 50 kHz allows, wider template fingers where the model bins allow, and a re-timed chopped line whenever the instance count grows.
     - The pairs use 20 um fingers, and the cell has 124 instances against 72 before. The chopped runs are not built, so the two-core timing of R5 will cover it.
   * - P5
     - The ripple of Q4.
     - medium
     - As Q4.
     - The pairs meet the 0.5 mV of Q4. The ripple formula and the datasheet's worst sample are not built yet.

Review of the gm/ID tables
--------------------------

The tables of the sizing tool change what the plan says about its grid, so a separate review, which had no part in building them, read them at 2b5f89e. It read the code, the tests, the note gm/ID tables and the built tables, and ran decks of its own for .noise, .op, .ac and .dc on single fingers. Those decks are not in the project, so the failing cases below quote the review's figures. The fixes are in 490ba2b and 3c6c30d.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Between the points of the noise subgrid, which then had 0.3 V steps in VGS and 1 V steps in VSB, the white noise was 12.4% high for a 5 x 1 um nfet_g5v0d10v5 finger at the NMOS pair's bias at ss_hot, up to 25% off for a 5 x 4 um finger at tt, and the flicker noise up to 21% off. The noise test looked only at subgrid points.
     - high
     - The subgrid has 50 mV steps in VGS up to 2 V, nine VDS points from 0.1 V and seven VSB points. A noise lookup follows the threshold across VDS and VSB, and blends the white noise as the noise conductance gamma gm.
     - tests/test_tables_noise.py takes 216 points per corner off the subgrid, at the six VSB values of R4 in weak, moderate and strong inversion at 0.3 V and 1.55 V of VDS, and compares the predicted drain noise with a second .noise run from 10 Hz to 100 MHz. In its run at 3c6c30d, the prediction agreed within 4.70% where white noise dominates, against a 5% bar, and within 8.06% where flicker noise dominates, against 10%, both at ff_cold. No point was refused.
   * - T2
     - The stored cgg and cgd left out the overlap capacitances. For a 5 x 1 um nfet_g5v0d10v5 finger at tt, cgg read 10.0 fF where the gate current gives 13.2 fF, and cgd 0.02 fF where it gives 1.62 fF.
     - high
     - The tables store cgg + cgso + cgdo + cgbo, cgso - dQg/dVs and cgdo - dQg/dVd.
     - tests/test_tables_caps.py compares cgg and cgd with the gate current of an .ac run at 1 MHz, for five fingers at every corner. In its run at 3c6c30d, cgg agreed within 0.66% and cgd within 0.03% of cgg, against a 5% bar.
   * - T3
     - A noise lookup returned gamma 0.0077 at a point where the DC lookup is flagged, and the stored gamma ran from 6e-6 to 6.5e17 below 1 pA.
     - medium
     - A noise lookup fails wherever the DC lookup is flagged, and the noise factors of points below 1 nA per finger are kept out.
     - tests/test_tables_lookup.py has a noise lookup at a flagged point and one below the current floor, each with its message.
   * - T4
     - The noise subgrid stopped at 0.5 V of VDS and 3.0 V of VSB, so a tail or folding source at 0.3 V of VDS had no noise factor.
     - medium
     - The subgrid reaches from 0.1 V to 3.3 V of VDS and up to 3.3 V of VSB.
     - The noise test of T1 takes half its points at 0.3 V of VDS and some at 3.3 V of VSB.
   * - T5
     - The benchmark record had no commit when plan:gmid_tables left the pending list, and its figure for one model load came from no run.
     - low
     - The benchmark times a model load in a lane of its own beside the three table lanes.
     - The note Performance, from ``make benchmark`` at 3c6c30d.
   * - T6
     - The table tests took 290 s pinned to two cores, with other runs on the machine, against the 3 minutes that the plan's CI budget gives all unit tests.
     - medium
     - The three table test files read the tables once. The two-core timing of R5 records the table build and the tests.
     - The note Performance records the CI steps of a run pinned to two cores. The plan's budget is not met, and R5 stays open.
   * - T7
     - The plan says that the native device reports a weak-inversion gm/ID above 1/UT. On the grid it reaches at most 0.942 of 1/UT at any corner, and 0.958 from VGS = -1.5 V at tt. The flagged points are on nfet_g5v0d10v5, up to 1.13/UT below 0.32 pA.
     - low
     - The note gm/ID tables states where the flags fall. The plan's section on the tables still names the native device and a VGS range from 0 V, and the project cannot edit the plan.
     - ``python -m whitefloor.tables.summary`` at 8905c11 prints the flagged points of every table, none of them on the native device, and tests/test_tables_points.py checks that a flagged point of the long NMOS is refused.
   * - T8
     - Conventions that were right but not written down: PMOS vth and vdsat as magnitudes, VDS never negative, and the parts that gamma holds. The example took the DC point and the noise at two biases.
     - low
     - The note gm/ID tables states them, and its example uses one bias.
     - Reading the note.
   * - T9
     - In weak inversion the model's channel noise lies well below shot noise, for example gamma 0.41 for a 5 x 4 um pfet_g5v0d10v5 finger at tt where shot noise gives 1.06.
     - low
     - The tables keep the model's figure, because sign-off uses the same model. The note gm/ID tables states the gap, and the noise budget of the sizing step must allow for it.
     - Not covered. The noise budget is not built yet.
   * - T10
     - A table built with another grid, other models or another corner temperature loaded without complaint.
     - low
     - Each file records a digest of the grid, a digest of the kit's model files and the corner's process and temperature, and a lookup refuses a file whose record differs. make rebuilds the tables when the kit's model library changes.
     - tests/test_tables_lookup.py has a file of each kind that must fail.

The review also left three notes for later steps. At strong inversion and 0.5 V of VDS the kit's channel noise is not a number, which the noise bench will meet. With the NMOS pair bodies at VSS, the idle pair's lookups raise UnphysicalPoint, so the agreement test must set it apart below its current floor first. And a 160 x 4 um NMOS pair at 4.5 uA per side has its 1/f corner near 6 kHz at ss_hot, above the 5 kHz of the chopping rule.

Review of the mismatch constants
--------------------------------

The mismatch constants split the plan's one netlist per device into runs of 1,000 pairs, so a separate review, which had no part in building them, read them at 7f3f2fd. It read the code, the tests, the file and the kit's mismatch lines, ran 32 decks of its own, and planted bugs in a copy of the code. Those decks are not in the project, so the failing cases below quote the review's figures. The fixes are in 4e2eaad.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - One C_Vt of 13.59 mV um stood for nfet_03v3_nvt, whose geometries gave 15.62, 12.98 and 12.17 mV um. It predicted the 1 x 0.5 um pairs 13% low and the 5 x 0.9 um pairs 11.7% high, and the comparison set it against the mean of three hand figures.
     - medium
     - The native device's constants are kept per finger geometry, for all six finger geometries of the tables, and each is compared with the hand figure at its own width. Any other native geometry fails with a named message.
     - The comparison rows per native geometry in tests/test_mismatch.py, all within 10% in the run at 4e2eaad, and a test that an unmeasured geometry is refused.
   * - M2
     - The fitted C_Vt understated the offset of a pair away from the fit window. At gm/ID 4 /V the equal-current offset of the PMOS pairs was 5.5% to 7.4% above it, because the fitted dbeta/beta follows dVt and adds to it linearly. The note claimed that C_beta changed the offset by less than 0.1%.
     - medium
     - The file gives the offset constant at gm/ID 4, 8, 12 and 15 /V from the equal-current gate difference of every pair, and the sizing tool reads it through ``offset_constant``. The note states how C_beta adds and drops the wrong claim.
     - A test nulls the current difference of 100 pairs with a loop in ngspice and compares the offsets with the swept ones. In its run at 4e2eaad the sigmas agreed within 0.1% and every pair within 39 uV. At gm/ID 4 /V the pfet_g5v0d10v5 offset constant is 6.8% above C_Vt.
   * - M3
     - Hand edits of the file passed every test: C_Vt of nfet_g5v0d10v5 raised from 11.49 to 12.70 mV um, the array sigma raised by 9%, and the fit window, drain voltage and temperature changed.
     - medium
     - Reading the file recomputes the device constants from the geometries, each geometry from its blocks in the run list, and the resistor figures from the seed sets. ``check_current`` compares the settings, the run list and its seeds and the divider unit with the tool's.
     - Tests that raise each kind of figure by 9% and change each setting, a seed and the divider unit, and expect a named message.
   * - M4
     - The array's topology was not checked. With seed 41038, 16 units in series gave the same 0.0537% as the 4 x 4 array.
     - low
     - The file records the array's mean resistance, and reading it requires the unit's times series over parallel within 0.1%.
     - A test with the array resistance of 16 units in series.
   * - M5
     - The seed-set test names its chance misses, so a rebuild with other draws would move them.
     - low
     - The test per figure and its listed misses stay, because a failing case is not dropped. A joint chi-square test of the 14 figures from separate samples is added. A rebuild with the same generator and kit writes the same file, so the named misses move only when one of them changes.
     - The joint test gave 12.6 against a 99% limit of 29.1 in the run at 4e2eaad.
   * - M6
     - The hand calculation typed in the kit's formulas. With the native factor changed from 1.37 to 1.60 in a copy of the kit, it still gave 14.345 mV um.
     - low
     - The hand calculation checks that each subcircuit still holds the expressions it follows, and fails naming the one that changed.
     - Tests with a stand-in kit whose native factor, head length, body length or subcircuit name was changed.

The review found no fault in the independence of the draws between seeds and between instances, in the standard error, in the kit numbers that the hand calculation reads, or in the array as the plan means it. Its decks found the same draws at ss_hot, ff_cold, sf and fs and the fitted constant within 0.8% of tt. Its planted bugs of a swapped pair sign, a missing sqrt(2) and a seed taken from the block number were caught.

Tool review
-----------

The tool review checked the tables and the mismatch constants with separate decks written for the purpose, at random bias points and geometries that the project never used, and mutated the tool's code in copies. Those decks are not in the project, so the failing cases below quote the review's figures. The review found 120 random points over the five corners within 0.81% in ID, 1.09% in gm, 1.34% in gds and 0.25% in cgg, and C_Vt at 3 x 1.5 um (nfet_g5v0d10v5) and 8 x 3 um (pfet_g5v0d10v5) within 1% and 5% of its own 1,000 pairs each. The rows below are what did not hold.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The native device's noise between the subgrid's VDS points 1.5 V and 2.2 V. At tt, 2 x 0.9 um, VGS 3.265 V and VSB 1.782 V, the lookup read white noise 6.1% low and flicker 7.1% high at VDS 1.637 V, and 7.3% low and 9.4% high at 1.75 V. The noise test sampled VDS 0.3 V and 1.55 V only.
     - medium
     - The subgrid has 16 VDS points, at most 0.15 V apart up to 0.35 V, 0.2 V apart up to 1.0 V and 0.6 V apart above (8447688 and 08decbf). A point in the middle of the 1.0 V to 1.3 V gap of the native finger at ff_cold and full drive still read its white noise 34% low, because the kit's channel noise there rises from nothing near 0.9 V, roughly in proportion to VDS. The lookup now blends the noise conductance and gm of the subgrid nodes in value and takes gamma as their ratio (13bb87a).
     - ``test_noise_factors_hold_inside_every_drain_gap`` in tests/test_tables_noise.py puts a point in the middle of every VDS gap of a 20 x 4 um nfet_g5v0d10v5 and pfet_g5v0d10v5 finger and a 2 x 0.9 um native finger at VSB 1.782 V, in moderate and strong inversion. The native finger also runs at VGS 3.265 V and at the review's VDS 1.637 V and 1.75 V. In its run at 13bb87a every corner passed, with white noise within 4.60% and flicker within 5.30%. In the run at 08decbf, with the blend of logarithms, the ff_cold case read its white noise 34% low.
   * - H2
     - The noise lookup refused VGS 3.3 V, VDS 1.5 V, VSB 2.0 V, because a subgrid node without weight (VSB 2.5 V) was checked. The flag check refused a point on a grid node beside a flagged node without weight, and a mutation of ``weight > 0`` to ``>= 0`` survived every test.
     - medium
     - Both checks read only the nodes that carry weight (9220a0a).
     - tests/test_tables_lookup.py has a point on a node beside a flagged node and a noise lookup beside a node without weight. tests/test_tables_noise.py takes the review's bias on three native fingers, and tests/test_tables_points.py a node beside a flagged node of the long NMOS. The mutation fails two of them.
   * - H3
     - The tables stored the channel current only. At high VDS the PMOS drain pin carries impact-ionisation current besides it, 9.3% more at sf and VDS 2.73 V and 2.4% more at fs.
     - medium
     - The tables store the current into the drain pin as ``id_terminal`` beside the channel current, and the note gm/ID tables says which current a lookup gives and when to use each (8447688). The build checks the sign of the pin current below 1 V of VDS. The agreement test compares ngspice's drain pin current with ``id_terminal``, and the table model of icfia_gm solves its currents with it. The supply model of the whole amplifier is not built yet.
     - ``test_drain_pin_current_holds_where_it_leaves_the_channel_current`` in tests/test_tables_points.py runs a 2 x 0.5 um pfet_g5v0d10v5 finger at sf, VGS 0.9625 V, VDS 2.73 V, where the pin current is 8.0% above the channel current, and the lookup agrees within 3%. Every point of that file compares the pin current as well. tests/test_tables_lookup.py feeds the build's sign check a pin current of the wrong sign and just past 1% either way, which must fail, just inside 1%, which must pass, and 10% more above 1 V, which the check leaves alone.
   * - H4
     - Lookups read low at 98% to 100% of the random points, in moderate inversion by 0.46% in ID and 0.57% in gm on average, because the logarithm of the current is concave between grid steps.
     - low
     - No correction. The note gm/ID tables states the bias with its size from the accuracy run, and the accuracy tests keep their bars.
     - The mean signed errors printed by tests/test_tables_points.py, quoted in the note gm/ID tables.
   * - H5
     - Three more mutations survived every test: the line number of the runner's error messages doubled, a tolerance test of the mismatch file moved from ``<=`` to ``<``, and the exit code of the chopping rule check changed.
     - low
     - A test for each (ce0c428).
     - ``test_fault_names_its_file_and_line`` in tests/test_spice.py, ``test_array_exactly_at_its_tolerance_passes`` in tests/test_mismatch.py and ``test_rule_check_exit_codes`` in tests/test_chopping.py. The same kind of mutation, ``<=`` to ``<``, also survived in the hand comparison and the seed-set agreement of the mismatch file. ``test_comparison_exactly_at_the_bar_passes`` and ``test_agreement_exactly_at_its_bound_holds`` now catch both.
   * - H6
     - CI on a fresh clone of 73c2828 pinned to two cores with an empty HOME took 28 minutes on the review's machine, with about 16 minutes of table build, while the static and chopped benches of the whole block must still fit in 60 minutes.
     - high
     - Above 1.1 V of VDS the grid steps by 0.2 V, which leaves 43 VDS points instead of 54 (08decbf). The build runs one corner more than there are cores, three at a time on two cores, which ended 36 s sooner than five at once and 47 s sooner than two. The 20 um fingers of B2 and the denser noise subgrid of H1 add to the work, so the build takes longer than before on the same machine, but it stays within 10 minutes on two cores. Coarser steps were rejected after the study Table steps, because every candidate reads some dropped node beyond the 3% bar.
     - The two-core runs of the table build and of CI in the note Performance. Three corners at a time built the tables in 8 min 4 s at bc46092, and CI passed in 13 min 21 s at 6b2b81b. R5 stays open for the test line of the budget.
   * - H7
     - The corner definitions lived in the characterisation package, and the tables and the mismatch constants imported them from there.
     - low
     - They moved to ``whitefloor.corners``, which every step imports (9aa4b72).
     - The whole test suite imports the corners from there.
   * - B2
     - The plan's 160 / 4 um input pair side would need 32 fingers of 5 um, which adds about 10.8 minutes of chopped runs on two cores.
     - medium
     - The tables offer a 20 um finger of both 5 V devices at all four lengths, where the widest model bin starts (8447688).
     - The saturation, triode and random points of tests/test_tables_points.py cover the 20 um fingers at every corner, and the noise gap test takes 20 x 4 um fingers. The layout tests draw every offered geometry. No cell uses a 20 um finger yet, so none has passed DRC or LVS.

The review also found that the kit's combined models vary delvto alone, so the current factor has no draw of its own. The note Mismatch constants now says that the fitted current-factor spread follows the threshold draw and is never added to the offset constant.

Review of the sized cell
------------------------

The sizing tool changes the plan's first cell, so a separate review, which had no part in building the tool, read the sizing of icfia_gm, ``make prediction`` and ``make agreement`` at 26c437c. It read the code, the tests, the design file and the note Sizing of icfia_gm, ran decks of its own at single fingers and on the cell, planted bugs in copies of the project and edited copies of the offset Monte Carlo file. Those decks and copies are not in the project, so the failing cases below quote the review's figures. The fixes are in 955a526.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The kit's channel noise of one 5 x 1 um nfet_g5v0d10v5 finger at ss_hot and 0.3 V of VDS is 0.60 to 0.81 of the shot noise 2qI from 0.55 V to 0.70 V of VGS. The NMOS pair's noise factor falls from 0.925 to 0.658 as it widens from 8 to 64 fingers while gm/ID stays at 15.4 /V to 15.5 /V, so the cell meets its 510 nV^2/Hz share only through that effect. With a 2qI floor it gives 598 nV^2/Hz at 12 fingers and no width meets the share.
     - high
     - Sign-off measures noise with the kit's model, so the sizing keeps it as its target. The table model now prints the noise with a 2qI floor on each pair side beside the kit's figure, and the pending rows of the noise row and of Q2 carry both. The noise closure of the plan's levers must close against the floored figure too.
     - ``make size`` at 955a526 prints 487 nV^2/Hz with the kit's model and 598 with the floor at ss_hot. ``test_shot_noise_floor_against_a_hand_calculation`` in tests/test_icfia_size.py holds the floored figure to 4qI/Gm^2 within 0.1%. The closure stays open under Q2.
   * - G2
     - With kT taken at 27 C at every corner in the table model, the tool sized an 8-finger NMOS pair that it predicted at 447 nV^2/Hz against 533 in the cell, and the operating part of ``make agreement`` and every test still passed.
     - medium
     - The comparison of the tool's figures with ngspice runs at every corner in the tests.
     - ``test_tool_agrees_with_ngspice`` in tests/test_icfia_size.py compares Gm, supply current, noise and both rail changes at all five corners on the schematic.
   * - G3
     - The offset Monte Carlo file's currency check did not cover the deck template or the generator, the file named no commit, and a copy with 1,309 of its 1,310 blocks doubled passed with a prediction doubled in step, because only the first block is ever rerun.
     - medium
     - The file records the sha256 of the deck template and the generator and the commit it was made from, and ``make agreement`` fails when the digest differs. ``make agreement`` also reruns the file's last block under its seed, while the tests rerun its first.
     - Tests that change the deck and drop the digest or the commit and expect a named message. ``make offset-monte-carlo`` wrote the file again at 34fd600 with the same figures to the last digit, and ``make agreement`` at c7e7a26 reran its last block to its sigma.
   * - G4
     - The table model read the noise factor at every operating point, and it raised inside the handover band at 7 of 331 common modes at tt, where the noise subgrid has no point near the idle pair's bias.
     - medium
     - The noise factor is read only where noise is asked for.
     - ``test_model_solves_across_the_common_mode_range`` solves every corner from 0 V to 3.3 V, with 1.46 V and 2.03 V among the points.
   * - G5
     - Every compared finger sat at VSB = 0, so a planted sign error of VSB on the PMOS passed ``make agreement`` and only a unit test caught it.
     - medium
     - A testbench copy of icfia_gm with the pair bodies at the rails runs through the agreement.
     - ``test_pair_bodies_at_the_rails_agree_under_body_effect`` in tests/test_agreement_operating.py compares 140 fingers up to 2.03 V of VSB at ss_hot and ff_cold. The on-conductance comparison stays open under R4.
   * - G6
     - The cell draws 10.225 uA at fs against the booking of 10.2 uA, which the tool checks at ff_cold only.
     - low
     - None. The plan books the supply current at ff_cold, and the note Sizing of icfia_gm prints the fs figure.
     - ``make prediction`` at 92540af.
   * - G7
     - A netlist with six switch fingers against four in design.json passed ``make agreement``.
     - low
     - ``make agreement`` fails unless the netlist is what design.json renders.
     - ``test_netlist_that_is_not_the_sized_design_fails`` in tests/test_agreement_check.py.
   * - G8
     - The sized NMOS pair has its 1/f corner at 151 kHz at ss_hot and 187 kHz at tt, and the PMOS pair at 19 kHz to 23 kHz, against 5 kHz. The pairs give 1.495 mV and 2.236 mV of offset before chopping against 0.5 mV. The note said that nothing in the cell was sized by hand, while the pair length, the widths and the switch and mirror counts are fixed inputs.
     - low
     - The pending rows Q1 and Q4 give the sized cell's figures, and the note names the fixed inputs.
     - Open under Q1 and Q4.
   * - G9
     - The fault's message, ``agreement: FAIL on icfia_gm``, is also printed when only the offset part cannot run.
     - low
     - The fault expects ``agreement operating points: FAIL``.
     - The faults check of ``make signoff``.
   * - G10
     - The finger_mirror test printed the ratio of the one-instance mirror, 19.16 against 20.57 at sf and 21.92 against 20.43 at fs, without checking it.
     - low
     - The test also requires that ratio to miss the 1% bar.
     - ``test_one_instance_misses_the_bar`` in tests/test_finger_mirror.py.

The review found the planted wrong_corner fault caught at every corner but tt, with the smallest device error 17.8%, and caught a factor of 2 in the offset prediction, a ratioed mirror counted as 1:1, C_os 12% high, a pair file missing a corner and a change of the pair bodies. Its own decks agreed with the table model's Gm at 3.3 V within 0.25% at tt, ss_hot and ff_cold, and put the 1% Gm drop at ss_hot at 2.71 V of the NMOS-pair drains, against 2.72 V for the first cell. It did not run sign-off, the layout or CI.

Review of the tables and the tool's code
----------------------------------------

A further review checked the gm/ID tables, the tool-sized icfia_gm and the code of the sizing tool again, with decks of its own, mutants drawn with seed 20261223 and a random draw of four faults from the templates, the design inputs and the sizing code. Most of it held. Its 150 random operating points agreed with direct operating points within 1.07% in ID and 1.24% in gm, its 60 random noise points within 1.83% white and 1.70% flicker, and its decks on the extracted icfia_gm reproduced the cell's white noise, Gm, 1/f corners and offset sigma. Those decks and mutants are not in the project, so the failing cases below quote the review's figures. Each surviving mutant is now a patch in tests/faults/mutants that sign-off plants in a copy of the project, where the unit test named in the row must fail.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The drain pin current ``id_terminal`` read 99.8% to 99.99% low below the first VDS step of the tables, for example -99.76% for a 20 x 0.5 um pfet_g5v0d10v5 finger at fs and 3.5 mV of VDS. At VDS = 0 the stored pin current is junction leakage of a few pA, and the lookup blended logarithms between pA and uA. This is the bias region of every switch.
     - high
     - The lookup blends the pin current in value, as it does the channel current, wherever the channel current is at or below zero at any corner of the cell (9252b59).
     - tests/test_tables_pin_current.py compares the review's five cases at fs and ff_cold with committed direct operating points, tests/cases/tables_pin_current.toml, and they agree within 1.12% against the 3% bar. At VDS = 0 the lookup gives the leakage exactly.
   * - K2
     - The noise lookup refused conducting biases. Near the top of VGS the subgrid that follows the threshold asked for a node above 3.3 V, in two cases. Beside nodes where the kit gives no channel noise it refused three native cases at ff_cold, where a direct .noise is finite. The tables did not say how many such nodes there are.
     - medium
     - The subgrid node is held at the top of the VGS grid. A refusal names the subgrid node and its cause, either no kit noise at that node or a current below the noise floor. ``python -m whitefloor.tables.summary`` counts the conducting nodes without kit noise and their VGS and VDS spans for each device and corner (921c89a). The note The gm/ID tables gives the counts, from 0.2% of the conducting nodes of nfet_g5v0d10v5 at ss_hot to 17.7% of the native device's at ff_cold.
     - tests/test_tables_noise_edges.py with tests/cases/tables_noise_edges.toml. The two cases at the top of VGS agree with a direct .noise within 0.46%. The three native cases are refused with a message that names the node at 0.8 V of VDS where the kit's channel noise is not a number.
   * - K3
     - The sizing path was tested only through its output file. Three mutants survived: ``top - gap`` and ``top - gain5_gap`` turned to ``+`` in ``gm_cell.figures``, and the stop of the PMOS pair search moved from 100% to 110% of its rail limit.
     - medium
     - Tests of the sizing search, and the mutants as patches (2278309). Sign-off plants them as faults (5a63439).
     - ``test_figures_reproduce_the_predictions_of_design_json`` in tests/test_icfia_size_search.py calls ``figures`` on the sized design at tt, and ``test_search_stops_where_the_top_rail_is_just_past_its_limit`` drives the PMOS search with rail figures just past the limit. The faults rail_gap_sign, gain5_gap_sign and pmos_stop_late of ``make signoff``.
   * - K4
     - Seven more mutants survived: block numbering from 2 in the offset Monte Carlo plan, the pair-offset bisection starting one sweep point lower, a netlist error one line too far, a corner with exactly one compared finger that passes now failing, the run time with its sign swapped, and two comparisons turned from ``<=`` to ``<`` exactly at the rail bar and the common-mode tolerance.
     - medium
     - One short test for each, and each mutant as a patch (2278309, 1d8f54c). Sign-off plants them as faults (5a63439, c2ee027).
     - tests/test_mismatch_bisection.py, tests/test_agreement_operating_edges.py, tests/test_spice_run_time.py, tests/test_prediction_bars.py and ``test_committed_run_list_follows_the_plan`` in tests/test_agreement_offset.py. The faults block_numbering, bisection_start_low, netlist_line_off, single_finger_fails, run_time_sign, rail_bar_strict and common_mode_bar_strict of ``make signoff``.
   * - K5
     - The offset Monte Carlo kept its own copies of the mismatch file's helpers, because its digest covered the generator's text and any edit would make the committed file stale. The two layout generators repeated their command line.
     - low
     - Each block records the sha256 of its rendered deck, and the file carries the sweep settings, so the digest no longer covers the generator's text (1e8a298). whitefloor/data_file.py reads and writes both committed data files. ``floorplan.main`` is the one command line of the layout generators, and both GDS files came out the same byte for byte (d7782d1).
     - tests/test_data_file.py, tests/test_agreement_offset_rerun.py and the layout tests. The new digest made every block stale, and ``make offset-monte-carlo`` wrote the file again from the code of 0d21435 in 46 min 27 s on six cores. The file was committed at 574837f, and ``make agreement`` passes on it.
   * - K6
     - The pending row R5 gave the unit tests 3 minutes, while the plan's CI budget gives them 8.
     - low
     - The row states the plan's budget and names the budget lines that are not built yet (d7782d1).
     - The R5 row of signoff/pending, with the runs of .ci/run at ea64123 and c7a6b7a, whose tests took 7.7 and 9.0 minutes on the same code.
   * - K7
     - A fault that drops the mid-supply point from the tail's supply check survived, because this design's current peaks at the bottom rail. Every resize made the whole offset Monte Carlo file stale, so ``make agreement`` and the wrong_corner fault would fail on any new size until a rebuild of about four CPU hours.
     - medium
     - A unit test of the tail search with a stub model whose current peaks at mid-supply (2278309), planted as the fault tail_mid_supply_dropped. The offset Monte Carlo reruns only the blocks whose pair geometry, operating point, seed, copy count or deck changed, with the same copies and seeds, and ``make agreement`` names the stale blocks (1e8a298, fb07d2c).
     - ``test_tail_is_limited_where_the_supply_current_peaks`` in tests/test_icfia_size_search.py. tests/test_agreement_offset_rerun.py reruns only a resized pair and writes what a whole run writes. ``test_stale_offset_file_fails_the_whole_check_naming_its_block`` in tests/test_agreement_check.py. The note Performance gives the time of one block and of a whole rebuild on two cores.

Three of the review's four drawn faults were caught before these fixes. The review's random operating points and noise points are not in the project's tests, which keep their own cases.

The bisection mutant of K4 has two readings. If only the lower end of the first bracket moves one sweep point down, the bisection still reads the slope on the spline piece of the crossing and ends on the same gate voltage to far below 1e-9 V, so no test can tell it from the product. The planted patch also reads the slope from the piece below the crossing, and that moves the operating point of each pair offset.

Studies
-------

A study is a one-off simulation or reading of the built tables that settled a question of the reviews. It lives in studies/, and a study that simulates runs through the project's ngspice runner and writes its run folder under build/run/studies. You run one from the root of a clone after ``make setup``, and after ``make tables`` for a study that reads the tables. Each output below names the commit it ran at.

Switch noise
~~~~~~~~~~~~

One nfet_g5v0d10v5 finger, 5 um by 0.5 um, with its drain on a 1 MOhm load and an AC test current, at ss and 85 C. The study steps the gate down from 3.3 V and compares the thermal PSD that the kit reports with 4kT/gds of the operating point. It answers cases S5 and Q9, and the output below is from its run at 7aad59a.

.. code-block:: text

   $ build/venv/bin/python studies/switch_noise.py
   switch_noise: ngspice started in build/run/studies/switch_noise
   switch_noise: ngspice finished with exit code 0 after 16.0 s, 10 points
   VDS -3.378e-15 V, gds 1.9657e-03 S, Ron 508.73 ohm
   4kT Ron at 85 C: 1.0062e-17 V^2/Hz
   drain impedance 534.28 ohm, 4kT Re(Z) 1.0568e-17 V^2/Hz
   reported PSDs at VGS 3.3 V: thermal -7.2136e-18, flicker 1.9632e-43, load 5.6461e-21, total -6.9489e-18 V^2/Hz
    VGS (V)  thermal / (4kT/gds)  claimed
       3.30               -0.717    -0.72
       3.00               -0.333    -0.33
       2.70               -0.003     0.00
       2.40                0.268     0.27
       2.10                0.478     0.48
       1.80                0.627     0.63
       1.50                0.721     0.72
   switch_noise: claim holds

Divider taps
~~~~~~~~~~~~

The divider string of the plan in ideal resistors, both outputs at 1.65 V and the centre tap held at each rail. The study checks the tap arithmetic of case S2, not the kit's resistor. The output below is from its run at 7aad59a.

.. code-block:: text

   $ build/venv/bin/python studies/divider_taps.py
   divider_taps: ngspice started in build/run/studies/divider_taps
   divider_taps: ngspice finished with exit code 0 after 0.0 s, 2 points
   centre (V)  gain  tap P (V)  tap N (V) formula (V)  gap (mV)
         3.30     5    2.97000    2.97000     2.97000    330.00
         3.30   100    3.28350    3.28350     3.28350     16.50
         3.30 centre-tap current 6.600 uA
         0.00     5    0.33000    0.33000     0.33000    330.00
         0.00   100    0.01650    0.01650     0.01650     16.50
         0.00 centre-tap current -6.600 uA
   divider_taps: 0 taps off the formula by more than 1 mV

Table steps
~~~~~~~~~~~

The built tables, read back with every other node of one axis dropped. The study interpolates the dropped nodes from their neighbours in the logarithm, as the lookup does, at points above 1 nA, from 0.1 V below the threshold up and not flagged. It answers whether the grid of finding H6 can be cut further. It ran at bc46092 on the tables of 08decbf, whose grid is the same.

.. code-block:: text

   $ build/venv/bin/python studies/table_steps.py
   table_steps: reading build/tables
   VGS in 50 mV steps: worst id 6.38% at nfet_03v3_nvt 5 x 0.5 um at ff_cold, VGS 0.075 V, VDS 3.3000 V, VSB 3.2 V
   VGS in 50 mV steps: worst gm 10.31% at nfet_03v3_nvt 5 x 0.5 um at ff_cold, VGS 0.075 V, VDS 3.3000 V, VSB 3.0 V
   VSB in 0.2 V steps: worst id 6.93% at nfet_g5v0d10v5 20 x 4 um at ff_cold, VGS 0.950 V, VDS 0.0500 V, VSB 0.1 V
   VSB in 0.2 V steps: worst gm 11.11% at nfet_g5v0d10v5 20 x 4 um at ff_cold, VGS 0.925 V, VDS 0.0437 V, VSB 0.1 V
   VSB in 0.2 V steps above 1.0 V: worst id 3.95% at nfet_g5v0d10v5 20 x 4 um at ff_cold, VGS 1.275 V, VDS 0.0625 V, VSB 1.1 V
   VSB in 0.2 V steps above 1.0 V: worst gm 6.28% at nfet_g5v0d10v5 20 x 4 um at ff_cold, VGS 1.250 V, VDS 0.0500 V, VSB 1.1 V
   VDS in 0.2 V steps from 0.5 V to 1.3 V: worst id 2.19% at nfet_03v3_nvt 5 x 0.5 um at ff_cold, VGS 2.375 V, VDS 0.6000 V, VSB 0.0 V
   VDS in 0.2 V steps from 0.5 V to 1.3 V: worst gm 5.41% at nfet_03v3_nvt 5 x 0.5 um at ff_cold, VGS 1.950 V, VDS 0.6000 V, VSB 0.0 V
   VDS in 0.4 V steps above 1.3 V: worst id 1.45% at nfet_03v3_nvt 1 x 0.9 um at sf, VGS 3.300 V, VDS 1.5000 V, VSB 0.0 V
   VDS in 0.4 V steps above 1.3 V: worst gm 5.25% at nfet_03v3_nvt 1 x 0.9 um at sf, VGS 2.925 V, VDS 1.5000 V, VSB 0.0 V
   table_steps: 5 of 5 candidates read a dropped node beyond 3%

Review of the resize
--------------------

The resize of icfia_gm and the amplifier's noise and supply model changed the plan's cell, so a separate review, which had no part in building them, read the sizing tool, its inputs and design.json at cd46b39 and ran about 40 decks of its own on the schematic. Those decks are not in the project, so the failing cases below quote the review's figures. It found the tail cascode sound: it stays saturated wherever the PMOS pair carries the tail, the bottom rail change falls from about 0.1% to 0.019% to 0.028%, and Gm, white noise and the 3.3 V capacitance agree with the model within 0.1%, 0.3% and 3%.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P6
     - The model took the folding degeneration from the drain voltage where Gm falls 1% (2.752 V and 0.829 V at ss_hot), where the 50 mV port gap moves Gm by 0.69% to 1.33%.
     - high
     - The folding nodes go where the rail changes reach their sized 0.07% at the worst of the five sign-off corners, and the tool holds every bench of the cell there (5277f22).
     - tests/test_gm_cell_rules.py checks the nodes 5 mV either side. Sign-off at 5277f22 reads the rail changes at 2.84 V and 0.73 V at most 0.066% and 0.055%. At ff, 85 C and 3.3 V both rail rows fail there, a case of the crossing study that stays pending.
   * - P7
     - The idle rail's folding sources were modelled as 4kT I/V_deg at 1 uA, although a fixed resistor gives 4kT/R at any current, and one common-mode loop cannot set both rails.
     - high
     - Each source is a fixed resistor sized for its largest current, with the top sources fixed and the bottom ones carrying up to twice the tail, and its device noise at its present gm (5277f22).
     - tests/test_icfia_amplifier.py checks the line at 3.3 V and at 0 V against hand calculations. The folding line is now 895 nV^2/Hz, and the noise_floor row stays pending.
   * - P8
     - A saturation voltage of 0.15 V does not fit a folding device at gm/ID 10 /V, whose gds/gm stays at or below 0.025 only from about 0.25 V.
     - high
     - The saturation voltage comes from the tables where gds falls to 2.5% of gm (5277f22).
     - tests/test_icfia_amplifier.py checks gds/gm 10 mV either side of it.
   * - P9
     - The noise target and the tap-pole limit were read but never enforced or reported.
     - medium
     - make size prints every missed target and writes it into design.json.
     - tests/test_icfia_amplifier.py checks the shortfalls just past each target. Both stay missed, and P3 stays pending.
   * - P10
     - The pair finger count is not a lever; 32 and 48 NMOS fingers lower the noise slightly at more tap phase and instances.
     - medium
     - None yet.
     - Its pending row.
   * - P11
     - The body at VSS is closed only by the project's own rail rows at 70% margin.
     - medium
     - None yet; the gain bench can weigh the gap inside the gain-error row.
     - Its pending row.
   * - P12
     - Both pairs at 24 fingers a side add about 14 minutes of chopped runs on two cores.
     - medium
     - make size reports the instance count, 124.
     - Its pending row, with P4.
   * - P13
     - The model reads the idle NMOS pair's gate capacitance at the table's lowest VGS, 31% to 37% low at 0 V.
     - low
     - None yet; the worst tap phase stays at 3.3 V.
     - Its pending row.
   * - P14
     - The shift current was divided by 100 units, while the feedback taps sit R2, 99 units, from the outputs.
     - low
     - The model divides by R2 (5277f22).
     - tests/test_icfia_amplifier.py.
   * - P15
     - The summing stage's bias branches have no supply line.
     - low
     - None yet.
     - Its pending row.
   * - P16
     - The cascode gate follows VREF, referred to VSS, so Gm at 0 V falls 4.2% at 3.1 V of supply at sf.
     - low
     - None yet; the rows hold at 3.3 V.
     - Its pending row, for the crossing study.
   * - P17
     - With a 2qI floor the cell reads 616 nV^2/Hz at ss_hot, not 472.
     - low
     - Stated beside the noise figures.
     - Its pending row.
   * - P18
     - The design.json that the review first read predated the last commit of the search.
     - low
     - design.json is written again by every make size.
     - The review's own rerun gave the same point.
