Core layout
===========

slicesteer_core is drawn by one gdstk script, ``layout/core.py``, from the
SKY130 layers. It holds the 63 unit sources in an 8 x 8 common-centroid array
inside a ring of dummies, and above them a row of ten cells, each with its
cascode, its switch pair and its local cascode bias. The script writes
``build/gds/slicesteer_core.gds``. No GDS is kept in the repository.

.. image:: core_layout.png
   :alt: the drawn core, unit array below and cell row above

Building and checking
---------------------

You draw the core with ``make layout`` and redraw the picture above with
``make picture``. ``make test`` and ``make signoff`` draw it first, because
signoff builds nothing. Every device size is a named constant at the top of
the script, so a change of a local bias device in ``circuits/cell.spice`` is
one edit there.

While you work on the layout, these commands check it:

.. code-block:: sh

   signoff run signoff/core.toml --only drc,lvs
   signoff run signoff/core.toml --only pex
   signoff extract signoff/core.toml slicesteer_core
   signoff sim signoff/core.toml cs_node --corner typical

The last two write ``build/extracted/slicesteer_core.spice`` and compare each
cell's common-source capacitance, extracted against schematic.

Floorplan
---------

The block is 138.8 um wide and 120.0 um tall. Coordinates below are in um
from the lower left corner of the dummy ring.

================================  ==========================  =============
part                              x                           y
================================  ==========================  =============
unit array with dummy ring        0 to 112                    0 to 84
src trunk zones                   -9.6 to 0 and 112 to 121.6  10.9 to 87.3
vss columns (met2)                -11.8 to -9.6, mirrored     -3.6 to 95.9
vbn columns (met1)                -13.4 to -12.2, mirrored    -5 to 68.6
vss bus (met2 and met3)           -11.8 to 123.8              -3.6 to -1.5
vbn bar (met1)                    -13.4 to 125.4              -5 to -4
cell row                          0.3 to 111.7                87.9 to 115.0
vss line of the cell row (met1)   -11.8 to 123.8              95.6 to 95.9
================================  ==========================  =============

The array is ten rows of ten sites at a pitch of 11.2 um by 8.4 um. Every
site holds one nfet_01v8 of W = 10 um and L = 1 um with its gate running along
x, and every site is the same shape, translated. A row contains, from the
bottom, a p-tap strip, the sources, the gate line, the drains and a zone of
eight met2 drain tracks at a pitch of 0.6 um.

The cell row is ten slots side by side, cells 0 to 9 from the left, centred
over the array, and each strip is centred in its slot. The strips of cells 0
to 6 are 9.84 um long, and with their sp and sn feeds they take slots of
11.58 um. In cells 7 to 9 the local bias sets the slot width to 10.1 um,
because its load pfet alone is 8 um wide, and the strips are 5.04 um long, or
2.64 um in cell 9. The row is 111.36 um wide, narrower than the array, which
the src trunks need. Its vss line is drawn out to the vss columns on both
sides.

Every strip ends at the same top. The 2 um strips of cells 8 and 9 start 2 um
higher than the 4 um strips, and their gate heads, lower sn and sp lines,
cascode bar, vcas line and src line rise with them. The levels below are
relative to the bottom of a 4 um strip.

==================================  ==========================================
level                               y (um)
==================================  ==========================================
outp bus (met3 and met4, 4 um)      11.6 to 15.6
outn bus (met3 and met4, 4 um)      7.0 to 11.0
sn and sp lines (met2)              5.7 to 6.1, 5.0 to 5.4
switch gate pads                    4.53 to 4.86
common-source line (li)             3.84 to 4.01
switch and cascode strip            0 to 4.0
switch gate heads                   -0.82 to -0.10
lower sn and sp lines (met2)        -0.55 to -0.25, -1.05 to -0.75
cascode gate bar, vcas line (met2)  -1.62 to -1.29, -1.70 to -1.21
src line (met1)                     -2.40 to -1.90
p-tap and vss line                  -3.10 to -2.69
replica, triode device, MOS cap     -7.40 to -3.40
vbp line (met1)                     -8.55 to -8.15
load pfet in the n-well band        -10.71 to -8.57
==================================  ==========================================

Placement of the unit sources
-----------------------------

The map below gives the cell of each site of the 8 x 8 array, top row first,
as the table ``PLACEMENT`` in the script holds it. ``d`` is the 64th site, a
grounded dummy. The script checks the rules below before it draws.

