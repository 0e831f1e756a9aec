Characterisation
================

The characteriser in ``char/`` measures every timing arc of each drawn cell in
ngspice and writes one Liberty library for each corner and one Verilog model
for each cell. It simulates exactly the netlist that ``signoff extract``
writes to ``build/extracted/``, which is the one that sign-off simulates
again, with the kit's models from ``libs.tech/combined/sky130.lib.spice``.

The arcs of a cell come from its truth table, which is read from the
function in ``cells/snarl.tcl``. An arc is one input switching in one state
of the other inputs (its side state) while an output changes. A greedy walk
turns the arcs into one input sequence that starts at vector 0, switches one
input at each step and covers every arc. One ngspice session for each cell
and corner plays that sequence at every point of a slew and load grid, and
then measures each arc again in a copy of the cell that starts at rest.

The walk is bounded by count, so that a fault in it stops instead of running
on. A walk that has taken more than twice as many moves as the cell has arcs,
and one more, stops with a message that names the cell, and so does a route
to the next arc that searches further than the cell has inputs.

Running the characteriser
-------------------------

You run it after the layouts, the schematic netlists and the extraction are
built::

    signoff extract signoff/snarl.toml $(tclsh cells/snarl.tcl drawn)
    tclsh char/characterise.tcl --drawn

The command works in the project root from whatever folder you run it, and
writes only under ``build/``. ``-j N`` sets how many sessions run at a time,
and the default is the number of cores. Each session runs in one thread. The
command prints every session with its time, every file that it wrote, then
the number of sessions and the wall time of the whole characterisation.

Each session is started through ``setpriv --pdeathsig KILL`` from
util-linux, so its ngspice is killed as soon as the command's process ends.
When you stop the command, for example with ``kill`` on its pid, no session is
left running.

==========================================  ===================================
file                                        contents
==========================================  ===================================
``build/lib/cells/CORNER/CELL.lib``         Liberty fragment of one cell at one
                                            corner
``build/lib/snarl__tt_025C_1v80.lib``       Liberty of every drawn cell at the
                                            typical corner
``build/lib/snarl__ss_100C_1v60.lib``       the same at the slow corner
``build/verilog/CELL.v``                    the logic of ``verilog/logic/CELL.v``
                                            with a ``specify`` block
``build/run/char-CELL-CORNER/``             ``deck.sp``, ``rest.sp``,
                                            ``.spiceinit`` and ``ngspice.log``
                                            of one session
==========================================  ===================================

Every run writes a fragment for each cell that it measures at each corner.
The first line of a fragment names the command, the grid, the corner's
conditions and the checksum of the extracted netlist that the cell was
measured on, and the rest is the cell's group. The library of each corner is
then merged from the fragments of every drawn cell, in the order of
``cells/snarl.tcl``. You can therefore name cells in place of ``--drawn``, for
example ``tclsh char/characterise.tcl snarl__inv_1`` after the inverter is
redrawn, and the libraries still hold every drawn cell. A cell that is not
drawn is refused. The cell description itself refuses a status other than
``planned`` or ``drawn`` and a site count that is not a whole number of 1 or
more, so a misspelt status stops the run with one line instead of taking the
cell out of the libraries.

The merge refuses a drawn cell whose fragment is missing, cannot be read, was
made on another grid or at other conditions of its corner, or was measured on
an extracted netlist that has changed since. The message names the cell and
the command that measures every cell that needs it again. The first line of a
library names the command that merged it, and when that command did not
measure every drawn cell, it adds that the other cells come from
``build/lib/cells/CORNER``. The committed libraries name ``--drawn``, so you
must run the command with ``--drawn`` before ``make views`` copies the
libraries into ``lib/``. After a run of some cells, ``make characterise``
finds the libraries newer than their sources and does not run it for you.

A run writes all or nothing. Before the first simulation it reads the kit's
models, the corners, the typical corner of the specify delays, and every
extracted netlist, logic model, function, area and fragment that it needs,
and checks that every path that it writes lies in a folder that is, or can
be made. The first fault stops the run with a message of one line, before
anything is written. After the simulations, every fragment, library and model
of the run is written in one step, and a failure while writing puts back the
files that were there.

The first lines of every Liberty and Verilog file name the command that made
them. The job count is left out, because it changes no figure.

