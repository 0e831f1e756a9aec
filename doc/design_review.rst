Design review
=============

This table keeps every failing case that was found in the plan or while the
library was built, with its fix and what covers it. Cases 1 to 10 come from
the review of the first plan, case 11 from the second review of the plan, and
cases 12 to 20 from building the first cells, the generator and the
characteriser, cases 21 to 24 from a review of the central cells after
they landed, with the facts of a trial place-and-route, and cases 25 to 29
from building the first routed block with its tie and filler cells, and
cases 30 to 38 from a trial of the generator and the characteriser with 38 bad
or edge inputs and 30 single-token mutations of ``gen/`` and ``char/``, and
cases 39 to 47 from a trial of the block flow, the pin-access runner, the
netlist generator, the agreement reader and the cell description with 83 bad
or edge inputs and 30 more mutations. A case that no test or run covers yet
says so. For cases 30 to 37, the tests named were also run on the code of
commit d5c2570, before the repair, and for cases 39 to 47 on the code of
commit b80278d, where each case's first test failed or hung, except where the
row says otherwise. Cases 48 to 50 come from a trial that routed an 8-bit
ripple adder written as a new user would write it, with its carry through
``snarl__maj3i_1`` as a true majority, and their tests were run on the code of
commit c7634e1. Cases 51 to 53 come from routing the functions of
``snarl_demo`` on the kit's hd library for comparison, and their tests came
with the code that they cover.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 1
     - The gate contact channel was 0.045 um short on the P side: a licon
       0.19 um from the PMOS diffusion, where licon.9 with psdm.5a needs
       0.235 um.
     - serious
     - Channel of 0.595 um, PMOS window from 1.35 um, Wn + Wp at most
       1.315 um, n-well edge 1.13 um, implant edge 1.225 um.
     - ``signoff run``: drc and abutment pass on tap_1, inv_1 and a21oi_1.
       Tests template-1.4, template-2.3 to 2.5.
   * - 2
     - An NMOS under 0.42 um is ``special_nfet_01v8`` to Magic but
       ``nfet_01v8`` to xschem, so LVS and ngspice fail.
     - serious
     - The generator names such devices ``special_nfet_01v8``.
     - Tests device-1.1 to 1.3 and export-1.4. No drawn cell has an NMOS
       under 0.42 um yet, so signoff lvs does not cover it.
   * - 3
     - Removing repeated walk steps joins neighbours into steps that switch
       two inputs and loses arcs.
     - serious
     - Only steps that change no input are removed.
     - Tests in ``tests/arcs.test`` (the naive removal loses 3 of maj3i_1's
       12 arcs, the walk none), the independent walk-cover tests, and the
       walk_arc_deleted fault in ``signoff run``.
   * - 4
     - An arc matrix built on one output misses every A-to-SUM arc of ha_1.
     - serious
     - An arc is any output change, named by input, output, side state and
       edge.
     - Test in ``tests/arcs.test`` on ha_1's truth table (12 arcs, the
       A-to-SUM arcs with B = 0 present). ha_1 is not drawn yet.
   * - 5
     - The block could be built before cells that it uses.
     - serious
     - The block target depends on every cell it instantiates or inserts.
     - Not covered yet: the block is not built.
   * - 6
     - The planar dual of maj3's pull-down has a pull-up stack of 3, where
       the mirror carry has 2.
     - serious
     - Self-dual functions may take a mirror pull-up, chosen in
       ``cells/snarl.tcl``.
     - Tests map-2.1 and proof-2.2 (mirror stack 2 beside a dual of stack
       3 in ``schematics/switches.txt``), proof-5.2. maj3i_1 is not drawn
       yet.
   * - 7
     - maj3i_1 was thought not to fit 6 sites.
     - serious for the area claims
     - The gate order CIN A B B' A' lets both B gates share one pad, and
       maj3i_1 fits 6 sites (6.5688 um2, 34.4% below maj3_1). A, n2 and p2
       are joined in met1.
     - ``signoff run``: drc, abutment, lvs, lef and the goal
       snarl__maj3i_1.area_um2.
   * - 8
     - The maj3i swap fault was said to fail LVS only, but it also moves pin
       capacitance.
     - minor
     - The fault names lvs, and the docs say that the logic check cannot see
       it. A run of the patched copy showed lvs failing with "port A lacks
       1 nfet_01v8 gate, 1 pfet_01v8_hvt gate" and logic passing 18 of 18,
       as expected of a symmetric function. ``signoff extract`` refuses the
       swapped netlist, so that copy kept the Liberty of the clean build.
     - ``signoff run``: faults, maj3i_lvs_swap.
   * - 9
     - The committed datasheet could go stale.
     - moderate
     - The datasheet is rebuilt before sign-off and held to the committed one.
     - Not covered yet: there is no datasheet.
   * - 10
     - ``tapcell -distance 29.9`` puts interior-row taps 59.8 um apart.
     - moderate
     - The flow gives half the in-row pitch. The tap is 0.19 x 0.41 um.
     - Test template-1.6 and template-2.12 for the pitch. The block run is
       not built.
   * - 11
     - The Verilog model was to be written from ``cells/snarl.tcl``, the
       source of the schematic too, so a function entered wrongly there
       would pass LVS, logic and Liberty checks together.
     - serious
     - The logic of each Verilog model is written apart, in
       ``verilog/logic``, and never read from ``cells/snarl.tcl``. The
       characteriser adds only the specify delays.
     - ``signoff run``: the a21oi_asym_swap fault, whose run showed lvs
       passing and logic failing by function (8 of 26 steps differ from the
       model at both corners).
   * - 12
     - Magic grows implants only 0.125 um round each diffusion, which leaves
       a 0.02 um gap between abutted cells (nsdm.1, psdm.1).
     - serious
     - Implant, hvtp and ``areaid.standardc`` bands come from mask-hint
       properties that span the cell.
     - ``signoff run``: abutment.
   * - 13
     - A tap beside a logic cell met the opposite implant corner to corner at
       y = 1.225 um (nsdm.1, nsdm.2, psdm.1, psdm.2 in the first abutment
       run). Later, two taps diagonal across a shared rail met the same way
       in an abutment sample of the maj3i_1 work.
     - serious
     - Implants reach 0.19 um past the top and bottom edges. The tap keeps a
       strip of the logic implants across each rail, a psdm island up to
       0.845 um and nsdm above it, and is two sites wide to fit its taps.
     - ``signoff run``: drc and abutment. Tests template-2.10, 2.11 and 2.18.
       A KLayout run of the kit deck on taps placed diagonally across both
       rails beside inv_1 and maj3i_1 gave no violation.
   * - 14
     - A poly contact 0.155 um from a side edge gave npc 0.11 um from a
       mirrored neighbour's (npc.2 in the first abutment run of a21oi_1).
     - serious
     - Every logic cell carries an npc band across its width over the
       contact row, so the npc of neighbouring cells merges.
     - ``signoff run``: abutment. Tests template-2.9 and 2.15 to 2.17.
   * - 15
     - Three neighbouring gate pads fill the contact row, so a21oi_1's output
       cannot cross it in li1 where its pads are packed.
     - moderate: met1 inside a cell blocks router tracks
     - Y of a21oi_1 first joined its two halves in met1 as part of its pin.
       Since case 50 it crosses the contact row in li1 between the B1
       contact, at the left end of a pad 0.105 um inside the cell edge, and
       A1, and Y is one li1 shape with no met1. o21ai_1 draws its outer pad
       wide to the cell edge, which opens a li1 crossing.
     - ``signoff run``: lvs, lef and drc on a21oi_1 and o21ai_1, and
       ``make access``, which fails a signal pin with met1.
   * - 16
     - Body pins on the tap cell merge with the rails in Magic's LEF, so the
       LEF and the schematic disagree on ports.
     - minor
     - The tap cell labels only its rails, and ``signoff/snarl.toml`` states
       its four ports.
     - ``signoff run``: lvs and lef on tap_1.
   * - 17
     - The netlist that sign-off simulates has no well conductors, so a
       bench cannot show a tap's ties to the wells.
     - minor
     - The tap bench holds the rail load and leakage that a tap adds, and
       the ties are judged by drc, where every row cell stands between taps,
       and by the routed block.
     - ``signoff run``: spec rows rail_capacitance and supply_current.
   * - 18
     - The drawn layouts fix the order of series devices, and a planar dual
       may place a series chain either way round between VPWR and the output.
     - serious: LVS of inv_1 and a21oi_1 fails if the order turns
     - The face on the left of the extra switch, walked from the output to
       VGND, becomes VPWR, which places devices where series-parallel
       flipping places them.
     - Tests dual-2.1 and dual-2.4, and cli-1.5 (committed schematics equal
       to a fresh run). ``signoff run``: lvs on a21oi_1.
   * - 19
     - Magic rounds a figure that is off its 5 nm grid without a warning,
       which left an li1 corner 0.169 um from a pin in a plan of o21ai_1.
     - minor
     - Every figure of a cell script lies on the 5 nm grid.
     - ``signoff run``: drc on o21ai_1.
   * - 20
     - Arcs are measured along the walk, so a conditional arc starts from the
       inner-node voltages that earlier steps left, and a cell at rest in the
       same state can be slower (up to 6.6% at 11 points of maj3i_1 and
       o21ai_1 at small loads, worst 256.1 against 274.3 ps).
     - moderate: those tables are optimistic
     - Each session also runs a second circuit with one copy of the cell for
       each measured step, held at the step's from-vector from time zero and
       switching only that step's input once. Each delay and transition
       point takes the larger of the walk and the copy at rest. Energy and
       pin capacitance stay with the walk.
     - Tests char-4.3, char-5.8 and char-5.9. ``char/agreement.tcl`` in
       ``make test`` fails on a point below sign-off's ngspice by more than
       1% and 1 ps. Before the change, 121 of 566 points did (signoff run on
       commit 61d18b8); after it none of 572 did (signoff run on the tree of
       commit 3d9e948).
   * - 21
     - Y's met1 bar on a21oi_1 (x 0.59 to 0.82 um) lay over the A1 pin,
       whose li1 ended at x 0.995 um, so the met1 of every via on A1 came
       within 0.14 um of Y. OpenROAD stopped with DRT-0073 on every a21oi_1
       instance of a trial block.
     - serious: no block with a21oi_1 can be routed
     - The A2 pad is drawn wide to the right, and the A1 pin reaches over
       the A2 gate to x 1.335 um, so the router's via lands on A1 at
       x 1.15 um, 0.185 um clear of Y's bar. The cell stays 4 sites and its
       devices are unchanged. A pin-access test now routes a tiny block of
       every row cell in N, FS, FN and S. Since case 50 Y has no met1 bar.
     - ``make access`` in ``make test``: every signal pin of every drawn
       cell reached in all four orientations. Tests in
       ``tests/access.test``, and the access_pin_covered fault in
       ``signoff run``.
   * - 22
     - The characteriser, the netlist export, a generator test, the Makefile
       and ``.ci/run`` fell back to a fixed install path when PDK_ROOT was
       not set, so a machine without the kit there would build against
       whatever stood at that path.
     - moderate
     - Every script reads the kit from PDK_ROOT and stops with a message
       naming PDK_ROOT when it is not set or holds no sky130A.
     - Tests kit-1.1 to kit-2.4 in ``tests/kit.test``.
   * - 23
     - The default timing group took the transition of the side state with
       the slowest delay, while a slower transition of another side state
       was left out (default-group slews up to 19.6% below sign-off's
       slowest side state in the signoff run on commit 61d18b8).
     - moderate: those slews are optimistic
     - The default group takes the slowest transition of any side state at
       each grid point.
     - Tests char-5.3 and char-5.4, and ``char/agreement.tcl`` in
       ``make test``.
   * - 24
     - Copies at rest placed in the walk's own circuit stopped a maj3i_1
       transient with "Timestep too small", at a grid point that moved as
       the deck changed, and made the session about seven times slower.
     - serious: characterisation fails
     - The copies at rest are a second circuit, loaded with ``source`` in
       the same ngspice session after the walk has run over the grid.
     - Every characterisation run, which stops on any ngspice error.
   * - 25
     - A block with one a21oi_1 input left open passed sign-off's routed
       check, whose LVS compares the layout with the same netlist and does
       not judge gates that float in both.
     - serious: a floating gate signed off
     - The block generator refuses an instance with a pin left out, and the
       flow's floorplan step refuses any input that is open, on a net with
       no driver or on a constant, and any net with two drivers, naming the
       instance and pin.
     - Tests connected-* and demo-* in ``tests/block.test``, and every
       ``make block``.
   * - 26
     - Endcaps on every row cost more than the row saving on small blocks.
     - moderate: the block area understates SNARL
     - Five rows, and no endcaps on flipped rows between two upright rows.
       Taps cost 6.4% of the logic area, where endcaps on every row would
       have cost 7.1% in endcaps alone (``make block`` at commit 40365a1). A four-row copy that also dropped the
       top row's endcaps failed LU.2.
     - Magic's LU.2 and LU.3 in sign-off's routed check of every block.
   * - 27
     - Sign-off's netlist of the filler leaves its wells floating, so the
       filler's rail bench reads 0.0732 fF (``signoff run`` on commit
       81f96a6) where the wells tied at the rails give 0.247 fF
       (``tclsh benches/wells.tcl`` at commit 40365a1).
     - minor: a rail load understated by a factor of 3.4
     - Listed in ``signoff/pending`` as a tool row. ``benches/wells.tcl``
       runs the same bench with the floating wells joined to VNB and VPB and
       holds it to the limit.
     - ``tests/wells.test`` and ``make test``.
   * - 28
     - conb_1 holds no voltage across either device, so its measured leakage
       is noise near 1e-17 A (the characterisation of commit 512425a), and
       sign-off's arcs check compares no leakage
       of a cell without arcs.
     - minor: an unchecked leakage figure
     - Listed in ``signoff/pending`` as a tool row. The characteriser's tie
       path is checked against a resistor tie in ``tests/char.test``.
     - ``tests/char.test``.
   * - 29
     - A wrong connection in the block netlist would route and pass LVS,
       because LVS compares the layout with that same netlist.
     - serious: a wrong block signed off
     - An exhaustive testbench runs the netlist against a behavioural model
       over all of its inputs, 262,400 vectors since the adder was added.
     - The fault ``demo_wrong_connection`` in sign-off's faults check.
   * - 30
     - ``tclsh char/characterise.tcl CELL`` rewrote both libraries with only
       the named cells and exited 0, so ``make views`` would commit a library
       of one cell.
     - serious: cells lost from the committed library
     - Each run writes one Liberty fragment per cell and corner under
       ``build/lib/cells`` and merges the fragments of every drawn cell. A
       missing fragment, or one made on another grid, at other conditions or
       from another extracted netlist, stops the run with the command to run.
     - ``tests/command.test`` command-1.1 and 1.4 to 1.8, ``tests/char.test``
       char-11.1 to 11.8.
   * - 31
     - The characteriser wrote both libraries before it checked the typical
       corner and read the logic models, so a failed run left ``build/lib``
       rewritten and ``build/verilog`` old.
     - serious: views of two runs mixed
     - Every input and output path is checked before the first simulation,
       and every fragment, library and model of a run is written in one call
       that writes all or none.
     - command-1.9 and 1.10.
   * - 32
     - A failed rename in ``gen/generate.tcl`` left some new schematics, some
       old ones and a stray temporary file.
     - moderate: a half-written schematics folder
     - Every output is staged first and the old files are kept until the
       last rename, then put back on a failure.
     - ``tests/generator.test`` write-1.1 (a planted failure of the third
       rename, applied only in the test) and write-2.4 to 3.7.
   * - 33
     - A copy of the characteriser without its change to the project root
       wrote ``build/lib`` under the folder it was run from.
     - moderate: views written outside the project
     - The commands write only under the project root or ``--out``. The
       code before the repair already did, so these tests pass on it and
       guard against the fault coming back.
     - command-1.3, generator place-1.1 to 1.3, and the mutants
       ``characterise_no_cd``, ``export_staging_kept`` and
       ``export_staging_elsewhere``.
   * - 34
     - The generator accepted a cell described twice, a supply name as an
       input, an input named twice and a constant stage, and
       ``gen/switchcraft.tcl 'x*!x'`` proved a constant network.
     - serious: a gate on a supply, or a cell silently replaced
     - Each is refused with the cell and the fault.
     - refuse-1.1 to 1.7, 2.1 to 2.5, 3.1, 3.2, 3.4 to 3.6.
   * - 35
     - The constant ``0`` in an expression got "unexpected character".
     - minor: a misleading message
     - "constants are not accepted" with its position.
     - refuse-1.8, 1.9, 3.3.
   * - 36
     - A folder given to ``--network``, an ``--out`` on or under a file, and
       ``build/lib`` as a file ended in a Tcl stack trace, the last after
       every simulation.
     - moderate: a lost run and an unreadable error
     - One-line messages, and the output paths are checked before the first
       simulation.
     - path-1.1 to 1.9, command-1.11 and 1.12.
   * - 37
     - Three mutants made the walk and the proof loop without end.
     - moderate: a hung build
     - Every search loop carries a bound by count, and its error names the
       cell. The bounds of ``route`` cannot be reached by correct code and no
       test or mutant reaches them.
     - ``tests/arcs.test`` walk-6.1 and 5.11, proof-4.6 to 4.9, map-1.11 and 1.12,
       bound-1.1 to 1.3, dual-5.2 and 5.3, and the mutants
       ``walk_pending_hang``, ``walk_count_hang`` and ``proof_mask_hang``.
   * - 38
     - 10 of the 30 mutants survived every test.
     - moderate: untested code
     - Each survivor, and each mutant of case 37, is a patch under
       ``tests/mutants`` that ``tests/mutants.tcl`` applies to a copy of the
       project, and each is now killed by the suite that its patch names.
       ``tests/mutants.tcl`` has no time limit, so a mutant that made a
       suite loop without a count bound would hang the run.
     - ``make test`` runs ``tests/mutants.tcl``. ``tests/mutants.test``
       covers the runner on a toy project.
   * - 39
     - A cell GDS cut to half its size, or removed, still gave
       ``block: finished``. Magic wrote a block GDS that KLayout could not
       read, or one with no inverter in it, because the stream step was
       judged only by its last line.
     - serious: a broken block GDS signed off as built
     - The flow reads every cell GDS record by record before its first
       step, the stream step checks them again, Magic's log is read for
       error lines, and the written GDS must be whole and hold the design,
       every master of the DEF and every cell that it references. The
       message names the cell's GDS.
     - ``tests/block.test`` flow-truncated-gds, flow-missing-gds, gds-*,
       block-gds-*, stream-log-* on kept Magic logs and
       stream-faults-truncated.
   * - 40
     - Two corners that named one Liberty file overwrote each other, so
       ``build/lib/snarl__ss_100C_1v60.lib`` held the library
       ``snarl__tt_100C_1v80`` and the run exited 0.
     - serious: a sign-off library silently wrong
     - The corner reader refuses two corners on one file, and a file other
       than ``build/lib/snarl__NAME.lib`` for corner NAME, before any
       simulation.
     - ``tests/char.test`` char-1.8 and 1.9, ``tests/command.test``
       command-1.13.
   * - 41
     - ``char/agreement.tcl`` passed a report named "other" whose arcs check
       had status error and held one kit inverter, and passed a negative
       ngspice slew and a table of +100 ps against ngspice -100 ps.
     - serious: the agreement step could pass with no evidence
     - The reader refuses a report not named snarl, an arcs check whose
       status is not pass, fail or open, and any item in error. It needs a
       delay and a slew point for every drawn cell with arcs at every
       corner, and refuses a slew of 0 or less, a negative load, a
       non-finite figure and a delay no later than the start of the input
       ramp. A negative delay above that bound stays legal, because the
       tt library has a real fall delay of -8.1 ps on inv_1 at a 1.5 ns
       slew and 0.5 fF (the committed library, last written at commit
       40365a1 and equal to the one that CI rebuilt at commit bcd4976).
     - ``tests/agreement.test`` agreement-5.1 to 5.5, 6.1 to 6.6 and 7.1 to
       7.7.
   * - 42
     - An output port on a dangling wire, and an input port with no load,
       passed the connection check and routed. Only the testbench noticed.
     - serious: a block with a dead output signed off as routed
     - The floorplan step's connection check names each output port with
       no driver and each input port that drives nothing.
     - ``tests/block.test`` connected-undriven-output,
       connected-dangling-output and connected-unloaded-input.
   * - 43
     - Two instances named ``bit0_sum`` were accepted by ``demo::gate`` and
       renamed by OpenSTA with only warning STA-1396.
     - serious: the netlist that routes is not the one written
     - ``demo::gate`` refuses an instance added twice, and the flow stops on
       any warning of the netlist reader, naming the instance.
     - ``tests/block.test`` demo-doubled-instance and netlist-duplicate.
       The same trial's netlist generator also took a whole bus, a bit past
       a bus and a bit select of a single-bit net on a pin, now refused
       when the module is written (demo-bus-whole, demo-bus-range and
       demo-bus-scalar).
   * - 44
     - With the maj3i_1 group taken out of the tt Liberty the flow exited 0
       and reported 0.6723 ns from R[5] to V in place of 3.718 ns, because
       the carry chain was no longer timed.
     - serious: a wrong worst delay reported as the block's
     - The floorplan and finish steps stop when any instance's master has no
       Liberty cell, naming the master and its count of instances. A
       missing LEF or Liberty file stops the flow before its first step.
     - ``tests/block.test`` liberty-no-a21oi, liberty-no-inv,
       liberty-no-two, flow-liberty, flow-missing-lef and
       flow-missing-liberty.
   * - 45
     - ``tclsh block/demo.tcl out`` onto an existing folder printed that it
       wrote the netlist, exited 0 and left only ``out/out.tmp``. A path
       ending in ``/`` or one that could not be written gave a raw Tcl
       trace.
     - serious: a netlist reported as written and lost
     - ``block/demo.tcl`` writes through the all-or-none write and the path
       check that the generator and the characteriser share. The check now
       also refuses an empty path and one that ends in ``/``.
     - ``tests/block.test`` demo-folder, demo-trailing-slash,
       demo-under-file and demo-unwritable.
   * - 46
     - ``-status drwan`` took inv_1 out of the library with exit 0, and a
       site count of 0, -3 or 3.5 met only "no site count" later.
     - serious: the library silently shrinks
     - ``snarl::cell`` refuses a status other than planned or drawn, a site
       count that is not a whole number of 1 or more, a drawn cell with no
       site count, ``-row`` and ``-central`` other than 0 and 1, and a key
       with no value. The characteriser reads the description first, so a
       refusal stops it in one line.
     - ``tests/generator.test`` refuse-4.1, 4.2 and 4.4 to 4.7,
       ``tests/command.test`` command-1.14.
   * - 47
     - 7 of 30 further mutants survived every test, and three of them
       cannot change behaviour. The trial listed five mutants that a test
       should kill: two in the pin-access judge, one in the settling check
       of every step, one in the check of names after ``!`` and one in the
       path walk at the low terminal. One of the judge's mutants made the
       pin-access driver wait for ever.
     - moderate: untested code, and a driver that could hang
     - Each of the four is a patch under ``tests/mutants``, killed by the
       suite that it names. The driver now stops with the judge's error and
       its wait is bounded by a count.
     - ``tests/access.test`` access-4.2 and 7.2, ``tests/char.test``
       char-13.*, ``tests/generator.test`` parse-3.5 and map-1.13, and the
       mutants access_report_unnamed, access_pins_negated,
       measure_settle_loop, expression_not_known and network_low_return.
   * - 48
     - Pin A of ``snarl__maj3i_1`` was two li1 pads, on no site-grid column,
       joined by a met1 bar that the LEF gave as pin geometry. In the routed
       adder, OpenRCX printed ``RCX-0111 Net X8[0] has a loop ... on iterm
       adder_bit0_carry/A`` for three nets, whose extracted parasitics are
       then wrong, and the flow finished with exit status 0.
     - serious: wrong parasitics and timing on the carry inputs
     - The two A gates are joined in li1 along the bottom of the p-diffusion
       window, so pin A is li1 alone and holds the via square at (1.15,
       1.53) um. The finish step fails on any RCX-0111 warning and names the
       net and pin. The pin-access test fails a pin with port geometry on a
       layer other than li1 or no via square on the site grid.
     - ``tests/block.test`` finish-* on the kept logs
       ``tests/cases/finish_rcx_loop.txt`` and ``finish_clean.txt``, and
       ``tests/access.test`` access-1.7, 8.* and 9.*, where the old
       maj3i_1 LEF fails on its met1. ``make access`` shows A reached on li1
       in N, FS, FN and S.
   * - 49
     - The block flow could route nothing but ``snarl_demo``: the design,
       netlist and five rows were fixed, a second design would have written
       over the first in ``build/block/``, and a 48-cell block of 219 um2
       stopped in pdngen with ``PDN-0185 Insufficient width (28.52 um) to
       add straps on layer met4``.
     - moderate: a user's block cannot be routed
     - ``make block DESIGN=name NETLIST=path`` routes any structural netlist
       into ``build/block/NAME/``. The rows and sites come from the cells'
       area at a stated utilisation and aspect ratio, and the met4 strap
       pitch from the core width. The testbench takes the netlist, bench,
       model, top and count of any design.
     - ``tests/block.test`` pdn-issue, pdn-narrowest, straps-*, core-*,
       options-*, flow-other-design and testbench-*. ``make case`` routes
       ``tests/cases/adder4.v`` and runs its exhaustive testbench in CI.
   * - 50
     - With the pin rule of case 48 applied to every cell, pins of
       ``snarl__inv_1`` (A, Y), ``snarl__a21oi_1`` (A1, and Y on met1) and
       ``snarl__o21ai_1`` (A1, A2, Y) held no via square on the site grid,
       though all of them route in every orientation.
     - moderate: a pin that the router reaches off its grid, and a met1
       output that can close a loop
     - The three cells were redrawn with the same sites and devices. Every
       signal pin is li1 alone and holds a via square on the site grid, and
       a21oi_1's Y crosses the contact row in li1 (case 15). The access test
       reads ``library:pins:CELL`` rows in ``signoff/pending`` as listed
       misses of the pin rule alone, never of routing, and fails when a
       listed cell meets the rule. No such row is left.
     - ``make access``: every signal pin of every drawn cell reached on li1
       in N, FS, FN and S, where the code of commit eb3b4d5 failed all 12
       runs of the three cells. ``tests/access.test`` access-10.*.
   * - 51
     - ``snarl_demo`` misses SNARL's own target against hd. Its logic and
       tie cells take 503.61 um2, 1.076 of the 467.95 um2 that Yosys and
       ABC give on hd for the same functions, where the target is at most
       0.75, and at tt its incrementer (3.7000 against 2.9838 ns) and
       encoder (0.6513 against 0.3996 ns) are slower. Only the adder meets
       the timing target.
     - serious: the library's case for area does not hold yet on this block
     - None in this issue. hd does a bit of the incrementer in one ha_1 and
       of the adder in one fa_1, where SNARL takes three and five cells, and
       its encoder uses a21oi_1 and o21ai_1 with a tied input as NAND and
       NOR. Both misses are rows ``block:hd-area`` and ``block:hd-timing`` in
       ``signoff/pending``, with the cells that would close them.
     - ``make compare`` in ``make test``, which fails on a miss without its
       row and on a row whose target is met. ``tests/compare.test``.
   * - 52
     - On a block this small, the sky130hd platform of OpenROAD-flow-scripts
       gave 89% utilisation for a stated 65% at an aspect of 0.3, because it
       rounds the rows down, and its power grid stopped with ``PDN-0185
       Insufficient width`` for the met5 straps.
     - moderate: the hd side would not be at snarl_demo's utilisation
     - ``block/hd/run.tcl`` sizes the hd core from the synthesised cell area
       with the rule of SNARL's flow on 2.72 um rows, and
       ``block/hd/pdn.tcl`` puts met4 strap pairs as SNARL's flow does.
     - The core-* and synth-* tests of ``tests/hd.test``. ``make hd`` in
       ``make test`` gives 5 rows of 116 sites, 64.5% without taps.
   * - 53
     - OpenSTA 3.1.0 in OpenROAD 26Q2 reported zero internal, switching and
       leakage power at the second of two corners (ss) of one run, with no
       warning.
     - moderate: a zero energy would read as a figure
     - The figures step reports power at the first corner (tt) only, and
       the reader fails on a power report with no internal or switching
       power.
     - ``tests/reports.test`` power-zero.
