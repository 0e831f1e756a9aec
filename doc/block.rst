Demonstration block
===================

``snarl_demo`` is the block that shows the SNARL rows in use. It holds a
16-bit incrementer (S[15:0] = A[15:0] + CI, with carry out CO), an 8-bit
priority encoder (Y is the index of the highest set request of R[7:0], and
V is set when any request is) and an 8-bit ripple adder ({CO8, S8[7:0]} =
X8[7:0] + Y8[7:0] + C8). It is built from SNARL cells only, placed and
routed by OpenROAD on ``snarl_site``, streamed to GDS by Magic, and signed off
by the routed check of ``signoff run signoff/snarl.toml``, which runs the
kit's DRC (Magic's full rules and the KLayout deck) and LVS on it.

.. image:: block.png
   :alt: snarl_demo after routing, six rows with met4 straps

The picture shows the routed block as KLayout renders its GDS, without the
implant, well and marker layers. You redraw it with ``make picture``, which
runs ``block/picture.py`` on ``build/block/snarl_demo/snarl_demo.gds`` and
writes ``doc/block.png``.

Ports
-----

==========  =========  ======  ===========================================
port        direction  width   function
==========  =========  ======  ===========================================
A           input      16      incrementer operand
CI          input      1       carry in, added to A
S           output     16      A + CI, low 16 bits
CO          output     1       carry out of A + CI
R           input      8       requests, R[7] highest
Y           output     3       index of the highest set request, 0 when none
V           output     1       set when any request is set
X8          input      8       first adder operand
Y8          input      8       second adder operand
C8          input      1       adder carry in
S8          output     8       X8 + Y8 + C8, low 8 bits
CO8         output     1       carry out of X8 + Y8 + C8
==========  =========  ======  ===========================================

The adder's operands carry the suffix 8 because the encoder's output is
already named Y.

Netlist
-------

``block/demo.tcl`` writes the structural netlist ``block/snarl_demo.v``,
instance by instance, from the pins in ``cells/snarl.tcl``. It refuses an
instance that leaves a pin out, names a pin its cell does not have or names a
pin twice, and an instance name that is used twice. It also refuses a cell
that is not drawn, a cell with no signal pin (``snarl__tap_1`` and
``snarl__fill_1``) and an instance or net name that is not a plain Verilog
name or bit select. A bit select must fall inside a bus port, and a bus port
must be tied bit by bit, never whole. The output path is checked as the characteriser checks
its own, so a folder, a path that ends in ``/`` or a path under a file stops
the generator with one line and exit status 1, and nothing is written.
``make demo`` writes the netlist to ``build/demo/``, ``make views``
copies it to ``block/``, and sign-off's rebuilt check compares the two. The
flow and the testbench both read the committed ``block/snarl_demo.v``.

The incrementer is an inverting ripple of ``snarl__maj3i_1``. With one input
tied, the majority is a two-input gate: tied low it gives !(A & C), tied high
!(A | C). The carry therefore alternates in polarity. An even bit takes the
true carry C and gives !(A & C), and an odd bit takes the complemented carry
and its complemented operand and gives A & C again. Each bit has three cells
(13 sites):

========  ==========================================  =============================
bit       cells                                       sum
========  ==========================================  =============================
even      maj3i_1 (tied low), o21ai_1, inv_1          o21ai_1 gives !(A ^ C) from
                                                      A, C and !(A & C), inv_1 S
odd       inv_1 on A, maj3i_1 (tied high), a21oi_1    a21oi_1 gives A ^ C from !A,
                                                      !C and A & C
========  ==========================================  =============================

The priority encoder has 17 cells. The library has no two-input NAND or NOR
yet, so ``snarl__a21oi_1`` with B1 tied low serves as a NAND and
``snarl__o21ai_1`` with B1 tied high as a NOR. Y[0] is a chain that alternates
a21oi_1 and o21ai_1 from R[1] up to R[7], with inverters on R[2], R[5] and
R[6].