.. code-block:: text

   0 6 5 4 3 2 1 0
   3 7 2 1 6 5 7 4
   5 4 0 6 1 0 3 2
   2 1 3 d 8 4 6 5
   5 6 4 8 9 3 1 2
   2 3 0 1 6 0 4 5
   4 7 5 6 1 2 7 3
   0 1 2 3 4 5 6 0

Each unary cell has two units in each quadrant, and each unit's image through
the array's centre belongs to the same cell, so a linear gradient in any
direction cancels. Cell 7 has one unit per quadrant, cell 8 one
point-symmetric pair at (3, 3) and (4, 4) next to the centre, and cell 9 sits
next to the centre with the grounded site at its image. Rows and columns are
counted from 0 at the lower left. Inside a quadrant the two units of a unary
cell are two rows and two columns apart.

The ring of 36 dummies has the unit's shape and is tied to vss on all four
terminals, and so is the 64th site. LVS drops all 37 on both sides, and
``circuits/core.spice`` lists the same 37 as ``xdummy0`` to ``xdummy36``.

Unit array wiring
-----------------

Sources
   Each row's sources and its p-tap share one li bar under a met1 strap and a
   met2 strap, 2.05 um wide, which run to the vss columns at both ends. Via
   stacks along the whole strap lift it to a met5 plate over the array, which
   meets the vss bus below the array. The substrate has one ground, vss.

Gates
   The gates of a run of active sites are one poly line, contacted in every
   gap between sites to a met1 vbn line that runs over the row and out to the
   vbn columns on both sides. A ring dummy in an active row and the 64th
   site have their own poly, tied to vss in li in one gap. The dummy rows at
   the top and bottom share one poly line, tied in every gap.

Drains
   A drain is contacted on li along the whole finger and reaches metal at one
   spur in the middle of the site. The spur rises to its cell's track and
   stops there. A row has one met2 track per cell present in it, in slots
   sorted by cell number. Each track runs to its cell's met3 trunk in the zone
   at the side, cells 0 to 4 on the left and 5 to 9 on the right.

Trunks
   The trunks are 0.5 um wide at a pitch of 2 um. Each runs up its zone,
   turns at one of five levels between the array and the cell row, and rises
   to its cell's src line. The cell row is narrower than the array, so every
   trunk turns toward the array. The trunk that runs farther takes an inner
   slot of the zone and turns lower, so no two trunks cross.

Cells
-----

Each cell's cascodes and switches form one diffusion strip, as wide as the
cell's finger (4 um in cells 0 to 7 and 2 um in cells 8 and 9). A slice is
``outp | swp | cs | cas | src | cas | cs | swn | outn``, so each switch source
shares its diffusion with a cascode drain. Neighbouring slices are mirrored and
share the output region between them. Odd cells start with ``outn`` and even
cells with ``outp``, so the unshared end regions fall evenly on both outputs.

=======  ======  ======  ======  =====================================
cells    weight  finger  slices  fingers per cell
=======  ======  ======  ======  =====================================
0 to 6   8       4 um    4       8 cascode, 4 swp, 4 swn (16 gates)
7        4       4 um    2       4 cascode, 2 swp, 2 swn (8 gates)
8        2       2 um    2       4 cascode, 2 swp, 2 swn (8 gates)
9        1       2 um    1       2 cascode, 1 swp, 1 swn (4 gates)
=======  ======  ======  ======  =====================================

=============  =============  ===============================================
region         length (um)    contact
=============  =============  ===============================================
output         0.36           licon pads along the finger, met1 to the bus
common source  0.42           a licon row under one li column, to the cs line
src            0.30           licon pads along the finger, met1 to the src line
strip end      0.30           as the output regions
=============  =============  ===============================================

Every region that carries current is contacted along the finger, because a
finger contacted only at its end has hundreds of ohms of diffusion in series. An output or src region has a licon about every 1 um, at least two
per finger, each on its own li pad with an mcon under one met1 column.
Separate pads instead of a continuous li column take about 0.7 fF off the cs
net of a weight-8 cell, because li couples strongly to li beside it. A
common-source region has a dense licon row under one li column, and the
columns of a cell meet on the cs line. The cs line is li and straddles the
strip's top edge, so much of its fringe lands on its own diffusion, and only
the met1 columns of the shared output regions cross it.

