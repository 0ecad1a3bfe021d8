..  ---------------------------------------------------------------------------
..   characterisation.rst    Liberty and Verilog views of the STSCL cells
..  ---------------------------------------------------------------------------

======================================
Characterisation of the STSCL cells
======================================

1 Design
========

The library's timing views come from ngspice runs of the netlist that ``signoff extract`` writes,
so that the tables describe the same circuit that sign-off simulates. Each cell is driven inside
its bias fixture, the extracted ``stscl_bias`` with 1 nA into its IBIAS pin and VREF at
VDD - 0.20 V, on a supply of its own, so that VN and VP come from the real loops at each corner
and the cell's own supply current is its tail current alone. The fixture, the pin levels and the
legal input pairs are stated once, in the cell's entry of ``signoff/stscl.toml``, and the
characteriser reads them from there.

The views are listed below. ``make lib-update`` renews the committed files, and every build
compares fresh copies with them (``rebuilt``).

.. list-table::
   :header-rows: 1

   * - view
     - file
     - source
   * - Liberty, tt, 25 C, 0.40 V
     - ``lib/stscl__tt_025C_0v40.lib``
     - ``char/characterise.py``
   * - Liberty, ss, 25 C, 0.30 V
     - ``lib/stscl__ss_025C_0v30.lib``
     - ``char/characterise.py``
   * - Verilog with specify
     - ``verilog/CELL.v``
     - ``verilog/generate.py``, from both Liberty files

The library characterises ``stscl_buf``, ``stscl_latch`` and ``stscl_div2``. ``stscl_bias`` has
no logic and ``stscl_dly4`` is a test array, so their benches (bias and delay) stand in for their
logic. Sections 2 and 3 describe the buffer, section 4 the latch and the divider, and section 5
the bench that runs dividers in a chain.

2 Method
========

Each grid point is one transient with a rise and a fall of the input pair. A and A_N move
together as straight ramps between VDD - VSW and VDD. The grid and the definitions are given
below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - quantity
     - definition
   * - input slew
     - 1, 4 and 16 us, 20 to 80% of the input swing (the ramp lasts slew / 0.6)
   * - load
     - 2, 10 and 40 fF on each output
   * - delay
     - from the input's 50% point to the output's 50% point, each of its own swing; the
       output's swing runs from its settled value before the edge to its settled value after
   * - slew
     - 20 to 80% of the output's settled swing
   * - pin capacitance
     - charge delivered by the input source over the edge, over the input swing, averaged over
       every run
   * - leakage
     - VDD times the settled supply current in each input state
   * - internal energy
     - supply energy of an edge less leakage, less half of C VDD^2 for the load of each output

The thresholds in the Liberty header (50% for delay, 20% and 80% for slew) are shares of each
pin's STSCL swing, not of VDD. An edge whose output has not settled to 1% of its swing over the
last tenth of its window fails the run.

Because the tail current is constant, an edge draws almost no net charge from the supply. STA
adds C VDD^2 / 2 for each switching net, so the internal energy that keeps the total right is
negative. The whole cell's energy of an edge stands on the first output (Y), and Y_N carries
none, so that it is counted once. The subtraction assumes equal loads on Y and Y_N, as the
characterisation runs have.

The Verilog generator writes each output's function and one specify path per arc, with delays as
min:typ:max. Min and typ are the typical corner's table entry at the second slew and second load
(4 us, 10 fF), and max is the slow corner's entry at the same point.

3 Results
=========

The table below gives ``stscl_buf`` at the middle grid point (4 us, 10 fF), from the committed
Liberty files, which ``make lib-update`` wrote at commit ``60545ea`` and which the run of
``make all`` at commit ``9cd6929`` rebuilt with no entry changed.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 0.40 V
     - ss, 0.30 V
   * - delay A to Y, rise (ns)
     - 2866
     - 3838
   * - delay A to Y, fall (ns)
     - 3138
     - 3646
   * - slew of Y, rise (ns)
     - 8528
     - 10596
   * - slew of Y, fall (ns)
     - 1880
     - 2791
   * - capacitance of A, A_N (fF)
     - 9.30, 10.49
     - 9.68, 10.85
   * - leakage (nW)
     - 0.401
     - 0.293
   * - internal energy, rise, fall (fJ)
     - -1.71, -1.92
     - -1.41, -1.41

In the same run signoff's ``arcs`` check simulated the cell again at each corner and passed all 64
items. Its delays and slews lay within 1.6% of the tables, and its capacitance, leakage and energy
figures within 2%. ``logic`` and ``liberty`` passed for ``stscl_buf`` at both corners.

The rise slew is several times the fall slew. A rising output is charged by its load alone, whose
current falls as the node nears VDD, while a falling output is pulled down by the whole tail
current.

4 Latch and divide-by-two
=========================

