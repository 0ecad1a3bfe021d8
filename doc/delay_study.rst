..  ---------------------------------------------------------------------------
..   delay_study.rst    stage delay of the buffer against the RC law
..  ---------------------------------------------------------------------------

=======================================
Delay of the buffer against the RC law
=======================================

1 Design
========

An STSCL gate steers its tail current ISS into one of two loads, and each output node settles
like an RC node with RL = VSW / ISS. The stage delay, taken where the differential output
crosses zero, is then

    td = ln(2) VSW CL / ISS

where CL is the total capacitance of one output node. Because VSW is held by the bias slice,
the delay scales as 1 / IBIAS. The specification asks for a delay ratio of 8 to 12.5 between
0.1 nA and 1 nA (row ``delay_scaling``) and for the measured delay to lie within 0.67 to 1.5 of
the law at each current (rows ``delay_formula_1n`` and ``delay_formula_100p``).

2 Method
========

The delay bench (``benches/delay.py``, a signoff command bench on ``stscl_dly4``) runs the
extracted array, whose own bias slice sets VN and VP. Each current gets one transient and one
small-signal run of the same extracted netlist. The quantities are taken as listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - quantity
     - measurement
   * - td
     - Mean of the zero crossings of the differential voltage from n1 to n2 and from n2 to n3,
       on a rising and a falling input edge at STSCL levels.
   * - ISS
     - Current of an ammeter placed in series with the six tail fingers of the second buffer,
       taken while the chain is settled before the rising edge and after it.
   * - CL
     - Im(I / V) / (2 pi f) at 10 MHz, with an AC current of +1 into n2 and -1 into n2_n, in
       both static input states, averaged over both nodes and both states. The same figure
       at 100 MHz must agree within 2%.
   * - VSW
     - Mean of the settled single-ended swings of n2 and n2_n in the transient.

The differential drive makes the capacitance between n2 and n2_n count twice, as it does in a
switching event. The bench first steps IBIAS from half its value to its full value, so that a
bias loop that cannot settle shows it before the first edge. It fails, and prints no figure,
when VN moves by more than 1 mV over the last quarter before the first edge or by more than
10 mV over the measuring window. Magic's extraction holds only wiring and well capacitance, so
CL is never read from the extracted capacitors alone (review finding DR-2).

3 Results
=========

The figures below come from ``make all`` (``signoff run signoff/stscl.toml``) at commit
``9cd6929``, with no mismatch (seed 1 in signoff's header). The tt figures at 1 nA appear only
in the bench's log, because the bench judges both currents in one run and the 0.1 nA run fails.

.. list-table::
   :header-rows: 1

   * - corner
     - IBIAS
     - td (us)
     - CL (fF)
     - ISS (nA)
     - VSW (V)
     - td over the law
   * - tt, 0.4 V
     - 1 nA
     - 4.432
     - 21.25
     - 1.003
     - 0.1995
     - 1.51
   * - tt, 0.4 V
     - 0.1 nA
     - no figure
     -
     -
     -
     -
   * - ss, 0.3 V
     - 1 nA
     - 6.272
     - 22.23
     - 0.977
     - 0.2231
     - 1.78
   * - ss, 0.3 V
     - 0.1 nA
     - 45.40
     - 22.42
     - 0.0993
     - 0.2039
     - 1.42

At ss the delay ratio between the two currents is 7.24, below the 8 of ``delay_scaling``. Only
``delay_formula_100p`` at ss meets its row. Each miss stands in ``signoff/pending`` with these
values.

4 Causes of the misses
======================

At tt, 0.1 nA the VN loop of the first ``stscl_bias`` cycles with 76 mV peak to peak, so every
tail of the array moves with it and no delay can be read. The redesigned bias slice (document
"Replica bias stscl_bias") no longer cycles, but after the bench's step of IBIAS its VN loop
recovers over milliseconds: in ``signoff run signoff/stscl.toml`` at commit ``64bc8c8`` VN still
moves by 1.55 mV (ss) and 3.28 mV (tt) peak to peak at 1 nA over the last quarter before the
first edge, against the bench's 1 mV, so the bench gives no figure at either corner. The figures
of section 3 are those of the first bias slice.

At ss, 0.3 V the tail current of the second buffer dips while its pair switches. In the same
run's waveforms its least value during the edge is 0.37 nA at 1 nA (0.38 of the settled ISS) and
0.084 nA at 0.1 nA (0.85 of it). The law assumes the settled ISS throughout. The measured delay is
1.78 times the law at 1 nA and 1.42 times at 0.1 nA, and the scaling is 7.24, which agrees in
sense with the deeper dip at 1 nA. A tail with little drain voltage at 0.3 V (review finding DR-1)
would lose current in this way while the pair's common source moves, but the bench does not probe
the tail's drain, so that cause is not measured. At tt, 0.4 V and 1 nA the ratio is 1.51, just
past the bound.

The settled VSW of 0.223 V at ss, 1 nA shows the swing error of the present VP loop, which the
bias rows also carry.

5 CL against the sum of its parts
=================================

The bench's CL is held once to a hand sum of the node's parts, at tt, 0.4 V, 1 nA on the same
extracted netlist (``.venv/bin/python analysis/cross_check.py cl``, commit ``9cd6929``, no
mismatch). The wiring part is the sum of Magic's capacitors on the node, with a capacitor to the
complement counted twice, as the differential drive sees it. The device parts are ngspice's own
small-signal charges at the operating point: the next stage's pair gate (its gate charge and
overlaps), the driving pair's drain (drain charge, overlap and junction) and the load, whose
bulk sits on the node (all of its drain and bulk charges and its source junction to the well).
Where a device runs with source and drain exchanged, ngspice reports its charges exchanged, and
the sum follows it. The parts are given below in fF.

.. list-table::
   :header-rows: 1

   * - state, node
     - wiring
     - load
     - pair drain
     - next gate
     - sum
     - AC run
   * - input high, n2
     - 3.43
     - 5.70
     - 2.82
     - 7.99
     - 19.94
     - 19.45
   * - input high, n2_n
     - 7.30
     - 6.09
     - 3.71
     - 6.21
     - 23.32
     - 23.04
   * - input low, n2
     - 3.43
     - 6.09
     - 3.71
     - 6.21
     - 19.45
     - 19.11
   * - input low, n2_n
     - 7.30
     - 5.70
     - 2.82
     - 7.99
     - 23.81
     - 23.39
   * - mean
     -
     -
     -
     -
     - 21.63
     - 21.25

The sum lies 1.8% above the AC figure, against a limit of 10% in the check, so a factor of 2 in
either direction fails. With every other net held by 1 nF the AC run gives 19.90, 23.36, 19.40
and 23.87 fF, within 0.3% of the sums, so the rest of the difference is neighbouring nets that
follow the node at 10 MHz. Magic's wiring is only 17 to 31% of the total, as review finding DR-2
expected.