The licon row of a common-source region starts 1.5 um above the foot of the
finger, and in a 2 um finger it is two licons at the top. A cascode finger
carries 15.9 uA per um of width, so the bare diffusion drops about 5 mV at its
far end, a few percent of the on switch's overdrive. A full row
would add about 90 aF per um of li column to cs and put cells 7 to 9 at
1.11 to 1.13 times their schematic capacitance.

A common-source region is 0.42 um long because Magic's lvtn.3b rule wants
0.415 um of diffusion between a regular gate and an lvt gate. lvtn covers each
pair of switch gates 0.18 um past their edges.

Every switch gate is contacted at both ends. Above the strip, 0.52 um above
the cs line, a poly pad holds two licons, one over the finger and one shifted
away from the output column, and a met1 stub takes it to the ``sp`` or ``sn``
met2 line. Below the strip, each finger ends in a poly head 0.3 um wide with
two licons, and a met1 stub takes it to a second pair of ``sp`` and ``sn``
met2 lines under the strip. Every switch has the same pad, head and stubs, so
the two switches of a cell are wired alike. Every cascode gate joins one poly
bar below the heads, contacted under each output region to the vcas line.

The feeds that join the upper and lower lines run 1.5 um clear of the strip's
ends in cells 7 to 9 and 0.3 um clear in cells 0 to 6, whose long strips would
otherwise make the row wider than the array. In the extraction
(``signoff extract``) feeds 0.5 um from the strip would add 11 aF to 29 aF to
the cs net of cells 7 to 9. In cells 0 to 6, moving the feeds from 0.5 um to
0.2 um changes cs by 6 aF. The feeds of neighbouring cells are 0.64 um apart.

The local cascode bias sits under the strip. The replica (W = 0.42 um,
L = 0.3 um) and the triode device (W = 0.42 um, L = 1.25 um) share one
diffusion strip with vss at the top. The MOS capacitor (W = L = 4 um) has its
gate on vcas. The load pfet (W = 8 um, L = 0.5 um) lies in one n-well band
that runs under the whole row, with a continuous metal-connected n-tap on
vdd. A p-tap strip on vss runs between the strips and the nfets. It must lie
above the n-well band, because Magic's latch-up rule grows the reach of a
p-tap only through p-substrate.

Switch gate resistance
~~~~~~~~~~~~~~~~~~~~~~

The RC of every switch gate must stay under 3 ps. The kit's MOS models have
no gate resistance (rgatemod = 0) and the extraction is capacitance only, so
no simulation of the core sees the resistance of the switch gates. Every
figure in this subsection is computed by hand from the kit's typical values.
A finger contacted at one end is charged through one third of its poly
resistance, and a finger contacted at both ends through one twelfth, plus the
resistance of its contacts.

Poly has 48.2 ohm per square (rp1) and a licon on poly 145 ohm (rcp1). The
nfet_01v8_lvt model has an oxide of 4.148 nm, so Cox is 8.32 fF/um2, and with
dlc = 12.1 nm the channel is 0.126 um long electrically. The gate then takes
1.05 fF/um under the channel, 0.48 fF/um of overlap (cgso and cgdo,
0.239 fF/um each) and 0.02 fF/um of fringe, 1.55 fF per um of width in all.
That is the value in full inversion, the largest the gate reaches in a swing.

The contacts of one finger come to the following resistances.

===============  =====================================================  =======
end              path                                                   R (ohm)
===============  =====================================================  =======
top, one licon   0.53 um of neck (3.5 squares), about 0.6 square of     345
                 pad to the shifted licon, one licon
top, as drawn    the same neck, two licons, the second one behind       254
                 about one square of pad
bottom           0.1 um of finger, 0.11 um of head, two licons, the     135
                 second one 0.36 um further down
both ends        top as drawn and bottom in parallel                    88
===============  =====================================================  =======

Per finger, with the gate contacted at the top only (one licon) and at both
ends as drawn:

======  ======  ==========  ======  ==================  ================
cells   finger  poly (ohm)  C (fF)  top only            both ends
======  ======  ==========  ======  ==================  ================
0 to 7  4 um    1285        6.2     773 ohm, 4.8 ps     195 ohm, 1.2 ps
8, 9    2 um    643         3.1     559 ohm, 1.7 ps     141 ohm, 0.4 ps
======  ======  ==========  ======  ==================  ================

