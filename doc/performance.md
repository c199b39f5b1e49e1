# Performance

This note records how long the build steps take and what each measurement ran. Every figure names the command and the commit that made it.

## Table build against one model load per device

Each corner's tables come from one ngspice run that loads the kit's models once and sweeps all fingers of the three devices together. The benchmark builds the tt tables three ways at once, each way in a process of its own with one ngspice at a time, so that all three see the same machine. A fourth process times a deck that only loads the models and solves one operating point. You run it with `make benchmark`, which calls `build/venv/bin/python -m whitefloor.tables.benchmark --corner tt --out build/benchmark`.

| Lane | ngspice runs | Wall time | Ratio to one load per corner |
| --- | --- | --- | --- |
| one load per corner | 1 | 281.7 s | 1.00 |
| one load per device | 3 | 275.9 s | 0.98 |
| one load per finger | 30 | 529.3 s | 1.88 |

These figures come from `make benchmark` at 3c6c30d on the 8-core build machine, with the grid of 153 x 54 x 34 biases and 4032 noise points per finger. All three lanes give the same drain current to within 1e-7 wherever ID is above 1 nA. The deck that only loads the models took 5.5 s, 7.4 s and 6.0 s in three runs of the same benchmark.

Loading the models once per device was 2% faster than once per corner. The two extra loads cost about 12 s in all, so the three smaller decks swept faster than the large one by a little more than that. Loading the models once per finger nearly doubles the build time. The tables keep one run per corner, as the plan asks, at a cost of 2% in this run.

An earlier form of the benchmark ran the three lanes as threads of one Python process, where they also waited on each other's reading of raw files. The lanes now run as processes of their own.

## Table build on two cores

`make tables` runs one ngspice process per corner, one more at a time than there are cores, and build/tables/index.json records each run's wall time. The table below gives the build pinned to two cores with `taskset -c 0,1 build/venv/bin/python -m whitefloor.tables.build`, timed with `/usr/bin/time`, on the 8-core machine with nothing else running. CPU time is user and system time of the build and its ngspice runs. The last two rows set the runs side by side with `--workers`, and bc46092 has the grid of 08decbf.

| Commit | Fingers | VDS points | Noise points per finger | Runs side by side | CPU time | Wall time |
| --- | --- | --- | --- | --- | --- | --- |
| 73c2828 | 30 | 54 | 4032 | 2 | 12.5 min | 7 min 22 s |
| 08decbf | 38 | 43 | 7168 | 5 | 17.2 min | 8 min 40 s |
| bc46092 | 38 | 43 | 7168 | 2 | 14.8 min | 8 min 51 s |
| bc46092 | 38 | 43 | 7168 | 3 | 15.5 min | 8 min 4 s |

Three runs at a time end soonest on two cores. Two at a time leave one core idle while the last corner runs alone, and five at a time cost 16% more CPU time than two, because five processes take turns on two cores. The build therefore runs one corner more than there are cores, which is what `make tables` and CI now do.

The grid after the review does more work than the grid before. It adds the 20 um fingers of both 5 V devices and nearly doubles the noise subgrid in VDS, and it saves only a fifth of the VDS points. In runs at 08decbf pinned to one core, the tt corner took 163 s in ngspice alone and 166 s in the build, so the Python side adds little. The DC sweeps take about three quarters of each run and the noise points the rest.

The study studies/table_steps.py shows why the grid is not cut further. It drops every other node of one axis of the built tables and reads the dropped nodes back by interpolation. Each candidate reads some dropped node beyond the 3% bar, as the table below shows from its run at bc46092 on the tables of 08decbf.

| Candidate | Worst ID | Worst gm | Where |
| --- | --- | --- | --- |
| VGS in 50 mV steps | 6.38% | 10.31% | native 5 x 0.5 um, ff_cold, VGS 0.075 V, VDS 3.3 V |
| VSB in 0.2 V steps | 6.93% | 11.11% | nfet_g5v0d10v5 20 x 4 um, ff_cold, triode at 50 mV |
| VSB in 0.2 V steps above 1.0 V | 3.95% | 6.28% | nfet_g5v0d10v5 20 x 4 um, ff_cold, triode at 50 mV |
| VDS in 0.2 V steps from 0.5 V to 1.3 V | 2.19% | 5.41% | native 5 x 0.5 um, ff_cold, VDS 0.6 V |
| VDS in 0.4 V steps above 1.3 V | 1.45% | 5.25% | native 1 x 0.9 um, sf, VDS 1.5 V |

Two ngspice options were tried on four VSB steps of the tt deck, in runs that the project does not keep, and rejected. With `bypass=1` the sweeps took 12% less time, but the saved capacitances changed by up to 240%. Reading the overlap capacitances once per finger would save about a sixth of the sweep time, but ngspice reports them bias dependent.