Every input of every instance is driven by a port or by a cell output, and no
gate is tied to a rail: constants come from ``snarl__conb_1``.

==============  =====  ============================================================
cell            count  where it sits and why
==============  =====  ============================================================
snarl__maj3i_1  32     the carry of each incrementer bit, always with one input
                       tied by conb_1 (low on even bits, high on odd bits), and
                       the carry of each adder bit and the two sum majorities of
                       each odd adder bit (16), with every input driven
snarl__a21oi_1  21     the sum of each odd incrementer bit (8), two stages of the
                       Y[0] chain, three NANDs with B1 tied low (Y[2], Y[1] and
                       the low half of V), and two in each even adder bit (8)
snarl__o21ai_1  19     the XNOR of each even incrementer bit (8), the middle of
                       Y[1], one stage of the Y[0] chain, five NORs with B1 tied
                       high, and one in each even adder bit (4)
snarl__inv_1    33     the sum of each even incrementer bit (8), the operand of
                       each odd incrementer bit (8), three request inverters,
                       Y[0], V, the carry in of each even adder bit (4) and the
                       operands of each odd adder bit (8)
snarl__conb_1   3      ties: one for bits 0 to 7, one for bits 8 to 15 and one
                       for the encoder
snarl__tap_1    12     endcaps and taps, inserted by the flow
snarl__fill_1   224    gaps between cells, inserted by the flow
==============  =====  ============================================================

The adder uses ``snarl__maj3i_1`` as a full majority. Its carry is a chain
of maj3i_1 with all three inputs driven, and because maj3i_1 inverts and
majority is self-dual, the polarity alternates as in the incrementer. An
even bit takes X8, Y8 and the true carry and gives the complemented carry,
and an odd bit takes the complemented operands and carry and gives the true
carry. Each bit has five cells:

====  ======================================  =====  ==================================
bit   cells                                   sites  sum
====  ======================================  =====  ==================================
even  maj3i_1 (carry), inv_1 on the carry     21     a21oi_1 gives !S when the carry
      in, a21oi_1 and o21ai_1 on X8, Y8 and          in is set and o21ai_1 when it is
      the complemented carry out, a21oi_1            clear, and the last a21oi_1 picks
      (sum)                                          one
odd   inv_1 on X8 and on Y8, maj3i_1          24     S is the majority of the carry in,
      (carry), two maj3i_1 (sum)                     the complemented carry out and the
                                                     majority of X8, Y8 and the
                                                     complemented carry in
====  ======================================  =====  ==================================

The eight bits take 40 cells and 180 sites (197.064 um2), with 16 maj3i_1.
``demo::adder`` refuses a width that is not a whole number of at least 2
bits, because a 1-bit port is no bus. When the top bit is even, an inverter
gives CO8.

Testbench
---------

``block/snarl_demo_tb.v`` runs ``block/snarl_demo.v`` with the committed cell
models in ``verilog/`` against the behavioural model ``block/snarl_demo_ref.v``,
which is written with ``+`` and a loop and shares nothing with the netlist.
It applies all 131,072 values of A and CI, then all 256 requests, then all
131,072 values of X8, Y8 and C8, prints its progress every 32,768 vectors
and closes with the count::

    tclsh block/testbench.tcl      # or make testbench

The command compiles with Icarus Verilog, runs ``vvp`` and passes only when
the summary line is present, counts exactly 262,400 vectors and reports no
mismatch. The same command checks any other block when you give it
``--netlist``, ``--bench``, ``--model``, ``--top`` and ``--count``. The bench
must be a module named after the top with ``_tb`` added, and it must close
with the line ``testbench: checked N vectors, M mismatches``. A missing file,
a count that is no whole number above 0, a top that is no Verilog name or a
bench module that the compiler cannot find stops the run.

