..  ---------------------------------------------------------------------------
..   device_study.rst    subthreshold behaviour of the devices of the central cells
..  ---------------------------------------------------------------------------

============
Device study
============

1 Design
========

The central cells use three kit devices. The input pairs, the always-on stack devices and the
tails are ``sky130_fd_pr__nfet_01v8_lvt`` at L = 0.5 um or more (the sizing study sets 0.6 um).
The loads are
``sky130_fd_pr__pfet_01v8`` at L = 0.15 um with the bulk tied to the drain. For the CMOS stages
of ``stscl_s2d`` and ``stscl_d2s`` the study selects ``nfet_01v8_lvt`` at L = 0.5 um and
``pfet_01v8`` at L = 0.15 um. This study gives the device data behind these choices. It measures
the slope factor n and the current I0 of each device, the current of the gate's NMOS stack
(finding DR-1 of the Design Review of the Architecture), the current window of the load (DR-5),
the length dependence of the lvt device (DR-7), and the on-currents of the CMOS devices.
Section 8 draws the choices from the data, and section 9 lists what does not fit.

All sizes are in um. IBIAS is 1 nA unless a figure names another value, and VSW is 0.20 V.

2 Runs
======

Every figure in this document comes from one command at commit ``5ed1acc``::

    python3 analysis/device_sweep.py --workers 3

The command runs ngspice 45 on the combined sky130A models (``.lib`` sections tt, ss and ff) at
-40 C, 25 C and 85 C, with no mismatch, so no seed applies. Each corner and temperature is one
deck that holds every device of the study. Each device has a drain source of its own, which reads
its current, and each load also has a zero-volt source in its bulk lead, which reads its junction
current. The slope and length devices are swept in VGS (VSG for the PMOS device) from 0 to
0.5 V in 5 mV steps, and the stack, load and CMOS devices in VDD over 0.3, 0.4 and 0.5 V. The nine
runs took 20 s to 24 s of wall time with three workers, on a machine shared with other runs. The
results are written as CSV files to ``build/analysis/device_sweep`` (``slope.csv``,
``slope_sweep.csv``, ``stack.csv``, ``window.csv``, ``window_range.csv``, ``length.csv`` and
``cmos.csv``), and every number in the tables below is taken from them.

The simulator's gmin is set to 1e-15 S. Its default of 1e-12 S sits across every junction and
adds 0.2 pA at 0.2 V, which is large beside the 1 pA floor of the slope fit and the 1 to 15 pA
junction currents of the loads. The devices are instances without source and drain areas, as in
the CDL schematics, except for the second set of loads in section 5.

3 Slope factor and I0
=====================

Each device is swept at VDS = 0.2 V (about 8 UT at 25 C), with source and bulk tied together.
The fit is least squares of ln(ID) = ln(I0) + VGS / (n UT) with UT = kT/q at the run's temperature.
The fit window is the run of points where ID lies between 1 pA and 1% of the threshold current,
which is taken as 100 nA W/L. The upper bound keeps the gate at least ln(100) n UT, about
4.6 n UT, below the threshold, where the exponential law holds. The lower bound is absolute
because every drain leaks about 0.01 pA with the channel off, whatever its width and
temperature, so points below 1 pA would bend the fit by more than 1%. A device with fewer than
20 points (95 mV) in the window is reported as *no fit*. The fit is held to a synthetic
exponential of known n and I0 by ``tests/test_device_sweep.py``.

The table below gives n at 25 C at each corner, and I0, I0 per square (I0 L / W) and the fit
window in VGS at tt, 25 C. It comes from ``python3 analysis/device_sweep.py --workers 3`` at
commit ``5ed1acc``, with no mismatch.