``stscl_latch`` is described in Liberty by a ``latch`` group (enable CLK, data D) and
``stscl_div2`` by an ``ff`` group clocked on CLK whose next state is Q_N, with Q and Q_N as
the functions IQ and IQN. Their runs are written by ``char/sequential.py`` on the same grid,
fixture and thresholds as the buffer's. The runs and the figures taken from them are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - figure
     - run
   * - latch, D to Q and Q_N
     - CLK held high, D up then down, as the buffer's A
   * - latch, CLK to Q and Q_N (rising edge)
     - CLK down, D changed while the latch holds, CLK up, once with D high and once with D low
   * - latch, clock energy
     - the supply energy of the whole clock period in which Q makes the edge (CLK down, D
       changed, CLK up), each state less its own settled current
   * - divider, CLK to Q and Q_N (rising edge)
     - two clock periods from the start state of ``signoff/stscl.toml`` (Q low), each rising
       edge timed in a window of its own
   * - divider energy
     - the supply energy of the whole clock period in which Q makes the edge (Q moves once a
       period, and the master moves at the falling edge), each state less its own settled
       current
   * - latch setup and hold
     - tables against the falling edge of CLK, for a rising and a falling D, by the clock's
       transition (rows) and D's (columns) at the grid's slews, each entry found by a
       bisection of ten steps over plus and minus five RL CL beyond the two half ramps, setup
       with 40 fF and hold with 2 fF on each output

The clock energies are taken over whole clock periods because the latch's clock pins are
unequal (its hold clock device is twice as wide as its tracking one), so its closing and
opening edges move charge of opposite signs through the supply. Over the opening edge alone,
that charge would be counted on both the rise and the fall table, which STA adds for a
clock period.

A setup trial passes when the latch ends holding the new value of D. A hold trial passes when
it ends holding the old value and neither Q nor Q_N has moved by more than half of its stated
swing (the output levels of ``signoff/stscl.toml``). The Liberty value lies 10% of the boundary
(at least 20 ns) on the safe side. The trials of one table run in one ngspice session, whose
sources are moved with ``alter`` between transients, so the models are loaded once.

Q and Q_N are the latch's storage nodes, so both constraints depend on their load, and a
Liberty constraint has no load index. A loaded output needs longer to pass its trip point before
the latch closes, so setup is taken at the grid's largest load. An unloaded output follows D
sooner, so hold is taken at the smallest. The setup tables are therefore pessimistic for a
lightly loaded latch, which works at 0.7 of them with 2 fF in signoff's run (below).

The Verilog generator writes the latch as a level-sensitive ``always`` block and the divider as
a toggle on the rising clock edge whose state starts at the parameter START (1'b0, the state
that the start key of ``signoff/stscl.toml`` gives the transistors). Edge arcs become edge
paths such as ``(posedge CLK => (Q : D))``, and setup and hold a ``$setuphold`` check with the
greatest entry of the rise and fall tables.

The hold clock device of the latch is twice as wide as the tracking one, so the latch stops
tracking while CLK is still above CLK_N. D must therefore settle some microseconds before the
50% point of CLK's falling edge, and at tt it may change before that point, which makes the
hold values negative. At ss, 0.3 V the tail loses current while the clock pair crosses, and a
16 us clock edge alone moves the held low output by 58 to 60 mV at 2 fF, of the 60 mV that
the hold trial allows. These figures are the first trial of each hold search in the
characterisation of commit ``3cc9cd2``, where D moves only after the search's reach, read from
its waveforms by a script that is not in the repository. Hold at a 16 us clock is then set by
what little is left, and D must wait until the clock edge is over (up to 15.4 us after its 50%
point).

The figures below are the middle grid point (4 us, 10 fF) of the Liberty files committed at
``3cc9cd2``, which ``char/characterise.py`` wrote, in ns unless stated. Setup and hold are the
entries at 4 us on both CLK and D. The arcs, capacitances and leakage are the same as at
``a250bf7``, because only the constraint searches changed.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 0.40 V
     - ss, 0.30 V
   * - latch D to Q, rise, fall
     - 6425, 3591
     - 6328, 5387
   * - latch CLK to Q, rise, fall
     - 8023, 6012
     - 7961, 7877
   * - latch setup, D rise, D fall
     - 9224, 9059
     - 11036, 11036
   * - latch hold, D rise, D fall
     - -1495, -1427
     - -272, -544
   * - divider CLK to Q, rise, fall
     - 9283, 7561
     - 9289, 9869
   * - capacitance of D, CLK and CLK_N (latch), CLK and CLK_N (divider) (fF)
     - 9.43, 9.51, 17.50, 31.44, 33.47
     - 9.42, 9.54, 17.86, 31.84, 33.87
   * - leakage of latch, divider (nW)
     - 0.397, 0.795
     - 0.262, 0.541

The latch's leakage at ss is its tail current times VDD, 0.87 nA at 0.3 V, against 0.98 nA for
a buffer's tail (0.293 nW, section 3), because the tracking clock device of 4/0.6 leaves the
tail less of the stack's headroom than the buffer's 24/0.6 stack device does.