The planted case ``tests/faults/demo_wrong_connection.patch`` joins input A1
of the bit 6 XNOR to A[7] instead of A[6], and sign-off's faults check runs
the testbench on a patched copy, which must fail. Icarus ignores
the models' specify delays, so the testbench checks function only.

Flow
----

``make block`` runs ``block/flow.tcl``, which takes the steps below one
after another in a fresh folder, ``build/block/snarl_demo.new/``, each with a
log of its own, and stops at the first step that fails. Only when every step
has passed does the new folder replace ``build/block/snarl_demo/``, so a
failed run leaves the last good block in place and its own logs in the
``.new`` folder. The block depends on its netlist and constraints, on the
flow's scripts and on every drawn cell's GDS, LEF and Liberty, so a redrawn
cell or an edited netlist rebuilds it.

==========  ========  =====================================================
step        tool      what it does
==========  ========  =====================================================
floorplan   openroad  reads and checks the netlist, sizes the core, lays
                      tracks, inserts taps
power       openroad  met1 follow-pin rails and met4 straps
place       openroad  global placement, pins, detailed placement
route       openroad  global and detailed routing on met1 to met4, fails on
                      any violation that the router leaves, then fillers
finish      openroad  ``snarl_demo.odb``, ``.def``, routed Verilog
                      (``snarl_demo_routed.v``), reports, antenna check,
                      extraction, the block's worst path at tt and the
                      adder's cell area
figures     openroad  ``figures.log``: cells, core, wire length, the worst
                      paths of each part at tt and ss, and the power at tt
stream      magic     ``snarl_demo.gds`` from the DEF and the cells' GDS
==========  ========  =====================================================

The flow refuses the faults below, and each message names what is wrong.
The checks at the start run before any step, so they cost no routing time.

=======================================  ==========  ===========================
fault                                    found in    the message names
=======================================  ==========  ===========================
a design name that is not a Verilog      start       the name
name of letters, digits and ``_``
a missing netlist or constraints file    start       the file
a netlist without the design's module    start,      the netlist, the design and
                                         floorplan   the modules it holds
a utilisation not above 0 and below 1,   start       the figure
or an aspect not above 0
``FLOW_HOME`` without the sky130hd       start       ``FLOW_HOME``
extraction rules
a cell LEF or the Liberty missing        start       the file
a cell GDS missing, cut short, garbled   start       the cell and its GDS
or without a structure of its name
an instance name given twice             floorplan   the instance
a master with no cell in the Liberty     floorplan,  the master and its count
                                         finish
an input pin open, undriven or tied to   floorplan   the instance, pin and net
a rail, or a net with two drivers
an output port that nothing drives       floorplan   the port and its net
an input port that reaches no gate       floorplan   the port and its net
a loop of a net's routes on a pin        finish      the net, the pin and the
(OpenRCX warning RCX-0111)                           place
a figures report that cannot be read,    figures     the line, the section or
a missing section, a driver without                  the drivers
parasitics, or no switching power
an error or warning line in Magic's log  stream      the line and the cell's GDS
a streamed GDS that is not whole or      stream      the GDS and the structure
lacks the design or a cell that the DEF
places
=======================================  ==========  ===========================

Each check stands in for a tool that carries on. OpenROAD's Verilog reader
renames a second instance of the same name with only a warning, so the flow
stops on any warning of the reader. OpenSTA skips the arcs of an instance
whose master has no Liberty cell, which gives a worst delay that is too
short. Magic reads a cell GDS that is cut short up to the cut, leaves out
the instances of a cell whose GDS it cannot open, and still exits with
status 0. The flow therefore walks every cell GDS record by record before
the first step, reads Magic's log after the stream step, and walks the
written GDS, which must end in ENDLIB and hold a structure for the design,
for every cell that the DEF places and for every structure it references.
OpenRCX warns with RCX-0111 when the routes of a net close a loop on a pin,
and then writes parasitics for that net that are wrong, so the flow reads
the finish log and stops on any such warning. ``tests/block.test`` holds a
case for each fault, including Magic's own logs of a run with a GDS cut
short and of a run with a GDS missing, and OpenROAD's finish logs of a run
with loops on pin A of maj3i_1 and of a run without.

