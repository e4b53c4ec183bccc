# ts33

ts33 is a small library of 3.3 V row cells for IHP SG13G2. The cells use the kit's thick-oxide devices
(sg13_hv_nmos, sg13_hv_pmos) on a row template of their own, 7.56 um high, with VDDH on the Metal1 rails
and the 1.2 V supply VDDL on a Metal2 rail at mid-height. The library is meant for moving signals from a
1.2 V domain into a 3.3 V domain: up-shifters, isolation cells and a bidirectional buffer, with inverters,
a buffer, ties, a tap and fill cells to complete a row.

Every layout is drawn by Magic Tcl under `layout/`, which calls the kit's device generators. GDS, Magic
views and extracted netlists are built output and are never committed. The Liberty files in `lib/` come
from our own characteriser in `char/`, which simulates the netlists that `signoff extract` writes. The
committed LEF, Liberty, Verilog and schematic netlist are compared with the rebuilt ones on every run.

The library LEF `lef/ts33.lef` defines the site `ts33_site` first and then every cell on it. It is the
only file in `lef/`, so a tool that reads `lef/*.lef` after the kit's technology LEF gets the site before
any cell, in whatever order the file system lists the folder. `cdl/ts33.cdl` holds every cell's
schematic for a user's LVS of a block with the kit's deck (`doc/using.rst`).

## Cells

| cell | function | state |
|---|---|---|
| ts33_inv_1 | Y = !A on VDDH | drawn and characterised at the typical and slow corners |
| ts33_inv_2 | Y = !A on VDDH, twice the drive | drawn and characterised at the typical and slow corners |
| ts33_lsup_cc_1 | cross-coupled up-shifter, X = A, from VDDL to VDDH | drawn and characterised at the typical and slow corners |
| ts33_lsup_se_1 | single-ended up-shifter, X = A, from VDDL to VDDH | drawn and characterised at the typical and slow corners |
| ts33_isolo_1 | isolating up-shifter, X = A & !ISO, ISO on VDDH | drawn and characterised at the typical and slow corners |
| ts33_tap | substrate and NWell ties, row end cap | drawn, with a stated bench in place of logic |
| ts33_fill_1, _2, _4, _8 | filler | drawn, with a stated bench in place of logic |

Every other cell of the library is still open and listed in `signoff/pending`. A tap or a filler has no
logic to check, so signoff runs a stated bench on it in place of its logic and arc checks: a bench that
`signoff/ts33.toml` names for the cell, with a written reason, whose rows must hold.

## Tools

The build needs the ihp-sg13g2 kit under `$PDK_ROOT`, Magic, KLayout (for the kit's LVS and antenna decks), Netgen, ngspice, OpenROAD for the
block, Tcl 8.6 with tdom (Debian package tdom, for the antenna deck's report), Python 3 with the packages liberty-parser and klayout (the KLayout Python module) from
PyPI, and the sign-off command `signoff`. The own tests also run Yosys and OpenSTA (`sta`), on the
examples of `doc/using.rst` and on the Liberty files as a user's flow reads them. `signoff run signoff/ts33.toml` is the project's sign-off. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, which `make test` prints at the end.

The make variable `JOBS` sets how many jobs run at once: the ngspice jobs of `make characterise`, and
in `make test` also the layouts. It defaults to the count that `nproc` prints, for example
`make test JOBS=2` on a shared machine.

## Commands

| command | what it does |
|---|---|
| `make` | builds every cell's GDS, LEF, extracted netlist, Liberty and Verilog, and the block, under `build/` |
| `make test` | builds, runs the own tests and `signoff run signoff/ts33.toml`, and prints `signoff/pending` |
| `make layout` | draws every cell's GDS and LEF under `build/gds` and `build/lef`, and joins the site and the cell LEFs into `build/lef/ts33.lef` |
| `make extract` | writes every cell's extracted netlist to `build/extracted` with `signoff extract` |
| `make characterise` | writes the Liberty of each corner to `build/lib` |
| `make views` | builds the GDS, Liberty and Verilog views, and `build/cdl/ts33.cdl`, the cells' netlist for a user's LVS, which `make views-update` copies to `cdl/ts33.cdl` |
| `make block` | places and routes the project's block into `build/block` and runs the kit's antenna deck on it; `CONFIG=SETTINGS openroad -exit -no_init block/flow.tcl` places and routes a block of your own (`doc/block.rst`) |
| `make tests` | runs the own tests, `tclsh tests/all.tcl` |
| `make views-update` | copies the rebuilt LEF, Liberty, Verilog and schematic netlist over the committed ones |
| `make datasheet` | writes `doc/datasheet.rst` from the Liberty files and signoff's bench figures, after `make test` |
| `make tools` | stops with the name of any tool or Python package that the build needs and cannot find; every build step runs it first |
| `make clean` | removes `build/` |

`.ci/run` installs what the build needs, runs with an empty HOME and calls `make test`. It prints
each stage's time. On a clean clone at commit 5054022 it took 1060 s on two cores
(`taskset -c 0,1 bash .ci/run`, with another run on the other six cores of the machine), 27.1
core-minutes of user and system time, with characterisation 368 s, the own tests 464 s and signoff
190 s.

## Documents

- `doc/using.rst`: the cells in ngspice, OpenSTA, Yosys and OpenROAD, with examples that CI runs.
- `doc/row_template.rst`: the row template's numbers and the rule behind each.
- `doc/circuits.rst`: the shifters as ported from the reference documents, and their sizes.
- `doc/datasheet.rst`: area, delay, energy, leakage and bench figures of every cell, generated.
- `doc/characterisation.rst`: how the Liberty files are made and tested.
- `doc/block.rst`: the block flow, its settings, repair and checks, and the project's block.
- `doc/design_review.rst`: the faults found in the plan, their fixes and the run that covers each.
