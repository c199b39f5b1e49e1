# whitefloor-sizer

This repository holds a chopper-stabilised indirect current feedback instrumentation amplifier (ICFIA) for SKY130 at 3.3 V, and whitefloor, the Python tool that sizes it. The amplifier amplifies a bridge or thermopile signal by 100 or 5 with a rail-to-rail input. The tool turns gm/ID tables and mismatch constants into device sizes, renders the netlists from jinja2 templates, draws the layout with laygo2 on its own SKY130 technology, and hands the result to sign-off.

The first cell built is icfia_gm, one rail-to-rail transconductor with its current switch, sized by the tool from the gm/ID tables. The note Sizing of icfia_gm describes its circuit, the sizing procedure and how the tool's figures agree with ngspice, and the project's Design review table follows every finding of the reviews into the design. The test structure finger_mirror, a 1:20 mirror of single fingers, checks that the tables hold for many-finger devices at the skewed corners.

## Getting started

Two commands set up and run everything on a fresh machine, from the root of a clone.

| Command | What it does |
| --- | --- |
| `make` | installs the Python packages into build/venv, builds the gm/ID tables, renders every netlist, draws every layout and runs sign-off |
| `make test` | extracts the laid-out cells and runs the tests, which need the tables |

Sign-off is the command `signoff`, which the machine provides. It is a required tool. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items, all of which stand in signoff/pending with their reasons.

## Required tools

The machine image provides these, and the build does not install them.

| Tool | Use |
| --- | --- |
| signoff | sign-off: DRC, LVS, extraction and the specification's benches |
| ngspice 45 | simulation |
| Magic and Netgen | extraction and LVS, called by signoff |
| KLayout | DRC, called by signoff |
| sky130A under $PDK_ROOT | models, rules and layer tables |
| Python 3.11 | the tool |

`make` installs the Python packages below into build/venv from PyPI. No package was replaced by another.

| Package | Use |
| --- | --- |
| laygo2 0.6.9 | placement and routing grids, templates |
| numpy, scipy | tables and equations |
| jinja2 | netlist templates |
| pyyaml | parameter files |
| klayout | GDS writing |
| matplotlib | plots in doc/ |
| pytest | tests |

## Make targets

| Target | Output |
| --- | --- |
| `tables` | build/tables/DEVICE_CORNER.npz, the gm/ID tables of the three devices at the five corners (the note gm/ID tables) |
| `benchmark` | build time of one corner's tables against one model load per device, as given in the note Performance |
| `mismatch` | data/mismatch.toml, the mismatch constants from fixed-seed Monte Carlo (the note Mismatch constants), committed because a rebuild takes about 50 CPU minutes |
| `size` | build/icfia/design.json, the sizes of icfia_gm from its inputs in design/icfia_gm.yaml and the tables, with the tool's predicted figures |
| `netlist` | build/netlist/CELL.spice from design.json, or from design/CELL.yaml for a test structure, and whitefloor/templates |
| `benches` | build/benches/*.sp, the sign-off testbenches rendered from benches/*.sp.j2 and design.json: gmcell for Gm against common mode and the folding-node headroom, and cell for white noise, flicker corner, supply current, offset and large-signal Gm |
| `layout` | build/gds/CELL.gds from the same file as the netlist |
| `extract` | build/extracted/CELL.spice, the netlist that `signoff extract` writes |
| `gm` | transconductance of icfia_gm from .ac at every 10 mV of common mode, with its plot in doc/ |
| `pairs` | Gm of each input pair alone at its rail, the NMOS pair at 3.3 V and the PMOS pair at 0 V, against the hand calculation with the model bins of the kit |
| `prediction` | supply current, Gm, rail changes and white noise of the extracted icfia_gm against the tool's prediction |
| `agreement` | ID and gm of every finger against the tables at every corner and common mode, and offset sigma of every matched pair against data/offset_monte_carlo.toml |
| `offset-monte-carlo` | data/offset_monte_carlo.toml, 4,000 copies of each matched pair under two seed sets at every corner (the note Offset Monte Carlo), committed because a whole rebuild takes about 4.6 CPU hours, of which it reruns only the blocks that a change of the design or the deck makes stale |
| `signoff` | `signoff run signoff/icfia.toml` |
| `test` | the tests |

## Repository

| Folder | Contents |
| --- | --- |
| data | generated files that are committed: the mismatch constants and the offset Monte Carlo |
| design | sizing inputs of icfia_gm and parameter files of the test structures |
| whitefloor | the tool: gm/ID tables, design equations, sizing, netlists, the ngspice runner, layout technology and generators, characterisation and the agreement with ngspice |
| benches | templates of the characterisation and sign-off testbenches |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | sizing notes, the gm/ID tables, the mismatch constants, the offset Monte Carlo, performance, the layout of the input pairs, the design review table and plots |
| studies | one-off studies that settled a design question, run with `build/venv/bin/python studies/NAME.py` |
| tests | tests, with our own inputs in tests/cases and the planted faults in tests/faults |

## Sign-off status

signoff/icfia.limits.toml holds the specification's limits and corners, copied unchanged from the locked set. signoff/pending lists every check, row and part that is not met or not built yet, with its reason. CI prints that list at the end of every run.

Sign-off also plants each fault of the specification that is built so far in a copy of the project and checks that it is caught. The fault wrong_corner, tests/faults/wrong_corner.patch, makes the table lookup read the tt table at every corner, and `make agreement` must fail on it. Eleven more faults, the patches in tests/faults/mutants, each change one comparison, sign or search step of the sizing tool or its checks, and the unit test that guards that step must fail on it. The fault tail_finger, tests/faults/tail_finger.patch, gives icfia_gm one tail finger more than design.json holds in both the schematic and the layout, and the row gm_supply must fail on it.
