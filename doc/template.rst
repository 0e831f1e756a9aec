Row template
============

Every SNARL cell is drawn on one row template. Rows are 2.38 um high, which is
seven met1 pitches of 0.34 um, and cells are a whole number of ``snarl_site``
sites wide (0.46 um). The template does not abut the rows of
``sky130_fd_sc_hd``, so SNARL carries its own tap, fill and tie cells. The
figures below live in ``layout/template.tcl``, which every cell script sources,
and ``template::violations`` checks them against the kit rules that set them.

Figures
-------

=======================  ==============================  ===========================
figure                   value                           set by
=======================  ==============================  ===========================
row height               2.38 um                         7 met1 tracks of 0.34 um
site                     ``snarl_site``, 0.46 x 2.38 um  CLASS CORE, SYMMETRY Y
rails                    met1, 0.48 um, centred on the   li1 (0.17 um) beneath, one
                         cell edges                      mcon a site
pins                     li1, on x = 0.23 + 0.46 k and   met1 tracks j = 1 to 5
                         y = 0.17 + 0.34 j
n-well edge              y = 1.13 um                     difftap.9 (>= 1.095),
                                                         difftap.8 (<= 1.17)
n-well band              x from -0.19 um to width +      difftap.8 at a row's ends,
                         0.19 um, up to 2.38 um          nwell.1
NMOS window              y = 0.235 to 0.755 um           poly.8 with poly.2 to the
                                                         mirrored row
gate contact row         licon at y = 0.945 to 1.115 um  licon.14 below,
                                                         licon.9 above
implant edge             nsdm below and psdm above       licon.9 and psdm.5a
                         y = 1.225 um
PMOS window              y = 1.35 to 2.145 um            psdm.5a, poly.8 with poly.2
hvtp, areaid.standardc   hvtp over the psdm band,        every logic cell
                         areaid.standardc over the cell
diffusion inset          0.135 um from each side edge    difftap.3 (0.27 um)
npc band                 y = 0.845 to 1.215 um, across   npc.2, 0.1 um round each
                         every logic cell                poly contact
tap pitch                65 sites (29.9 um)              LU.2, LU.3 (15 um)
implant overhang         0.19 um past top and bottom     the mirrored row's bands
=======================  ==============================  ===========================

The n-well band reaches 0.19 um past both side edges, so a cell at the end of
a row still has its PMOS diffusion enclosed by 0.18 um. Bands that overlap a
neighbour's merge with it.

Devices
-------

NMOS devices are ``sky130_fd_pr__nfet_01v8`` from W = 0.42 um. Below that,
down to 0.36 um, Magic extracts them under ``areaid.standardc`` as
``sky130_fd_pr__special_nfet_01v8``, and the generator names them so in the
schematic. PMOS devices are ``sky130_fd_pr__pfet_01v8_hvt``. Every gate is
0.15 um long. With one finger a device, Wn + Wp is at most 1.315 um, and the
first cells use Wn = 0.52 um with Wp = 0.795 um. Larger drives use fingers.

Vertical budget
---------------

Poly must extend 0.13 um past the diffusion (poly.8), and the mirrored row
needs 0.21 um of poly spacing (poly.2), so diffusions start 0.235 um inside
the top and bottom edges. The gate contact row sits between the diffusions.
Its licon must stay 0.19 um from the NMOS diffusion (licon.14) and 0.11 um
from psdm (licon.9), and psdm must enclose the PMOS diffusion by 0.125 um
(psdm.5a), so the channel is exactly 0.595 um and the implant edge falls at
exactly 1.225 um. The n-well must stay 0.34 um from NMOS diffusion and enclose
PMOS diffusion by 0.18 um, which leaves 1.095 to 1.17 um for its edge.

Magic writes the implant, hvtp, npc and ``areaid.standardc`` bands from mask-hint
properties of the cell, because its own implant generation stops 0.125 um
outside each diffusion. Such implants would leave a 0.02 um gap between
abutted cells, which breaks nsdm.1 and psdm.1.

