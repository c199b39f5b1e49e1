# Offset Monte Carlo

`make agreement` compares the offset sigma that the sizing tool predicts for each matched pair of icfia_gm with a Monte Carlo of that pair at its operating point (see the note Sizing of icfia_gm for the comparison). The Monte Carlo holds 4,000 copies of each of the four matched pairs under each of two seed sets at each of the five corners. Each copy holds every terminal of the pair at the cell's operating point, writes every finger as its own instance, and nulls the current difference with a loop on the gate of side B. The deck is benches/agreement_offset.spice.j2.

A whole rebuild takes about 4.6 CPU hours, so the result is committed in data/offset_monte_carlo.toml. CI does not rebuild it. The work is split into blocks of about 2,000 transistors, one ngspice run each, and the file records every block. When the design changes, only the blocks that the change touches run again.

## Blocks and seeds

A block is a run of one pair at one corner under one seed set. The copies of a pair are shared as evenly as possible among the fewest blocks that stay within 2,000 transistors, because the kit copies its model cards into every instance and the parse time of a deck grows with the square of its instance count.

| Pair | Transistors a copy | Copies a block | Blocks per corner and seed set |
| --- | --- | --- | --- |
| nmos_pair | 24 | 81 or 82 | 49 |
| pmos_pair | 24 | 81 or 82 | 49 |
| switch_mirror | 6 | 307 or 308 | 13 |
| tail_mirror | 10 | 200 | 20 |

This gives 131 blocks per seed set at each corner and 1,310 blocks in all.

Each pair and corner has its own range of 250 seeds in each seed set, so that a resize of one pair leaves the seeds of every other block as they were. The seed of a block is

seed = base + 250 k + b,

where base is 61000 for the first seed set and 72000 for the second, k counts the pairs and corners before this one in the file (from 0), and b is the block number (from 1). A pair that would need more than 250 blocks, or more than 44 pairs and corners in all, fails with a named message, because the seeds would run into the next range.

## Running it

`make offset-monte-carlo` simulates the operating points of the schematic netlist, writes build/agreement/pairs.toml, compares each block that the file records with the pairs, and runs only the blocks that are stale or missing. It keeps the other blocks as they are, pools the figures of each pair from its blocks, and writes the file again. It prints one line for each pair, corner and seed set, for example:

    offset: rerun nmos_pair at tt, first set, blocks 1 to 50: fingers_a 12 in the file, 13 now
    offset: keep pmos_pair at tt, first set, blocks 1 to 49
    offset: 100 blocks to run, 1212 kept, 0 dropped

When every block is current, it says so and leaves the file untouched. When the file does not exist, every block runs. A file that cannot be read, or whose figures do not follow from its blocks, stops the command before anything runs. Move such a file aside to run every block.

| Variable | Default | Use |
| --- | --- | --- |
| `WORKERS` | the cores that taskset leaves, fewer if the free memory does not hold that many runs of 1.4 GB | ngspice runs at a time |

For example, `taskset -c 2,3 make offset-monte-carlo WORKERS=2` runs two blocks at a time on two cores.

The command reads the commit of HEAD before it starts and writes it into the file. It refuses to run while the files that make the decks have uncommitted changes, because the commit would then not name the code that made the file. These files are the generator whitefloor/agreement/offset.py, the pair extraction in whitefloor/agreement/check.py and operating.py, whitefloor/templating.py, whitefloor/devices.py, the deck template, design/icfia_gm.yaml and signoff/icfia.limits.toml. Changes elsewhere in the tree do not count. `--allow-uncommitted` on `python -m whitefloor.agreement.check --generate` runs anyway and writes the changed files into the commit field.

Results of a block are read once every block of the run has finished, so a run that you stop writes nothing, and the file stays as it was.

The note Performance gives the time of one block and of a whole rebuild.

## When a block is stale

`make agreement` and `make offset-monte-carlo` apply the same rule. A block is current when all of the following hold.

| Check | Compared with | Makes stale |
| --- | --- | --- |
| kit, model fingerprint, copies, transistors per run, loop gain and seed bases of the file | the installed models and the tool's settings | every block |
| geometry of the recorded pair: device, finger width and length, fingers of side A and side B | the pair that the design gives now, exactly | every block of that pair and corner |
| voltages of the recorded pair: gate A, drain A, drain B, source and body | the pair that the design gives now, within 1 mV | every block of that pair and corner |
| library section and temperature of the recorded corner | signoff/icfia.limits.toml | every block of that pair and corner |
| seed and copy count of the block | the plan | that block |
| sha256 of the block's deck | the deck rendered again from the recorded pair, seed and copy count | that block |