.. list-table::
   :header-rows: 1

   * - device
     - W (um)
     - L (um)
     - n tt
     - n ss
     - n ff
     - I0 tt (A)
     - I0 L/W tt (A)
     - fit window at tt (V)
   * - nfet_01v8
     - 0.42
     - 0.15
     - 1.391
     - 1.230
     - 1.465
     - 3.57e-15
     - 1.27e-15
     - 0.205 to 0.485
   * - nfet_01v8
     - 0.42
     - 0.25
     - 1.494
     - 1.558
     - 1.461
     - 6.75e-14
     - 4.02e-14
     - 0.105 to 0.385
   * - nfet_01v8
     - 0.42
     - 0.5
     - 1.566
     - 1.612
     - 1.531
     - 6.79e-14
     - 8.08e-14
     - 0.110 to 0.380
   * - nfet_01v8
     - 0.42
     - 1
     - 1.535
     - 1.569
     - 1.509
     - 6.14e-14
     - 1.46e-13
     - 0.115 to 0.345
   * - nfet_01v8
     - 1
     - 0.15
     - 1.471
     - 1.371
     - 1.604
     - 2.56e-14
     - 3.84e-15
     - 0.140 to 0.470
   * - nfet_01v8
     - 1
     - 0.25
     - 1.381
     - 1.402
     - 1.357
     - 1.32e-14
     - 3.29e-15
     - 0.155 to 0.445
   * - nfet_01v8
     - 1
     - 0.5
     - 1.506
     - 1.507
     - 1.505
     - 7.67e-14
     - 3.83e-14
     - 0.100 to 0.390
   * - nfet_01v8
     - 1
     - 1
     - 1.327
     - 1.333
     - 1.323
     - 2.16e-14
     - 2.16e-14
     - 0.135 to 0.365
   * - nfet_01v8
     - 4
     - 0.15
     - 1.539
     - 1.516
     - 1.564
     - 3.27e-13
     - 1.23e-14
     - 0.045 to 0.445
   * - nfet_01v8
     - 4
     - 0.25
     - 1.478
     - 1.477
     - 1.479
     - 1.47e-13
     - 9.17e-15
     - 0.075 to 0.440
   * - nfet_01v8
     - 4
     - 0.5
     - 1.444
     - 1.443
     - 1.445
     - 2.18e-13
     - 2.73e-14
     - 0.060 to 0.390
   * - nfet_01v8
     - 4
     - 1
     - 1.404
     - 1.403
     - 1.406
     - 1.73e-13
     - 4.32e-14
     - 0.065 to 0.360
   * - nfet_01v8_lvt
     - 0.42
     - 0.15
     - 1.571
     - 1.520
     - 1.618
     - 1.56e-13
     - 5.58e-14
     - 0.080 to 0.395
   * - nfet_01v8_lvt
     - 0.42
     - 0.25
     - 1.372
     - 1.355
     - 1.389
     - 1.22e-13
     - 7.27e-14
     - 0.075 to 0.335
   * - nfet_01v8_lvt
     - 0.42
     - 0.5
     - 1.283
     - 1.261
     - 1.302
     - 1.58e-13
     - 1.88e-13
     - 0.065 to 0.280
   * - nfet_01v8_lvt
     - 0.42
     - 1
     - 1.245
     - 1.230
     - 1.258
     - 1.21e-13
     - 2.88e-13
     - 0.070 to 0.260
   * - nfet_01v8_lvt
     - 1
     - 0.15
     - 1.537
     - 1.528
     - 1.546
     - 3.31e-13
     - 4.97e-14
     - 0.045 to 0.390
   * - nfet_01v8_lvt
     - 1
     - 0.25
     - 1.417
     - 1.406
     - 1.429
     - 2.03e-13
     - 5.08e-14
     - 0.060 to 0.360
   * - nfet_01v8_lvt
     - 1
     - 0.5
     - 1.377
     - 1.374
     - 1.381
     - 4.03e-13
     - 2.02e-13
     - 0.035 to 0.300
   * - nfet_01v8_lvt
     - 1
     - 1
     - 1.317
     - 1.315
     - 1.320
     - 2.66e-13
     - 2.66e-13
     - 0.050 to 0.275
   * - nfet_01v8_lvt
     - 4
     - 0.15
     - 1.526
     - 1.510
     - 1.546
     - 2.04e-12
     - 7.66e-14
     - 0.000 to 0.370
   * - nfet_01v8_lvt
     - 4
     - 0.25
     - 1.400
     - 1.392
     - 1.411
     - 1.12e-12
     - 7e-14
     - 0.000 to 0.345
   * - nfet_01v8_lvt
     - 4
     - 0.5
     - 1.379
     - 1.379
     - 1.379
     - 1.97e-12
     - 2.46e-13
     - 0.000 to 0.295
   * - nfet_01v8_lvt
     - 4
     - 1
     - 1.288
     - 1.288
     - 1.289
     - 1.22e-12
     - 3.06e-13
     - 0.000 to 0.265
   * - pfet_01v8
     - 0.42
     - 0.15
     - 2.027
     - 1.978
     - 2.220
     - 2.89e-12
     - 1.03e-12
     - 0.000 to 0.375
   * - pfet_01v8
     - 0.42
     - 0.25
     - 1.991
     - 1.937
     - 1.990
     - 1.45e-13
     - 8.63e-14
     - 0.125 to 0.495
   * - pfet_01v8
     - 0.42
     - 0.5
     - 1.467
     - 1.486
     - 1.460
     - 2.69e-16
     - 3.2e-16
     - 0.315 to 0.500
   * - pfet_01v8
     - 0.42
     - 1
     - 1.457
     - 1.498
     - 1.430
     - 5.92e-17
     - 1.41e-16
     - 0.370 to 0.500
   * - pfet_01v8
     - 1
     - 0.15
     - 2.059
     - 1.956
     - 2.257
     - 5.06e-12
     - 7.59e-13
     - 0.000 to 0.400
   * - pfet_01v8
     - 1
     - 0.25
     - 1.465
     - 1.430
     - 1.512
     - 3.01e-15
     - 7.51e-16
     - 0.230 to 0.500
   * - pfet_01v8
     - 1
     - 0.5
     - 1.349
     - 1.345
     - 1.353
     - 2.61e-17
     - 1.3e-17
     - 0.370 to 0.500
   * - pfet_01v8
     - 1
     - 1
     - no fit
     - no fit
     - no fit
     - no fit
     - no fit
     - 0.430 to 0.500
   * - pfet_01v8
     - 4
     - 0.15
     - 1.971
     - 1.803
     - 2.288
     - 6.32e-12
     - 2.37e-13
     - 0.000 to 0.445
   * - pfet_01v8
     - 4
     - 0.25
     - 1.380
     - 1.358
     - 1.410
     - 1.13e-15
     - 7.06e-17
     - 0.245 to 0.500
   * - pfet_01v8
     - 4
     - 0.5
     - 1.283
     - 1.279
     - 1.287
     - 8.68e-18
     - 1.08e-18
     - 0.385 to 0.500
   * - pfet_01v8
     - 4
     - 1
     - no fit
     - no fit
     - no fit
     - no fit
     - no fit
     - 0.450 to 0.500

