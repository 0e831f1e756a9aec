# SNARL

SNARL is an area-first standard-cell library for SKY130, drawn on a dense
7-track template of its own (2.38 um rows on `snarl_site`, 0.46 um wide). It is
made for datapath blocks built from carry chains, incrementers and round-robin
priority logic, and it is written in Tcl throughout: the switch-network
generator, the Magic layout scripts, netgen under sign-off and the OpenROAD
flow.

Every view is rebuilt from source. Each cell is described once in
`cells/snarl.tcl`. The generator in `gen/` turns that description into an
xschem schematic, which is the transistor-level source of the cell, and a Magic
Tcl script in `layout/` draws the layout on the template of
`layout/template.tcl`. The characteriser in `char/` measures the extracted
netlists in ngspice and writes Liberty for tt_025C_1v80 and ss_100C_1v60 and a
Verilog model for each cell, whose logic is kept in `verilog/logic/` and never
read from `cells/snarl.tcl`.

## Cells

| cell | function | sites | area (um2) | state |
|---|---|---|---|---|
| snarl__tap_1 | well and substrate taps | 2 | 2.1896 | drawn |
| snarl__inv_1 | Y = !A | 3 | 3.2844 | drawn |
| snarl__a21oi_1 | Y = !(A1&A2 \| B1) | 4 | 4.3792 | drawn |
| snarl__maj3i_1 | Y = !(A&B \| CIN&(A\|B)) | 6 | 6.5688 | drawn |
| snarl__o21ai_1 | Y = !((A1\|A2)&B1) | 4 | 4.3792 | drawn |
| snarl__conb_1 | HI = 1, LO = 0 | 3 | 3.2844 | drawn |
| snarl__fill_1 | filler, no device | 1 | 1.0948 | drawn |

The other cells of the first release are listed in `signoff/pending` until they
are drawn.

## Tools

You need the SKY130A PDK under `$PDK_ROOT`. Every script reads the kit from
`PDK_ROOT`, and stops with a message that names it when it is not set or holds
no `sky130A`. The block's timing reads the sky130hd extraction rules of
OpenROAD-flow-scripts from `$FLOW_HOME/platforms/sky130hd`, and the comparison
with the kit's hd library runs OpenROAD-flow-scripts itself from `$FLOW_HOME`.
You also need these tools on `PATH`:

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | generator, layout figures, tests |
| xschem | schematic to SPICE |
| magic | layout, GDS and LEF |
| ngspice | characterisation in `char/`, and through `signoff` |
| setpriv (util-linux) | ends the characteriser's ngspice sessions when the characteriser is stopped |
| netgen, klayout | through `signoff` |
| openroad | pin-access test and the demonstration block in `block/` |
| yosys, klayout | the hd block of OpenROAD-flow-scripts |
| iverilog, vvp | the block's exhaustive testbench |
| signoff | the project's sign-off |

`signoff` is the project's sign-off command. Its last line is its verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, and `SIGNOFF FAIL` or `SIGNOFF ERROR`
fails the build.

## Building

On a fresh machine, run:

```
make          # netlists, layouts, LEF, extraction, Liberty and Verilog in build/
make access   # pin-access test of every row cell, in build/access/
make block    # snarl_demo placed, routed and streamed, in build/block/snarl_demo/
make hd       # the same functions on sky130_fd_sc_hd, in build/hd/
make test     # unit tests, pin access, testbench, routed case, path deck, hd comparison, signoff, agreement
```

`make access` routes a tiny block of each drawn row cell in each row
orientation (N, FS, FN and S) with OpenROAD. It fails when the detailed router
cannot reach a signal pin, and when a pin has port geometry on a layer other
than li1 or no via square on the site grid, unless `signoff/pending` lists the
cell's pins as a known miss. The Pin access section of the Row template guide
describes the test and its results.

`make block` takes the demonstration block `snarl_demo`, a 16-bit
incrementer, an 8-bit priority encoder and an 8-bit ripple adder, through
OpenROAD and Magic to `build/block/snarl_demo/snarl_demo.odb`, `.def` and
`.gds`, and `make testbench` runs its netlist over every input in Icarus
Verilog. The flow times each part of the block at tt and ss with the
extracted parasitics and prints one line for each, for example `block:
incrementer at tt 3.7000 ns, A[0] to S[15]`. `make path` runs the block's
worst path at tt in ngspice from the extracted cells and the routed wire
capacitance, and fails when it lies more than 10% from OpenSTA. `make hd`
routes the behavioural model of the same functions on sky130_fd_sc_hd with
OpenROAD-flow-scripts at the same utilisation, and `make compare` prints the
two blocks side by side. The Demonstration block guide (`doc/block.rst`)
describes all of these and gives the results.

## Routing your own block

The same flow routes any structural Verilog netlist of drawn SNARL cells.
You give the top module's name and the netlist, and the block lands in a
folder of its own:

```
make block DESIGN=adder4 NETLIST=tests/cases/adder4.v    # build/block/adder4/
tclsh block/testbench.tcl --netlist build/block/adder4/adder4_routed.v --top adder4 \
    --bench tests/cases/adder4_tb.v --model tests/cases/adder4_ref.v --count 512
```

