# whitefloor-sizer

This repository holds a chopper-stabilised indirect current feedback instrumentation amplifier (ICFIA) for SKY130 at 3.3 V, and whitefloor, the Python tool that sizes it. The amplifier amplifies a bridge or thermopile signal by 100 or 5 with a rail-to-rail input. The tool turns gm/ID tables and mismatch constants into device sizes, renders the netlists from jinja2 templates, draws the layout with laygo2 on its own SKY130 technology, and hands the result to sign-off.

The first cell built is icfia_gm, one rail-to-rail transconductor with its current switch. The note Sizing of icfia_gm describes its circuit and hand sizing, and the project's Design review table follows every finding of the reviews into the design.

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
| `netlist` | build/netlist/CELL.spice from design/CELL.yaml and whitefloor/templates |
| `benches` | build/benches/*.sp, the sign-off testbenches rendered from benches/*.sp.j2 and the cell's parameter file |
| `layout` | build/gds/CELL.gds from design/CELL.yaml |
| `extract` | build/extracted/CELL.spice, the netlist that `signoff extract` writes |
| `gm` | transconductance of icfia_gm against common mode, with its plot in doc/ |
| `signoff` | `signoff run signoff/icfia.toml` |
| `test` | the tests |

## Repository

| Folder | Contents |
| --- | --- |
| data | generated files that are committed: the mismatch constants |
| design | parameter files of the cells |
| whitefloor | the tool: gm/ID tables, netlists, the ngspice runner, layout technology and generators, characterisation |
| benches | templates of the characterisation and sign-off testbenches |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | sizing notes, the gm/ID tables, the mismatch constants, performance, the design review table and plots |
| studies | one-off studies that settled a design question, run with `build/venv/bin/python studies/NAME.py` |
| tests | tests, with our own inputs in tests/cases |

## Sign-off status

signoff/icfia.limits.toml holds the specification's limits and corners, copied unchanged from the locked set. signoff/pending lists every check, row and part that is not met or not built yet, with its reason. CI prints that list at the end of every run.