Temperature barely moves n. Between -40 C and 85 C, n of the two NMOS devices stays within
0.017 of its value at 25 C at every size and corner, and n of ``pfet_01v8`` at L = 0.5 um
within 0.041. The short PMOS devices (L = 0.15 and 0.25 um) are the exception. Their n changes
by up to 0.39 with temperature, and their ln(ID) curve is not straight. At W = 1 um,
L = 0.15 um (tt, 25 C) a fit over the lower half of the window gives n = 1.71 and one over the
upper half 2.51, so a single n describes this device poorly. These devices serve as loads,
where the current window of section 5 is the figure that counts.

``pfet_01v8`` at L = 0.5 um and 1 um has a high threshold and carries little current below
VSG = 0.5 V. At W = 4 um, L = 1 um it carries 5.2 pA at VSG = 0.5 V (tt, 25 C), so the window
holds 11 points and there is no fit. Every ``pfet_01v8`` at L = 0.5 um and 1 um has no fit at
-40 C, and neither have the 1 um and 4 um wide devices at L = 1 um at 25 C. At L = 0.25 um the
1 um and 4 um wide devices have no fit at -40 C, except 1/0.25 at ff. ``nfet_01v8`` 0.42/0.15 has
none at ss, -40 C. ``slope.csv`` lists each with the number of points in its window.

The slope factor sets the least swing. A pair of ``nfet_01v8_lvt`` 4/0.5 has n = 1.379 at all
three corners (25 C), so 4 n UT is 142 mV and VSW = 0.20 V leaves 58 mV for the offset margin
(Ultra-Low-Power Digital Circuit Design, section 2.2.2, gives 150 mV for n = 1.5).