`SDC`, `UTILISATION` (default 0.65) and `ASPECT` (core height over width,
default 0.3) are optional. The core is sized from the cells' area, and the
met4 straps from the core's width. Tie constants to `snarl__conb_1`, because
the flow refuses an input on a rail. `make case` runs both commands above on
the four-bit adder of `tests/cases/`, and `make test` runs it in CI.

`signoff run signoff/snarl.toml` judges only `snarl_demo`, because its routed
check requires every row cell of the library in the block. A block of your
own is judged by the flow's own checks (router violations, antennas, RCX-0111
loops and the stream checks) and by your testbench. The Your own block
section of the Demonstration block guide gives the details.

`make views` copies the rebuilt LEF, Liberty and Verilog into `lef/`,
`lib/` and `verilog/`, and the block netlist into `block/`, and `make schematics`
regenerates the committed schematics and `schematics/switches.txt` from
`cells/snarl.tcl`. `tclsh gen/switchcraft.tcl EXPRESSION` prints the switch
networks of any expression with their proof, as described in
`doc/generator.rst`. Sign-off compares the committed LEF, Liberty, Verilog and block netlist
with the rebuilt ones, and a unit test compares the committed schematics with
freshly generated ones.

## Testing

`make test` runs the tcltest suites in `tests/`, whose last line reads
`N passed, N failed`, then `tclsh tests/mutants.tcl` (also `make mutants`),
then the pin-access test, which closes with a count of
the cells and orientations that passed, failed and were listed misses, then
the block's testbench, then `make case`, then `make path`, then `make hd` and
`make compare`, which fails when a target against hd is missed and not
listed in `signoff/pending`, then the filler's rail bench with its wells tied
(`tclsh benches/wells.tcl`), then `signoff run signoff/snarl.toml`, whose
routed check judges the block, then
`tclsh char/agreement.tcl build/signoff/snarl/report.json`, which fails when a
Liberty delay or slew lies below sign-off's ngspice figure by more than 1% and
1 ps, or when the report is not a whole arcs run of snarl with a delay and a
slew point for every drawn cell with arcs at every corner, and then prints the open items of `signoff/pending`. It builds the
block first, and fails when the block flow, the unit tests, the mutants, the pin-access
test, the testbench, the routed case, the path deck, the hd block or its
comparison, the rail bench, sign-off or the agreement reader fails. CI
runs `.ci/run`, which installs the Debian packages it needs and runs
`make test`.

Each patch in `tests/mutants/` is one deliberate single-token bug in `gen/`,
`char/`, `access/` or `block/`, and its header names the suite that must
catch it.
`tests/mutants.tcl` applies each to a copy of the project under
`build/mutants/` and runs that suite, which must fail. A mutant that no test
catches fails the run unless `signoff/pending` lists it as a `mutant:` row,
and a listed mutant that is caught fails the run until its row is removed.
The runner has no time limit, so every search loop in `gen/` and `char/`
carries a bound by count instead.

| run of `.ci/run` on a clean clone | wall time | verdict |
|---|---|---|
| commit 7b8c6a3, held to 2 cores with `taskset -c 0,1` | 243 s | SIGNOFF OPEN |
| commit f6cad4a, 8 cores | 177 s | SIGNOFF OPEN |
| commit a8c11b9, held to 2 cores with `taskset -c 0,1` | 604 s | SIGNOFF OPEN |
| commit f81e219, held to 2 cores with `taskset -c 0,1` | 611 s | SIGNOFF OPEN |
| commit c0a0bfa, held to 2 cores with `taskset -c 0,1` | 674 s | SIGNOFF OPEN |
| commit bcd4976, 8 cores | 842 s | SIGNOFF OPEN |
| commit 44cb664, held to 2 cores with `taskset -c 0,1` | 836 s | SIGNOFF OPEN |
| commit 664a3de, 8 cores | 893 s | SIGNOFF OPEN |
| commit 965bec4, held to 2 cores with `taskset -c 0,1` | 981 s | SIGNOFF OPEN |
| commit e6b923c, held to 6 cores with `taskset -c 2-7` | 1237 s | SIGNOFF OPEN |
| commit e6b923c, held to 2 cores with `taskset -c 0,1` | 1309 s | SIGNOFF OPEN |

The runs up to commit a8c11b9 left open the routed block and the area goal
of `snarl__a21oi_1`. The run of commit a8c11b9 is the first with the
pin-access test and with every arc also measured from rest, which more than
doubles the characterisation time, and its faults check took 361 s of the
604. The run of commit f81e219 is the first with the routed block and left
open only the area goal, which `signoff/pending` explains. Its block flow
took 17 s and its faults check 328 s. The run of commit c0a0bfa is the first with the
mutants, all 13 of them caught, and its faults check took 314 s. The run of commit 44cb664 is the first
after the repairs of the block flow, the agreement reader and the cell
description, with 647 unit tests and 18 mutants, all caught, and its faults
check took 342 s. The runs of commits 664a3de and 965bec4 are the first
with the adder in the block, the pins of every cell on li1 and on the site
grid, and the routed case of `make case`, with 748 unit tests and 22
mutants, all caught. On 2 cores the block's detailed routing took 93.5 s and
the faults check 360 s. The runs of commit e6b923c, which ran at the same
time on separate cores, are the first with the timing of each part at tt and
ss, the critical path in ngspice, the hd block and its comparison, with 909
unit tests and 27 mutants, all caught. On 2 cores the hd block took 183 s
and the faults check 418 s. The cell areas above are those that sign-off
measured in these runs.
