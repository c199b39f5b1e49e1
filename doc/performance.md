# Performance

This note records how long the build steps take and what each measurement ran. Every figure names the command and the commit that made it.

## Table build against one model load per device

Each corner's tables come from one ngspice run that loads the kit's models once and sweeps all 30 fingers of the three devices together. The benchmark builds the tt tables three ways at once, each way in a process of its own with one ngspice at a time, so that all three see the same machine. A fourth process times a deck that only loads the models and solves one operating point. You run it with `make benchmark`, which calls `build/venv/bin/python -m whitefloor.tables.benchmark --corner tt --out build/benchmark`.

BENCHMARK_TABLE

## Table build in make

`make tables` runs the five corners side by side, one ngspice process each, and build/tables/index.json records each run's wall time. In the run of 490ba2b on the 8-core machine, with all five corners at once, the runs took 253 s (ss_hot) to 308 s (ff_cold). The whole step took 5 min 18 s of wall time and 23 CPU minutes.

## CI on two cores

CI_TABLE