4 Stack current
===============

The stack is the pair device, the always-on stack device and the tail in series, all
``nfet_01v8_lvt``, with its source grounded, all three gates at VDD and its top at VDD - VSW.
The headroom rule of the architecture (STSCL Clock Divider for SKY130: Architecture, section 7)
requires at least 3.5 IBIAS (3.5 nA) at ss, 0.3 V, 25 C.

The current of the first release's stack (pair 4/0.5, stack device 8/0.5, tail 8/0.5) is given below in
nA, which is also its ratio to 1 nA. The table comes from ``python3 analysis/device_sweep.py
--workers 3`` at commit ``5ed1acc``, with no mismatch, at every corner and temperature
named in it.

.. list-table::
   :header-rows: 1

   * - corner
     - T (C)
     - VDD 0.3 V
     - VDD 0.4 V
     - VDD 0.5 V
   * - tt
     - -40
     - 0.24
     - 8.94
     - 224.30
   * - tt
     - 25
     - 4.61
     - 70.54
     - 776.44
   * - tt
     - 85
     - 26.01
     - 233.60
     - 1580.42
   * - ss
     - -40
     - 0.10
     - 3.72
     - 105.77
   * - ss
     - 25
     - 2.27
     - 36.38
     - 439.31
   * - ss
     - 85
     - 14.57
     - 136.87
     - 997.87
   * - ff
     - -40
     - 0.60
     - 20.98
     - 454.59
   * - ff
     - 25
     - 9.27
     - 134.01
     - 1328.59
   * - ff
     - 85
     - 45.92
     - 392.14
     - 2437.41

The first release's stack carries 2.27 nA at ss, 0.3 V, 25 C and misses the headroom rule by 35%. At
-40 C it carries 0.10 nA at ss and 0.24 nA at tt (0.3 V), so at that temperature and supply it
cannot carry even the nominal 1 nA.

The table below gives the current at ss, 0.3 V, 25 C in nA against the width W of the stack
device and tail, from the same run (no mismatch, commit ``5ed1acc``). In the first
family the pair stays at 4/0.5. In the second, the strip family, the pair is W/2 wide at the same
L, which is the proportion of the layout strip (one pair finger, two fingers each for stack
device and tail).

.. list-table::
   :header-rows: 1

   * - family
     - L (um)
     - W 2
     - W 4
     - W 8
     - W 12
     - W 16
     - W 24
     - W 32
   * - stack and tail, pair 4/0.5
     - 0.5
     - 0.82
     - 1.48
     - 2.27
     - 2.68
     - 2.95
     - 3.26
     - 3.45
   * - stack and tail, pair 4/0.5
     - 1
     - 0.90
     - 1.65
     - 2.44
     - 2.83
     - 3.08
     - 3.37
     - 3.54
   * - strip, pair W/2
     - 0.5
     - 0.44
     - 1.02
     - 2.27
     - 3.57
     - 4.88
     - 7.41
     - 9.94
   * - strip, pair W/2
     - 1
     - 0.47
     - 1.16
     - 2.61
     - 4.05
     - 5.48
     - 8.31
     - 11.14

Widening the stack device and tail under a 4/0.5 pair does not meet the rule at L = 0.5 um, since
the pair then limits the current. At L = 1 um it takes W = 32 um to reach 3.54 nA. The strip
family meets the rule at W = 12 um for both lengths (pair 6/0.5, stack device and tail
12/0.5, 3.57 nA, 2% above the limit), and W = 16 um gives 4.88 nA.

5 Load window
=============

The load is ``pfet_01v8`` with its bulk on its drain, its source at VDD and its drain at
VDD - VSW. Its current is least with the gate VP at VDD (ISS_min) and greatest with VP at 0
(ISS_max). A tail current I can be set at a point when ISS_min <= I <= ISS_max. The window rule of
the architecture (section 7) keeps VP at least 4 UT from either rail, so the 4 UT window runs from
the current at VP = VDD - 4 UT to that at VP = 4 UT.