Horizontal budget
-----------------

The contacted gate pitch is 0.43 um and the uncontacted pitch 0.36 um.
Diffusion stays 0.135 um inside each side edge. Each gate contact needs a poly
pad 0.27 um wide, 0.21 um from the next pad and from every other gate, so
three neighbouring gates at the contacted pitch nearly fill the contact row.
An output that joins both planes crosses the row in li1 only where the pads
beside it leave 0.51 um between their li1, about 0.68 um between contact
centres. ``snarl__o21ai_1`` makes that room by drawing its outer pad wide
towards the cell edge. ``snarl__a21oi_1`` crosses between its B1 and A1
contacts, and below the row its output needs the same 0.51 um between the
li1 of the left ground contact and the A1 contact. Its B1 contact therefore
sits at the left end of a pad that stops 0.105 um inside the cell edge, half
of poly.2, its diffusions take the full 0.135 um inset, and its B1 and A1
gates lie 0.305 um apart.

The router reaches a li1 pin through the kit's L1M1 via, whose met1 is
0.29 um wide and must stay 0.14 um from other met1. A pin under a met1 bar
therefore needs room for that via beside the bar.

The n-diffusion window is 0.52 um tall and holds one level of li1, so a node
whose two n-side contacts lie on either side of another contact is joined in
met1 (``snarl__o21ai_1`` joins its inner node so). The p-diffusion window
holds a li1 run along its bottom with contacts above it, and one along its top
with contacts below it. ``snarl__a21oi_1`` runs its output along the bottom
and its node n1 along the top, so the supply contact between them reaches
VPWR through an mcon and a met1 stub of the VPWR pin. Every figure of a
cell script lies on Magic's 5 nm grid, because Magic rounds other figures
without a warning.

A mirror network drawn with one gate order for both planes splits one input
pair, and the two gates of that input must be joined inside the cell. Join
them in li1 where you can, so that the pin stays one li1 shape. Magic writes
every met1 of a labelled net into the LEF as pin geometry, and a router that
reaches such a pin on its met1 can close a loop through the cell (OpenRCX
reports it as RCX-0111). ``snarl__maj3i_1`` splits the A pair (gate order CIN
A B B' A') and joins A and A' in li1 along the bottom of the p-diffusion
window, from y = 1.445 to 1.615 um, above the B pad. Its p-side contacts of p2
and of the supply beside A' sit at y = 1.865 um to stay clear of that run, and
the B pad stops at y = 1.275 um below it. The n-diffusion window cannot take
the run, because the B contact's li1 starts at 0.945 um at the lowest and the
n2 landing's li1 must reach 0.58 um to hold the mcon of the n2 bar, which
leaves 0.365 um where a li1 line and its spacing need 0.51 um. The LEF of
``snarl__maj3i_1`` therefore shows pin A on li1 alone, with only the n2 and p2
bars as met1 under OBS. Pin A is labelled at x = 1.15 um, y = 1.53 um, and its
li1 holds the via squares of the grid points (1.15, 1.19), (1.15, 1.53),
(1.61, 1.53) and (2.07, 1.53). Pin B is labelled at (1.61, 1.19).

An output joined in met1 carries the same hazard, so every output is one li1
shape too. Every signal pin is labelled on a grid point whose via square its
li1 holds, as below (x and y in um).

==============  ================================================
cell            pin labels
==============  ================================================
snarl__inv_1    A (0.23, 0.85), Y (1.15, 1.19)
snarl__a21oi_1  A1 (1.15, 0.85), A2 (1.61, 0.85), B1 (0.23, 0.85),
                Y (0.23, 1.53)
snarl__o21ai_1  A1 (0.69, 1.19), A2 (1.61, 0.85), B1 (0.23, 0.85),
                Y (0.23, 1.53)
snarl__maj3i_1  A (1.15, 1.53), B (1.61, 1.19), CIN (0.23, 1.19),
                Y (0.69, 1.53)
snarl__conb_1   HI (0.69, 1.53), LO (0.69, 0.85)
==============  ================================================

