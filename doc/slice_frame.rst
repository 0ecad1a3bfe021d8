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
metal2 at a track's height unless it is that track's net.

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

``stscl_bias`` has no chain pieces, and its chain heights hold no metal2.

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

The two amplifiers of ``stscl_bias`` each have their PMOS devices in an n-well at VDD, tapped to
VDD, and these wells also keep 1.46 from the outer edges. An array ends on the right with a strip
of 0.92 (two sites) that carries the rails and all four tracks to its edge. A buffer's well stands
0.64 inside the buffer, so the last one ends 1.56 inside the array.

6 Metal3 and above
==================

Metal3 and the metals above are free over every slice, with one exception. The loop capacitors of
``stscl_bias`` are MIM capacitors (cap_mim_m3_1), which use metal3 as their bottom plate, capm,
mimcc contacts and metal4 as their top plate. The LEF blocks metal3 and metal4 over them, and over
nothing else.

The capacitors stand side by side over the devices of ``stscl_bias``, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 18 18 38

   * - capacitor
     - W x L
     - capm x
     - top plate
     - bottom plate
   * - CC
     - 10 x 10
     - 0.37 to 10.37
     - VN
     - metal3 of its own, IBIAS
   * - CT
     - 5 x 5
     - 11.85 to 16.85
     - IBIAS
     - metal3 shared with CP, VDD
   * - CP
     - 10 x 10
     - 25.23 to 35.23
     - VP
     - metal3 shared with CT, VDD

Every capm starts at y 2.81. The bottom plates enclose their capm by 0.14 (capm.3), so the IBIAS
plate and the VDD plate are 1.20 apart (capm.2b), and CT and CP share theirs at 8.38 apart, more
than capm.2a, because CP stands over the VP amplifier beyond the VN replica. Each top plate reaches its net through a metal4 tab down to a via stack below the
plates. The stacks land on the VN track (x 5.145), on the VN replica's IBIAS column (x 12.045)
and on the VP amplifier's output column (x 25.685). The highest metal3 of a stack ends at y 1.47,
which keeps capm.2b to the plates. The IBIAS plate and the VDD plate rise in metal3 tabs to via2
contacts at the top edge, the first into the IBIAS pin and the second through metal2 and via1
into the VDD rail.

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
     - IBIAS and VREF on metal2 from y 12.56 to the top edge, centred on x 9.43 and 10.81
       (0.23 + k x 0.46 for k = 20 and 23), VN and VP on their tracks, VDD and VSS on the rails
   * - ``stscl_dly4``
     - IBIAS and VREF as in ``stscl_bias``, A and A_N on the first buffer's input pieces, Y and
       Y_N on the last buffer's output pieces continued to the right edge, VDD and VSS on the
       rails. VN and VP are internal.

The IBIAS and VREF pins end 0.14 (met2.2) above the VP track. Each LEF is written by Magic's
``lef write`` and then trimmed by ``layout/build.tcl``. A PIN keeps only the shapes that join its
label on the label's own metal. OBS covers li1, metal1 and metal2 over the whole cell, and metal3
and metal4 over the extent of the capacitors and their stacks in ``stscl_bias`` and
``stscl_dly4``. The LEF holds no date or user name, so a rebuild gives the same file.

8 Cells as built
================

The sizes below are those of ``build/lef/*.lef`` from the build of section 9 at commit ``6601c63``.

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
     - 42.32 x 13.60
     - 92
     - the VN amplifier, the VN replica, the VP amplifier and the VP replica in a row, the last
       one's contacts and their metal1 inside the side keep-out, rounded up to whole sites
   * - ``stscl_dly4``
     - 98.44 x 13.60
     - 214
     - ``stscl_bias``, four ``stscl_buf`` and the end strip of 0.92

9 Building and checking
=======================

The views are built from the project's root with the command below. ``CELLS`` names the cells to
build (by default all three), and the driver exits with status 1 on any error.

.. code-block:: sh

   CELLS="stscl_buf stscl_bias stscl_dly4" \
   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl
   cp build/lef/*.lef lef/

It writes ``build/gds/CELL.gds`` and ``build/lef/CELL.lef``, and the second line renews the
committed abstracts. The drawn checks are then run by
``signoff run signoff/stscl.toml --only drc,lvs,pex,lef,original``. The unit tests in
``tests/test_layout.py`` hold the rule table, the size checks and the sizing table against the
schematics.
