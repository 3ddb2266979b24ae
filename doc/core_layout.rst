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

The block is 185.3 um wide and 113.1 um tall. Coordinates below are in um
from the lower left corner of the dummy ring.

==========================  ==========================  =============
part                        x                           y
==========================  ==========================  =============
unit array with dummy ring  0 to 112                    0 to 84
src trunk zones             -9.6 to 0 and 112 to 121.6  10.9 to 83.3
vss columns (met2)          -11.8 to -9.6, mirrored     -3.6 to 91.9
vbn columns (met1)          -13.4 to -12.2, mirrored    -5 to 68.6
vss bus (met2 and met3)     -11.8 to 123.8              -3.6 to -1.5
vbn bar (met1)              -13.4 to 125.4              -5 to -4
cell row                    -36.7 to 148.7              83.9 to 108.1
==========================  ==========================  =============

The array is ten rows of ten sites at a pitch of 11.2 um by 8.4 um. Every
site holds one nfet_01v8 of W = 10 um and L = 1 um with its gate running along
x, and every site is the same shape, translated. A row contains, from the
bottom, a p-tap strip, the sources, the gate line, the drains and a zone of
eight met2 drain tracks at a pitch of 0.6 um.

The cell row is ten slots side by side, cells 0 to 9 from the left, 21.84 um
wide for a weight-8 cell, 12.24 um for weight 4 and 10.1 um for weights 2
and 1. Its levels, relative to the bottom of the switch strip, are listed
below.

==================================  ===============
level                               y (um)
==================================  ===============
outp bus (met3 and met4, 4 um)      9.6 to 13.6
outn bus (met3 and met4, 4 um)      5.0 to 9.0
sn and sp lines (met2)              3.7 to 4.1, 3.0 to 3.4
switch gate contacts                2.53 to 2.86
common-source line (li)             2.19 to 2.36
switch and cascode strip            0 to 2.0
cascode gate bar, vcas line (met2)  -0.67 to -0.34, -0.75 to -0.26
src line (met1)                     -1.45 to -0.95
p-tap and vss line                  -2.15 to -1.74
replica, triode device, MOS cap     -6.45 to -2.45
vbp line (met1)                     -7.6 to -7.2
load pfet in the n-well band        -9.76 to -7.62
==================================  ===============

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
   turns at one of three levels between the array and the cell row, and rises
   to its cell's src line. Trunks that turn toward the array take the inner
   slots of the zone and those that turn away take the outer ones. In each
   group the trunk that runs farther turns lower, so no two trunks cross.

Cells
-----

Each cell's cascodes and switches form one diffusion strip 2 um wide. A unit
is the slice ``outp | swp | cs | cas | src | cas | cs | swn | outn``, mirrored
from unit to unit, so neighbours share their output and src regions and each
switch source shares its diffusion with a cascode drain. Odd cells start with
``outn`` and even cells with ``outp``, so the unshared end regions fall evenly
on both outputs.

=============  =============  ===========================================
region         length (um)    contact
=============  =============  ===========================================
output         0.36           li on its upper part, met1 up to the bus
common source  0.42           one licon at the top, li to the cs line
src            0.30           two licons at the bottom, met1 down
strip end      0.30           as the output regions
=============  =============  ===========================================

A common-source region is 0.42 um long because Magic's lvtn.3b rule wants
0.415 um of diffusion between a regular gate and an lvt gate. lvtn covers each
pair of switch gates 0.18 um past their edges. The switch gates are contacted
above the strip, each pad shifted away from its output column, and reach the
``sp`` and ``sn`` met2 lines through met1 stubs of equal length. Every cascode
gate joins one poly bar below the strip, contacted under each output region to
the vcas line.

The local cascode bias sits under the strip. The replica (W = 0.42 um,
L = 0.3 um) and the triode device (W = 0.42 um, L = 1.25 um) share one
diffusion strip with vss at the top. The MOS capacitor (W = L = 4 um) has its
gate on vcas. The load pfet (W = 8 um, L = 0.5 um) lies in one n-well band
that runs under the whole row, with a continuous metal-connected n-tap on
vdd. A p-tap strip on vss runs between the strips and the nfets. It must lie
above the n-well band, because Magic's latch-up rule grows the reach of a
p-tap only through p-substrate.

Ports
-----

Every port is labelled once in the top cell, on a shape of its own layer.