The loads are simulated twice. The first set has no junction areas, as in the CDL and in the
figures of DR-5. The second set carries the areas that the layout extraction gives the drawn
load, 0.285 um of diffusion on either side (as = ad = 0.285 W, ps = pd = 2 (W + 0.285)). Without
areas, the model's source junction, which VSW biases forward, carries a current that is the same
for every size and corner and grows as the temperature falls (14.8 pA at -40 C, 3.0 pA at 25 C,
1.15 pA at 85 C). With the drawn areas the junction carries 0.3 fA at -40 C, 0.73 pA at 25 C and
174 pA at 85 C.

The window of the load (5/0.15, kept by the sizing study) at every corner, supply and temperature is given below in
nA. The second column of ISS_min is for the drawn junction areas. The other columns are without
areas, and with areas they change by at most 0.18 nA (at 85 C). The table comes from
``python3 analysis/device_sweep.py --workers 3`` at commit ``5ed1acc``, with no
mismatch. ISS_min and the current at VP = VDD - 4 UT do not depend on VDD, because the device
sees the same voltages at every supply.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - T (C)
     - ISS_min (nA)
     - ISS_min, areas (nA)
     - VP = VDD - 4 UT (nA)
     - VP = 4 UT (nA)
     - ISS_max (nA)
   * - tt
     - 0.3
     - -40
     - 0.0148
     - 1.01e-05
     - 0.015
     - 0.026
     - 0.102
   * - tt
     - 0.4
     - -40
     - 0.0148
     - 1.01e-05
     - 0.015
     - 0.149
     - 0.669
   * - tt
     - 0.5
     - -40
     - 0.0148
     - 1.01e-05
     - 0.015
     - 0.95
     - 3.85
   * - tt
     - 0.3
     - 25
     - 0.0246
     - 0.0224
     - 0.25
     - 1.65
     - 8.85
   * - tt
     - 0.4
     - 25
     - 0.0246
     - 0.0224
     - 0.25
     - 8.49
     - 37
   * - tt
     - 0.5
     - 25
     - 0.0246
     - 0.0224
     - 0.25
     - 35.6
     - 148
   * - tt
     - 0.3
     - 85
     - 1.75
     - 1.92
     - 13.3
     - 28
     - 134
   * - tt
     - 0.4
     - 85
     - 1.75
     - 1.92
     - 13.3
     - 100
     - 448
   * - tt
     - 0.5
     - 85
     - 1.75
     - 1.92
     - 13.3
     - 337
     - 1.55e+03
   * - ss
     - 0.3
     - -40
     - 0.0148
     - 1.15e-06
     - 0.0148
     - 0.0163
     - 0.0323
   * - ss
     - 0.4
     - -40
     - 0.0148
     - 1.15e-06
     - 0.0148
     - 0.0452
     - 0.235
   * - ss
     - 0.5
     - -40
     - 0.0148
     - 1.15e-06
     - 0.0148
     - 0.349
     - 1.6
   * - ss
     - 0.3
     - 25
     - 0.00585
     - 0.00357
     - 0.0439
     - 0.396
     - 3.11
   * - ss
     - 0.4
     - 25
     - 0.00585
     - 0.00357
     - 0.0439
     - 2.96
     - 15.8
   * - ss
     - 0.5
     - 25
     - 0.00585
     - 0.00357
     - 0.0439
     - 15.2
     - 67.4
   * - ss
     - 0.3
     - 85
     - 0.343
     - 0.515
     - 3.79
     - 9.38
     - 57.1
   * - ss
     - 0.4
     - 85
     - 0.343
     - 0.515
     - 3.79
     - 41.6
     - 204
   * - ss
     - 0.5
     - 85
     - 0.343
     - 0.515
     - 3.79
     - 153
     - 710
   * - ff
     - 0.3
     - -40
     - 0.015
     - 0.000151
     - 0.0167
     - 0.0829
     - 0.343
   * - ff
     - 0.4
     - -40
     - 0.015
     - 0.000151
     - 0.0167
     - 0.482
     - 1.89
   * - ff
     - 0.5
     - -40
     - 0.015
     - 0.000151
     - 0.0167
     - 2.63
     - 10.1
   * - ff
     - 0.3
     - 25
     - 0.175
     - 0.173
     - 1.26
     - 5.6
     - 23.6
   * - ff
     - 0.4
     - 25
     - 0.175
     - 0.173
     - 1.26
     - 22.7
     - 90.9
   * - ff
     - 0.5
     - 25
     - 0.175
     - 0.173
     - 1.26
     - 87.5
     - 360
   * - ff
     - 0.3
     - 85
     - 7.75
     - 7.92
     - 39.8
     - 75.5
     - 323
   * - ff
     - 0.4
     - 85
     - 7.75
     - 7.92
     - 39.8
     - 245
     - 1.08e+03
   * - ff
     - 0.5
     - 85
     - 7.75
     - 7.92
     - 39.8
     - 811
     - 3.67e+03

