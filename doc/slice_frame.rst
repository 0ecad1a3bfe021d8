..  ---------------------------------------------------------------------------
..   slice_frame.rst    the slice frame as built, with the reason for each number
..  ---------------------------------------------------------------------------

===========
Slice frame
===========

1 Design
========

Every STSCL leaf is a slice of one fixed height with its origin at the lower left corner. Slices
abut side by side in one row with no row template, and each is a LEF ``CLASS BLOCK``. Supply rails
run along the bottom and top edges, and four horizontal metal2 tracks at fixed heights carry the
bias voltages and the differential chain from slice to slice, so an array needs no wiring of its
own beyond what abutment gives. Devices and their wiring stay off a strip along each side, so two
slices, or a slice and a kit cell, can touch without a rule being broken.

The frame is coded in ``layout/frame.tcl``, the kit rules that it and the painters use in
``layout/rules.tcl``, and the device sizes in ``layout/sizes.tcl``. All values below are in um.

2 Outline
=========

The outline is given below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - item
     - value
     - reason
   * - height
     - 13.60
     - five rows of the hd library (5 x 2.72), tall enough for a 5 um load above a 4 um NMOS strip
   * - width
     - n x 0.46
     - the hd site width, so a slice or an array lands on the placement grid
   * - boundary
     - 0, 0 to width, 13.60
     - Magic's ``FIXED_BBOX``, written as the boundary layer (235/4) and as the LEF ``SIZE``
   * - side keep-out
     - 0.50
     - diffusion, taps, poly, li1 and metal1 other than the rails stay this far from the left and
       right edges, which keeps diff/tap.3, poly.2, li.3 and met1.2 to any neighbour that keeps
       its own wiring off its edge

3 Rails and taps
================

Both rails are metal1, 0.48 wide and as long as the slice, so abutment joins them. The VSS rail
covers y 0 to 0.48 and the VDD rail y 13.12 to 13.60.

A substrate tap row runs along the VSS rail from x = 0.50 to the width less 0.50. Its psubdiff
covers y 0.315 to 0.565 and is contacted along its length. Its li1 reaches down to a row of mcon
contacts centred at y 0.36, which tie it to the rail. Every NMOS device of a slice lies within
15 um of this row (LU.2).

The contacts to both rails keep their outer edge 0.275 from the slice edge (the mcon row over
the tap at y 0.36, and the load source contacts at y 13.24). A kit cell that shares a rail puts
its own li1 and mcon up to 0.085 past its edge, and 0.275 leaves ct.2 (0.19) and li.3 (0.17) to
them. The psubdiff starts at y 0.315 so that the implant Magic draws around it (0.125) starts at
0.19, which keeps psdm.1 (0.38) to the p-implant of a kit tap cell below, which ends 0.19 past
that cell's edge.

4 Tracks
========

The four tracks are metal2, 0.28 wide, at the heights below in every slice. A slice places no
metal2 at a track's height unless it is that track's net. Metal2 at other heights is allowed
inside a slice; ``stscl_latch`` uses it only for its two top pins, ``stscl_div2`` for its lanes
(section 4.1).

.. list-table::
   :header-rows: 1
   :widths: 14 12 16 58

   * - track
     - centre y
     - span
     - reason
   * - VN
     - 0.885
     - 0.745 to 1.025
     - the tail gate contacts sit on it, 0.19 (licon.14) below the NMOS strip, and keep 0.235
       (licon.9 with psd.5a) to the tap row
   * - chain low
     - 2.81
     - 2.67 to 2.95
     - A_N on the left, Y_N on the right
   * - chain high
     - 3.51
     - 3.37 to 3.65
     - A on the left, Y on the right
   * - VP
     - 12.28
     - 12.14 to 12.42
     - the load gate contacts sit on it, 0.235 above the load diffusion

The chain pair lies symmetric about y 3.16, the centre line of the NMOS strip and so of the input
pair devices, at 0.70 pitch. That pitch leaves room for a metal1 via pad on each track at the same
x and for the strip's metal1 runs between the pads.