A block that the file lacks runs, and a block that the plan no longer holds, such as a block beyond the new count of a resized pair, leaves the file.

A pair whose voltages moved by less than 1 mV keeps its recorded voltages, and any of its blocks that runs again for another reason runs at the recorded operating point, so that all blocks of one pair and corner share one operating point.

The deck digest catches a change of the deck template or of the way the generator renders it. The digest names the model library by its path under PDK_ROOT, sky130A/libs.tech/combined/sky130.lib.spice, so that the file holds on any machine. The model fingerprint covers the contents of the library.

`make agreement` fails on a stale file and names the stale blocks. It lists all of them when there are ten or fewer, and otherwise the first ten and a count of the rest:

    agreement offset sigma: cannot run: data/offset_monte_carlo.toml is not current: 100 of 1312 blocks are stale, run make offset-monte-carlo
      nmos_pair at tt, first set, block 1: fingers_a 12 in the file, 13 now
      ...
      and 90 more

When the file as a whole is stale, for example after a change of the model files, it gives that reason once. On a current file, `make agreement` compares the prediction with both seed sets of every pair and corner within 10%, and reruns the file's last block under its seed, which must give the recorded sigma within 0.01%.

## File format

data/offset_monte_carlo.toml is format 3. The tool also reads format 2 files, whose blocks hold no deck digest and are therefore all stale.

| Key | Unit | Meaning |
| --- | --- | --- |
| `format` | | 3 |
| `generator` | | whitefloor.agreement.offset |
| `kit`, `fingerprint` | | the kit and the sha256 of its model library and every file beside it |
| `commit` | | HEAD when the file was generated |
| `copies` | | copies of each pair at each corner in each seed set |
| `transistors_per_run` | | the transistor budget of one block |
| `loop_gain_v_per_a` | V/A | gain of the nulling loop |
| `seed_sets`, `seed_bases` | | the two seed sets and their bases |
| `pair` | | one table per pair and corner: name, corner, library, temp, device, geometry and voltages, and one inline table per seed set |
| `pair.first`, `pair.second` | mV, uV | copies, sigma, its standard error, mean and worst nulling residual, pooled from the blocks to six digits |
| `monte_carlo.runs` | V | one entry per block in the order of the plan: seed set, seed, pair, corner, block, count, sigma, mean and worst residual, and `deck_sha256` |

Each block's sigma, mean and residual are written in volts with every digit of the float, so a block that is kept pools exactly as it would if it were run again. A pair's figure is pooled from its blocks as

mean = sum(n_i m_i) / N, s^2 = (sum((n_i - 1) s_i^2) + sum(n_i (m_i - mean)^2)) / (N - 1),

which equals the sample sigma and mean of all N copies at once. A partial rerun therefore writes the same file as a whole rebuild. The loader pools the blocks again and fails when a pair's figures differ from them by more than their rounding.

The committed data files of the mismatch constants and the offset Monte Carlo are read and written through whitefloor/data_file.py.

## Tests

| Test file | What it checks |
| --- | --- |
| tests/test_agreement_offset.py | the pair file, the plan and its seeds, the nulling, the comparison at its bar, the loader on garbled files, every row of the stale-block rule just inside and just past its limit, the pooling of made-up blocks against all copies at once, the committed run list against the plan, and a rerun of the committed file's first block |
| tests/test_agreement_offset_rerun.py | the partial rerun with a stand-in for ngspice: a missing file runs every block, a current file runs nothing, a resize or a move past 1 mV reruns only that pair, a changed template reruns everything, a partial rerun writes what a whole rebuild writes, and a garbled file stops the run |
| tests/test_agreement_check.py | the spot check of the last block at its rounding, and a stale file that fails `make agreement` with the stale block named |
| tests/test_data_file.py | the shared reader and writer |

The mutant tests/faults/mutants/block_numbering.patch numbers the blocks from 2. The committed-file test of tests/test_agreement_offset.py fails on it.
