..  ---------------------------------------------------------------------------
..   design_review.rst    findings of the design reviews and what covers each
..  ---------------------------------------------------------------------------

=================================
Design review findings and status
=================================

1 Scope
=======

This table follows every finding of the design review of the architecture (findings DR-1 to
DR-11), every case of the second review of the plan (cases R2-1 to R2-5), the four findings of the
review of the bias change (BR-1 to BR-4), and every case of the independent review of the
redesigned bias slice (cases R3-1 to R3-9). For each it gives the failing case in one line, its
severity, the fix taken or the reason for none, and the test, bench or run that covers it. A
cover marked *planned* does not exist yet, and the item it covers stays in ``signoff/pending``
until it does.

The figures in section 4 come from schematic-level runs of ``cells/*.cdl`` on the sky130A
combined models, with no mismatch (no seed applies). Each names its command and commit. The decks
of those commits set no temperature, so they ran at ngspice's default of 27 C, not at the 25 C of
the specification's corners. Later commits of both scripts run at 25 C.

2 Findings of the first review
==============================

The findings of the architecture review are listed below with their status in this release.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - DR-1
     - A tail under a two-device stack gets 17 mV of VDS at ss, 0.3 V and carries 0.435 of IBIAS.
     - serious
     - Every gate carries a stack of three devices (``stscl_buf`` has the always-on device XMST;
       the latch's clock devices are narrower, case SQ-6).
       ``stscl_bias`` servoes VN until IBIAS flows through a stack replica whose top sits at VREF.
       The sizing study widens the stack device and tail to 24/0.6 um so that the stack carries
       3.53 IBIAS at ss, 0.3 V and VN stays 4 UT below VDD.
     - Row ``iss_ratio`` on the extracted ``stscl_dly4``, the device study's stack-current table
       and the headroom rules of the sizing study (built). Row ``delay_scaling`` (built, misses
       at ss with 7.24 against 8, see the delay study). Row ``swing_min`` (planned).
   * - DR-2
     - CL read from Magic's capacitors misses the device charge, so formula_ratio reads about 4.
     - serious
     - CL is the node's total capacitance from a small-signal run of the same extracted
       netlist, in both static states, and ISS is the tail current measured in the same
       transient (the delay bench, ``benches/delay.py``).
     - Rows ``delay_formula_1n`` and ``_100p`` (built). ``tests/test_delay_bench.py`` holds the
       CL measurement to the hand sum of a synthetic node, and the delay study compares the
       measured CL of the real node with the sum of its parts.
   * - DR-3
     - The dfxbp_1 divider does not divide at ss, 0.3 V or tt, 0.4 V, so ripple_ratio passes idly.
     - serious
     - None yet. The ripple bench will apply the ratio test to the CMOS divider and print a
       failing ratio where it does not divide.
     - Rows ``ripple_ratio`` and ``ripple_stscl``, and a unit test with a non-dividing trace
       (planned).
   * - DR-4
     - A ground-referenced VREF collapses VSW when the supply moves.
     - serious
     - VREF is VDD - VSW in every bench. The VP capacitor XCP and the IBIAS-node capacitor XCT
       return to VDD.
     - Row ``supply_ramp`` (planned).
   * - DR-5
     - The load's current window shuts at -40 C and lies above 1 nA at 85 C.
     - serious
     - The device study publishes the window per corner, supply and temperature. 0.1 nA and
       1 nA both fit at tt and ss only at 25 C of the temperatures run, and the 4 UT window rule
       fits no load (case R2-3).
     - The device study's window table (built). ``ratio_temperature`` (planned).
   * - DR-6
     - A load well 0.64 um inside a slice edge is 0.45 um from a kit cell's VDD well.
     - serious
     - Slices are blocks (``row = false``, CLASS BLOCK). Every n-well not at VDD keeps 1.46 um from
       an array's outer edges and 0.64 um from a slice edge.
     - signoff ``drc`` on ``stscl_dly4`` and ``make abutment``, the kit's KLayout deck on
       ``stscl_dly4`` with tap, fill and inv_1 against its left, right and top edges (built).
       ``tests/test_abut_drc.py`` plants a well at 1.46 um (clean) and at 1.45 um (nwell.2a).
   * - DR-7
     - An inverter of hd proportions in d2s falls in 14.1 us and rises in 2.2 us at ss, 0.3 V.
     - moderate
     - The device study measures the CMOS devices. The edges balance at one corner only: sized
       equal at ss, 0.3 V (nfet_01v8_lvt at L = 0.5 um, Wp/Wn = 1.37), the nfet is 2.2 times
       stronger at tt, 0.4 V. ``stscl_d2s`` is not drawn.
     - The device study's CMOS table (built). Row ``ratio_duty`` at ss (planned).
   * - DR-8
     - The bias loops were to be judged on a lone cell, with 2.7 fF on VP against 51 fF in the
       macro.
     - moderate
     - Each loop's compensation sits inside ``stscl_bias``: CN (2.6 pF) in the VN loop's R-C
       zero and CM (0.39 pF) with CP (50 fF) in the VP loop, beside 51 fF of load gates on VP in
       the macro. The loop bench runs with the macro's load.
     - Rows ``bias_startup`` and ``bias_overshoot`` (built; every point misses, see section 6),
       and ``bias_margin_vn`` and ``bias_margin_vp`` (built). The bias bench
       (``benches/bias.py``) hangs the extracted ``stscl_dly4`` less its bias slice, and a load
       equal to the macro's (13 extracted buffers on VN, 9 of them on VP), on the extracted
       ``stscl_bias`` and prints the worst of both.
   * - DR-9
     - A gate-driven PMOS pair at a common mode of VDD - VSW gets about 0.1 V of VSG.
     - moderate
     - The redesigned amplifiers have a pfet_01v8_lvt pair of 8/4 um with a tail mirrored from
       PB, a fixed multiple of IBIAS (document "Replica bias stscl_bias", section 3). At ss,
       1 nA the pair needs more VSG than VSW leaves and the tails lose headroom (case R3-4).
     - Rows ``bias_error``, ``bias_startup`` and ``bias_overshoot`` (built; every point misses
       because no start locks within the bench's window) and ``analysis/bias_currents.py``.
   * - DR-10
     - Energy per output edge is 83 fJ to 138 fJ at 1 nA against a stretch row of 30 fJ.
     - moderate
     - None. The miss is expected and will be stated in the datasheet.
     - Stretch row ``energy_per_edge`` (planned).
   * - DR-11
     - About 26 macro transients may exceed the CI budget.
     - moderate
     - None yet. The ratio bench will be timed once before the budget is fixed.
     - The CI wall time of the release that adds the ratio bench (planned).

3 Cases of the second review
============================

The cases below came from a second reading of the plan, without simulation. Each was run here at
the level stated, and its status is given.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 48

   * - Case
     - Case
     - Status
     - Run and outcome
   * - R2-1
     - The d2s output stage cannot meet the 0.10 supply ripple row. An output edge of 2.5 fC
       inside one averaging window gives a ripple near 0.3, and a d2s whose mirror starves when
       its output is low moves the supply by about 0.2 at ss, 0.3 V.
     - not built yet
     - ``stscl_d2s`` is not drawn. Its description now requires a stage that draws its full tail
       current in both states and an output inverter whose current spreads each edge over about
       3 us, with a hand calculation of the ripple before layout. The rule stands in the pending
       rows ``deliverable:cell:stscl_d2s`` and ``stscl:spec:ripple_stscl``.
   * - R2-2
     - The IBIAS pin is a high-impedance node inside the VN loop, and its external capacitance is
       neither limited nor tested.
     - still open, listed
     - Holds (section 4.2). With 1 pF on the pin the start-up takes about 60% longer and the
       overshoot rises above the 0.25 limit at tt. The bias bench must run every bias row with
       the pin at zero and at a stated maximum capacitance, and the loops must be compensated
       for that range. The rule stands in the pending rows ``stscl:spec:bias_*``.
   * - R2-3
     - No load width keeps VP 4 UT from either rail at both 1 nA and 0.1 nA.
     - still open, listed
     - Holds (section 4.1). No width from 2 um to 20 um meets the rule at every point, and the
       device study finds no load from 1/0.15 um to 10/0.35 um that does. On the sized cells VP
       comes within 65.9 mV of VDD at tt, 0.3 V, 0.1 nA (sizing study, section 6). The rule's
       purpose is judged by the swing error of row ``bias_error``, whose pending row carries the
       miss.
   * - R2-4
     - The generated Verilog of a divider with no reset stays at X for ever.
     - not built yet
     - No divider is built. The Verilog generator must give each divider state a known,
       selectable start value (signoff's ``start`` key sets the same value for Liberty and
       Verilog), with a Verilog test that all four taps divide from time 0. The rule stands in
       the pending row ``deliverable:view:verilog``.
   * - R2-5
     - A swing figure taken as the peak-to-peak of Q - Q_N passes at half the required swing.
     - not built yet
     - The swing bench is not built. ``swing.vsw_min`` is defined as the smallest settled high
       level minus low level of any single chain net, and the project's own VSW row uses the same
       figure. The bench's test must feed a pair with a known single-ended swing of 0.10 V, which
       must fail. The rule stands in the pending row ``stscl:spec:swing_min``.

4 Runs behind the cases
=======================

4.1 VP window against load width (R2-3)
---------------------------------------

``python3 analysis/vp_window.py`` (commit ``641aba8``) sets the width of every load (XMLA, XMLB, XMPL) in
``stscl_dly4`` and finds the operating point at six points. The table below gives the distance
of VP from the nearer rail in mV, against a limit of 4 UT (103 mV).

.. list-table::
   :header-rows: 1

   * - load W (um)
     - ss 0.3 V 1 nA
     - ss 0.3 V 0.1 nA
     - tt 0.4 V 1 nA
     - tt 0.4 V 0.1 nA
     - tt 0.5 V 1 nA
     - tt 0.5 V 0.1 nA
   * - 2
     - 63
     - 135
     - 180
     - 75
     - 188
     - 83
   * - 5
     - 78
     - 128
     - 163
     - 67
     - 171
     - 74
   * - 12
     - 103
     - 109
     - 133
     - 46
     - 141
     - 52
   * - 20
     - 122
     - 92
     - 113
     - 32
     - 121
     - 38

A wider load lifts VP at ss, 1 nA and pushes it towards VDD at tt, 0.1 nA, so the two ends of
the window move apart. The same run gives the replica's swing error (VDD - VSW less its output)
of 22 mV at ss, 0.3 V, 1 nA and -35 mV at tt, 0.5 V, 0.1 nA with the 5 um load, because the
amplifiers' gain falls when VP nears a rail.

4.2 Start-up with capacitance on the IBIAS pin (R2-2)
-----------------------------------------------------

``python3 analysis/bias_startup.py --corner tt ss --vdd 0.3 0.4 0.5 --ibias 1n 100p --cpin 0 1p``
(commit ``314b951``) holds VN at VSS and VP at VDD, releases both after 1 us, and reports the time
after which VN and VP stay within 5 mV of their final values, the larger overshoot of the two as
a share of the step, and their peak-to-peak movement over the last 600 us of a 3 ms run. A point
is marked *moving* where that movement exceeds 1 mV. The rows at 0.4 V are listed below.

.. list-table::
   :header-rows: 1

   * - corner
     - IBIAS
     - IBIAS pin
     - settling (us)
     - overshoot
     - last 600 us (mV p-p)
   * - tt
     - 1 nA
     - 0
     - 327
     - 0.08
     - 0.0
   * - tt
     - 1 nA
     - 1 pF
     - 526
     - 0.28
     - 0.0
   * - tt
     - 0.1 nA
     - 0
     - moving
     - 10.1
     - 139.5
   * - tt
     - 0.1 nA
     - 1 pF
     - moving
     - 1.79
     - 5.3
   * - ss
     - 1 nA
     - 0
     - 754
     - 0.01
     - 0.0
   * - ss
     - 1 nA
     - 1 pF
     - 1342
     - 0.07
     - 0.0
   * - ss
     - 0.1 nA
     - 0
     - 1161
     - 0.21
     - 0.1
   * - ss
     - 0.1 nA
     - 1 pF
     - moving
     - 0.48
     - 15.3

At 1 nA, 1 pF on the pin lengthens the settling by 60% to 80% and lifts the overshoot at tt
above the 0.25 limit, so the case holds. The preliminary loops miss the start-up limit of 200 us
even with no pin capacitance, and at tt, 0.1 nA they do not settle at all (a limit cycle of
97 mV to 146 mV peak to peak at 0.3 V to 0.5 V). These misses stand in the pending rows
``stscl:spec:bias_*`` until the bias bench and the resized loops arrive.

4.3 What the first amplifiers left open
---------------------------------------

In the first ``stscl_bias`` the amplifiers' current was set by VSW and the corner, not by
IBIAS, so at 0.1 nA the amplifiers were strong beside the tail's transconductance, and its Miller
capacitor did not hold the VN loop at tt (section 4.2). Their short input devices (L = 0.15 um)
gave a low gain, which left the replica's swing error of section 4.1 at up to 35 mV. The
redesign (document "Replica bias stscl_bias") replaces both amplifiers; sections 5 and 6 give
what it answers and what it leaves open.

4.4 The bias bench against an operating point
---------------------------------------------

The bias bench's settled figures are held once to a second simulation.
``.venv/bin/python analysis/cross_check.py bias`` (commit ``9cd6929``, no mismatch) runs the
bench's own deck at tt, 0.3 V, 1 nA, 0 pF on the pin, with the ``stscl_dly4`` load and VN started
at VDD, the one start at 1 nA that settles (in 276 us), and a DC operating point of the same
circuit. The table below compares the end of the transient with the operating point.

.. list-table::
   :header-rows: 1

   * - node
     - transient (V)
     - operating point (V)
   * - VN
     - 0.1640
     - 0.1639
   * - VP
     - 0.1389
     - 0.1398
   * - IBIAS pin
     - 0.0860
     - 0.0862
   * - VP replica output
     - 0.0822
     - 0.0810

The two agree within 1.3 mV against a limit of 3 mV. The pin sits 14 mV and the VP replica's
output 18 to 19 mV below VREF, so ``bias.error_v`` of that run (18.2 mV) agrees in size and sense
with the operating point (19.0 mV). An exchange of VN and VP, or an error of the wrong sign, would
differ by more than 25 mV.

The check above ran on the first ``stscl_bias`` at commit ``9cd6929``. No start of the
redesigned cell locks within the bench's window, so the check has no settled run to compare on
it.

5 Findings of the review of the bias change
===========================================

The four findings of the review of the changed plan, with what the redesign took and what covers
each. The figures are those of ``signoff run signoff/stscl.toml`` at commit ``64bc8c8`` and of
``.venv/bin/python analysis/bias_currents.py`` at the same commit, with no mismatch.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - BR-1
     - The pin, pulled to VSS after a start from VN at VDD, is recharged only by the user's
       source: 210 us at tt, 0.4 V, 1 nA, 1 pF.
     - serious
     - XSUP, a pfet_01v8 diode from VREF to the pin, under 0.0008 IBIAS in lock. It passes only
       picoamperes within VSW of VREF (case R3-2), so the pin still charges at about IBIAS over
       its capacitance, and CT adds 0.8 pF to it.
     - Rows ``bias_startup`` and ``bias_startup_100p`` at 1 pF from VN at VDD (built, miss).
   * - BR-2
     - With 1 pF on the pin the VN loop has a few degrees of margin.
     - serious
     - A series R-C from the VN amplifier's output to VDD: CN (2.6 pF) and XANZ, a PMOS on PB
       whose resistance follows 1/IBIAS. CT (0.8 pF) narrows the pin's capacitance to 0.8 to
       1.8 pF.
     - Rows ``bias_margin_vn`` (22 of 24 points meet; 41.3 and 42.9 degrees at tt, 1 nA, 0 pF,
       0.5 and 0.4 V) and ``bias_margin_vp`` (58.2 to 80.2 degrees), from the loop bench
       (``benches/loop.py``). ``analysis/cross_check.py loop`` holds the margin to a step
       response, and ``tests/test_loop_bench.py`` holds the reader to two-pole and three-pole
       loops of known margin and the probe to an ideal loop.
   * - BR-3
     - An amplifier fed from the VN mirror does not start from VN at VSS.
     - serious
     - While the pin stands above VREF, XSUN and XSUM pass its excess current to XSUD, and XSUK
       mirrors four times that into PB, which feeds every amplifier. In lock XSUN draws 0.6% to
       1.6% of IBIAS from the pin at 0.1 nA (1.6% at tt, 0.5 V).
     - The bias bench from VN at VSS (built; no start locks within its window).
   * - BR-4
     - A tailed single stage cannot put VN or VP within 3 UT of VDD.
     - serious
     - VN is the voltage of a diode-connected tail copy (XANL, 72/0.6) fed through a current
       gain of 14 (XANO, XANP, XANQ), so it lies wherever the replica needs it (0.075 to
       0.19 V). VP is the drain of a common-source NMOS (XAPO) against a PB-biased PMOS (XAPS)
       and reaches 62 mV from VDD.
     - Row ``bias_error`` (built; in lock the pin lies -6.3 to +5.6 mV and NX -4.8 to -1.3 mV
       from VREF, at the loop bench's operating points).

6 Cases of the review of the redesigned bias
============================================

One reviewer who had no part in the redesign received the requirements and the new schematic
(commit ``a54a024``, before its drawn revision) and worked the cases below at schematic level with
the macro's load, tt and ss, 25 C, no mismatch. Its runs used the bias bench's own deck and
readers, with windows up to 100 times the bench's. The revision drawn at ``64bc8c8`` changed the
VN output mirror, CN (1156 to 1296 um^2) and the start-up branch (into PB instead of VN) after
the review, which answers case R3-6 in part; the other cases stand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix proposed
     - Status and cover
   * - R3-1
     - CN is charged by the VN amplifier's tail of 0.08 to 0.37 IBIAS, so lock takes 2.0 to
       27.8 ms at 1 nA and 12 to 70 ms at 0.1 nA; even all of IBIAS would take 407 us.
     - serious
     - A low-impedance sensed node at the pin, so that the VN loop is of type 1 with neither the
       zero nor CN.
     - Open, in the pending rows ``bias_startup``, ``bias_startup_100p`` and ``bias_error``;
       covered by the bias bench.
   * - R3-2
     - The pre-charge diode passes 0.7 to 7.5 pA at 4 UT below VREF; the pin needs 604 us to
       reach VREF at ss, 0.5 V, 1 nA, 1 pF.
     - serious
     - A pre-charge from VDD gated by a comparison of the pin with VREF, several IBIAS strong
       and under 1 pA in lock.
     - Open, in ``bias_startup``; covered by the bias bench from VN at VDD.
   * - R3-3
     - The VP loop slews through CM at its tail current: with VN held, 20 of 24 starts miss.
     - serious
     - About five times more tail current over CM, and a limit on XAPO's sink.
     - Open, in ``bias_startup`` and ``bias_overshoot``.
   * - R3-4
     - The amplifier tails have 0.44 to 1.92 UT of VSD at ss, so their current varies 4.4 times.
     - serious
     - A second stage whose input level does not move with IBIAS, and a shorter pair.
     - Open; ``analysis/bias_currents.py`` prints the tails (0.09 IBIAS at ss, 1 nA).
   * - R3-5
     - A step of IBIAS overshoots by 0.28 to 0.81 even from lock; the VN loop is of type 2 and
       comes within 14 degrees of -180 below its crossing.
     - serious
     - The type-1 loop of R3-1.
     - Open, in ``bias_overshoot``; the cross-check of the loop bench reads 0.16 to 0.32 for a
       2% step at tt, 1 nA.
   * - R3-6
     - The VN start-up pair passes at most 44 pA (ss) into VN, where XANL takes most of it, so
       the pin runs up to VDD.
     - moderate
     - Feed the pin's excess to the amplifier tails rather than VN.
     - Taken at ``64bc8c8`` (XSUD and XSUK into PB); the bench still shows no lock within its
       window.
   * - R3-7
     - XANZ is a current source beyond a few UT, so ZN is dragged up to 0.46 V below VDD and
       recovers in 6.8 ms or more.
     - moderate
     - Keep the excursion of ON small, or the type-1 loop of R3-1.
     - Open, in ``bias_startup``.
   * - R3-8
     - The static error reaches 4.48 mV of 5 mV with no mismatch.
     - minor
     - The fix of R3-4, with XANR at 4 UT or more.
     - Open; the drawn cell reads -6.3 to +5.6 mV in lock (row ``bias_error``).
   * - R3-9
     - VP comes within 61 to 62 mV of a rail at four points.
     - minor
     - None new; the load width sets it (case R2-3).
     - Recorded under R2-3.

The reviewer found no second stable state on its schematic. On the drawn revision,
``analysis/bias_currents.py`` finds a second operating point at ss, 0.3 V, 1 nA with the pin at
VDD and the VN amplifier's tail at 0.002 IBIAS, where XANP cannot pass the current that the VN
diode needs; no transient run has shown whether a start ends there.


7 Cases of the sequential cells
===============================

The cases below were found while ``stscl_latch`` and ``stscl_div2`` were sized, drawn and
characterised. Each
names the run behind it. Runs marked "scratch" were made with a transient script that is not in
the repository, on the schematic latches with the extracted ``stscl_bias`` as fixture, so their
figures cannot be reproduced from it.

.. list-table::
   :header-rows: 1
   :widths: 8 44 10 38

   * - case
     - failing case
     - severity
     - fix and cover
   * - SQ-1
     - A divider of drive 2 (tail, clock pair and loads doubled, pairs 4/0.6) loses its clock
       steering at 0.4 and 0.5 V. The clock device that is on sits at 0.5 to 2 mV of VDS, so the
       one that is off passes 15 to 35 % of the tail into the other pair, and the divider
       oscillates at a 16 kHz clock at tt and ss, 0.4 and 0.5 V (scratch). Pairs of 5/0.6 still
       oscillate at a 4 kHz clock at tt and ss 0.5 V; pairs of 8/0.6 steer but fail 80 kHz at ss
       0.3 V, no faster than drive 1 (scratch).
     - serious
     - ``stscl_div2`` takes two ``stscl_latch`` of drive 1, whose pair current of 0.25 nA/um
       steers at every point down to a 4 kHz clock (scratch). Covered by ``div2_fmax``, which
       starts its search at 16 kHz at every corner and supply.
   * - SQ-2
     - The drawn divider misses ``div2_fmax``. Its first layout, with six full-width metal2 lanes,
       divided up to 43.3 kHz at ss 0.3 V and 47.3 to 56.2 kHz at the other points (``signoff
       sim signoff/stscl.toml div2`` at commit ``e39cac3``), against 81.2 to 100.9 kHz for its
       schematic (the same command with ``--schematic``). Its lanes added 12.6 and 13.1 fF of
       wiring to Q and Q_N and 8.2 and 8.4 fF to M and M_N. With the master mirrored so that
       both pair strips face each other, the wiring fell to 6.8, 7.2, 4.4 and 5.4 fF and the
       figures rose to 52.7 kHz at ss 0.3 V and 56.2 to 65.4 kHz elsewhere (commit ``f04b56b``,
       the same command and its ``.ci/run``). With every
       extracted capacitor removed from the netlist the cell still stops at 65.4 kHz at ss
       0.3 V, and with the drawn junction areas removed as well it reaches 79.5 kHz (scratch
       copies of the netlist run through ``benches/div2.py``).
     - serious
     - Open, in the pending row of ``div2_fmax``. The load's source junction and the two Q_N end
       columns of the pair strip cost as much as the wiring, so the row needs smaller junctions
       on the output nets or a drive whose pairs are scaled for steering (SQ-1).
   * - SQ-3
     - The schematic ``stscl_bias`` has a second operating point at ss 0.3 V, 1 nA, with the pin
       at 0.35 V and the tails of a latch at 0.81 IBIAS; a divider's schematic proof on it reads
       60 to 65 kHz at ss 0.3 V (scratch). The extracted cell locks (pin at 0.106 V).
     - moderate
     - The schematic proof of ``div2_fmax`` takes the extracted bias as fixture (the default
       value of ``bias_fixture`` in ``signoff/stscl.toml``). The second state is the one that
       ``analysis/bias_currents.py`` found (section 6).
   * - SQ-4
     - With its specify delays in force, iverilog delays the divider model's power-up value too,
       so Q is unknown for one clock-to-output delay (13 us at tt) before it divides.
     - minor
     - Open. ``tests/test_div2_model.py`` holds the model to dividing from time 0 without the
       delays, and from the first edge with them.
   * - SQ-5
     - The divider's Liberty energy does not agree with signoff's ``arcs`` run at ss: the sum of
       Q's rise_power and fall_power is -2.90 fJ (1 us, 2 fF) against -1.57 fJ in signoff's run,
       1.85 times against the 1.35 allowed (the tree of commit ``a250bf7``). Each entry is the
       energy of the clock period in which Q makes that edge (-1.28 and -1.62 fJ). At tt the sum
       is -1.26 fJ against -0.95 fJ, within 1.35. The bias fixture recovers for tens of
       microseconds after each clock edge, and the ratio has moved with each layout of the
       divider, so it follows the recovery more than the cell.
     - minor
     - Open, in ``signoff/pending``. The figures are a few femtojoules against 24 fJ of standing
       energy in one period of a 32.768 kHz clock (0.80 nW at tt, from the Liberty leakage).
   * - SQ-6
     - With 24/0.6 clock devices (110 fF a clock pin) a three-divider chain made 128 wrong edges
       at tt 0.4 V, 0.1 nA and mis-divided in 42 of 60 mismatch samples at 1 nA (``divchain``
       bench, commit ``7e5694a``).
     - serious
     - Clock devices of 4/0.6 (tracking) and 8/0.6 (hold), about 32 fF a clock pin. Rows
       ``chain_ratio_100p`` and ``chain_ratio_mismatch``. The latch's tail falls to 0.87 IBIAS at
       ss, 0.3 V (characterisation, section 4).
   * - SQ-7
     - Scalar setup and hold, taken at 0.5 us edges unloaded, missed 11 of 24 ``latchslew``
       trials at tt and 18 at ss (commit ``218ad83``).
     - serious
     - Tables by clock and D transition, setup at 40 fF, hold at 2 fF (``latch_setup_slew``,
       ``latch_setup_tight``).