At 25 C, the load holds 0.1 nA and 1 nA at both corners of the specification. At ss, 0.3 V the
window runs from 5.9 pA to 3.11 nA, and at tt, 0.4 V from 24.6 pA to 37.0 nA. At ff the least
current is 0.175 nA, so 0.1 nA cannot be set there. At -40 C the most current at ss, 0.3 V is
32 pA (17 pA with junction areas), far below 1 nA. At 85 C the least current at tt is 1.75 nA
(1.92 nA with junction areas), above 1 nA, and at ss it is 0.34 nA (0.52 nA).

The table below gives, for each load size, the temperatures at which 0.1 nA and 1 nA both fit at
every supply, over the three corners and over the corners of the specification (tt and ss), with
and without junction areas, and the same for the 4 UT window. It comes from the same run
(``python3 analysis/device_sweep.py --workers 3``, commit ``5ed1acc``, no mismatch,
-40 C, 25 C and 85 C). Only these three temperatures were run, so a range is known only as far as
the points that fit.

.. list-table::
   :header-rows: 1

   * - load W/L (um)
     - tt, ss, ff
     - tt, ss
     - tt, ss, ff, areas
     - tt, ss, areas
     - 4 UT window
   * - 1/0.15
     - none
     - 25
     - none
     - 25
     - none
   * - 1/0.18
     - none
     - none
     - none
     - none
     - none
   * - 1/0.25
     - none
     - none
     - none
     - none
     - none
   * - 1/0.35
     - none
     - none
     - none
     - none
     - none
   * - 2/0.15
     - none
     - 25
     - none
     - 25
     - none
   * - 2/0.18
     - none
     - 85
     - none
     - none
     - none
   * - 2/0.25
     - none
     - none
     - none
     - none
     - none
   * - 2/0.35
     - none
     - none
     - none
     - none
     - none
   * - 5/0.15
     - none
     - 25
     - none
     - 25
     - none
   * - 5/0.18
     - none
     - 85
     - none
     - none
     - none
   * - 5/0.25
     - 85
     - 85
     - none
     - none
     - none
   * - 5/0.35
     - none
     - none
     - none
     - none
     - none
   * - 10/0.15
     - none
     - 25
     - none
     - 25
     - none
   * - 10/0.18
     - none
     - none
     - none
     - none
     - none
   * - 10/0.25
     - 85
     - 85
     - none
     - none
     - none
   * - 10/0.35
     - none
     - none
     - none
     - none
     - none

Among the temperatures run, the range in which 0.1 nA and 1 nA both fit at tt and ss is 25 C
alone, for every L = 0.15 um load. The range at the three corners is empty for every
L = 0.15 um load, because of ff. The 4 UT window fits at no temperature for any load size.

6 Length of the lvt device
==========================

The current of ``nfet_01v8_lvt`` at W = 1 um, VGS = 0.3 V, VDS = 0.2 V is given below against L,
with its ratio to L = 0.15 um. The table comes from ``python3 analysis/device_sweep.py
--workers 3`` at commit ``5ed1acc``, with no mismatch, at tt and ss, 25 C.