The accuracy tests kept their bars. The worst errors over all corners before and after are these. The figures before come from the run at 3c6c30d, whose grid is the grid of 73c2828, and the figures after from the run at 13bb87a, both with `build/venv/bin/python -m pytest tests/test_tables_points.py tests/test_tables_noise.py tests/test_tables_caps.py -s`.

| Test | Bar | Before | After |
| --- | --- | --- | --- |
| saturation, ID and gm | 3% | 1.82% and 1.91% | 1.83% and 1.91% |
| triode, ID and gm | 3% | 2.08% and 2.44% | 2.08% and 2.44% |
| random points, ID and gm | 3% | not run | 1.31% and 2.21% |
| noise off the subgrid, white and flicker | 5% and 10% | 4.70% and 8.06% | 2.94% and 8.00% |
| noise inside the VDS gaps, white and flicker | 5% and 10% | not run | 4.60% and 5.30% |
| cgg, and cgd as a share of cgg | 5% | 0.66% and 0.03% | 0.66% and 0.03% |

## Mismatch constants

`make mismatch` runs 130 decks of about 2,000 transistors or 4,000 resistors, as many side by side as the cores and the free memory allow. At 4e2eaad on the 8-core machine it ran eight at a time and took 6 min 48 s of wall time and 50 CPU minutes. Each pair run took about 30 s. The note Mismatch constants explains why the runs are no larger.

CI does not rebuild the constants, which are committed in data/mismatch.toml. Its tests rerun the first pair block and the first array block with their seeds, read the kit's draw on 600 fingers and null 200 pairs with a loop. tests/test_mismatch.py took 61 s on 8 cores at 4e2eaad.

## Offset Monte Carlo

`make offset-monte-carlo` runs 1,310 decks of about 2,000 transistors, 4,000 copies of each of the four matched pairs of icfia_gm under each of two seed sets at each of the five corners. At f03318d on the 8-core machine it ran six decks at a time and took 42 minutes of wall time, and the decks' own wall times add up to 4.2 hours, 11.4 s a deck on average. At 34fd600 it ran again on six cores pinned with `taskset -c 2-7`, while CI ran on the other two, and took 41 minutes. CI does not rerun it. The file is committed in data/offset_monte_carlo.toml, and tests/test_agreement_offset.py reruns its first block, 125 copies of the NMOS pair at tt, which took 11.6 s.

`make agreement` runs one operating point deck per corner, reads the committed file and reruns its last block. At c7e7a26 it took 20 s on the 8-core machine. Sign-off's faults check runs it twice, once in a clean copy of the project and once with the wrong_corner fault, where the faulted lookup also re-sizes icfia_gm.

## CI on two cores

.ci/run on a fresh clone, pinned to two cores with `taskset -c 0,1` and run with an empty HOME, passed in 17 min 28 s at fa24beb, with nothing else running on the machine. The build step ran the table corners three at a time, sized icfia_gm, drew both cells and ran sign-off, whose spec check took 74 s and whose faults check, two runs of `make agreement`, took 74 s. The earlier runs are beside it. The run at 26c437c passed in 19 min 46 s while the offset Monte Carlo ran on the other six cores, so its build step is not comparable.

| Step | 3c6c30d | 6b2b81b | 26c437c | fa24beb | What it runs |
| --- | --- | --- | --- | --- | --- |
| tools | 0 s | 0 s | 0 s | 0 s | the check for the required tools and the kit |
| setup | 30 s | 17 s | 23 s | 19 s | the Python environment |
| build | 935 s | 506 s | 827 s | 686 s | the tables, sizing, netlists, benches, layout and sign-off |
| test | 339 s | 278 s | 336 s | 343 s | the extraction and the tests, 329 at 3c6c30d, 554 at 6b2b81b, 783 at 26c437c and 795 at fa24beb |
| total | 21 min 44 s | 13 min 21 s | 19 min 46 s | 17 min 28 s | |

The runs did not all see the same machine speed. The grid of 3c6c30d is the grid of 73c2828, whose tables took about 13 minutes in the CI run at 3c6c30d and 7 min 22 s in the table above. Compare figures of the same day only.

The plan's CI budget gives 9 minutes on two cores to the install, the tables and the mismatch constants together, 3 minutes to sizing, netlists, layout and views, and 3 minutes to the unit tests. In the run at fa24beb the tests took 5.6 minutes, so the test line is still over its budget. The new tests of this step, the finger_mirror structure, the agreement and the sizing, take about a minute of it. The whole run stays inside the 60 minutes that CI must keep, but the static and chopped benches and the faults that the budget also counts are not built yet. A rebuild of the mismatch constants would add about 25 minutes on two cores and a rebuild of the offset Monte Carlo about two hours, so CI uses the committed files.