A slice carries its input on the left part of the chain pair, from its left edge to its input
gates, and its output on the right part, from its output to its right edge. In an array each
output piece therefore meets the next slice's input piece. The pieces of ``stscl_buf`` are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 14 20 22 44

   * - net
     - track
     - x
     - ends
   * - A
     - chain high
     - 0 to 1.245
     - over the A gate
   * - A_N
     - chain low
     - 0 to 12.685
     - over the A_N gate
   * - Y
     - chain high
     - 12.805 to 13.80
     - at the right edge, from the Y column
   * - Y_N
     - chain low
     - 12.825 to 13.80
     - at the right edge, from a metal1 run that crosses the strip from the Y_N column

The pieces of ``stscl_latch`` are listed below. Its inputs come down the input gates in li1 to
vias on their tracks, as in ``stscl_buf``, and its outputs leave from their columns of the pair
strip.

.. list-table::
   :header-rows: 1
   :widths: 14 20 22 44

   * - net
     - track
     - x
     - ends
   * - D
     - chain high
     - 0 to 1.565
     - over the D gate
   * - D_N
     - chain low
     - 0 to 2.445
     - over the D_N gate
   * - Q
     - chain high
     - 2.565 to 13.80
     - at the right edge, from the Q column of the pair strip
   * - Q_N
     - chain low
     - 4.325 to 13.80
     - at the right edge, from the last Q_N column of the pair strip

The pieces of ``stscl_div2`` are listed below. CLK, CLK_N and Q end at a metal1 riser from a via on
the piece up to the net's lane (section 4.1). Q_N runs from the right edge to the last Q_N column
of the slave's pair strip, as the outputs of ``stscl_latch`` do. A divider's Q and Q_N pieces
therefore meet the CLK and CLK_N pieces of a divider abutted on its right.

.. list-table::
   :header-rows: 1
   :widths: 14 20 22 44

   * - net
     - track
     - x
     - ends
   * - CLK
     - chain high
     - 0 to 0.82
     - at the riser to the CLK lane, x 0.66
   * - CLK_N
     - chain low
     - 0 to 1.28
     - at the riser to the CLK_N lane, x 1.12
   * - Q
     - chain high
     - 27.85 to 28.98
     - at the right edge, from the riser of the Q lane, x 28.01
   * - Q_N
     - chain low
     - 18.885 to 28.98
     - at the right edge, from the slave's last Q_N column, x 19.045

``stscl_bias`` has no chain pieces, and its chain heights hold no metal2.

4.1 Metal2 lanes inside ``stscl_div2``
--------------------------------------

``stscl_div2`` draws its master body mirrored at the left and its slave body plain at the right,
so that the two pair strips face each other in the middle of the cell (section 10). Each net of
the divider runs on one metal2 lane 0.28 wide, at a height of its own, from its leftmost to its
rightmost point and no farther. Every li1 point of a body that belongs on a net (the D and D_N
gate contacts, a point on the Q column and on the first Q_N column at the height of the Q hold
gate contact, and the gate of each clock row nearest the middle of the cell) rises to its lane
in metal1, 0.23 wide, with a via1 at the lane. A point at the lane's own height takes its via1 on
its contact. Drops never fall, so every lane lies at or above the points that it joins. The
generator refuses points of two nets that stand less than 0.415 apart (half a via1 pad, half a
drop and met1.2), so a drop passes the via pads of another at any height. The points stand on
the 0.44 pitch of the pair strip's gates and columns.

The lanes are listed below, the lowest first. The joins of the master's outputs and of the
feedback lie low, just above the gate contacts, and the clock lanes lie well above them.