.. list-table::
   :header-rows: 1

   * - L (um)
     - ID tt (nA)
     - ratio tt
     - ID ss (nA)
     - ratio ss
   * - 0.15
     - 0.662
     - 1.00
     - 0.15
     - 1.00
   * - 0.18
     - 0.605
     - 0.91
     - 0.187
     - 1.25
   * - 0.25
     - 0.773
     - 1.17
     - 0.26
     - 1.74
   * - 0.35
     - 1.48
     - 2.24
     - 0.601
     - 4.02
   * - 0.5
     - 1.88
     - 2.84
     - 0.824
     - 5.51
   * - 0.75
     - 1.91
     - 2.88
     - 0.884
     - 5.91
   * - 1
     - 1.79
     - 2.70
     - 0.857
     - 5.73

The reverse short-channel effect is strong. At ss, 25 C a device of L = 0.5 um carries 5.5 times
the current of one of L = 0.15 um at equal W, and at ss, -40 C 12.3 times (``length.csv``). The
current levels off from L = 0.5 um, where 0.75 um and 1 um carry 5.9 and 5.7 times.

7 CMOS devices
==============

The on-current of the CMOS devices of ``stscl_s2d`` and ``stscl_d2s`` at W = 1 um with
\|VGS\| = \|VDS\| = VDD is given below at ss, 0.3 V and at tt, 0.4 V, both at 25 C. The table comes
from ``python3 analysis/device_sweep.py --workers 3`` at commit ``5ed1acc``, with no
mismatch.

.. list-table::
   :header-rows: 1

   * - L (um)
     - nfet_01v8_lvt ss 0.3 V (nA)
     - nfet_01v8_lvt tt 0.4 V (nA)
     - pfet_01v8 ss 0.3 V (nA)
     - pfet_01v8 tt 0.4 V (nA)
   * - 0.15
     - 0.174
     - 11.1
     - 0.626
     - 9.5
   * - 0.25
     - 0.281
     - 13
     - 0.0038
     - 0.164
   * - 0.35
     - 0.635
     - 23.7
     - 0.000391
     - 0.0139
   * - 0.5
     - 0.858
     - 28.6
     - 9.36e-05
     - 0.00279

``pfet_01v8`` carries useful current only at L = 0.15 um. At L = 0.25 um it carries 0.0038 nA
at ss, 0.3 V, 165 times less. The width ratio of pfet (L = 0.15 um) to nfet that gives equal
on-currents is given below for each nfet length, with the factor by which the ratio at tt, 0.4 V
exceeds that at ss, 0.3 V. It comes from the same run (commit ``5ed1acc``, no mismatch,
25 C).

.. list-table::
   :header-rows: 1

   * - nfet L (um)
     - W ratio ss 0.3 V
     - W ratio tt 0.4 V
     - tt over ss
   * - 0.15
     - 0.28
     - 1.16
     - 4.18
   * - 0.25
     - 0.45
     - 1.37
     - 3.06
   * - 0.35
     - 1.01
     - 2.49
     - 2.46
   * - 0.5
     - 1.37
     - 3.01
     - 2.20

No single width ratio balances the edges at both corners. The spread is least with the nfet at
L = 0.5 um. Sized for equal currents at ss, 0.3 V (Wp/Wn = 1.37), that inverter has an nfet 2.2
times stronger than its pfet at tt, 0.4 V. The inverter of finding DR-7 (lvt 0.65/0.15, pfet
1/0.15) has, scaled by width from these figures, a pfet 5.5 times stronger than its nfet at
ss, 0.3 V, close to the ratio of 6.4 between the fall and rise times of that finding.

8 Device choice
===============

**Pairs, stack devices and tails.** These are ``nfet_01v8_lvt``. At VGS = 0.3 V, W/L = 1/0.5 and
ss, 25 C it carries 0.824 nA against 0.097 nA for ``nfet_01v8``, 8.5 times more, and its n is
lower (1.377 against 1.506 at tt), so the swing needs less margin. Even the lvt stack misses the
headroom rule (section 4), and a regular-threshold stack, with 8.5 times less current in each
device, would miss it by more.

**Their length.** L = 0.5 um is the shortest length at which the lvt current has levelled off
(section 6). Shorter lvt channels carry up to 5.5 times less at ss, 25 C, and their current
changes steeply with L. The longer channel also lowers n from 1.537 (L = 0.15 um) to 1.377
(tt, 25 C, W = 1 um). Channels longer than 0.5 um gain little current alone (7% at 0.75 um,
ss) and are left to the sizing study, which weighs them in the whole stack.