The characteriser refuses to run on a netlist that is missing, or that is
older than ``build/gds/CELL.gds`` or ``build/schematic/CELL.spice``, and says
that the netlist is stale. It also stops, and writes nothing, when ngspice
reports an error or a warning, when a measure fails, when an output line
cannot be read, when an output at an operating point is not at the level that
the cell's function gives, or when an output has not settled within 5% of its
rail at the end of a step. The message names the cell, the log and the line,
and for an operating point also the output, the input vector and the
function.

Corners
-------

The corners are read from the ``[[corner]]`` blocks of
``signoff/snarl.limits.toml``. The reader is strict, so a line in a corner
block that it cannot read, or a key other than those below, stops the run.
Each corner must name one Liberty file, ``build/lib/snarl__NAME.lib`` for the
corner NAME, because that is the file that the Makefile builds and sign-off
reads. Two corners that name one file, or a file under another name, stop
the run before any simulation.

================  =======  ========  ===========  ======================================
corner            process  vdd (V)   temp (C)     Liberty
================  =======  ========  ===========  ======================================
tt_025C_1v80      tt       1.8       25           ``build/lib/snarl__tt_025C_1v80.lib``
ss_100C_1v60      ss       1.6       100          ``build/lib/snarl__ss_100C_1v60.lib``
================  =======  ========  ===========  ======================================

VPWR and VPB are held at vdd, and VGND and VNB at 0 V.

Grid and thresholds
-------------------

Every table has the same 5 x 5 grid.

================  =============================================
index             values
================  =============================================
input slew (ns)   0.01, 0.035, 0.12, 0.43, 1.5
load (pF)         0.0005, 0.0016, 0.005, 0.016, 0.05
================  =============================================

The thresholds are those of the kit's libraries. Delays run from 50% of the
input to 50% of the output, slews from 20% to 80%, and
``slew_derate_from_library`` is 1. An input slew s is therefore a straight
ramp of s / 0.6 from rail to rail.

Decks
-----

Each deck holds one PWL source for every input, which plays the walk with a
new vector every 10 ns, and a load capacitor on every output. The control
block first finds the operating point at every input vector, for leakage. For
each grid point it then alters the input ramps and the loads, runs one
transient and prints, step by step, the delay and slew of every arc, the level
of every output at the end of the step and the charge that the supplies and
every input have delivered. Two small integrators in the deck sum the supply
and input currents, because a measure over the saved time points was up to 9%
off on fast edges.

At every operating point the control block also reads each output, which must
lie within 5% of the supply of the level that the cell's function gives at
that vector. ngspice quits at the first output that does not, before any
transient, so a function of the wrong sense, or a netlist that does not
compute the function, stops the run within the operating points.

The transient takes adaptive steps of up to 1 ns, with reltol 1e-5, abstol
1e-14 and chgtol 1e-17. Against runs of ``snarl__inv_1`` and
``snarl__a21oi_1`` with a fixed 1 ps step, these settings stay within 0.5% or
0.1 ps, where reltol 1e-4 with the default abstol and chgtol put some slews two
thirds too high. gmin is 1e-15 S, because the default 1e-12 S passes more
current than an hvt device leaks.

The walk reaches some arcs with an inner node of a stack at another voltage
than a cell that has rested in the same state, so the delay along the walk can
be shorter than that of a single transition from rest. Each session therefore
also loads a second circuit, ``rest.sp``, which holds one copy of the cell for
every step of the walk that measures an arc. A copy is held at the step's
from-vector from time zero, so the operating point sets its inner nodes as in
a cell at rest, and only the step's input switches, once, at 10 ns. The copies
share a supply, hold their other inputs at fixed levels and each drive a load
of their own. Once the walk has run over the grid, the control block sources
``rest.sp`` and runs a transient of 11 ns at every grid point, with the same
options, thresholds and measures.

The copies are kept out of the walk's circuit for two reasons. Beside the walk,
every copy would be simulated over every step of the walk, where in a circuit
of their own they all switch within one step. A trial with the copies beside
the walk also stopped a transient of ``snarl__maj3i_1`` at tt_025C_1v80 with
"Timestep too small" at the end of an input ramp, at a grid point that moved
as the deck changed. Energy and pin capacitance come from the walk alone,
because the charge integrators are in the walk's circuit and the copies carry
none.

=======================  ==========================================================
figure                   measured as
=======================  ==========================================================
delay                    from 50% of the input to 50% of the output, in the step
                         that first covers the arc and in its copy at rest, and
                         the larger of the two is taken