==========  ======  =====================================================
port        layer   where
==========  ======  =====================================================
sp0..sp9    met2    top edge, left end of each cell's slot
sn0..sn9    met2    top edge, right end of each cell's strip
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
junction areas and perimeters that Magic gives each drawn finger. Magic splits
a shared diffusion evenly between the two fingers on it. A switch finger at
the end of a strip owns a whole end region (0.6 um2 and 4.6 um) instead of
half a shared one (0.36 um2 and 2.36 um), so the switches' output side is
written as the mean over all 126 switch fingers.

==============  ========  ========  ========  ========
device          ad (um2)  pd (um)   as (um2)  ps (um)
==============  ========  ========  ========  ========
unit, dummy     3         20.6      3         20.6
xcas            0.42      2.42      0.3       2.3
xswp, xswn      0.398     2.716     0.42      2.42
xload           2.4       16.6      2.4       16.6
xrc             0.126     1.44      0.063     0.72
xrs             0.063     0.72      0.126     1.44
xdec            1.2       8.6       1.2       8.6
==============  ========  ========  ========  ========

Magic reports the second terminal of xdec and of each dummy as zero, because
it lumps the junctions of the vss net onto one device. Both terminals sit on
vss, so the drawn values are written.

Results
-------

The figures below come from ``signoff run signoff/core.toml`` with
``--only drc,lvs,pex`` and from ``signoff sim`` of ``cs_node``.

===================================================  ==========================
check                                                result
===================================================  ==========================
DRC, KLayout deck                                    0 errors
DRC, Magic full rules                                0 errors
LVS (Magic and netgen)                               match, 170 devices after
                                                     parallel merging
transistors in the extracted netlist                 392 (37 of them dummies)
slicesteer_core.wiring_fF                            1438
slicesteer_core.area_um2                             20952
outp and outn wiring                                 147.7 fF and 149.9 fF
run time of DRC, LVS and extraction                  13 s to 19 s, 5 s to 7 s,
                                                     5 s to 6 s
===================================================  ==========================

The common-source line of a cell is li, 0.19 um above the strip, and carries
the following wiring in the extracted netlist. The schematic's figure is the
cs_node bench's capacitance of the node at 1 GHz at typical, with the drawn
junction areas.

====  ======  ==================  =====================  ======================
cell  weight  cs wiring (fF)      schematic cs (fF)      extracted cs (fF)
====  ======  ==================  =====================  ======================
0-6   8       4.38                50.32                  58.5 to 60.1
7     4       2.12                24.13                  27.77
8     2       1.00                11.78                  13.58
9     1       0.44                5.81                   6.71
====  ======  ==================  =====================  ======================

The core_step bench, the whole DAC with this core extracted, reads the clock
kick and settling below. At slow_cold the smallest common-source voltage in a
step is 0.548 V, just under the 0.55 V floor for a crossing in the
operating-point table of the slicesteer architecture.

==========  ================  ===========  ===============  ===============
corner      clock kick (LSB)  settle (ns)  smallest cs (V)  cascode vds (V)
==========  ================  ===========  ===============  ===============
typical     0.190             0.388        0.810            0.464
slow_cold   0.284             0.426        0.548            0.251
==========  ================  ===========  ===============  ===============

The cs net's own wiring is 8.7 % of the schematic's node capacitance in a
weight-8 cell and 7.6 % in cell 9. The cs_node bench reads more than that,
1.19 at typical, 1.19 at slow_cold, 1.21 at slow_hot and 1.21 at fast_hot,
against the row's 1.1. At 1 GHz the cascode passes the src node's capacitance
to its drain divided by its intrinsic gain, about 21, and a weight-8 src net
carries 84 fF to 120 fF of tracks, trunk and drain metal. Removing the src
net's capacitors from the extracted netlist brings cell 0 from 58.5 fF to
54.3 fF, removing the cs net's does the same, and removing both gives the
schematic's 50.3 fF. The src wiring follows from the placement, because
every cell has units on both halves of the array and its tracks run to one
side.

Planted fault
-------------

``tests/faults/core_unit_on_wrong_track.patch`` lands the via of cell 9's only
unit on cell 8's track, which shorts ``src8`` to ``src9``. Its entry in
``signoff/core.toml`` draws the GDS again in the copy with ``make layout``,
and LVS fails on it.