Every switch gate charges in 1.2 ps or less, and the gates of cells 0 to 7
lag those of cells 8 and 9 by about 0.8 ps. With the kit's high poly values
(55.8 ohm per square, 243 ohm per licon) a 4 um finger comes to 1.5 ps,
against 6.0 ps with the top contact alone. An 8 um finger would take 3.7 ps
even when contacted at both ends (302 ohm and 12.4 fF), which is why the
weight-8 cells are drawn as four slices of 4 um fingers.

Ports
-----

Every port is labelled once in the top cell, on a shape of its own layer.

==========  ======  =====================================================
port        layer   where
==========  ======  =====================================================
sp0..sp9    met2    top edge, left of each cell's strip
sn0..sn9    met2    top edge, right of each cell's strip
outp        met4    left end of the upper bus
outn        met4    left end of the lower bus
vbn         met1    bar below the vss bus
vbp         met1    left end of the vbp line
vdd         met1    left end of the vdd line over the n-tap
vss         met3    vss bus below the array
==========  ======  =====================================================

Source voltage across the array
-------------------------------

Capacitance-only extraction does not see IR drop, so the worst difference of
gate-source voltage across the array is worked out here. The gate line
carries no DC current, so only the sources differ.

Each active row carries 8 x 63.49 uA = 507.9 uA. Every unit's path from its
source through the contacts, the two straps and the via stack to the plate is
the same, and the stacks are spread along the whole strap, so a unit's
current travels at most 5 um along the strap. With both straps in parallel
(0.125 ohm per square each, 2.05 um wide) that is below 5 uV, and equal for
every unit.

The only drop that differs between units is the one in the met5 plate, which
carries the current of the rows above each point down to the vss bus. The
plate is 111.8 um wide, so at the typical sheet resistance a row pitch of it
is

.. code-block:: text

   R  = 0.029 ohm x 8.4 um / 111.8 um = 2.18 mohm

Between the top active row and the bottom one lie seven such pieces, which
carry the current of 7, 6, 5, 4, 3, 2 and 1 rows, 28 rows in all.

.. code-block:: text

   dV = 2.18 mohm x 507.9 uA x 28 = 31 uV

At the kit's highest met5 sheet resistance (0.036 ohm) it is 39 uV. The met2
columns at the sides are a parallel path and are left out, which only makes
the figure larger. The worst gate-source difference across the array is
therefore below 0.04 mV, against the budget of 0.2 mV. It is also a gradient
along y, which the common-centroid placement cancels to first order.

Junction areas
--------------

The devices in ``circuits/cell.spice`` and ``circuits/core.spice`` carry the
junction areas and perimeters that Magic gives each drawn finger. The cell
writes them per finger as expressions of its strip width W (``finger``) and
its number of slices n (2 x weight / W). Magic splits a shared diffusion
evenly between the two fingers on it and counts the edges along the gates in
the perimeter.

==============  =================  ===============================  ========  ========
device          ad (um2)           pd (um)                          as (um2)  ps (um)
==============  =================  ===============================  ========  ========
unit, dummy     3                  20.6                             3         20.6
xcas            0.21 W             W + 0.42                         0.15 W    W + 0.3
xswp, xswn      W (0.18 + 0.12/n)  W (1 + 1/n) + 0.36 + 0.24/n      0.21 W    W + 0.42
xload           2.4                16.6                             2.4       16.6
xrc             0.126              1.44                             0.063     0.72
xrs             0.063              0.72                             0.126     1.44
xdec            1.2                8.6                              1.2       8.6
==============  =================  ===============================  ========  ========

The cascodes' junctions and the switches' common-source side are exact in
every cell. On the output side, a switch at either end of the strip owns a
whole end region (0.3 W and 2 W + 0.6), and every other switch shares an
output region with its mirror image (0.18 W and W + 0.36). The switches'
drain expressions are the mean over the cell, so each cell's total is exact.
The end regions alternate between the outputs from cell to cell, and in the
extraction the switch drains come to 27.24 um2 on outp and 26.76 um2 on outn,
against 27.0 um2 on each in the schematic.

Magic reports the second terminal of xdec and of each dummy as zero, because
it lumps the junctions of the vss net onto one device. Both terminals sit on
vss, so the drawn values are written.

Results
-------

The figures below come from ``signoff run signoff/core.toml``, which runs
DRC, LVS, the extraction, ``cs_node`` and ``core_step`` at the four corners.