transition               from 20% to 80% of the output in the same two runs, and
                         the larger of the two is taken, whether or not its run
                         gave the delay
pin capacitance          charge delivered by the input over the step, divided by
                         vdd, averaged over the input's arc steps at every grid
                         point, for each edge. ``capacitance`` is the mean of
                         the two edges
internal energy          charge from VPWR and VPB over the walk's step times vdd, less
                         the load's C vdd\ :sup:`2` when the output rises, less
                         the leakage of the state before the input's midpoint
                         and of the state after it
leakage                  vdd times the current of VPWR and VPB at the operating
                         point of each input vector
=======================  ==========================================================

Liberty
-------

Each library holds its header, units, thresholds, operating conditions,
supply voltages and table templates, and then every named cell. The area is
the cell's site count in ``cells/snarl.tcl`` times 0.46 x 2.38 um. Every cell
has the supply pins VPWR, VGND, VPB and VNB. ``snarl__tap_1`` and
``snarl__fill_1`` have their area and supply pins only, and are marked
``dont_touch`` and ``dont_use``.

A cell with outputs but no inputs, such as the tie cell ``snarl__conb_1``, has
no walk and no arcs. Its session holds one operating point, where the leakage
and the level of every output are read, and each output must lie within 5% of
the rail that its function names, or the run stops. Its Liberty gives only
``cell_leakage_power``, with no ``leakage_power`` states, and each output pin
has its constant as its ``function`` and no timing or ``internal_power``
group. Its Verilog model has no ``specify`` block.

In the state that ``snarl__conb_1`` holds, neither device has a voltage across
its channel, so its leakage is numerical noise far below the 1e-14 A of
``abstol``. The characteriser writes it as measured, which at tt_025C_1v80 is
-1.2e-17 A and a ``cell_leakage_power`` of -2.2e-8 nW in the Liberty of
commit 512425a, written by ``tclsh char/characterise.tcl -j 2 --drawn``.
Sign-off's arcs check simulates no leakage of a cell without arcs, so
``signoff/pending`` lists it.

Each output's ``function`` is the cell's function, with every group in
parentheses, since Liberty binds ``^`` tighter than ``&``. It is checked
against the truth table before it is written.

For every input and output, the default timing group holds the slowest delay
of any side state at each grid point, with the energy of that state, and the
slowest transition of any side state at that point, which can come from
another state. Sign-off compares a default group with the slowest of its side
states for delays and slews alike. Where an input has more than one side
state, a timing group with ``when`` and ``sdf_cond`` follows for each of them,
and ``internal_power`` is given the same way. ``timing_sense`` follows the
edges of the truth table's arcs. Each input state has a ``leakage_power`` with its ``when``, and
``cell_leakage_power`` is their mean.

Verilog models
--------------

``build/verilog/CELL.v`` is the logic of ``verilog/logic/CELL.v``
with a ``specify`` block added. Each path has the ``cell_rise`` and
``cell_fall`` of its default timing group at tt_025C_1v80, at an input slew of
0.12 ns and a load of 0.005 pF, the middle of the grid. The logic itself is
never derived from ``cells/snarl.tcl``, so that a cell described wrongly there
disagrees with its model in sign-off's logic check.

Arcs of each cell
-----------------

Each side state gives two arcs, one for each input edge.

================  =====  ============================  ====
cell              input  side states                   arcs
================  =====  ============================  ====
snarl__inv_1      A      none                          2
snarl__a21oi_1    A1     A2&!B1                        2
snarl__a21oi_1    A2     A1&!B1                        2
snarl__a21oi_1    B1     !A1&!A2, !A1&A2, A1&!A2       6
snarl__o21ai_1    A1     !A2&B1                        2
snarl__o21ai_1    A2     !A1&B1                        2
snarl__o21ai_1    B1     !A1&A2, A1&A2, A1&!A2         6
snarl__maj3i_1    A      !B&CIN, B&!CIN                4
snarl__maj3i_1    B      !A&CIN, A&!CIN                4
snarl__maj3i_1    CIN    !A&B, A&!B                    4
================  =====  ============================  ====

The walks below give the vectors in order, with the first input as the top
bit. A step that covers no new arc is a route to the next one.