The connection check names each fault, for example ``instance second pin B1
is not connected``. It is needed because sign-off's LVS compares the layout
with the same netlist and does not judge gates that float in both.

The core is sized from the area of the logic and tie cells. That area,
divided by the utilisation, gives the core area. The row count is the whole
number of 2.38 um rows nearest to the square root of the core area times the
aspect, which is core height over width, and never less than one. The rows
then take the fewest whole 0.46 um sites that hold the core area, and never
fewer than 14, the narrowest core that takes one strap pair. The taps and
endcaps come on top of that area. For ``snarl_demo``, 503.608 um2 at a
utilisation of 0.65 gives 774.8 um2, and an aspect of 0.3 gives 6 rows
(6.41 before rounding) of 118 sites (117.9 before rounding up). The
floorplan log gives the figures, for example ``block: cell area 503.6080 um2
at utilisation 0.65 and aspect 0.3, 6 rows of 118 sites, core 54.28 x 14.28
um``.

The core origin lies at x = 5.52 um and y = 4.76 um, multiples of 0.46 um
and 0.34 um, and li1, met1 and met2 tracks lie at x offset 0.23 um, pitch
0.46 um and y offset 0.17 um, pitch 0.34 um, so every pin falls on a track in
every orientation. Timing reads the typical Liberty and the parasitics that
OpenRCX extracts with the sky130hd extraction rules of OpenROAD-flow-scripts,
which is why the flow needs ``FLOW_HOME``.

The met4 straps are 1.6 um wide and come in VPWR and VGND pairs, which are
the block's supply pins. A core holds one pair for each whole 27.6 um, the
kit's pitch, of its width, and at least one pair. A core narrower than
27.6 um takes its own width as the pitch, so its two straps lie at a quarter
and three quarters of it. The pairs are centred in the core. ``snarl_demo``'s
core of 54.28 um has one pair at an offset of 20.24 um from the core's left
edge. With the kit's fixed offset of 13.8 um, pdngen stopped with
``PDN-0185 Insufficient width`` on every core narrower than 29.2 um.

Your own block
--------------

The flow routes any structural netlist of drawn SNARL cells. You name the
design, which is the netlist's top module and the name of its folder, and
the netlist::

    make block DESIGN=adder4 NETLIST=tests/cases/adder4.v

The block is built in ``build/block/adder4.new/`` and lands in
``build/block/adder4/``, so it never replaces ``snarl_demo`` or another
design. The make variables below choose the design and its core. Each
default is kept once, in ``block/config.tcl``, and the same options can be
given to ``tclsh block/flow.tcl`` as ``--design``, ``--netlist``, ``--sdc``,
``--utilisation`` and ``--aspect``. A block is rebuilt when any of them
changes.

=============  =====================  =========================================
variable       default                meaning
=============  =====================  =========================================
DESIGN         snarl_demo             top module of the netlist, and the folder
NETLIST        block/snarl_demo.v     structural Verilog of SNARL cells
SDC            block/generic.sdc      constraints
UTILISATION    0.65                   cell area over core area
ASPECT         0.3                    core height over core width
=============  =====================  =========================================

Note that a design given without its netlist is refused, because the default
netlist holds only ``snarl_demo``. ``block/generic.sdc`` times every path
from port to port on a virtual clock of 5 ns, with a 0.1 ns transition on
every input and a 0.005 pF load on every output, and ``snarl_demo`` is timed
with it too. A design with a clock port needs its own constraints through
``SDC``, because the generic file times a clock pin as one more input. The
netlist must tie constants to ``snarl__conb_1``, because the connection
check refuses an input on a rail.

