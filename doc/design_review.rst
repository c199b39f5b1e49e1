Design review
=============

This table follows each finding of the design review of the plan and each case of the second review into the project. For each one it gives the failing case, the severity, the fix or the reason for none, and the test or run that covers it. Where that test is not built yet, the row says so, and the matching row of signoff/pending stays until it is.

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
     - Not built yet. The divider and a Monte Carlo of its centre-tap offset come with icfia_divider.
   * - R2
     - With the input pairs' bodies at the rails, a common-mode gap between the ports changes their Gm through the body effect, which port swapping cannot remove.
     - high
     - Both input pairs of icfia_gm have their bodies tied to their common source, the NMOS pair in an isolated p-well over deep n-well. The plan's primary fix of a 50 mV gap cannot hold at gain 5 (case S2 below).
     - The sign-off rows gm_rail_gap_top and gm_rail_gap_bottom hold the Gm change of icfia_gm for a 50 mV gap at either rail below 0.1% at every corner, and the last `signoff run` read at most 0.06% (bottom rail, ff_cold). The cell test tests/test_icfia_gm_gm.py prints the change between 3.0 V and 3.3 V, 0.15% at tt and 0.06% at ss_hot in `make gm`. The gain bench at the rails is not built yet.
   * - R3
     - Noise closed at 27 C fails at ss_hot, and the tails that fix it break the supply at ff_cold.
     - high
     - Noise is budgeted at ss_hot and supply at ff_cold, and both close in one optimisation of the sizing tool. The source-tied bodies of R2 raise the noise estimate to about 38 nV/rtHz against the 40 nV/rtHz limit.
     - Not built yet. The sizing tool and the noise and supply benches come later.
   * - R4
     - A coarse VSB grid puts 15% to 18% of weak-inversion current error into lookups, and devices without DC current have no defined comparison.
     - high
     - VSB is swept in steps of at most 0.1 V to 3.3 V, and such devices are compared on on-conductance or excluded below a stated current floor.
     - Not built yet. The tables and the agreement test come later.
   * - R5
     - CI does not finish within 60 minutes on a 2-core machine.
     - high
     - Chopped runs are shared across rows and target 30 s, and the budget is written for two cores.
     - .ci/run prints the wall time of each step. No run pinned to two cores has been recorded yet.
   * - R6
     - With 400 samples, the offset-sigma agreement depends on the seed.
     - medium
     - 4,000 pairs per geometry and per check, with two fixed seed sets.
     - Not built yet. The mismatch constants come later.
   * - R7
     - At sf and fs, one instance with nf = 20 differs from 20 single fingers by about 4 mV of threshold.
     - medium
     - Every netlist writes each finger as its own instance with nf = 1.
     - tests/test_netlist.py checks that every instance of icfia_gm has nf = 1 and that no m= appears. The 20-finger agreement case is not built yet.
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
     - tests/test_chopping.py runs the reviewer's sequence (rules 1 to 4 pass, rule 5 fails in states 2 and 4, the loop model reaches the rail after 167 states) and the fixed sequence (all rules pass, the loop settles to 100 times the input). The matrix and sequencer are not built yet.
   * - S2
     - At gain 5 and 3.3 V common mode, the feedback tap reaches only 2.97 V with the centre tap pulled to VDD, a gap of 330 mV that no injector can close.
     - high
     - Source-tied bodies for both input pairs of icfia_gm, with 4 um tail and mirror devices. The noise and supply budgets for this option close in the sizing tool.
     - tests/test_probe_divider.py shows the tap at 2.970 V at gain 5 and 3.2835 V at gain 100. The stretch rows gm_gain5_gap_top and gm_gain5_gap_bottom print the Gm change of icfia_gm for that gap, at most 0.28% at the top rail and 0.48% at the bottom rail, both at ff_cold in the last `signoff run`.
   * - S3
     - Near the pair handover, a 10 mV gap between the port common modes changes Gm by up to 0.7%, between the common modes that the gain row tests.
     - high
     - The PMOS pair of icfia_gm was widened from 8 to 12 fingers per side, which cut the largest Gm change per 10 mV from 0.43% to 0.21% at tt and from 0.80% to 0.50% at ff_cold. The gain bench must sweep 0.275 V either side of each set point in 10 mV steps with the CMDA offset at plus and minus three sigma and print the worst error.
     - The stretch row gm_handover_step and `make gm` print the largest 10 mV step at every corner. Still open, because 0.50% at ff_cold leaves no margin and the gain bench is not built yet.
   * - S4
     - No bench sees an unstable loop at gain 5, where the crossover moves up about 20 times, and the output load is not stated.
     - high
     - The port table must state the maximum output load. A stability and step bench at both gains, with no load and the maximum load at every corner, fails below 60 degrees of phase margin.
     - Not built yet. It needs OTA1 and the closed loop.
   * - S5
     - In the static noise bench, fully-on NMOS switches report negative thermal noise, so the floor reads low and can pass above the limit.
     - high
     - Before summing noise.floor_nv, the bench replaces the thermal contribution of each fully-on switch by 4kT times its on-resistance from the operating point, referred to the input.
     - tests/test_probe_switch_noise.py runs one nfet_g5v0d10v5 finger fully on at ss and 85 C. It reports -7.2e-18 V^2/Hz where 4kT Ron is +1.0e-17 V^2/Hz. The sign changes between 2.4 V and 2.7 V of gate voltage, not near 2 V as the plan says. The noise bench is not built yet.