================  =====  ======================================================
cell              steps  walk
================  =====  ======================================================
snarl__inv_1      2      0 1 0
snarl__a21oi_1    12     0 1 0 2 3 2 6 2 6 4 5 4 6
snarl__o21ai_1    14     0 1 3 1 5 1 3 2 3 7 6 7 5 4 5
snarl__maj3i_1    16     0 1 3 1 5 1 3 2 3 2 6 2 6 4 5 4 6
================  =====  ======================================================

Sessions and run time
---------------------

The figures below come from one run of ``tclsh char/characterise.tcl -j 2
--drawn``, held to 2 cores with ``taskset -c 2,3``, on the tree of commit
5d49467. Each session reads the kit's models twice, once for the walk and once
for the copies at rest.

================  ==============  ==============
cell              tt_025C_1v80    ss_100C_1v60
================  ==============  ==============
snarl__maj3i_1    50.4 s          48.9 s
snarl__a21oi_1    35.4 s          40.1 s
snarl__o21ai_1    42.7 s          36.2 s
snarl__inv_1      25.0 s          24.1 s
================  ==============  ==============

The 8 sessions took 152.7 s of wall time, within the budget of 10 minutes on
2 cores. The same command on the tree of commit 6b9aba7, before the copies at
rest were added, took 65.2 s.

Agreement with sign-off
-----------------------

Sign-off simulates the Liberty again in its own ngspice runs, each a single
transition from the operating point, and passes a delay or slew point within
5% or 2 ps. The characteriser holds itself to a tighter target, which bounds
only optimistic points. No delay or slew point may lie below sign-off's ngspice
figure by more than the larger of 1% of that figure and 1 ps. Where sign-off gives a
range, as it does over the side states of a default group, the table is
compared with the slowest.

After a sign-off run, you check the target with::

    tclsh char/agreement.tcl build/signoff/snarl/report.json

``make test`` runs it after ``signoff run`` and fails when it fails, and
``make agreement`` runs it alone. It reads the items of the arcs check in
``report.json`` and prints, for every cell and corner, the worst optimistic
and the worst pessimistic point with its table, ngspice figure and difference
in ps and %. Worst means the largest difference in units of the point's
allowance, the larger of 1% and 1 ps. It then counts the points in bands of
the difference, lists every point that misses, and exits with 1 when any
does.

The reader also checks that the report is a whole run of this library. The
report must be named ``snarl``, as signoff names it after
``signoff/snarl.toml``, and its arcs check must have the status ``pass``,
``fail`` or ``open`` and hold no item of status ``error``. Every drawn cell
with inputs and outputs in ``cells/snarl.tcl`` must have at least one delay
and one slew point at every corner of ``signoff/snarl.limits.toml``, and no
point may name another cell or corner. The reader takes both lists from
those files, so a newly drawn cell or a new corner is required as soon as it
is added. Cells without arcs (``snarl__tap_1``, ``snarl__fill_1`` and
``snarl__conb_1``) have no points.

No figure may be infinite. An input or output slew must be above 0 and a
load must not be negative. A delay can be negative at a slow input and a
light load (``lib/snarl__tt_025C_1v80.lib`` gives a fall delay of -8.1 ps
for ``snarl__inv_1`` at an input slew of 1.5 ns and a load of 0.5 fF), but it
must come after the input ramp starts, which is 5/6 of the input slew before
the ramp's midpoint.

A missing report, a file that is not JSON, a report with no arcs check, an
arcs check with no delay or slew item, a delay or slew item whose text the
reader cannot read, and each of the faults above make it exit with 1 and a
message of one line.

The table below compares three runs of ``signoff run signoff/snarl.toml``,
each held to 2 cores: one on the tree of commit 61d18b8, whose tables were
measured along the walk alone, one on the tree of commit 3d9e948, with the
copies at rest, and the ``.ci/run`` of commit a8c11b9 on a clean clone, with
the copies at rest and ``snarl__a21oi_1`` redrawn for pin access. Each column
was printed by ``tclsh char/agreement.tcl`` on the run's ``report.json``.

=======================  ===================  ===================  ===================
table - ngspice          commit 61d18b8       commit 3d9e948       CI, commit a8c11b9
=======================  ===================  ===================  ===================
delay and slew points    566                  572                  572
below -5%                30                   0                    0
-5% to -1%               93                   0                    0
-1% to 0                 217                  174                  182
0 to 1%                  187                  328                  320
1% to 5%                 32                   59                   59
5% and above             7                    11                   11
points that miss         121                  0                    0
worst optimistic         -31.6 ps (-19.57%)   -0.6 ps (-0.56%)     -0.6 ps (-0.56%)
worst pessimistic        +14.7 ps (+8.56%)    +14.7 ps (+8.56%)    +14.7 ps (+8.56%)
=======================  ===================  ===================  ===================