``signoff run`` judges only ``snarl_demo``, because its routed check needs
every row cell of the library in the block. A block of your own is judged by
the flow's own checks (the router's violations, the antenna check and the
stream checks) and by your testbench, for which you can use
``tclsh block/testbench.tcl`` with its options.

``make case``, which ``make test`` runs, routes the four-bit ripple adder
``tests/cases/adder4.v`` with the command above and runs its routed netlist
``build/block/adder4/adder4_routed.v`` through its own exhaustive testbench
``tests/cases/adder4_tb.v`` against the model ``tests/cases/adder4_ref.v``.
Its carry runs through four ``snarl__maj3i_1`` with every input driven, as
true majorities of alternating polarity, and each sum is the XNOR of the
operands combined with the carry by an ``a21oi_1`` and ``o21ai_1`` pair.

The figures below come from ``make case`` on the tree of commit 091f743.
Its detailed routing took 15.2 s, and its extraction printed no RCX-0111
warning.

=====================  ===================================================
figure                 value
=====================  ===================================================
cells                  25 logic and tie cells (4 maj3i_1, 8 a21oi_1, 8
                       o21ai_1, 4 inv_1, 1 conb_1), 4 taps, 48 fillers
cell area              112.7644 um2 of logic and tie cells
rows                   3 rows of 53 sites, core 24.38 x 7.14 um
utilisation            70% with taps, before fillers
straps                 one pair, pitch 24.38 um, offset 6.095 um
wire length            368.7 um (met1 92.6, met2 156.4, met3 115.0, met4 4.8)
antenna violations     0
worst delay at tt      1.082 ns, B[0] to S[3] through three carries
testbench              512 vectors, 0 mismatches
=====================  ===================================================

Taps and endcaps
----------------

``tapcell -distance 29.9`` inserts ``snarl__tap_1`` as endcap at both ends of
every row and as tap inside the rows. The flow then removes the endcaps of
each flipped row that lies between two upright rows, because such a row
shares its n-well with the row below and its substrate band with the row
above, whose endcaps tap both. Magic's LU.2 and LU.3 in the routed check
judge the result. The Taps section of the Row template guide gives the rule
and the run that settled it.

============================  =====  ==========
taps                          count  area (um2)
============================  =====  ==========
endcaps (rows 0, 2, 4 and 5)  8      17.5168
taps inside the rows          4      8.7584
total                         12     26.2752
============================  =====  ==========

Row 5, the top row, is flipped but has no upright row above it, so it keeps
its endcaps. The taps cost 5.2% of the 503.608 um2 of logic and tie cells,
and the endcaps 3.5%. Endcaps on all six rows would have taken 12, and 5.2%
on their own.

Results
-------

The figures below come from ``make block`` in the CI run of commit e6b923c
on a clean clone held to 6 cores, whose detailed routing took 107.9 s, and
the routed check from the ``signoff run signoff/snarl.toml`` of that run. The
finish log has no RCX-0111 warning.

=====================  ===================================================
figure                 value
=====================  ===================================================
rows                   6 rows of 118 sites (54.28 um)
core                   54.28 x 14.28 um, 775.118 um2
die                    65.32 x 23.80 um
cells                  108 logic and tie cells, 12 taps, 224 fillers
cell area              503.608 um2 of logic and tie cells, 530 um2 with taps
utilisation            68% with taps, before fillers
wire length            1623.7 um (met1 468.7, met2 753.3, met3 396.3,
                       met4 5.4)
antenna violations     0
worst delay at tt      3.700 ns, A[0] to S[15] through all 16 carries
routed check           DRC clean (Magic and KLayout), LVS 632 devices match
testbench              262,400 vectors, 0 mismatches, on the committed
                       netlist and on the routed one
=====================  ===================================================

==============  =====  ==========
cell            count  area (um2)
==============  =====  ==========
snarl__maj3i_1  32     210.2016
snarl__a21oi_1  21     91.9632
snarl__o21ai_1  19     83.2048
snarl__inv_1    33     108.3852
snarl__conb_1   3      9.8532
snarl__tap_1    12     26.2752
snarl__fill_1   224    245.2352
==============  =====  ==========