.. list-table::
   :header-rows: 1
   :widths: 12 12 20 56

   * - lane
     - centre y
     - x
     - joins
   * - M
     - 5.775
     - 11.685 to 16.125
     - the master's Q column (x 11.845, at the lane's height), the slave's D gate (x 15.965)
   * - Q_N
     - 6.335
     - 13.005 to 15.685
     - the master's D gate (x 13.165), the slave's first Q_N column (x 15.525)
   * - M_N
     - 6.895
     - 13.445 to 17.005
     - the master's first Q_N column (x 13.605), the slave's D_N gate (x 16.845)
   * - Q
     - 7.735
     - 12.125 to 28.17
     - the master's D_N gate (x 12.285), the slave's Q column (x 17.285), the riser of the Q
       piece (x 28.01)
   * - CLK
     - 10.50
     - 0.50 to 20.205
     - the riser of the CLK piece, the inner gate of the master's CLK_N row (x 2.925), the
       slave's CLK gate (x 20.045)
   * - CLK_N
     - 11.60
     - 0.96 to 26.365
     - the riser of the CLK_N piece, the master's CLK gate (x 9.085), the inner gate of the
       slave's CLK_N row (x 26.205)

The heights are set in the generator's lane table and checked before anything is drawn. A lane
must stand at least 0.42 (the track width and met2.2) above the chain high track and below the
VP track, so centres from 3.93 to 11.86 are allowed, and 0.42 above the lane below it. The data
lanes overlap one another by 2.24 to 4.00 only, between the pair strips. Q runs on to its riser
over the slave's clock strip, 2.3 above the clock rows and 4.9 above the Q_N piece, because a
lane over bare field carries less capacitance than the chain track over the strip's gates and
straps. M and M_N carry net labels, so extraction keeps their names for the start values that
sign-off sets.

5 Wells
=======

Every pfet_01v8 load has its body on its drain, so each load stands in an n-well of its own with
an n-tap under its drain column, strapped to the drain in li1. The load diffusion spans y 6.96 to
11.96 and the n-tap y 6.28 to 6.69. The load well spans y 6.10 to 12.14 and is 1.08 wide (0.72 of
diffusion and 0.18 of enclosure, difftap.8, on either side).

The wells obey the margins below.

.. list-table::
   :header-rows: 1
   :widths: 46 12 42

   * - margin
     - value
     - reason
   * - between wells at different potentials
     - 1.27
     - nwell.2a
   * - from a slice's left and right edges
     - 0.64
     - two abutted slices keep 1.27 between their wells
   * - from a slice's top and bottom edges, for a well not at VDD
     - 1.46
     - a kit cell's VDD well reaches 0.19 past its own edge, and 1.46 leaves nwell.2a to it
   * - from an array's left and right edges, for a well not at VDD
     - 1.46
     - the same reason, for kit cells beside the array
   * - from the left edge of ``stscl_bias``
     - 1.46
     - ``stscl_bias`` is always the leftmost slice of an array

