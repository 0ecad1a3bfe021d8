..  ---------------------------------------------------------------------------
..   sizing.rst    swing, noise-margin margin and device sizes of the central cells
..  ---------------------------------------------------------------------------

======================================
Sizing of the buffer and its replicas
======================================

1 Design
========

Every STSCL gate of the library switches a differential swing of VSW = 0.20 V. The bias slice
holds the swing by setting VREF = VDD - VSW, so VSW is fixed by the user's reference and is the
same at every corner and supply. The sizes of the buffer ``stscl_buf`` and of the two replicas in
``stscl_bias`` follow from four rules: the noise-margin margin of the gate, the headroom of its
stack at ss, 0.3 V, the settling of a chain net, and the window of the load's gate voltage VP.
The sizes below meet the first two at the least cell area. The settling and window rules are not
met, and section 6 states by how much and where each one is carried.

The sizing table of the library is given below. ``layout/sizes.tcl`` holds it for the layout
procedures, and the CDL schematics repeat it; LVS holds the two together. The replicas take the
gate's pair, stack and tail sizes, and the VP replica's load takes the gate's load size.

.. list-table::
   :header-rows: 1

   * - role
     - device
     - W (um)
     - L (um)
     - fingers
   * - input pair, each side
     - nfet_01v8_lvt
     - 4
     - 0.6
     - 1
   * - always-on stack device
     - nfet_01v8_lvt
     - 24
     - 0.6
     - 6 (3 a side)
   * - tail
     - nfet_01v8_lvt
     - 24
     - 0.6
     - 6 (3 a side)
   * - load, each side
     - pfet_01v8, bulk on drain
     - 5
     - 0.15
     - 1

The first release drew the stack device and tail as 8/0.5 in two fingers and the pair as 4/0.5.
The new strip holds one pair finger and three stack and three tail fingers on each side of its
VSS column, so the buffer grows from 6.44 um to 13.80 um in width. The cell areas of the
sign-off run (``make``, signoff run ``stscl`` at commit ``6601c63``) are given below.

.. list-table::
   :header-rows: 1

   * - cell
     - first release (um2)
     - sized (um2)
   * - stscl_buf
     - 87.58
     - 187.68
   * - stscl_bias
     - 381.62
     - 575.55
   * - stscl_dly4
     - 744.46
     - 1338.78

2 Runs
======

The figures of this document come from the runs below. None of them carries process variation.
All are at 25 C on the kit's combined models.

.. list-table::
   :header-rows: 1
   :widths: 12 52 12 24

   * - run
     - command
     - commit
     - corners and seeds
   * - device
     - ``python3 analysis/device_sweep.py --workers 3``
     - ``5ed1acc``
     - tt, ss, ff; no mismatch
   * - fit
     - ``.venv/bin/python analysis/nm_fit.py --workers 3``
     - ``11c5ca3``
     - tt with mismatch (``tt_mm``), 0.4 V, 1 nA; 100 samples a point, seed of a point 1 plus
       the CRC-32 of its sizes, modulo 1000003
   * - sizing
     - ``.venv/bin/python analysis/sizing.py --workers 4 --cn 6.865e-5 --cb 1.498e-5
       --cp 2.273e-5 --n 1.379 --k-os 4``
     - ``e6903bb``
     - ss 0.3 V for the rules of the pick, tt and ss 0.3 to 0.5 V for the window; no mismatch
   * - extracted
     - ``.venv/bin/python analysis/sizing.py --extracted build/extracted/stscl_dly4.spice``
     - ``e6903bb``
     - ss, 0.3 V, 1 nA; no mismatch
   * - sign-off
     - ``make`` (signoff run ``stscl``)
     - named with each figure
     - tt 0.4 V and ss 0.3 V, and the ``at`` points of each row; 30 mismatch samples at tt,
       seeds 1 to 30, for ``nm_mismatch``
   * - chain
     - ``signoff sim signoff/stscl.toml chain --at ibias=100p``
     - ``77c0c56``
     - tt and ss, 0.3 to 0.5 V, IBIAS 0.1 nA; no mismatch

3 Swing and noise-margin margin
===============================

The pair must switch the whole tail current, which takes a differential input of at least
4 n UT, and its input offset must be covered on top of that (Ultra-Low-Power Digital Circuit
Design, sections 2.2.2 and 2.4.3). The rule is

    VSW >= 4 n UT + k sigma_OS