The cell areas are OpenROAD's ``report_cell_usage``, and each equals the count
times the sites times 1.0948 um2 (32 x 6 x 1.0948 = 210.2016 um2 for
maj3i_1). The wire length is OpenROAD's ``report_wire_length`` after detailed
routing.

Timing
~~~~~~

The figures step times each part of the block on its own, from the part's
input ports to its output ports, with both SNARL Liberty files and the
parasitics that the finish step extracted. One extraction serves both
corners, because the sky130hd rules give one RC corner. The constraints are
those of ``block/generic.sdc`` (0.1 ns on every input, 0.005 pF on every
output), and the flow prints one line for each part and corner, for example
``block: incrementer at tt 3.7000 ns, A[0] to S[15]``. The figures below
come from the same run as the Results above.

===========  ====================  ==============  ==============
part         worst path            tt_025C_1v80    ss_100C_1v60
===========  ====================  ==============  ==============
incrementer  A[0] to S[15]         3.7000 ns       5.9188 ns
encoder      R[5] to V             0.6513 ns       1.0257 ns
adder        X8[0] to S8[7] (tt),  2.9093 ns       4.5141 ns
             Y8[0] to S8[7] (ss)
===========  ====================  ==============  ==============

Each path delay has been checked at one point against a calculation that
does not come from OpenSTA. The OpenSTA figure at ss comes from ``make
block`` on the tree of commit 84a7319, whose figures log gave the same
figures as the CI run above.

=======================  ==============================================  ==========  ==========
figure                   second figure                                   second      OpenSTA
=======================  ==============================================  ==========  ==========
incrementer at tt        ngspice on the extracted cells of the path      3.571 ns    3.7000 ns
                         with the routed wire capacitance (below)
``adder_bit1_carry`` at  bilinear interpolation of the default CIN to    0.2213 ns   0.2208 ns
tt, CIN to Y             Y cell_fall table of maj3i_1 at 0.4600 ns and
                         0.0091 pF (commit 091f743)
``bit1_carry`` at ss,    the same on the ss Liberty at 0.3785 ns and     0.2933 ns   0.2926 ns
CIN to Y                 0.0085 pF, for the default arc and the arc
                         ``when !A&B`` (the arc ``when A&!B`` gives
                         0.2736 ns)
=======================  ==============================================  ==========  ==========

OpenSTA takes each stage at the effective load of the extracted net, which
is why it lies a little below the interpolation at the net's total load.

Critical path in ngspice
~~~~~~~~~~~~~~~~~~~~~~~~

You run the worst incrementer path at tt in ngspice with ``make path``, which
``make test`` runs, and it compares the delay with OpenSTA's arrival. The
deck is ``tests/cases/snarl_demo_path.spice``, written by ``make pathdeck``
(``block/pathdeck.tcl``) from ``build/block/snarl_demo/figures.log``, the
routed netlist and the SPEF. It places the cells of the path and every cell
with an input on a path net as instances of the extracted cell netlists that
``signoff extract`` writes. Each net carries its SPEF ``*D_NET`` total
lumped to ground, and each output port 0.005 pF. A[0] falls on a straight
ramp of 0.1 ns from 20% to 80%, and every other input of those cells is held
at the level that the vector pair gives it (CI and all of A high, then A[0]
low). The generator evaluates the netlist under both vectors with the
functions of ``cells/snarl.tcl``, and it refuses the deck when a held net
moves or when a path pin does not switch with OpenSTA's edge.

``benches/path.tcl`` adds the typical models and the extracted cells, runs
ngspice with one thread and measures from A[0] at 50% to S[15] at 50%. It
checks that the figures log still gives the deck's path, pin by pin and edge
by edge, and it fails when the two delays are more than 10% of the OpenSTA
arrival apart. The figures below come from ``make path`` on the tree of
commit 1acc7e5, with a figures log that matched
``tests/cases/figures_snarl.txt`` line for line after the OpenROAD banner.