The loads of ``stscl_latch`` and of both latches of ``stscl_div2`` are single fingers as in
``stscl_buf``. The Q_N load's well of ``stscl_latch`` lies 0.64 from the left edge (x 0.64 to
1.72) and its Q load's well at x 3.29 to 4.37. The load painter also draws a load of drive 2
(10/0.15) as two fingers of 5 um that share one drain column between their two sources, in one
well 1.51 wide with the n-tap under the drain, for cells of a higher drive. The wells of
``stscl_div2`` keep 1.46 from both its left and right edges, since a divider can end a row beside
kit cells (its abutment check places them there). All four stand in the middle of the cell, over
the facing pair strips, and span x 18.12 to 19.20 and 20.77 to 21.85 (the master's Q and Q_N
loads) and 23.12 to 24.20 and 25.77 to 26.85 (the slave's Q_N and Q loads). The two Q_N wells
face each other exactly 1.27 apart, which sets the gap of 1.63 between the pair strips.

All other PMOS devices of ``stscl_bias`` (the amplifiers' pairs, tails and output devices,
the VN output mirror and the start-up devices) share one n-well at VDD, tapped to VDD by n-taps
spread along it so that no device is farther than 15 from a tap, and this well also keeps 1.46
from the outer edges. An array ends on the right with a strip of 0.92 (two sites) that carries
the rails and all four tracks to its edge. A buffer's well stands 0.64 inside the buffer, so the
last one ends 1.56 inside the array.

6 Metal3 and above
==================

Metal3 and the metals above are free over every slice but ``stscl_bias``. Its capacitors are MIM
capacitors stacked in pairs: a cap_mim_m3_1 (metal3 bottom plate, capm, metal4 top plate) under a
cap_mim_m3_2 (metal4 bottom plate, capm2, metal5 top plate) of the same size, whose outer plates
join, so each pair is one capacitor of twice the area on one footprint. The LEF blocks metal3,
metal4 and metal5 over the cell.

The capacitors stand side by side over the devices, from the left, as listed below. Every capm
and capm2 spans y 0.60 to 12.90.

.. list-table::
   :header-rows: 1
   :widths: 14 22 16 48

   * - capacitor
     - pieces, W x L
     - nets
     - use
   * - CM
     - 2 x 7.965 x 12.3, stacked
     - VP, OP
     - Miller capacitor of the VP amplifier
   * - CP
     - 1 x 2.035 x 12.3
     - VP, VDD
     - VP to VDD, on one metal3 plate with CT
   * - CT
     - 2 x 16.26 x 12.3, stacked
     - IBIAS, VDD
     - capacitance of the IBIAS pin to VDD
   * - CN
     - 4 x 26.34 x 12.3, two stacked pairs
     - ON, ZN
     - compensation capacitor of the VN loop

The plates keep capm.2b (and cap2m.2b) to unrelated metal3 and metal4, so two lanes between the
plates each hold a via4 island and the via stacks that join the plates to the devices below.
The capacitors set the width of ``stscl_bias``: its devices end at x 80.85.

7 Pins and abstracts
====================

Every port is labelled on its metal in the cell's top cell, in the schematic's order. The pins of
each cell are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - cell
     - pins
   * - ``stscl_buf``
     - A, A_N, Y and Y_N on their chain pieces, VN and VP on their tracks, VDD and VSS on the rails
   * - ``stscl_bias``
     - IBIAS and VREF on metal2 from y 12.56 to the top edge, centred on x 34.27 and 30.13
       (0.23 + k x 0.46 for k = 74 and 65), VN and VP on their tracks, VDD and VSS on the rails
   * - ``stscl_dly4``
     - IBIAS and VREF as in ``stscl_bias``, A and A_N on the first buffer's input pieces, Y and
       Y_N on the last buffer's output pieces continued to the right edge, VDD and VSS on the
       rails. VN and VP are internal.
   * - ``stscl_latch``
     - D and D_N on their left chain pieces, CLK and CLK_N on metal2 from y 12.56 to the top
       edge, centred on x 7.59 and 18.17 (0.23 + k x 0.46 for k = 16 and 39), each over a metal1
       riser from the middle of its gate row, Q and Q_N on their right chain pieces, VN and VP on
       their tracks, VDD and VSS on the rails
   * - ``stscl_div2``
     - CLK and CLK_N on their left chain pieces, Q and Q_N on their right chain pieces, VN and
       VP on their tracks, VDD and VSS on the rails. M and M_N, the master's outputs, are
       labelled on their lanes.

The IBIAS and VREF pins, and the CLK and CLK_N pins of ``stscl_latch``, end 0.14 (met2.2) above
the VP track. Each LEF is written by Magic's ``lef write`` and then trimmed by
``layout/build.tcl``. A PIN keeps only the shapes that join its label on the label's own metal. OBS covers li1, metal1 and metal2 over the whole cell, and metal3,
metal4 and metal5 over the extent of the capacitors and their stacks in ``stscl_bias`` and
``stscl_dly4``. The LEF holds no date or user name, so a rebuild gives the same file.

8 Cells as built
================

The sizes below are those of ``build/lef/*.lef`` from the build of section 9: the first three
at commit ``64bc8c8``, ``stscl_latch`` and ``stscl_div2`` at commit ``a250bf7``. The build of
``a250bf7`` gave the other three abstracts byte for byte as committed.

.. list-table::
   :header-rows: 1
   :widths: 20 16 12 52

   * - cell
     - size
     - sites
     - what sets the width
   * - ``stscl_buf``
     - 13.80 x 13.60
     - 30
     - the NMOS strip of fourteen gates and the Y_N via beside the A_N gate, inside the side
       keep-outs
   * - ``stscl_bias``
     - 90.62 x 13.60
     - 197
     - the row of stacked MIM capacitors over the devices (section 6), whose devices end at
       x 80.85, rounded up to whole sites
   * - ``stscl_dly4``
     - 146.74 x 13.60
     - 319
     - ``stscl_bias``, four ``stscl_buf`` and the end strip of 0.92
   * - ``stscl_latch``
     - 13.80 x 13.60
     - 30
     - the pair strip of four gates, from x 0.82 where its Q_N load well keeps 0.64 from the
       edge, 0.27 of diffusion spacing, the clock strip of nine gates to x 13.11, and the
       keep-out, rounded up to whole sites (area 187.68 um2)
   * - ``stscl_div2``
     - 28.98 x 13.60
     - 63
     - the two left risers, the mirrored master body from x 1.46, where its first column's pad
       keeps met1.2 to the CLK_N riser, the gap of 1.63 between the pair strips that keeps
       nwell.2a between the facing Q_N load wells, the slave body to x 27.67, the riser of Q and
       the keep-out, rounded up to whole sites (area 394.13 um2)

9 Building and checking
=======================

The views are built from the project's root with the command below. ``CELLS`` names the cells to
build (by default all five), and the driver exits with status 1 on any error.

.. code-block:: sh

   CELLS="stscl_buf stscl_bias stscl_dly4 stscl_latch stscl_div2" \
   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl
   cp build/lef/*.lef lef/

It writes ``build/gds/CELL.gds`` and ``build/lef/CELL.lef``, and the second line renews the
committed abstracts. The drawn checks are then run by
``signoff run signoff/stscl.toml --only drc,lvs,pex,lef,original``. The unit tests in
``tests/test_layout.py`` hold the rule table, the size checks and the sizing table against the
schematics, where the sizes of ``stscl_div2`` are those of ``stscl_latch``, of which it holds
two instances. ``layout/abut_drc.py`` runs the kit's deck over ``stscl_dly4`` with kit
cells on its left, right and top edges, and over two copies of ``stscl_div2`` abutted side by
side (``--copies 2``) with kit cells around the pair.

10 Latch bodies
===============

``layout/stscl_latch.tcl`` holds one painter of a latch body, ``latch_body``, which draws the
sizes it is given: ``stscl_latch`` calls it once and ``stscl_div2`` twice. A body has two NMOS
strips of 4 um fingers, level with a buffer's, 0.27 apart:

- the pair strip, Q_N | D | NS | D_N | Q | Q_N | NH | Q | Q_N (diffusion, gate, diffusion, ...),
  with one finger of each tracking and hold device;
- the clock strip, NS | CLK | NT | (VN VSS VN NT) x 3 | CLK_N NH CLK_N NT, with one finger of
  XMCA, six of XMTL and two of XMCB.

The hold clock device XMCB is twice as wide as the tracking one, XMCA, so at the crossing of a
slow clock two thirds of the tail stay in the hold pair. The painter takes any count of clock
fingers: an even count is drawn in groups of two that end on NT columns, as the tail's are, and
an odd count puts its lone finger at the end of the strip, whose outer column is then NS or NH.

The D and D_N gates are contacted above the pair strip. The Q_N hold gate is contacted on the
same row and joined in li1 to the last Q_N column; the Q hold gate one li pitch (0.34) higher,
joined to the Q column. The two Q_N columns are joined by a metal1 run at y 4.74. Metal1 runs at
y 1.49 and 2.09 join the pair strip's NS and NH columns to those of the clock strip, and one at
y 4.34 joins the NT columns. The tail gates are contacted on the VN track and the VSS columns
strapped down to the tap row, as in ``stscl_buf``; the CLK and CLK_N gates are contacted above
the clock strip on an li1 row each. In ``stscl_latch`` each row rises to its pin at the top edge
on a site centre line, and the row of the lone CLK gate runs on in li1 to the nearest one. The
Q_N load's drain comes down onto the first column of the pair strip, the Q load's onto the Q hold
gate's contact.

A body can also be drawn mirrored (the third argument of ``latch_body``). Both strips then hold
their items in reverse order, the clock strip starts at the body's origin with the pair strip on
its right, and each load takes the other side of its drain column. The heights and the wiring
are those of the plain body. ``stscl_latch`` draws its body plain, and ``stscl_div2`` draws the
master mirrored and the slave plain, which puts the master's first Q_N column and the slave's
first Q_N column face to face. ``latch_wells`` reckons the load wells of either form without
Magic, for the placement of the bodies.

The pair strip gives Q_N its two end columns and Q one inner column, so Q_N carries about
1.2 um2 more drain diffusion than Q in each body (3.81 against 2.65 um2 of diffusion on the
pins of ``stscl_latch``).

The sums of the capacitors on each net of the extracted netlists (``signoff extract
signoff/stscl.toml stscl_latch stscl_div2``, the tree of commit ``a250bf7``) are given below. A
capacitor between two of the nets counts on both. About 0.78 fF of each output is the load's
n-well to the substrate (120 aF/um2 over 1.08 x 6.04 um). Q_N and M_N carry more than Q and M
for the second Q_N column and its metal1 run, and CLK_N more than CLK for the second finger of
the hold clock device and the longer lane.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - net
     - ``stscl_latch`` (fF)
     - ``stscl_div2`` (fF)
   * - Q
     - 4.50
     - 6.21
   * - Q_N
     - 5.17
     - 6.36
   * - M
     -
     - 4.40
   * - M_N
     -
     - 5.35
   * - CLK
     - 1.46
     - 5.76
   * - CLK_N
     - 1.97
     - 7.68

The highest clock that the divider divides (``signoff sim signoff/stscl.toml div2``, seed 1, the
tree of commit ``a250bf7``) is given below in kHz, for the extracted netlist and for the
schematic (the same command with ``--schematic``, the extracted ``stscl_bias`` as fixture).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - VDD (V)
     - extracted
     - schematic
     - row
   * - tt
     - 0.30
     - 52.66
     - 74.48
     - missed
   * - tt
     - 0.40
     - 62.63
     - 92.49
     - missed
   * - tt
     - 0.50
     - 64.00
     - 94.52
     - missed
   * - ss
     - 0.30
     - 47.26
     - 68.30
     - missed
   * - ss
     - 0.40
     - 61.29
     - 92.49
     - missed
   * - ss
     - 0.50
     - 64.00
     - 96.59
     - missed

The row ``div2_fmax`` needs 65.536 kHz, and the bench's search steps from 65.40 to 66.85 kHz
there. The drawn junctions of the loads and of the pair strips' end columns and the wiring of
the outputs slow the drawn cell against its schematic (design review SQ-2).

``layout/stscl_div2.tcl`` names the nets of each latch in one table, one line for each latch:

.. code-block:: tcl

   {master  {Q_N Q}  {CLK_N CLK}  {M M_N}}
   {slave   {M M_N}  {CLK CLK_N}  {Q Q_N}}

with the roles {D D_N} {CLK CLK_N} {Q Q_N}, as on the XMASTER and XSLAVE lines of the
schematic. The first line is drawn mirrored and the second plain. Two further tables of the same
file give the height of each net's lane (section 4.1) and each port's track, edge and kind (a
riser to the lane, or a piece to the output column of the latch that drives the net). The lanes,
drops and column pieces are drawn from these names alone, so an exchange of two names on a line
redraws the divider, clean of DRC, as the schematic with the same exchange. The two planted
faults are such exchanges, each a one-line patch of the schematic and of the latch table:
``tests/faults/latch_clock_swap.patch`` (the master's CLK and CLK_N) and
``tests/faults/div2_feedback_reversed.patch`` (the master fed Q, not Q_N). Each was applied with
``patch -p1`` to a copy of the tree of commit ``a250bf7``, whose layout and extraction were
rebuilt with ``make layout extract``; there ``signoff run signoff/stscl.toml --only drc,lvs``
passed with the fault. In the copy of ``div2_feedback_reversed``, with the table's line taken
back and the schematic left faulted, LVS failed on M and M_N.