The setup and hold tables at equal transitions on CLK and D are listed below, in ns, from the
same Liberty files.

.. list-table::
   :header-rows: 1

   * - constraint
     - tt, 1 us
     - tt, 4 us
     - tt, 16 us
     - ss, 1 us
     - ss, 4 us
     - ss, 16 us
   * - setup, D rise
     - 9238
     - 9224
     - 11423
     - 10008
     - 11036
     - 15576
   * - setup, D fall
     - 9238
     - 9059
     - 11215
     - 10008
     - 11036
     - 15576
   * - hold, D rise
     - -1006
     - -1495
     - -2475
     - -1065
     - -272
     - 15377
   * - hold, D fall
     - -1006
     - -1427
     - -2269
     - -1124
     - -544
     - 13991

The bench ``latchslew`` (``benches/latchslew.py``) runs the latch in the same fixture with D
moved at these values, at 1, 4 and 16 us on both CLK and D with 2 and 40 fF on each output, and
at 0.7 of the setup with a 4 us clock, 1 us D and 40 fF. In ``signoff sim signoff/stscl.toml
latchslew`` on the tree of ``3cc9cd2`` every one of its 24 trials passed at each corner (rows
``latch_setup_slew`` and ``latch_setup_tight``), and the two short trials did not capture D.

In the run of ``signoff run signoff/stscl.toml --only arcs,liberty,rebuilt,logic`` on the tree
of commit ``3cc9cd2``, 175 of the 180 arcs items passed and hold passed at both corners. The
divider's energy at ss misses, as listed in ``signoff/pending``: the sum of rise_power and
fall_power of Q from CLK is -2.90 fJ at 1 us, 2 fF, against -1.57 fJ in signoff's run, 1.85 times
against 1.35 (design review SQ-5). The four setup items miss because signoff tries setup at
2 fF, where the latch works 30% short of the 40 fF table (7.03 us at tt, 7.70 and 7.81 us at
ss). ``signoff/pending`` lists them as a limit of the tool's check for a latch whose outputs are
its storage nodes.

5 Divider chain
===============

The bench ``divchain`` (``benches/divchain.py``) runs dividers as the macro tiles them. A
``stscl_buf``, driven by complementary ramps between VDD - VSW and VDD through 100 kOhm, clocks
three ``stscl_div2`` in a ripple chain: each divider's Q and Q_N drive the next divider's CLK and
CLK_N, and the last divider's outputs drive one ``stscl_buf`` input, as a d2s stage will. The
extracted ``stscl_bias`` sets VN and VP, fed by IBIAS from a current source with 10 GOhm across it
and by VREF through 1 MOhm. The run starts from the operating point with no initial condition.
Its plan is given below at 1 nA, and every time in it is stretched by 1 nA / IBIAS.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - quantity
     - value
   * - input clock
     - 5 kHz, ramps of 4 us from 20 to 80%
   * - run
     - 44 input periods, of which the last 34 are judged
   * - time step
     - at most a hundredth of an input period

An edge of a tap is counted where Q - Q_N passes from below -0.1 VSW to above +0.1 VSW, and is
timed at its zero. The rising edges of a divide-by-K tap are due every K input periods. An edge
that comes more than a quarter input period short of that after the edge before is wrong, and a
gap longer than K input periods and a quarter, the ends of the judged window included, counts
each edge that would fill it. The bench prints the wrong edges of each tap, their sum
(``wrong_edges``), and the least swing of any tap in the window (``swing_min``, half the
peak-to-peak of Q - Q_N). Its rows are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - row
     - points
     - bound
   * - ``chain_ratio_100p``
     - tt, 0.40 V, 0.1 nA, nominal devices
     - 0 wrong edges
   * - ``chain_ratio_mismatch``
     - tt, 0.40 V and ss, 0.30 V, 1 nA, 30 mismatch samples at each
     - 0 wrong edges in every sample

On the tree of commit ``a250bf7``, ``signoff sim signoff/stscl.toml divchain`` met both rows on
the extracted netlists: no wrong edge at tt, 0.1 nA (``swing_min`` 0.195 V) and none in any of
the 60 samples (``swing_min`` 0.155 to 0.228 V at tt and 0.140 to 0.223 V at ss). With
``--schematic`` the rows were met as well, and with ``--schematic --samples 100`` no sample of
the 100 at either corner made a wrong edge.

``analysis/divchain_check.py`` runs the bench's deck again with ngspice's own measures of each
tap's rising zeros, with no hysteresis, and holds the bench's edges of the same rank to them
within 0.01 input periods. At tt, 0.40 V, 1 nA on the extracted netlists of commit
``a250bf7`` it found 17, 8 and 4 edges of the three taps at exactly 2, 4 and 8 input periods
apart, each within 0.0001 input periods of the bench's. On the extracted ``stscl_div2`` of commit
``00efea5`` at 0.1 nA it found the divide-by-8 tap's zeros 0.28 to 0.49 input periods apart,
where the bench counted 128 wrong edges.