=====================  ===================================================
figure                 value
=====================  ===================================================
deck                   32 cells (16 maj3i_1, 8 a21oi_1, 8 o21ai_1),
                       33 nets, 20 held inputs
ngspice delay          3.571 ns
OpenSTA arrival        3.700 ns
difference             3.5%, ngspice below OpenSTA
ngspice run time       15.9 s, of which 7.7 s in the transient
=====================  ===================================================

The lumped wire drops the wire resistance and grounds the coupling
capacitance. A net that leaves the deck (``sum_n0`` to ``bit0_sum``, for
example) keeps its wire and loses the pins of the cells outside the deck.
The committed deck keeps the wires of the route that it was written from,
and the runner checks only the path against a new route. Run
``make pathdeck`` after a route that changes the wires.

Adder
~~~~~

The finish step prints the adder's cell area from the masters of the
instances named ``adder_*``, and the figures step times it as one of the
parts. The figures come from the same run as the Results above. At commit
cdb092c, before pin A of maj3i_1 was redrawn, the block flow failed in the
finish step on four RCX-0111 warnings, all on pin A of maj3i_1, for the nets
X8[0], X8[3] and X8[7].

=====================  ===================================================
figure                 value
=====================  ===================================================
adder cells            40: 16 maj3i_1, 12 inv_1, 8 a21oi_1, 4 o21ai_1
adder cell area        197.064 um2 (180 sites)
adder worst delay, tt  2.909 ns, X8[0] to S8[7] through all eight carries
=====================  ===================================================

Against sky130_fd_sc_hd
-----------------------

The same three functions are routed on the kit's own hd library for
comparison. ``make hd`` runs ``block/hd/run.tcl``, which takes the
behavioural model ``block/snarl_demo_ref.v`` through the sky130hd platform
of OpenROAD-flow-scripts, with the design settings of ``block/hd/config.mk``.
Yosys and ABC synthesise it for area (``ABC_AREA``) onto hd at tt, with the
platform's adder map, so the sums use ``fa_1`` and ``ha_1``. The platform
leaves out the lpflow and probe cells, and it inserts its own taps
(``tapvpwrvgnd_1``) and fill cells. The differences from the platform's
defaults are listed below.

===================  ===========================================================
setting              reason
===================  ===========================================================
core and die         sized by the driver from the synthesised cell area at
                     snarl_demo's utilisation of 0.65 and aspect of 0.3, with
                     the rule of SNARL's flow on 2.72 um rows, because ORFS's
                     own sizing gave 89% on this small core
power grid           ``block/hd/pdn.tcl``, met1 rails and met4 strap pairs
                     spaced as in SNARL's flow, because the platform's met5
                     grid does not fit a core 13.6 um tall
port buffers         none (``DONT_BUFFER_PORTS``), as in snarl_demo
===================  ===========================================================

The driver then runs the figures script of SNARL's flow on the routed hd
block, with the kit's tt_025C_1v80 and ss_100C_1v60 Liberty files and the
parasitics that ORFS extracted with the same sky130hd rules. It fails when
the detailed route leaves a violation or ``check_antennas`` reports one.
``make compare`` runs ``block/compare.tcl`` on the two figures logs, and
``make test`` runs both. Note that the hd block is judged only by the
router's own check and the antenna check. Neither the kit's DRC decks nor
LVS have been run on it, and the detailed router warns that it ignores the
platform's LEF58 enclosure rules of the vias (DRT-0349).

The figures below come from ``make block`` and ``make hd`` in the same CI
run of commit e6b923c, printed by ``make compare``. The cell counts and areas are
the logic and tie cells, without taps and fillers. The energy is that of one
5 ns period of the virtual clock at tt, with every input toggling at a rate
of 0.5 a period, the internal and switching power of OpenSTA's
``report_power`` times the period. Leakage, below 1 nW on both blocks, is
left out.

