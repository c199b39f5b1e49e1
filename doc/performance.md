# Performance

This note records how long the build steps take and what each measurement ran. Every figure names the command and the commit that made it.

## Table build against one model load per device

Each corner's tables come from one ngspice run that loads the kit's models once and sweeps all 30 fingers of the three devices together. The benchmark builds the tt tables three ways at once, each way in its own lane with one ngspice process, so that all three see the same machine. You run it with `make benchmark`, which calls `build/venv/bin/python -m whitefloor.tables.benchmark --corner tt --out build/benchmark`.

| Lane | ngspice runs | Wall time | Ratio to one load per corner |
| --- | --- | --- | --- |
| one load per corner | 1 | 160.9 s | 1.00 |
| one load per device | 3 | 161.5 s | 1.00 |
| one load per finger | 30 | 352.4 s | 2.19 |

These figures come from `make benchmark` at 2b5f89e on the 8-core build machine, with the grid of 153 x 54 x 34 biases and 132 noise points per finger. All three lanes give the same drain current to within 1e-7 wherever ID is above 1 nA.

Loading the models once per device instead of once per corner costs nothing that the benchmark can see. The two extra loads take about 5 s each on an idle machine, so the three smaller decks sweep faster than the large one by about as much. Loading the models once per finger more than doubles the build time.

## Table build in make

`make tables` runs the five corners side by side, one ngspice process each, and build/tables/index.json records each run's wall time. In the run of 2b5f89e on the 8-core machine, with all five corners at once, the runs took 157 s (sf) to 172 s (ss_hot), 13.8 CPU minutes in all.