Magic grows npc 0.1 um round every poly contact, and npc.2 asks 0.27 um
between the npc of neighbouring cells. Every logic cell therefore carries an
npc band across its whole width over the contact row, which merges with its
neighbours', so a poly contact may lie next to a side edge. The band stays
0.09 um clear of both diffusions.

Carry chains
------------

``snarl__maj3i_1`` has CIN at x = 0.23 um and its output Y at x = 0.69 um,
both at its left end, on the met1 tracks y = 1.19 and 1.53 um. Place a ripple
chain left to right with every cell unflipped: the output of one cell then
reaches the CIN of the next one 2.30 um to its right. Flipping alternate cells
puts the next CIN at the far end and doubles that run.

Taps
----

The kit's latch-up rules LU.2 and LU.3 ask that every N diffusion lies within
15 um of a P tap, and every P diffusion within 15 um of an N tap. Taps in one
row may therefore be at most 30 um apart, and the largest whole number of
sites within that is 65 (29.9 um). ``snarl__tap_1`` is two sites wide and
holds a 0.65 x 0.25 um P tap on VGND and a 0.65 x 0.25 um N tap on VPWR. Each
tap gives licon more than the 0.12 um of enclosure that licon.7 asks, and its
0.1625 um2 is above the 0.0701 um2 of psd.10b and nsd.10b.

The implants of every cell reach 0.19 um past its top and bottom edges, as
those of the mirrored row do. The tap cell keeps a strip of the logic implants
across each rail (nsdm at VGND, psdm and hvtp at VPWR), holds its P tap in a
psdm island from y = 0.19 to 0.845 um, and fills the rest with nsdm, which
merges with the logic nsdm band. Two taps that meet corner to corner across a
shared rail then never put the same implant on both diagonals, which breaks
nsdm.1 and psdm.1, and the psdm island stays 0.38 um from the logic psdm band.
A P tap 0.19 um wide needs 0.41 um of height for licon.7, which does not fit
the 0.655 um island with its 0.125 um of psdm enclosure, so the taps lie flat
and the cell is two sites wide.

OpenROAD's ``tapcell -distance D`` does not build columns. It places taps 2D
apart in interior rows, shifted by D in alternate rows, and D apart in the
first and last rows. Magic counts a tap in the neighbouring row when the two
rows share the well band across their common rail, so a block needs no tap
column of its own in every row. The block flow uses this rule:

- ``tapcell -distance 29.9`` with ``snarl__tap_1`` as tap and as endcap;
- the endcaps of each flipped row that lies between two upright rows are
  removed, because the upright row below taps its n-well across VPWR and the
  upright row above taps its substrate across VGND;
- a flipped top row keeps its endcaps, because nothing above it shares its
  substrate band.

Magic's LU.2 and LU.3 judge every routed block in sign-off. The rule was
settled on ``snarl_demo`` at commit 40365a1. With five rows of 40.02 um, rows
1 and 3 carry no tap at all, and the routed check found no latch-up error.
With four rows of 49.68 um and the endcaps of the flipped top row removed as
well (the flow changed in a copy, not kept), Magic's full DRC found three
LU.2 errors on the N diffusion of that row at x = 19.2 to 20.4 um, about
15 um from the tap of its own row at x = 34.96 um. The P taps of the row below
lie beyond its n-well and do not count.

Filler
------

``snarl__fill_1`` is one site wide and holds no device. It draws the two
rails with their li1 and one mcon each, and the wells and bands of a logic
cell: the n-well from y = 1.13 um with its 0.19 um side overhang, nsdm below
and psdm and hvtp above the implant edge at 1.225 um, the npc band and
``areaid.standardc``. VNB and VPB are labelled on the wells, as in a logic
cell. It is a LEF ``CORE SPACER``, and its Liberty cell has only its area and
supply pins and is marked ``dont_use`` and ``dont_touch``.