===============================  ===========  ===========  ========
figure                           hd           SNARL        SNARL/hd
===============================  ===========  ===========  ========
logic and tie cells              52           108          2.077
cell area (um2)                  467.95       503.61       1.076
core area (um2)                  725.70       775.12       1.068
wire length (um)                 924.3        1623.7       1.757
incrementer at tt (ns)           2.9838       3.7000       1.240
incrementer at ss (ns)           6.4178       5.9188       0.922
encoder at tt (ns)               0.3996       0.6513       1.630
encoder at ss (ns)               0.7660       1.0257       1.339
adder at tt (ns)                 3.0748       2.9093       0.946
adder at ss (ns)                 6.7547       4.5141       0.668
energy of one operation (pJ)     0.7952       1.4473       1.820
===============================  ===========  ===========  ========

The hd block has 5 rows of 116 sites (53.36 x 13.60 um) with 10 taps and 65
fill cells, and uses 8 ``fa_1``, 16 ``ha_1``, 14 ``inv_1``, 10 ``nand2_1``,
1 ``nand3_1``, 2 ``nor2_1`` and 1 ``nor3_1``. A single hd cell does the work
of a bit of the incrementer or the adder, where SNARL needs three to five
cells, so SNARL has twice the cells, 1.76 times the wire and 1.8 times the
energy.

SNARL's target is a cell area at most 0.75 of hd's with no part slower at
tt. Both are missed, and ``make compare`` fails unless ``signoff/pending``
lists each miss as ``block:hd-area`` or ``block:hd-timing``, and fails as
well when a listed target is met.

==========  ===================================  ====================================
target      result                               what would close it
==========  ===================================  ====================================
area        503.61 um2, 1.076 of hd's            cells that do a bit in one, such as
            467.95 um2                           ``ha_1`` and ``xnor2_1`` (not drawn
                                                 yet), and ``nand2_1`` and ``nor2_1``
                                                 in place of the tied a21oi_1 and
                                                 o21ai_1
timing      incrementer 3.7000 against 2.9838    a faster carry than a maj3i_1 with a
            ns, encoder 0.6513 against 0.3996    tied input, and a two-input NAND and
            ns, adder met (2.9093 against        NOR in the encoder
            3.0748 ns)
==========  ===================================  ====================================

The other kinds of figure have been checked at one point each. The OpenROAD
figures of SNARL come from the block of ``make block`` on the tree of commit
84a7319, and those of hd from ``make hd`` on the tree of commit 1312558.
Both gave the same figures logs as the CI run of e6b923c.

=======================  ==============================================  ==========  ==========
figure                   hand calculation                                hand        OpenROAD
=======================  ==============================================  ==========  ==========
switching power of       0.5 x 7.60 fF x (1.8 V)^2 x 1e8 transitions a   1.2312 uW   1.2315 uW
``bit1_operand``, tt     second, on net operand_n1 (5.56 fF of pins,
                         2.04 fF of wire)
internal power of        0.5e8 rises and falls a second each, times      0.2456 uW   0.2454 uW
``bit1_operand``, tt     5.580 fJ (rise) and -0.668 fJ (fall) from the
                         inv_1 tables at 0.1 ns and 7.6 fF
wire length of           the six routed segments of the DEF, 1.87 +      10.03 um    10.03 um
operand_n1               5.52 + 0.17 + 0.46 + 0.17 + 1.84 um
cell area of hd          8 fa_1 of 20.0192 um2                           160.154     160.15
                                                                         um2         um2
``_96_`` of hd at tt,    bilinear interpolation of the kit's ha_1 B to   0.1748 ns   0.1750 ns
B to COUT of ha_1        COUT cell_fall table at 0.0462 ns and 0.0031
                         pF, a stage of the incrementer's carry
=======================  ==============================================  ==========  ==========