In the run of commit 61d18b8, 7 delay points missed by more than 5%, all in
``snarl__maj3i_1``, the largest the delay of A to Y with B low and CIN high at
ss_100C_1v60, slew 1.5 ns and load 0.5 fF (256.1 ps in the table, 274.3 ps in
ngspice). The walk reaches that arc just after B has fallen with A low, which
leaves the node between the A and B pull-downs at ground. Of the 55 slew
points that missed, 30 were in default groups, which then took the transition
of the side state with the slowest delay. In the runs of commits 3d9e948 and
a8c11b9, the worst optimistic point is the slew of B1 to Y of ``snarl__o21ai_1`` with A1 and A2 high at
tt_025C_1v80, slew 0.43 ns and load 0.5 fF (106.1 ps against 106.7 ps). The
worst pessimistic point, in all three runs, is the slew of A to Y of
``snarl__maj3i_1`` with B low and CIN high at ss_100C_1v60, slew 1.5 ns and
load 0.5 fF (186.4 ps against 171.7 ps).

In that run, the logic, liberty and arcs checks passed with 18, 58 and 627
items. Energy agreed with sign-off within 4.2% and pin capacitance within 2.2%
of the largest figure in sign-off's range.

For some points, sign-off also runs the arc after a step from each
neighbouring vector, about 2 ns before the measured edge, and gives the range
over those histories. The copies at rest do not cover such a history. In the
run of commit 3d9e948 no conditional group was given such a range, so that run
does not show how far such a history can lie from the copies at rest.

Tests
-----

``tests/char.test`` covers the corner reader (a name with a space, two
corners on one Liberty file and a Liberty file not named after its corner are
refused, and a trailing comment and an exponent are read), stale and missing netlists,
ngspice errors, failed measures, unreadable output, the copies at rest (one
for each measured step, held at its from-vector, switching once), the choice
of the slower of the walk and the copy at rest in both orders, the choice of
the slowest side state in both orders, and the Verilog delays, each of which
must equal the Liberty entry at the grid point that its model names. It also holds hand
calculations for the figures that sign-off does not simulate again. Most of
them use a switch inverter in ``tests/cases/char_switch_inv.spice``, whose
figures follow from its elements alone, and one uses ``snarl__a21oi_1`` at
the typical corner. A resistor tie in ``tests/cases/char_tie.spice`` stands in
for ``snarl__conb_1``, and a copy whose LO is held at VPWR
(``tests/cases/char_tie_stuck.spice``) must stop the run with the level of LO.

The check of the outputs against the function has cases of its own. The
switch inverter described as ``Y = A``, and an inverter whose Y is tied high
(``tests/cases/char_stuck_high.spice``), must stop at the operating point with
the function in the message and no transient in the log. A switch inverter
with 1 nF on Y (``tests/cases/char_slow_inv.spice``) has the right levels at
every operating point and must stop on its failed delay measure instead. The
settling checks are run on ``tests/cases/char_inv_output.txt``, the ngspice
output of ``snarl__inv_1`` at tt_025C_1v80 on slews of 0.01 and 0.12 ns and
loads of 0.0005 and 0.005 pF, with one value changed in each test. A level
0.091 V from its rail at an operating point or at the end of a step must stop
the run, and one 0.089 V from it must not. A copy at rest whose output has not
settled must stop it too.

=================================  ===========================================  =========
figure                             hand value                                   tolerance
=================================  ===========================================  =========
switch inverter, pin capacitance   3 fF on A, both edges                        1%
switch inverter, rise energy       2 fF to VGND times vdd\ :sup:`2`             2%
switch inverter, fall energy       1 fF to VPWR times vdd\ :sup:`2`, once the   2%
                                   10 Meg leakage is taken off
switch inverter, leakage           vdd\ :sup:`2` over 10 Meg with A high        1%
switch inverter, slews             ln 4 R C of each switch at every load        3%
switch inverter, delays            0.35 V of the input ramp plus ln 2 R C       3%
resistor tie, leakage              vdd\ :sup:`2` over 10 Meg                    1%
snarl__a21oi_1, capacitance of B1  Cox L W of its two gates plus its wire       15%
                                   capacitance, counted twice to Y
