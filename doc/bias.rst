..  ---------------------------------------------------------------------------
..   bias.rst    the replica bias slice as redesigned, and its figures
..  ---------------------------------------------------------------------------

=======================
Replica bias stscl_bias
=======================

1 Function
==========

``stscl_bias`` sets VN, the gate voltage of every tail, and VP, the gate voltage of every load,
from one current IBIAS into its pin and a reference VREF = VDD - VSW. Two loops do this. The VN
loop drives VN until a replica of a gate's stack, with IBIAS flowing into its top, holds its top
at VREF. The VP loop drives VP until a load over a second replica stack, with its tail on VN,
holds its output NX at VREF. Every buffer's tail then carries IBIAS at the tt and ss corners,
and a latch's tail 0.87 IBIAS at ss, 0.3 V (characterisation, section 4). Every load drops VSW at
IBIAS.

The release replaces the first design, whose amplifiers drew a current set by VSW and the corner
and whose VN loop cycled at tt, 0.1 nA. The plan asks that each amplifier's current be a fixed
multiple of IBIAS, that the loops hold with 0 to 1 pF on the pin, and that start-up branches
bring the pin and VN up and be off in lock (design review findings BR-1 to BR-4).

2 Circuit
=========

The schematic is ``cells/stscl_bias.cdl``. Its parts are listed below; every transistor is
nfet_01v8_lvt or pfet_01v8_lvt unless named.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - part
     - devices
     - role
   * - replicas
     - XMNP, XMNS, XMNT; XMPL (pfet_01v8), XMPP, XMPS, XMPT
     - a buffer's stack (4/0.6 over 24/0.6 over 24/0.6); the VP replica has a 5/0.15 load with
       its bulk on NX
   * - amplifier reference
     - XMBS, XMBT (8/0.6 each), XMBD (2/2)
     - a stack copy on VN sinks about a third of IBIAS from the PMOS diode PB, from which every
       amplifier current is mirrored
   * - VN amplifier
     - XANT, pair XANI and XANR (8/4), mirror XAND and XANM (8/1)
     - compares the pin with VREF; its output ON is on the VREF side
   * - VN loop zero
     - CN (1296 um^2 of MIM, 2.6 pF), XANZ (0.6/2, gate on PB)
     - a series R-C from ON to VDD whose resistance follows 1/IBIAS
   * - VN output
     - XANO (8/1), XANP (0.5/1), XANQ (14 fingers of 0.5/1), XANL (72/0.6)
     - a current gain of 14 into a diode-connected tail copy, so that VN is a diode voltage at
       whatever level the replica needs
   * - VP amplifier and output
     - XAPT, pair XAPI and XAPR (8/4), mirror XAPD and XAPM (8/1), XAPO (32/1), XAPS (16/2),
       CM (196 um^2), CP (25 um^2)
     - a Miller two-stage amplifier; VP is the drain of XAPO against the PB-biased XAPS
   * - pin capacitor
     - CT (400 um^2, 0.8 pF to VDD)
     - narrows the spread of the pin's capacitance, 0.8 to 1.8 pF with 0 to 1 pF outside
   * - start-up
     - XSUP (pfet_01v8 2/0.15); XSUN, XSUM (pfet_01v8 4/0.15, gates on VREF), XSUD (1/1),
       XSUK (4/1)
     - XSUP pre-charges the pin from VREF; the pin's excess current, while the pin stands above
       VREF, is mirrored four times into PB so that the amplifiers run while the replica is off

3 Amplifier currents
====================

``.venv/bin/python analysis/bias_currents.py`` (commit ``64bc8c8``, schematic with no load, no
mismatch) runs an operating point at both corners, 0.3, 0.4 and 0.5 V, 0.1 and 1 nA, and prints
each branch's current over IBIAS. The spreads over the points in lock are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 20 52

   * - branch
     - over IBIAS
     - note
   * - reference PB
     - 0.33 to 0.41
     - the fixed multiple from which the amplifiers are fed
   * - VN and VP amplifier tails
     - 0.25 to 0.42, 0.09 at ss, 1 nA
     - at ss the pair needs more VSG than VSW leaves, so the tails lose headroom (review R3-4)
   * - VN output (diode XANL)
     - 2.5 to 3.5
     - 
   * - VP output (XAPS)
     - 0.95 to 1.03
     - 
   * - start-up in lock: XSUP, XSUK
     - under 0.0008; 0.003 to 0.065
     - XSUK's current is four times what XSUN draws out of the pin, so at 0.1 nA the replica
       lacks 0.6% to 1.6% of IBIAS (tt, 0.5 V the most), against the 1% that the review sets
       for a start-up branch in lock

