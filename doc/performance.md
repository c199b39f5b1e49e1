# Performance

This note records how long the build steps take and what each measurement ran. Every figure names the command and the commit that made it.

## Table build against one model load per device

Each corner's tables come from one ngspice run that loads the kit's models once and sweeps all 30 fingers of the three devices together. The benchmark builds the tt tables three ways at once, each way in a process of its own with one ngspice at a time, so that all three see the same machine. A fourth process times a deck that only loads the models and solves one operating point. You run it with `make benchmark`, which calls `build/venv/bin/python -m whitefloor.tables.benchmark --corner tt --out build/benchmark`.

| Lane | ngspice runs | Wall time | Ratio to one load per corner |
| --- | --- | --- | --- |
| one load per corner | 1 | 281.7 s | 1.00 |
| one load per device | 3 | 275.9 s | 0.98 |
| one load per finger | 30 | 529.3 s | 1.88 |

These figures come from `make benchmark` at 3c6c30d on the 8-core build machine, with the grid of 153 x 54 x 34 biases and 4032 noise points per finger. All three lanes give the same drain current to within 1e-7 wherever ID is above 1 nA. The deck that only loads the models took 5.5 s, 7.4 s and 6.0 s in three runs of the same benchmark.

Loading the models once per device was 2% faster than once per corner. The two extra loads cost about 12 s in all, so the three smaller decks swept faster than the large one by a little more than that. Loading the models once per finger nearly doubles the build time. The tables keep one run per corner, as the plan asks, at a cost of 2% in this run.

An earlier form of the benchmark ran the three lanes as threads of one Python process, where they also waited on each other's reading of raw files. The lanes now run as processes of their own.

## Table build in make

`make tables` runs the five corners side by side, one ngspice process each, and build/tables/index.json records each run's wall time. In the run of 490ba2b on the 8-core machine, with all five corners at once, the runs took 253 s (ss_hot) to 308 s (ff_cold). The whole step took 5 min 18 s of wall time and 23 CPU minutes.

## Mismatch constants

`make mismatch` runs 130 decks of about 2,000 transistors or 4,000 resistors, as many side by side as the cores and the free memory allow. At 4e2eaad on the 8-core machine it ran eight at a time and took 6 min 48 s of wall time and 50 CPU minutes. Each pair run took about 30 s. The note Mismatch constants explains why the runs are no larger.

CI does not rebuild the constants, which are committed in data/mismatch.toml. Its tests rerun the first pair block and the first array block with their seeds, read the kit's draw on 600 fingers and null 200 pairs with a loop. tests/test_mismatch.py took 61 s on 8 cores at 4e2eaad.

## CI on two cores

.ci/run on a fresh clone of 3c6c30d, pinned to two cores with `taskset -c 0,1` and run with an empty HOME, passed in 21 min 44 s. The machine ran nothing else at the time. The table build ran its five corners two at a time, each in 247 s to 281 s, so the tables took about 13 minutes of the build step.

| Step | Wall time | What it runs |
| --- | --- | --- |
| tools | 0 s | the check for the required tools and the kit |
| setup | 30 s | the Python environment |
| build | 935 s | the tables, netlists, benches, layout and sign-off |
| test | 339 s | the extraction and 329 tests |

The plan's CI budget gives 9 minutes on two cores to the install, the tables and the mismatch constants together, and 3 minutes to the unit tests. The tables alone take about 13 minutes and the tests 5.5 minutes, so both lines are over their budget. The whole run stays inside the 60 minutes that CI must keep, but the static and chopped benches and the faults that the budget also counts are not built yet. A rebuild of the mismatch constants, which the same line counts, would add about 25 minutes on two cores, so CI uses the committed file.