with n the slope factor of the pair device and sigma_OS the standard deviation of the gate's input
offset. The terms are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - term
     - value
     - source
   * - n
     - 1.379
     - the larger of tt and ss for nfet_01v8_lvt 4/0.5 at 25 C (run device, section 3 of the
       device study). n falls from L = 0.5 um to 1 um (1.288), so the 0.6 um pair is taken at
       the 0.5 um value.
   * - UT
     - 25.69 mV
     - kT/q at 25 C
   * - 4 n UT
     - 141.7 mV
     -
   * - sigma_OS
     - 7.74 mV
     - the offset fit of section 4 at the sized areas (SN 2.4, SB 14.4, SP 0.75 um2)
   * - k
     - 4
     - chosen for a macro of about 20 gates. The chance that one gate's offset exceeds
       4 sigma_OS in either direction is 6.3e-5, so about 1.3e-3 for the macro, against 5.3%
       at k = 3.
   * - VSW - 4 n UT - k sigma_OS
     - 27.3 mV
     - the margin left at VSW = 0.20 V (run sizing, the pick's row)

The smallest swing that the rule allows is 4 n UT + 4 sigma_OS = 173 mV. The project's row
``swing_floor`` in ``signoff/stscl.toml`` holds the settled swing of every chain net of the
extracted ``stscl_dly4`` to at least 0.173 V at IBIAS = 1 nA, tt and ss, 0.3 to 0.5 V. Its bench
(``benches/chain.sp`` with ``benches/chain_swing.py``) takes each net's swing as the distance
between its two settled levels, so a pair that moves 0.10 V on each side counts 0.10 V. The
least swing is 0.184 V, at tt, 0.5 V (``make`` at commit ``77c0c56``).

4 Mismatch regression
=====================

The variance of the noise margin and of the input offset was fitted as

    sigma^2 = CN/SN + CB/SB + CP/SP

by weighted linear regression over a grid of 48 points, the product of pair W of 1, 2, 4 and 8 um,
tail W of 2, 4, 8 and 16 um (both at L = 0.5 um, the stack device taking the tail's size) and load
W of 2, 5 and 10 um at L = 0.15 um (run fit). Each point holds 100 samples of one buffer with its
own VN and VP replicas at tt, 0.4 V, 1 nA. Every transistor carries the kit's mismatch, which the
installed models draw per instance through ``MC_MM_SWITCH``: a threshold offset (``delvto``) of
``sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt`` = 5.456 mV um and
``sw_mm_vth0_sky130_fd_pr__pfet_01v8`` = 5.856 mV um over sqrt(W L), with ``mismatch_factor``
= 1. These are the only mismatch parameters that the fit exercised. The two replica amplifiers
are ideal voltage-controlled sources of gain 1e5, so the fit holds the device terms and no
amplifier offset. The spread of the drawn offsets agrees with the kit's figure within 1.6% for
each device.

The noise margin of a sample is the butterfly noise margin of its transfer curve against itself
(``analysis/butterfly.py``), and its offset is the input at which its output crosses zero. The
coefficients are given below in V2 um2, with the regression's standard error and with that error
scaled by the root of chi-square over its degrees of freedom.

.. list-table::
   :header-rows: 1

   * - fit
     - CN
     - CB
     - CP
     - chi2 / dof
   * - sigma_NM^2
     - 4.6e-6 (4.2e-6, 5.7e-6)
     - 1.49e-4 (1.2e-5, 1.6e-5)
     - 9.00e-5 (4.1e-6, 5.6e-6)
     - 82.5 / 45
   * - sigma_OS^2
     - 6.87e-5 (3.5e-6, 4.1e-6)
     - 1.50e-5 (4.3e-6, 5.0e-6)
     - 2.27e-5 (1.6e-6, 1.9e-6)
     - 62.1 / 45

The noise margin of a gate against itself is nearly blind to its own input offset. A 10 mV
offset lowers it by 0.27 mV at the buffer's gain of about 2.7, and over the samples the margin
correlates with the pair's drawn offset at -0.007 against -0.44 with the tail's and -0.29 with
the load's. CN of the noise-margin fit is therefore near zero, and the offset enters the sizing
through sigma_OS and the rule of section 3 instead. The CB term of the offset fit is not a tail
effect (the offset correlates with the tail's draw at +0.019), and is read as the additive
model's misfit when the gain falls with load width. Both chi-square values show that the model
misses by more than sampling.

At the sized areas the fits give sigma_NM = 11.5 mV, 91% of its variance from the loads, and
sigma_OS = 7.74 mV, half of its variance from the pair and half from the loads. The sized tail area of 14.4 um2 and the length of 0.6 um lie outside the grid,
so both figures are extrapolated. The loads dominate sigma_NM, but the load's width is held by the
slice frame (one 5 um finger) and by the window of section 6, and its length by the load's
current, which falls 165 times from L = 0.15 um to 0.25 um at ss, 0.3 V (device study,
section 7). The load therefore stays at 5/0.15 um.

The sign-off rows on the extracted buffer with its extracted bias fixture are given below, from
``make`` at commit ``6601c63``.

.. list-table::
   :header-rows: 1

   * - row
     - bound
     - least value
     - where
   * - nm_positive
     - 0.001 V
     - 0.0632 V
     - ss, 0.3 V, the worse of 1 nA and 0.1 nA
   * - nm_mismatch
     - 0.001 V
     - 0.0408 V
     - tt, 0.4 V, sample 21 of 30

5 Headroom
==========

At ss, 0.3 V, 25 C the stack of pair, stack device and tail, with its source grounded, all three
gates at VDD and its top at VDD - VSW, must carry at least 3.5 IBIAS, and the VN loop must hold
VN at least 4 UT (102.8 mV) below VDD, at 197.2 mV or lower, with IBIAS = 1 nA (architecture,
section 7). The run sizing evaluates 216 candidates of the strip's form: a finger of 2, 3 or
4 um, 1, 3 or 5 stack and tail fingers a side, L of 0.5, 0.6, 0.75 or 1 um, and a load of 4 or
5 um. Its width is the strip's length, 2 x 0.285 + g L + (g - 1) x 0.28 um for g gates, with
1.0 um of side keep-out and 0.8 um for the output via, in whole 0.46 um sites. The smallest
candidates that meet both rules are listed below.

.. list-table::
   :header-rows: 1

   * - pair / stack / tail (um)
     - L (um)
     - width (um)
     - stack current (nA)
     - VN (mV)
   * - 4 / 24 / 24
     - 0.6
     - 14.72
     - 3.53
     - 189.0
   * - 4 / 24 / 24
     - 0.75
     - 16.56
     - 3.73
     - 188.7
   * - 4 / 24 / 40
     - 0.6
     - 17.94
     - 3.69
     - 171.4
   * - 4 / 40 / 24
     - 0.6
     - 17.94
     - 3.69
     - 188.6

The first of these is the pick, and the cells are drawn with it (13.80 um wide, because the
estimate's via allowance is larger than the drawn one). Its stack current clears the rule by 1%,
so the headroom rule leaves little room for a smaller strip. The same stack at L = 0.5 um carries
3.26 nA, and no candidate with a finger under 4 um meets the current rule. The slice frame
fixes the finger at 4 um in any case, because the strip is centred on the chain pair and its tail
gates' contacts must land on the VN track. The first release's stack carries 2.27 nA with VN at
232.8 mV.

The latch steers its tail through clock devices of 4/0.6 and 8/0.6 in place of the stack device
(design review SQ-6), so its tracking stack has less headroom than the buffer's, and its tail
carries 0.87 IBIAS at ss, 0.3 V, 1 nA (characterisation, section 4).

Loads of 4 and 5 um tie in area and stack current, and the 5 um load is kept because its larger
gate area gives the larger noise-margin margin (27.3 mV against 25.4 mV).

6 Settling and window
=====================

Neither rule is met. Both are stated here with the row that carries each miss.

**Settling.** RL CL of a chain net must stay at most 3.8 us, one eighth of the input period, at
ss, 0.3 V with the gate's own current, RL being VSW / ISS and CL the net's total capacitance from
a small-signal run at 1 MHz in each static state, averaged. The figures for net N1 of
``stscl_dly4`` (buffer 1 driving buffer 2) are given below.

.. list-table::
   :header-rows: 1

   * - netlist
     - ISS (nA)
     - CL (fF)
     - RL CL (us)
     - run
   * - schematic, drive 1
     - 0.974
     - 13.1
     - 2.70
     - sizing
   * - schematic, drive 2 (pair, tail and loads doubled)
     - 1.830
     - 28.0
     - 3.06
     - sizing
   * - extracted, drive 1
     - 0.973
     - 20.2
     - 4.15
     - extracted

The schematic holds no junction areas and no wiring, so its CL is about two thirds of the
extracted one. On the extracted array a drive-1 buffer misses the rule by 9%. The rule binds the
first divider's chain nets, so the miss is carried by the pending row ``stscl:spec:div2_fmax``
until ``stscl_div2`` is sized with a higher drive.

**Window.** VP must stay at least 4 UT from either rail at every point that a binding row judges.
On the sized cells VP comes nearest a rail at tt, 0.3 V, 0.1 nA, 65.9 mV below VDD, against
102.8 mV (run sizing). The device study (section 9) finds no load from 1/0.15 um to 10/0.35 um
that meets the rule at both corners, which agrees with case R2-3 of the design review table. The
rule's purpose, that the VP amplifier keeps its gain, is judged instead by the swing error of
the row ``bias_error``. Where VP nears a rail the error shows in the chain swing: it falls to
0.163 V at tt, 0.5 V, 0.1 nA (run chain), below the 0.173 V floor of section 3.
That miss stands in the pending row ``stscl:spec:bias_error`` until the bias slice is rebuilt.