The whole cell draws about 7 IBIAS in lock. At ss, 0.3 V, 1 nA the same run finds a second
operating point with the pin at VDD, the VN amplifier's tail at 0.002 IBIAS and XSUK carrying
0.45 IBIAS: XANP cannot pass the current that the VN diode needs there. The transient runs of the
bias bench do not show whether a start ends in that state, since none of them locks within its
window (section 6).

4 Loop margins
==============

The loop bench (``benches/loop.py``, signoff bench ``loop``) lays out the extracted cell at the
top level with the macro's load (13 buffers on VN, 9 of them on VP), breaks each loop at its
amplifier's output with a Tian probe (the drivers and the cell's capacitors on one side, the
gates on the other), and reads the phase margin where the loop gain falls through 1. In
``signoff run signoff/stscl.toml`` at commit ``64bc8c8`` (no mismatch):

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - loop
     - margin
     - least at
   * - VN
     - 41.3 to 62.3 degrees
     - tt, 0.5 V, 1 nA, 0 pF (41.3) and tt, 0.4 V, 1 nA, 0 pF (42.9); every other point at least
       46.9
   * - VP
     - 58.2 to 80.2 degrees
     - tt, 0.4 V, 0.1 nA

The crossovers lie at 1.1 to 2.6 kHz at 1 nA and 84 to 257 Hz at 0.1 nA. The drawn cell reads
about 9 degrees less than its schematic at the two failing points. The margin is held once to a
step response: ``.venv/bin/python analysis/cross_check.py loop --vdd V`` (commit ``39deb23``,
extracted cell, tt, 1 nA, 0 pF) steps IBIAS by 2% from lock and compares VN's overshoot with that
of a second-order loop of the same margin. At 0.3, 0.4 and 0.5 V the overshoots are 0.156, 0.294
and 0.320 against 0.161, 0.256 and 0.274, within the check's limit of 0.20.

5 Accuracy in lock
==================

At the loop bench's operating points on the extracted cell (same run), the pin lies 6.3 mV below
VREF at tt, 0.5 V, 0.1 nA and 5.6 mV above it at ss, 0.3 V, 1 nA, against the 5 mV of
``bias_error``; the VP replica's output lies 1.3 to 4.8 mV below VREF. The buffers' settled swing
on the extracted ``stscl_dly4`` is 0.200 to 0.204 V at 1 nA (row ``swing_floor``), and their tail
current 0.992 to 1.001 of IBIAS at ss (row ``iss_ratio``).

6 Start-up and steps
====================

The bias bench (``benches/bias.py``) starts each load from VN at VSS with VP at VDD and the
reverse, then steps IBIAS to half and back. In the run of section 4, none of the 48 starts locks
within its window (500 us at 1 nA, 5000 us at 0.1 nA); ``bias.error_v`` reads 60 to 277 mV at the
end of the runs, and every row of the bench misses. The cause is the VN loop's integrator: after a
start, ON must climb 0.17 to 0.20 V across CN, charged by the amplifier's tail of 0.09 to 0.42
IBIAS, so lock takes milliseconds; the independent review of the redesign (review cases R3-1 to
R3-3 in the design review table) measured 2.0 to 27.8 ms at 1 nA on its first drawn revision.
The same slow recovery follows the delay bench's own step of IBIAS, which now leaves VN moving by
more than 1 mV before the first edge at both corners, so the delay rows have no figure.

7 Layout
========

The slice is 90.62 x 13.60 um (197 sites, 1232.4 um^2) in the build of commit ``64bc8c8``. The
capacitors set its width: they are stacked cap_mim_m3_1 under cap_mim_m3_2 pairs over the
devices (slice frame, section 6). ``stscl_dly4`` is 146.74 x 13.60 um. Both are clean in the
kit's DRC decks and Magic's rules, match their schematics, and ``stscl_dly4`` is clean against
kit cells at its edges.

8 What is open
==============

The rows that miss, with their values, stand in ``signoff/pending``. The independent review
proposes the fix for the start-up and step rows: a low-impedance sensed node at the pin, so that
the VN loop is of type 1 and needs neither the zero nor CN, a pre-charge from VDD gated by a
comparison of the pin with VREF, a VP amplifier whose tail current over CM is about five times
larger, and tails that keep their headroom at ss, 0.3 V.