**Stack width.** Of the widths run, the least that meets the headroom rule is W = 12 um in the
strip family (section 4), with pair 6/0.5 and stack device and tail 12/0.5. The first release's
4/0.5, 8/0.5, 8/0.5 stack does not meet it. A pair finger of 6 um does not fit the slice frame,
so the sizing study meets the rule with more stack and tail fingers instead.

**Load length.** L = 0.15 um is the only length whose window holds both 0.1 nA and 1 nA at tt and
ss, 25 C. At L = 0.18 um and W = 5 um the most current at ss, 0.3 V is 0.43 nA, short of 1 nA,
and longer loads carry less still. The load width moves both ends of the window together and is
left to the sizing study.

**CMOS devices.** The pfet is L = 0.15 um, because longer pfets carry almost nothing at 0.3 V.
The nfet is lvt at L = 0.5 um, which gives the least spread of the balanced width ratio between
the two corners (section 7).

9 What does not fit
===================

The points below are misses of this study's data against the rules and findings it serves.

1. Headroom. The first release's stack carries 2.27 nA at ss, 0.3 V, 25 C against the 3.5 nA of the
   headroom rule. The strip family meets it at W = 12 um (3.57 nA).
2. The 4 UT window fits at neither corner. For the 5/0.15 load at 25 C, the window at tt, 0.4 V
   starts at 0.25 nA, above 0.1 nA, and the window at ss, 0.3 V ends at 0.40 nA, below 1 nA.
   No load from 1/0.15 to 10/0.35 meets it at any temperature run. This agrees with case R2-3 of
   Design review findings and status (section 3), and no load of this sweep meets the window rule
   of the architecture as written.
3. The window shuts at -40 C. The most current of the 5/0.15 load at ss, 0.3 V is 32 pA (17 pA
   with junction areas), and at tt, 0.3 V 0.10 nA (0.09 nA).
4. The window lies above 1 nA at 85 C. The least current of the 5/0.15 load at tt is 1.75 nA
   (1.92 nA with junction areas).
5. At ff, 25 C the least load current is 0.118 nA to 0.308 nA for every L = 0.15 um load, so
   0.1 nA cannot be set at ff.
6. At -40 C, 0.3 V the first release's stack carries 0.10 nA (ss) to 0.60 nA (ff), below 1 nA at every
   corner.
7. The CMOS inverter can be balanced at one corner only. Balanced at ss, 0.3 V, its nfet is
   2.2 times stronger at tt, 0.4 V (L = 0.5 um).
8. The long ``pfet_01v8`` devices have no slope fit at -40 C and, at L = 1 um, at 25 C, because
   they stay below 1 pA, or near it, up to VSG = 0.5 V.

10 Figures of the architecture repeated
=======================================

The preliminary figures of the architecture (section 2) are repeated below with this study's
figure, from ``python3 analysis/device_sweep.py --workers 3`` at commit ``5ed1acc``
with no mismatch, at 25 C unless the row names another temperature. The study's figures are at
VDS = 0.2 V, and they replace the preliminary ones.

.. list-table::
   :header-rows: 1

   * - figure
     - architecture
     - this study
   * - nfet_01v8 1/1, VGS = 0.3 V, tt
     - 0.16 nA
     - 0.144 nA
   * - nfet_01v8_lvt 1/1, VGS = 0.3 V, tt
     - 2.0 nA
     - 1.79 nA
   * - nfet_01v8_lvt, L = 0.5 um over L = 0.15 um, VGS = 0.3 V, ss
     - about 7
     - 5.51
   * - load 5/0.15, ISS_max at ss, 0.3 V
     - 3.1 nA
     - 3.11 nA
   * - load 5/0.15, ISS_min at tt, 0.4 V
     - 25 pA
     - 24.6 pA
   * - load 5/0.15, window at ss, 0.3 V, -40 C
     - 15 to 32 pA
     - 14.8 to 32.3 pA
   * - load 5/0.15, ISS_min at tt, 0.4 V, 85 C
     - 1.75 nA
     - 1.75 nA