===================================================  ==========================
check                                                result
===================================================  ==========================
DRC, KLayout deck                                    0 errors
DRC, Magic full rules                                0 errors
LVS (Magic and netgen)                               match, 170 devices after
                                                     parallel merging
transistors in the extracted netlist                 272 (37 of them dummies)
capacitors in the extracted netlist                  448
slicesteer_core.wiring_fF                            1324
slicesteer_core.area_um2                             16657
outp and outn wiring                                 100.3 fF and 99.9 fF
run time of DRC, LVS and extraction                  7 s, 3 s, 3 s
===================================================  ==========================

The extracted core has one device per drawn finger, 132 of them in the
strips, so a whole-DAC run of core_step at typical (``signoff sim``, two runs
side by side) takes 31 s against 23 s with the core's schematic.

The cs net of a cell carries the following wiring in the extracted netlist.
The schematic's figure is the cs_node bench's capacitance of the node at
1 GHz at typical, with the cascodes' sources grounded.

====  ======  ==============  =================  =================  =========
cell  weight  cs wiring (fF)  schematic cs (fF)  extracted cs (fF)  ratio
====  ======  ==============  =================  =================  =========
0-6   8       3.76 to 3.77    44.77              48.48 to 48.49     1.083
7     4       1.88            22.10              23.96              1.084
8     2       0.94            11.01              11.94              1.085
9     1       0.43            5.48               5.91               1.078
====  ======  ==============  =================  =================  =========

The wiring is 7.8 % to 8.5 % of the schematic's capacitance. In a weight-8
cell it couples mostly to src (0.81 fF), the outputs (1.22 fF), vcas
(0.53 fF) and the switch gates (0.80 fF). In cells 8 and 9 most of it is the
cs line, which couples to vss, the outputs and the gates it passes, and the
line alone is 6 % to 7 % of their capacitance. The largest ratio is 1.085 at
typical, 1.078 at slow_cold, 1.074 at slow_hot and 1.092 at fast_hot.

With the cascodes' sources left free, the bench reads cell 0 at 57.4 fF
against 50.1 fF. At 1 GHz the cascode passes the src node's capacitance to
its drain divided by its intrinsic gain, and a weight-8 src net carries 84 fF
to 122 fF of tracks, trunk and drain metal. The src wiring follows from the
placement, because every cell has units on both halves of the array and its
tracks run to one side.

The retiming latches drive the sp and sn nets, which carry the following
wiring in the extracted netlist. The coupling between a cell's sp and sn and
the coupling of its sn to the next cell's sp are part of the totals.

==========  =======  =======  ==============  ===========================
cells       sp (fF)  sn (fF)  sp to sn (fF)   sn to next cell's sp (fF)
==========  =======  =======  ==============  ===========================
0           10.20    9.58     2.55            0.90
1, 3, 5     9.98     10.19    2.56            0.95
2, 4        10.64    9.58     2.55            0.90
6           10.64    9.43     2.55            0.68
7           5.93     6.27     1.03            0.50
8           6.24     5.37     1.04            0.27
9           4.56     4.32     0.76            none
==========  =======  =======  ==============  ===========================

The switch gates' lower contacts account for 3.2 fF to 4.2 fF of each sp and
sn net in cells 0 to 6 and 1.2 fF to 2.2 fF in cells 7 to 9. They add 0.13 fF
to the cs net of a weight-8 cell and 0.02 fF to that of cell 9.

The core_step bench, the whole DAC with this core extracted, reads the clock
kick and settling below. At slow_cold the smallest common-source voltage in a
step is 0.563 V, above the 0.55 V floor for a crossing in the operating-point
table of the slicesteer architecture.

==========  ================  ===========  ===============  ===============
corner      clock kick (LSB)  settle (ns)  smallest cs (V)  cascode vds (V)
==========  ================  ===========  ===============  ===============
typical     0.190             0.403        0.818            0.462
slow_cold   0.278             0.439        0.563            0.254
slow_hot    0.173             0.518        0.597            0.172
fast_hot    0.121             0.341        1.087            0.708
==========  ================  ===========  ===============  ===============

Planted fault
-------------

``tests/faults/core_unit_on_wrong_track.patch`` lands the via of cell 9's only
unit on cell 8's track, which shorts ``src8`` to ``src9``. Its entry in
``signoff/core.toml`` draws the GDS again in the copy with ``make layout``,
and LVS fails on it.