=================================  ===========================================  =========

Cox comes from the kit's toxe of 4.148 nm. For B1 the hand value is 2.04 fF
and the library gives 2.04 fF at tt_025C_1v80.

``tests/command.test`` runs the command on a scratch project under
``build/test/command``, from another folder. The project holds a copy of
``char/`` and ``gen/`` with the cells of ``tests/cases/char_cells.tcl``, a
drawn inverter, a tap and an inverter that is not drawn, and the switch
inverter stands in for the extracted netlist of ``snarl__inv_1``.

=========================================  ===================================
run                                        expected
=========================================  ===================================
the inverter alone, with no fragments      stops before any simulation and
                                           names ``--drawn``
the inverter that is not drawn             refused
``--drawn``                                writes only under the project's
                                           ``build/``, and both libraries hold
                                           both cells
the tap alone, named twice                 its fragment written once, the
                                           inverter's kept, and the libraries
                                           equal but for their first line
the inverter alone                         the tap's fragment kept
a changed netlist, a fragment on another   each stops before any simulation
grid, a renamed typical corner, a missing  with one line, and leaves the
logic model, ``build/lib`` or              project as it was
``build/verilog`` made a file, two
corners on one Liberty file, a misspelt
status of the inverter
the inverter, killed by its pid while its  no ngspice session left running
sessions load the kit's models
=========================================  ===================================

Unit cases cover the order of named cells in both orders, the fragment reader
on a missing, unreadable, cut or foreign fragment and on each field of the
first line, and the check of a path to write. A library on a grid of 3 slews
by 2 loads must name its templates 3x2 and give each table the size of its
template.

``tests/agreement.test`` runs the reader on the reports in ``tests/cases/``.
Every case that reaches the target holds a delay and a slew point of each
drawn cell with arcs at both corners, most of them equal to ngspice.

==================================  =============================================
case                                expected
==================================  =============================================
``agreement_clean.json``            passes, names the worst points, passes over
                                    items of other kinds
``agreement_order.json``            the same worst points and bands with the
                                    items in either order
``agreement_past_share.json``       fails, 2.1 ps below 200 ps
``agreement_past_floor.json``       fails, 1.1 ps below 50 ps
``agreement_inside.json``           passes, 1.9 ps below 200 ps and 0.9 ps below
                                    50 ps
``agreement_range.json``            fails, a default group 1.5 ps below the
                                    slowest end of its range
``agreement_no_arcs.json``          fails, no arcs check
``agreement_garbled.json``          fails, a delay given in ns
``agreement_no_points.json``        fails, no delay or slew item
``agreement_truncated.json``        fails, not JSON
``agreement_other_library.json``    fails, a clean report named ``other``
``agreement_kit_inverter.json``     fails, a report named ``other`` whose arcs
                                    check has the status ``error`` and one kit
                                    inverter point
``agreement_arcs_error.json``       fails, clean points in an arcs check of
                                    status ``error``
``agreement_item_error.json``       fails, an ``open`` arcs check with an item
                                    of status ``error``
``agreement_missing_corner.json``   fails, ``snarl__maj3i_1`` has no point at
                                    ss_100C_1v60
``agreement_missing_slew.json``     fails, ``snarl__inv_1`` has no slew point at
                                    ss_100C_1v60
``agreement_foreign_cell.json``     fails, a point of a kit cell
``agreement_foreign_corner.json``   fails, a point at a corner that the limits
                                    file does not hold
``agreement_negative_slew.json``    fails, an ngspice slew of -29.2 ps
``agreement_negative_delay.json``   fails, a table of 100 ps against ngspice
                                    -100 ps at an input slew of 35 ps
``agreement_overflow.json``         fails, a table figure of 1e999 ps
==================================  =============================================

A report that does not exist and a command without a report fail too. Unit
cases hold each bound on a figure from both sides, the statuses that are
taken and refused, and the lists of cells and corners against
``tclsh cells/snarl.tcl drawn`` and the limits file.

Faults
------

``tests/faults/a21oi_asym_swap.patch`` swaps A1 and B1 of ``snarl__a21oi_1``
in its function, its stage and its layout labels, in a copy of the project.
The schematic and the layout still agree, so LVS passes, while the
transistors compute ``!(B1&A2 | A1)``. Sign-off's logic check then fails on
the model at both corners, with 8 of 26 steps differing, and the Liberty
function, which follows the cell description, agrees with the transistors.