Every band of the filler meets a logic cell's band at the same heights on
both side edges, so a row of logic cells with fillers between them keeps one
n-well and unbroken implant bands. Note that hvtp starts at 1.225 um across
the whole filler. A logic cell's hvtp also starts there at its side edges,
and Magic lowers it to 1.17 um only round the pfethvt gates, starting 0.22
to 0.435 um inside the side edges. A filler with hvtp from 1.17 um would
leave a notch as narrow as 0.22 um beside such a cell, less than the 0.38 um
of hvtp.2.

Sign-off simulates the filler in a bench of its own, which ramps VPWR with
the wells held at the rails. Sign-off's netlist of a cell with no device
leaves VNB and VPB unconnected and its wells floating, so the bench reads
0.0732 fF between the rails (``signoff run signoff/snarl.toml`` on commit
81f96a6). Solving the netlist's six capacitors with both wells floating gives
the same 0.0732 fF. With the wells at the rails, as in a row, the same
capacitors sum to 0.247 fF, of which 0.126 fF is the n-well over the
substrate (1.05 um2 at the 120 aF/um2 of Magic's technology file). The
bench's limit is 0.5 fF, half the tap's, because the filler is half as wide.
``signoff/pending`` lists the floating wells. Until sign-off ties them, you
run the same bench on sign-off's netlist with the floating wells joined to
VNB and VPB::

    tclsh benches/wells.tcl

It reads the limit from ``signoff/snarl.toml``, fails above it, and gave
0.2472 fF in the ``make test`` run of commit 40365a1, the sum of the
capacitors above. ``make test`` runs it.

Pin access
----------

Every signal pin of a row cell must be reachable by OpenROAD's detailed router
in each of the four orientations that rows use (N, FS, FN and S), on li1
alone and at a point of the pin grid. Sign-off's lef check does not judge
router access, so you run the project's own test::

    make access

The test starts one ``openroad`` run of ``access/cell.tcl`` for each drawn
row cell and orientation, two at a time, each in its own folder under
``build/access/``. A run reads the kit's technology LEF,
``lef/snarl_site.lef`` and the cell's built LEF, and builds a block that
holds the cell alone, with every signal pin tied to a block port of its own
name. The block has two rows, R0 below MX, with one row height and four sites
of margin round them. Cells in N and FN are placed in the R0 row, and cells in
FS and S in the MX row. The ports are placed on the block edges in met2 and
met3, and ``global_route`` and ``detailed_route`` route the signals on met1 to
met4. Supplies are not routed.

Before routing, each run prints for every signal pin the layers of its port in
the cell's LEF and the first site-grid point (left to right, then upwards)
whose 0.17 um square, the li1 of the kit's L1M1 via, lies wholly inside the
pin's li1, for example ``access: pin A layers li1 grid 1.150 1.190``. The
point is in the cell's own coordinates. A flip of a cell that is a whole
number of sites wide maps the pin grid onto itself, so the same point serves
all four orientations.

The core origin lies at x = 1.84 um and y = 2.38 um, a multiple of 0.46 um and
of 0.34 um, so the pin grid of the cell falls on the tracks in every
orientation.

===============  ===============  ===============  =========================
layers           x offset, pitch  y offset, pitch  set by
===============  ===============  ===============  =========================
li1, met1, met2  0.23, 0.46 um    0.17, 0.34 um    the pin grid
met3             0.34, 0.68 um    0.34, 0.68 um    the kit's technology LEF
met4             0.46, 0.92 um    0.46, 0.92 um    the kit's technology LEF
===============  ===============  ===============  =========================

A run passes only when openroad exits with 0, its log holds no error (an
unreachable pin stops detailed routing with DRT-0073), detailed routing
completes, the router's last violation count is 0, every signal net is routed,
the router's report (``drc.rpt``) holds no violation, and every signal pin has
exactly one port line that names li1 alone and a grid point. The first pin of
the list that breaks the last rule is named, for example "A has port geometry
on met1" or "A holds no 0.17 um square on the site grid". A pass reads, for
example, "A Y reached on li1". A cell with no signal pin is reported as "no
signal pin", which is neither a pass nor a failure. Anything else fails, for
example a missing LEF, a missing ``openroad``, a log that ends early, a port
line that is missing or cannot be read, or a line of the router's report that
cannot be read. Each cell and orientation gets one line on the terminal and in
``build/access/report.txt``, and a count closes both. ``make access`` fails
when any run fails, and ``make test`` runs it. The one exception is a cell
that ``signoff/pending`` lists in a row ``library:pins:CELL`` whose reason
starts with ``listed miss:``. Its runs may break the port rule and are
counted as listed misses, but a run of it that fails to route still fails
the test, and so does a listed cell that meets the rule in every run, until
its row is removed. No cell is listed now.

You can run the driver yourself on some cells::

    tclsh access/run.tcl --jobs 1 --orientations "N FS" snarl__inv_1

It refuses, before any run, a job count that is not a whole number of 1 or
more, an empty list of orientations, a cell or orientation given twice, a cell
that is not drawn and a build folder that is a file or cannot be made. If the
judge itself fails on a run, the driver starts no further run, stops those
still going, prints the judge's error and exits with 1 without writing a
report.

The results below come from ``tclsh access/run.tcl`` on the tree of commit
5b4bb0c, two runs at a time, which took 14.7 s.

==============  =======  =======  =======  =======  ==================================
cell            N        FS       FN       S        note
==============  =======  =======  =======  =======  ==================================
snarl__tap_1    no pin   no pin   no pin   no pin   no signal pin
snarl__inv_1    pass     pass     pass     pass     A Y reached on li1
snarl__a21oi_1  pass     pass     pass     pass     A1 A2 B1 Y reached on li1
snarl__maj3i_1  pass     pass     pass     pass     A B CIN Y reached on li1
snarl__o21ai_1  pass     pass     pass     pass     A1 A2 B1 Y reached on li1
snarl__conb_1   pass     pass     pass     pass     see below
snarl__fill_1   no pin   no pin   no pin   no pin   no signal pin
==============  =======  =======  =======  =======  ==================================

At commit f3b03fe, ``snarl__inv_1``, ``snarl__a21oi_1`` and
``snarl__o21ai_1`` routed in every orientation but failed the port rule. The
li1 pads of pins A and Y of ``snarl__inv_1`` spanned y = 0.78 to 1.26 um,
which missed the squares round the tracks y = 0.85 and 1.19 um by 0.015 um
each. Pin A1 of ``snarl__a21oi_1`` and ``snarl__o21ai_1`` spanned y = 0.865 to
1.195 um, which holds the square of no track, and pin Y of
``snarl__a21oi_1`` carried its met1 link of the two planes as port geometry.
Pin A2 of ``snarl__o21ai_1`` ended at x = 1.675 um, 0.02 um short of the
square round x = 1.61 um, and its Y run spanned y = 1.415 to 1.585 um, between
the squares of two tracks.

The pins HI and LO of ``snarl__conb_1`` are li1 columns at x = 0.69 um, HI
from y = 1.285 um up to the PMOS drain and LO from the NMOS drain up to
y = 1.115 um. In the N orientation on the tree of commit 512425a, the router
dropped its vias at y = 1.87 um on HI and y = 0.51 um on LO.

Before ``snarl__a21oi_1`` was redrawn, the same test at commit 158e621 failed
it in every orientation with no access point for A1, because the met1 of Y
covered the grid point of A1. The router stops at the first pin that it
cannot reach, so such a line names one pin only. Before ``snarl__maj3i_1`` was
redrawn at commit 5f90cda, its pin A was two li1 pads joined by a met1 bar in
the port, and the router landed a via on that bar in every orientation. The
test now fails that LEF with "A has port geometry on met1"
(``tests/cases/access_met1_pin.txt``).

The fault ``access_pin_covered`` draws metal1 over the whole li1 pad of A in a
copy of ``snarl__inv_1``, and the test must then fail on that cell with "no
access point for A (DRT-0073)".
