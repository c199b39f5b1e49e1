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

`make offset-monte-carlo` runs 1,310 decks of about 2,000 transistors, 4,000 copies of each of the four matched pairs of icfia_gm under each of two seed sets at each of the five corners. It runs only the blocks that are stale or missing, so a resize of one pair costs that pair's blocks alone (see the note Offset Monte Carlo). CI does not rerun it. The file is committed in data/offset_monte_carlo.toml.

Format 3 of the file added a digest of every deck and moved the seeds into a range of their own for each pair and corner, so every block was stale once. The rebuild ran from the code of 0d21435 and its file was committed at 574837f. It ran on the 8-core machine, pinned to six cores with `taskset -c 2-7 make offset-monte-carlo WORKERS=6` and timed with `/usr/bin/time -v`, while only a text editor ran on the other two cores. It took 46 min 27 s of wall time and 4.57 hours of CPU time, and the decks' own wall times add up to 4.56 hours, 12.5 s a deck on average and 20.2 s at most.

For two cores, a script outside the project passed the 131 blocks of the first seed set at tt to the generator's own runner, `offset.run_blocks`, two at a time and pinned with `taskset -c 0,1`, with nothing else running. It took 13 min 17 s, 6.08 s a block, and every block gave the committed sigma to the last digit. Every other corner and seed set runs the same 131 blocks with other seeds and models, so a whole rebuild on two cores takes about 1,310 times that figure, 2 h 13 min. That figure is computed from the sample and was not measured as one run.

| Run | Cores | Blocks | Wall time | Wall time a block |
| --- | --- | --- | --- | --- |
| whole rebuild at 574837f | 6 | 1,310 | 46 min 27 s | 2.13 s |
| first seed set at tt, at 574837f | 2 | 131 | 13 min 17 s | 6.08 s |
| whole rebuild on two cores, computed | 2 | 1,310 | 2 h 13 min | 6.08 s |

Earlier files took 42 minutes at f03318d and 41 minutes at 34fd600, both on six decks at a time. tests/test_agreement_offset.py reruns the first block of the committed file, and `make agreement` reruns its last block.

`make agreement` runs one operating point deck per corner, reads the committed file and reruns its last block. At 574837f it took 36 s on the 8-core machine. Sign-off's faults check runs it twice, once in a clean copy of the project and once with the wrong_corner fault, where the faulted lookup also re-sizes icfia_gm. It also runs the unit test file of each of the eleven mutants in a copy with the mutant planted. `signoff run signoff/icfia.toml --only faults` at 574837f caught all 12 faults in 155 s on the 8-core machine.

## CI on two cores

.ci/run on a fresh clone, pinned to two cores with `taskset -c 0,1` and run with an empty HOME, passed in 25 min 34 s at c7a6b7a, with nothing else running on the machine. The build step ran the table corners three at a time, sized icfia_gm, drew both cells and ran sign-off, whose spec check took 93 s and whose faults check took 131 s. The faults check runs `make agreement` twice for wrong_corner and the unit test file of each of the eleven mutants once. The earlier runs are beside it. The run at 26c437c passed while the offset Monte Carlo ran on the other six cores, so its build step is not comparable.

| Step | 3c6c30d | 6b2b81b | 26c437c | fa24beb | 574837f | a77f4f1 | ea64123 | c7a6b7a | What it runs |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tools | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | the check for the required tools and the kit |
| setup | 30 s | 17 s | 23 s | 19 s | 27 s | 22 s | 27 s | 27 s | the Python environment |
| build | 935 s | 506 s | 827 s | 686 s | 784 s | 684 s | 939 s | 958 s | the tables, sizing, netlists, benches, layout and sign-off |
| test | 339 s | 278 s | 336 s | 343 s | 510 s | 444 s | 471 s | 549 s | the extraction and the tests, 329 at 3c6c30d, 554 at 6b2b81b, 783 at 26c437c, 795 at fa24beb, 905 at 574837f and 911 from a77f4f1 on |
| total | 21 min 44 s | 13 min 21 s | 19 min 46 s | 17 min 28 s | 22 min 2 s | 19 min 10 s | 23 min 57 s | 25 min 34 s | |

The runs did not all see the same machine speed. The grid of 3c6c30d is the grid of 73c2828, whose tables took about 13 minutes in the CI run at 3c6c30d and 7 min 22 s in the table above. The build steps of 574837f, a77f4f1, ea64123 and c7a6b7a ran the same tables and the same sign-off, but took 784 s, 684 s, 939 s and 958 s in runs less than two hours apart, and the spec check alone took 73 s, 82 s, 108 s and 93 s. The tests of ea64123 and c7a6b7a are the same, and c7a6b7a changed only documents and the reasons of the pending list. Compare figures of the same day only.

The tests took 503 s of pytest at 574837f, 438 s at a77f4f1, 463 s at ea64123 and 538 s at c7a6b7a. At a77f4f1 each template is compiled once per folder, not once per deck, which cut the survey of the 1,310 deck digests from 14.2 s to 3.3 s in a single process, and the two whole-check tests of `make agreement` share one run of the operating points. At ea64123 the direct decks of the pin-current and noise-edge tests run side by side. Of the new tests of the review of the tables and the tool's code, the slowest at 574837f were the whole-check test of a stale offset file (26 s), the noise-edge decks (14 s) and the pin-current decks (9 s), in a `pytest --durations` run of the new test files pinned to two cores.

The CI budget of the plan, Chopper ICFIA on SKY130 and its sizing tool, section 6, and the figures of the two last runs are these.

| Line of the budget | Budget on two cores | At ea64123 | At c7a6b7a |
| --- | --- | --- | --- |
| install | 1 min | 0.5 min | 0.5 min |
| tables, sizing, netlists, layout and views, DRC, LVS and extraction | 18 min | 11.9 min | 12.2 min |
| static benches, so far the cell bench of icfia_gm | 6 min | 1.8 min | 1.6 min |
| chopped bench and the noisetran run | 16 min | not built | not built |
| faults, so far wrong_corner and the eleven mutants | 6 min | 2.0 min | 2.2 min |
| unit tests, pytest alone | 8 min | 7.7 min | 9.0 min |

The second line is the build step without its spec and faults checks. The unit tests are over their budget in the slower of the two runs, on the same tests, so that line is not met with any margin. The whole run stays inside the 60 minutes that CI must keep, but the static and chopped benches and the faults divider_2pct, open_chopper_switch and no_guard_ring that the budget also counts are not built yet. A rebuild of the mismatch constants would add about 25 minutes on two cores and a rebuild of the offset Monte Carlo about 2 h 13 min, so CI uses the committed files.
