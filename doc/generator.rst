Switch-network generator
========================

The generator turns the stages of each cell in ``cells/snarl.tcl`` into
transistor networks and writes them as xschem schematics in ``schematics/``,
which are the transistor-level source of the cells. It follows the SwitchCraft
thesis ("SwitchCraft: A computer environment for switch network synthesis and
analysis", sections 2.2 and 2.3).

Each stage gives a pull-down expression, and the stage output is its
complement. The expression is parsed into a tree, expanded to a sum of
products and factored. The factored tree is mapped to an NMOS pull-down, in
which each literal becomes a switch, each product a series chain and each sum
a parallel group. The pull-down is stored as an embedded planar graph, and the
PMOS pull-up is its planar dual. A self-dual stage can take a mirror pull-up
instead. Every network is proved by enumerating its conducting paths before
anything is written.

Running the generator
---------------------

You run both commands from the project root with ``tclsh`` 8.6.

=================================================  ==========================================
command                                            result
=================================================  ==========================================
``tclsh gen/generate.tcl --all``                   a schematic for every cell with stages and
                                                   for every cell without logic pins
``tclsh gen/generate.tcl --report``                ``schematics/switches.txt``, also printed
``tclsh gen/generate.tcl --drawn``                 schematics of the cells whose status is
                                                   ``drawn``
``tclsh gen/generate.tcl CELL...``                 schematics of the named cells
``tclsh gen/switchcraft.tcl EXPRESSION``           table of the networks of one expression
``tclsh gen/switchcraft.tcl --network FILE``       table of a network given by hand and its
                                                   dual
=================================================  ==========================================

``generate.tcl`` also takes ``--cells FILE`` to read another cell description
and ``--out DIR`` to write somewhere other than ``schematics/``. To refresh
every committed file after you change a cell, run::

    tclsh gen/generate.tcl --all --report

The command builds and proves every model before it writes any file. It then
stages every schematic and the report beside their paths and replaces the old
files only when every text is staged, putting back the old files if a rename
fails. A failure at any step therefore leaves the out folder as it was, with
no stray temporary file, and the command exits with status 1 and a one-line
message. In the rare case that an old file cannot be put back, or its old
copy cannot be removed once every file is written, the message names that
file. A failed proof names the cell, the stage and the plane. A cell with
outputs but no stages is refused by name, and ``--all`` leaves it out with a
note. ``snarl__tap_1`` and ``snarl__fill_1`` get schematics that hold only
their supply pins.

Both ``generate.tcl`` and ``export.tcl`` write only under ``--out`` (by
default ``schematics/`` and ``build/schematic/``), whatever folder you run
them from. ``export.tcl`` runs xschem in a staging folder and a home folder
inside ``--out`` and removes both before it ends.

Every generated file names the command that made it in its first lines, and
``tests/generator.test`` holds the committed schematics and report equal to a
fresh run.

Stages
------

A stage is a Tcl list ``{OUTPUT EXPRESSION ?option value ...?}``. The
expression uses ``&`` or ``*`` for AND, ``|`` or ``+`` for OR, ``!`` before a
name for a complemented literal, and parentheses. It may name the cell's
inputs and the outputs of earlier stages. A garbled expression is refused with
the position of the fault, counted in characters from 1.

============  =========  =====================================================
option        default    meaning
============  =========  =====================================================
``-wn``       none       NMOS width in um
``-wp``       none       PMOS width in um
``-fingers``  1          parallel copies of every device of the stage
``-pullup``   ``dual``   ``dual`` or ``mirror``, the pull-up that is written
``-factor``   1          0 keeps the expression as written
============  =========  =====================================================

A complemented literal ``!A`` is wired to the output of an inverter stage whose
expression is just ``A``, such as ``{A_N A -wn 0.42 -wp 0.42}``. Without such
a stage the generator writes no schematic for the cell.

Tie stages
----------

A stage whose pull-down is the constant ``0`` or ``1`` is a tie stage. The
stage with the pull-down ``0`` holds its output at 1 through one PMOS from
VPWR, and the stage with the pull-down ``1`` holds its output at 0 through one
NMOS to VGND. Each device is gated by the other stage's output, so no gate is
tied to a rail. ``snarl__conb_1`` is described this way::

    -stages {{HI 0 -wp 0.795} {LO 1 -wn 0.52}}

A tie stage takes only the width of its own device and ``-fingers``. A cell
with tie stages must have exactly two stages, one of each constant, and no
inputs, and any other description is refused with the cell, the stage and the
rule that it breaks. The proof enumerates the paths of both devices over the
two outputs and requires that the pull-up conducts to VPWR and the pull-down
to VGND in the state that the cell holds (HI = 1, LO = 0). The report lists a
tie stage with ``tie`` in the pull-up column and its one plane, its gate and
the level that it holds in the last column.

Factoring
---------

The tree is expanded to a sum of products. Repeated literals and cubes are
merged, a cube that holds a literal and its complement is dropped, and a cube
that contains another is dropped. The cubes are then divided by the literal
found in most of them, and the quotient and the remainder are factored the
same way. A tie goes to the literal read first, cube by cube from the left,
which gives equation 3 of the thesis for its worked function:

    d*e + b*c*d + a*c*e + a*b  becomes  d*(e + b*c) + a*(c*e + b)

A literal found in one cube only is never taken out, so factoring a sum of
products never adds a literal. The factored tree is used only where it has
fewer literals than the expression as written. Otherwise the expression is
kept, and with it the device order of the description. This matters for a
product of sums such as ``(a+b)*(c+d)``, whose sum of products factors to six
literals against the four written.

Complementary plane
-------------------

The series-parallel construction draws the pull-down with the output on top
and VGND at the bottom, parallel branches from left to right and series chains
from top to bottom. Each node keeps its switches in counterclockwise order (a
rotation system), and both terminals lie on the outer face.

To derive the pull-up, an extra switch joins the two terminals through the
outer face. The faces are traced from the rotation system, and Euler's formula
(V - E + F = 2 for a connected graph) is checked on them. Each face becomes a
node of the dual and each switch a PMOS switch with the same literal, joining
the faces on its two sides. The face on the left of the extra switch, walked
from the output to VGND, becomes VPWR, and the face on its right becomes the
output. With this convention the dual places the devices exactly where
series-parallel flipping of the tree places them, so the drawn layouts of
``snarl__inv_1`` and ``snarl__a21oi_1`` keep their device order. The dual
depends only on the embedding, not on the network being series-parallel.

Series-parallel flipping of the tree is still computed, proved, and compared
with the dual by truth table. The report prints ``agrees`` or ``differs``.

A self-dual function (f(x) = !f(!x), found from the truth table) also gets a
mirror pull-up, which is the pull-down network with PMOS switches and VPWR
in place of VGND. Its devices keep their order from the output, so both
planes of a mirror cell can be drawn in the same columns. It is written only
where the stage asks for ``-pullup mirror``. For ``snarl__maj3i_1``, written
as ``A&B | CIN&(A|B)`` with ``-factor 0`` so that CIN drives two gates and
sits next to the output, the mirror has a longest stack of 2 where the dual
has 3.

Proof
-----

Every network is proved by enumerating each simple path between its terminals.
The OR of the paths' literal products is evaluated over every input vector of
the stage and must equal the intended function. A pull-down must conduct
exactly where the stage output is 0 and a pull-up exactly where it is 1. The
pull-down and the pull-up in use must never conduct together and never both be
off. The mirror and the flipped pull-up are proved as well.

=================  =======  =============================================
limit              value    beyond it
=================  =======  =============================================
``pathLimit``      100000   enumeration stops and the network is unproved
``stepLimit``      1000000  enumeration stops after this many nodes
                            reached by partial paths, and the network is
                            unproved
``variableLimit``  16       the truth table is not built, and the network
                            is unproved
``cubeLimit``      1024     expansion to a sum of products stops, and the
                            stage fails
=================  =======  =============================================

The limits are variables in the ``snarl::gen`` namespace. A network with
exactly ``pathLimit`` paths is proved, and one with a path more is not.

Every other loop that searches is bounded by a count taken from its input,
which a correct run never reaches: a round for each node in the search for
shortest paths, a round for each internal node and one more in the class
splitting of node names, a step for each dart in a face walk, a round for
each variable in building a truth-table mask, and the count of literals and
cubes in the depth of factoring. A loop that passes its bound stops with an
error that names the cell and the stage where they are known, so a fault
in the generator ends in a message and never in a hang.

Switch report
-------------

``schematics/switches.txt`` lists each stage of each cell. Each plane is given
as switches and longest series stack.

===============  ============================================================
column           meaning
===============  ============================================================
``factored``     ``yes`` where the factored tree replaced the expression
``pull-down``    the NMOS network
``dual``         the planar dual pull-up
``mirror``       the mirror pull-up, for self-dual stages only
``pull-up``      the pull-up written to the schematic
``flip``         the flipped pull-up against the dual, by truth table
===============  ============================================================

Worked function
---------------

The worked function of the thesis (section 2.2) is a fixed test case in
``tests/cases/switchcraft.txt``. The figures below come from these runs::

    tclsh gen/switchcraft.tcl 'd*e + b*c*d + a*c*e + a*b'
    tclsh gen/switchcraft.tcl '(a+d)*(b+e)*(a+c+e)*(b+c+d)'

=============================  ===================  ========  =============
input                          network              switches  longest stack
=============================  ===================  ========  =============
f = d*e + b*c*d + a*c*e + a*b  sum of products      10        3
same                           its dual             10        4
(a+d)*(b+e)*(a+c+e)*(b+c+d)    product of sums      10        4
f, factored                    d*(e+b*c)+a*(c*e+b)  8         3
same                           its dual             8         4
=============================  ===================  ========  =============

Every network in the table is proved, and the product of sums conducts for
exactly the vectors of the sum of products. The table that
``switchcraft.tcl`` prints also gives the number of conducting paths, the
flipped network with its agreement, and the mirror of a self-dual function.
It exits with status 1 on a garbled expression, an unproved network or a path
count over the limit.

Networks given by hand
----------------------

A network that is not series-parallel, such as a bridge, is given as a text
file. Each line is a Tcl list, and blank lines and lines that begin with ``#``
are skipped.

=========================================  ===================================
line                                       meaning
=========================================  ===================================
``terminals HIGH LOW``                     the two terminals, the output
                                           first for an NMOS network
``polarity nmos`` or ``polarity pmos``     optional, ``nmos`` by default
``function EXPRESSION``                    optional, the pull-down function
``switch NAME LITERAL NODE NODE``          one switch
``rotation NODE NAME...``                  the switches at a node in
                                           counterclockwise order
=========================================  ===================================

A node with one or two switches needs no rotation line. The extra switch of
the dual goes into the face between the last and the first switch listed at
HIGH, or where that face does not reach LOW, into the next face around HIGH
that does. The dual of an NMOS network runs from VPWR to HIGH, and the dual of
a PMOS network from LOW to VGND. Without a function line, the dual is proved
against the network itself.

The bridge of ``tests/cases/bridge.net`` reads::

    terminals Y VGND
    polarity nmos
    function {a*c + b*d + a*e*d + b*e*c}
    switch sa a Y n1
    switch sb b Y n2
    switch se e n1 n2
    switch sc c n1 VGND
    switch sd d n2 VGND
    rotation n1 se sa sc
    rotation n2 sb se sd

``tclsh gen/switchcraft.tcl --network tests/cases/bridge.net`` proves it and
its dual, five switches each with a longest stack of 3. A file is refused when
a line cannot be read, when the network is not connected, when its embedding
is not planar (``tests/cases/twisted.net``), when its terminals share no face
(``tests/cases/buried.net``, reported as "terminals not on the outer face"),
and when its function names a variable that no switch uses.

Refused input
-------------

The generator refuses each of the following with a one-line message that
names the cell or the file, and writes nothing.

==========================================  ==========================================
input                                       message
==========================================  ==========================================
a cell described twice in one description   ``cell NAME is described twice``
a status other than planned or drawn        ``status "drwan" is not planned or drawn``
a site count that is not a whole number     ``site count "0" is not a positive whole
of 1 or more                                number``
a drawn cell with no site count             ``a drawn cell needs a site count``
``-row`` or ``-central`` other than 0 or 1  ``-row "2" is not 0 or 1``
a supply (VGND, VNB, VPB, VPWR) as a pin    ``input VPWR is a supply name``
an input or output named twice              ``input A is named twice``
a pin that is both an input and an output   ``A is both an input and an output``
a stage whose pull-down is constant         ``the pull-down A&!A is constant, 0 for
                                            every input``
``0`` or ``1`` inside an expression         ``constants are not accepted at position 3``
``--out`` onto or under a file              ``cannot write to DIR: FILE is a file``
``--cells`` that is a folder or unreadable  ``cannot read cell description FILE``
==========================================  ==========================================

The refusals of a cell described twice and of the values in the four rows
after it are made by ``snarl::cell`` in ``cells/snarl.tcl`` itself, so the
characteriser and the block scripts, which source the description directly,
refuse them too. A planned cell may leave out ``-sites`` until it is drawn,
and then has 0 sites.

A stage whose whole pull-down is ``0`` or ``1`` is a tie stage, as the Tie
stages section describes, and is not refused. ``switchcraft.tcl`` refuses a
constant function too, given as an expression or as the function of a network
file, and a network file without a function whose network always or never
conducts. ``--network`` given a folder or an unreadable file fails in one line.
