Dividers
========

The feedback path divides the DCO by 4M in three cells. ``div_tspc2`` halves the DCO tap, ``div_m`` divides
that by M (4, 5 or 6), and ``div_ms2`` halves again and hands out I and Q at 250 MHz. At 5.0 GHz with M = 5
the three run at 5.0 GHz, 2.5 GHz and 500 MHz at their inputs. None of them has a reset, so every state
they can wake up in must lead to the right division within a few cycles.

Every device is LVT at 20 nm. The cells hold 94 transistors (13, 57 and 24), and at 5.0 GHz they draw about
0.011 mW together, far inside their 3 mW share of the budget (architecture, Budgets).

div_tspc2
---------

A true single-phase clock (TSPC) flop with its output fed back to its input. Stage 1 holds ``a = not q``
while the clock is low, stage 2 precharges ``b`` and pulls it low at the rising edge if ``a`` is high, and
stage 3 sets ``q = not b`` while the clock is high. Because ``q`` changes at every rising edge, the output
never has to hold a high level across an edge, which is where a TSPC stage 3 dips.

The only clock is the DCO's buffered tap, and TSPC needs a clock with a real slope, so nothing else may
drive this cell. Two inverters after ``q`` drive the 14 clock gates of ``div_m``.

``q`` rises one stage later than it falls, because ``b`` has to fall first. Left alone, this makes the
output's high time short by about one stage delay (47.8% at 5 GHz, typical), and for M = 5 that error
reaches the output of ``div_m`` through its half-cycle latch. The sizes below move it to about 51.7%, which
puts the M = 5 duty within 0.2% of 50 at every corner.

======  =====  ======================================================
Stage   Fins   Reason
======  =====  ======================================================
1       P 2+2  two PMOS in series against 1 NMOS fin
        N 1
2       P 2    precharges ``b`` within half a 15 GHz cycle
        N 3+3  ``b`` falls early, so ``q`` rises early
3       P 3    speeds the late ``q`` edge
        N 1+1  slows the early ``q`` edge
buffer  2/3    NMOS stronger, again for the late edge
buffer  4/4    drives the ``div_m`` clock
======  =====  ======================================================

div_m
-----

Three TSPC flops (``q1``, ``q2``, ``q3``) form a twisted ring whose feedback into ``q1`` depends on the
code m = M - 4. ``q3`` copies ``q2``, and ``q2`` copies ``q1`` except in the states that only a power-up can
produce. The inputs of the flops are built into their first stages.

=====  ==============================  =========================================  ============
M      q1 next                         cycle of q1 q2 q3                          q2 high
=====  ==============================  =========================================  ============
4      not q2                          100, 110, 011, 001                         2 of 4
5      not (q2 or q3)                  000, 100, 110, 011, 001                    2 of 5
6      not q3                          000, 100, 110, 111, 011, 001               3 of 6
=====  ==============================  =========================================  ============

A plain three-flop Johnson counter for M = 6 can lock up in 010 and 101, where it divides by 2. The
input of ``q2`` is therefore ``q1 and (q2 or not q3)``, which equals ``q1`` in every state of the three
cycles above and sends 101 to 000. We checked every one of the eight states for every M by simulation, see
Start-up below. The code 11 is not used. It divides by 6 at 42% duty.

For M = 4 and 6 the output is ``q2`` delayed by half an input cycle in a TSPC latch that is open while the
clock is low (``q2_half``), inverted. For M = 5, ``q2`` is high for 2 of 5 cycles, and the output gate
takes ``q2 or q2_half``, which is high for 2.5 cycles. The output rises with ``q2_half`` falling and falls
with ``q2`` rising, two stages after a clock edge each. The dip that stage 3 of ``q2`` shows when it stays
high across an edge is covered by ``q2_half``, which is high at that moment. For M = 4 and 6 the output
follows ``q2_half`` alone, so that dip never reaches it.

``q2_half`` falls one stage later than it rises, which for M = 4 and 6 made the duty 49.6%. A 1-fin PMOS
pair in the latch's second stage slows the rise and brings it to 50.0%.

=======================  =====  ====================================================
Group                    Fins   Reason
=======================  =====  ====================================================
mode inverter            1/1    static level
flop inputs and flops    2      settle well inside a 7.5 GHz input cycle, with up to
                                four PMOS in series in the ``q1`` input for M = 4
complements q1b, q2b     1/1    drive two to four gates with half a cycle of slack
latch, first stage       2      ``half`` rises early, so ``q2_half`` falls early
latch, second stage      P 1    slow ``q2_half`` rise evens the M = 4 and 6 duty
                         N 2
output gate              2      drives the ``div_ms2`` input
=======================  =====  ====================================================

div_ms2
-------

Two static latches with clocked keepers. The master is open while the clock is high and stores
``master = not slave``, and ``i = not master``. The slave is open while the clock is low and stores
``slave = not i``, and ``q = not slave``. I therefore toggles after each rising input edge and Q copies it
after the falling edge, so Q lags I by the high time of the ``div_m`` output, which is a quarter of the I
period when that duty is 50%. The keepers hold the storage nodes through half periods of up to 2.8 ns
(band 0 of the slow corner with M = 6).

Each latch needs both clock phases. With ``clk`` from a second inverter, the two phases were one inverter
delay apart, which shifted the rising I and Q edges one way and the falling edges the other (skew from
+10.9 to +24.4 ps at 5 GHz, M = 5, typical). ``clk`` is now taken through a pass gate that is always on, whose
delay matches the ``clkb`` inverter, and the spread fell to 3.5 ps.

=====================  =====  =================================================
Group                  Fins   Reason
=====================  =====  =================================================
clkb inverter          1/1    four clock gates
clk pass gate          1/1    matches the inverter delay
latches and keepers    1      under 2 GHz at the input
I and Q drivers        2/2    samplers and, on I, the QFD harmonic guard
=====================  =====  =================================================

Start-up
--------

Every state of the three ``div_m`` flops was set with ``.ic`` for each M, with the other nodes starting
at 0 V, in a hand run at typical with the pulse drive described below. All 24 runs divide correctly after
at most three output cycles of ``div_m``. The slowest is the all-zero start with M = 4, and most runs are
right from the first or second cycle. With every divider node set at random (8 fixed seeds for each M), the
chain divided by 4M from the first or second I period on. The chain bench starts every divider node at 0 V.

Chain bench
-----------

``benches/chain.sp`` runs the DCO at bands 0 and 63 (fine code 512, ``bb_up`` low, every code and ``m``
through the 2.9 kohm of the logic's output cell at the typical Liberty) into the three dividers, for M =
4, 5 and 6. The DCO's second tap drives ``out_buffer`` and
``spine_stage``. I and Q drive the samplers, which are clocked by a 250 MHz pulse with 20 ps edges through
100 ohm and ``ref_buffer``. The QFD guard counter's clock on I is represented by a 2-fin inverter input, and
every net between blocks carries ``cwire``. Each band first gets a short run whose DCO period sets the step
(50 a cycle) and the length of its three runs, which start from ``uic`` with the ring's ``.ic``.

The row only needs each case to run long enough to count its division. The dividers are a small state
machine, so once they are on their cycle every I period holds the same number of DCO cycles, and one whole
I period shows whether the chain divides by 4M. A run therefore lasts 2.8 I periods: one to settle from
the all-zero start, up to half a period until the next I edge, one period to count, and the rest for a
chain that divides slow. With the ``div_m_mode_bit`` fault, M = 5 divides by 24, and that period still
fits, so the fault's ratio error is read rather than only a missing edge. Before commit 054f4d7 the runs
lasted 4.5 I periods.

The post script ``weavelock.benches.chain_post`` skips the first I period. Its window runs from the first I
edge after that, of either direction, to the next edge of the same direction. Over that window it compares
the I frequency with the DCO frequency divided by 4M. A case whose ratio is off by more than 0.1%, or which
shows no whole I period, counts as a divide error. A wrong count is at least one DCO cycle in 4M, at least
4%, so the 0.1% tolerance only has to cover the interpolation of the edges (0.015% at most in the typical
run). It also prints, over the same window, the ``div_m`` duty, the worst I/Q skew (the Q edge after each
I edge of the same direction, less a quarter of the I period) and the divider supply power.

Measured figures
----------------

Chain bench by ``signoff sim signoff/weavelock.toml chain --corner NAME`` at commit 054f4d7, schematic
netlists, one thread. The duty and skew cover all six cases, each over its one-period window. The 5.0 GHz
point lies between the two bands at every corner, and the duty error in picoseconds hardly changes between
them.

=================================  ========  ========  ========
Figure                             typical   slow      fast
=================================  ========  ========  ========
DCO at band 0, GHz                 2.915     2.139     3.732
DCO at band 63, GHz                9.739     6.862     13.729
divide_errors (max 0)              0         0         0
largest ratio error, %             0.014     0.008     0.019
div_m duty, M = 5, %               50.05     50.13     50.03
                                   50.13     50.19     50.08
div_m duty, all cases, %           49.94     49.98     49.97
                                   to 50.13  to 50.19  to 50.08
worst I/Q skew, ps (max 30)        5.8       8.6       5.0
divider power, band 63, M = 5, mW  0.022     0.015     0.035
CPU time of the bench, s           165       170       153
=================================  ========  ========  ========

The duty rows for M = 5 give band 0 above band 63. The divider power scales with frequency, and at 5.0 GHz
it comes to 0.011 mW at typical. The worst skew is band 0 with M = 5 at every corner. The same command at
36af14f, whose runs of 4.5 I periods gave three I periods to the window, read 6.0 ps there at typical and
took 237 CPU seconds, with other runs sharing the machine in both cases.

With the ``div_m_mode_bit`` fault applied to a scratch copy of 054f4d7, the same command at typical gave
four divide errors: ratio errors of -16.65 and -16.67% at bands 0 and 63 for M = 5 (a division by 24),
+19.98 and +19.99% for M = 6 (a division by 20), and none for M = 4.

Highest input frequency at which each cell still divides correctly, from hand runs outside CI. A pulse
with edges of 20 ps (a quarter period above 12.5 GHz) drives each cell through 100 ohm and an inverter, and
each cell is loaded by the cells after it. The grid steps are 1 to 4 GHz, so the true limits lie up to one
step higher.

=========================  ========  ========  ===========  ==========================
Cell                       typical   slow      fast         needed at its input
=========================  ========  ========  ===========  ==========================
div_tspc2, GHz             32        24        40 or more   15.1 (1.1 times band 63,
                                                            fast)
div_m, worst M, GHz        18        12        24 or more   7.5
div_ms2, GHz               16        12        20           1.9
=========================  ========  ========  ===========  ==========================

``div_tspc2`` also divides correctly at 1 GHz at the slow corner, below band 0 there.

With the wire loads doubled (``cwire`` 0.3 fF, hand runs of the chain deck and its post script), there is
no divide error at the slow and fast corners, the ``div_m`` duty stays within 49.93 to 50.22% and the worst
I/Q skew is 9.0 ps (slow).

The chain deck was also run by hand at the two crossings of the specification's ranges, slow and cold (SS,
0.665 V, -40 C) and fast and hot at low supply (FF, 0.665 V, 125 C). The DCO then spans 2.710 to 8.218 GHz
and 2.706 to 10.019 GHz. Neither shows a divide error, the ``div_m`` duty stays within 49.94 to 50.16%, and
the worst I/Q skew is 5.2 ps.

Model parameters
----------------

``weavelock/model/blocks_path.py`` measures the divider chain for the phase-domain model at every corner. A
source with 20 ps edges drives the ``div_tspc2`` input through 100 ohm at 4M times 250 MHz, in place of the
DCO, and the chain is loaded as in the loop: ``div_ms2`` drives the samplers and a 2-fin inverter for the
QFD guard input, and every net between blocks carries ``cwire``. The reference is held low, so the
samplers load I without kicking it back. The dividers start from ``q1 q2 q3`` = 110, which lies on the cycle
of every M, the first I period is skipped, and every I half period after it must last 2M input periods, or
the run fails.

The divider delay runs from a rising edge at the ``div_tspc2`` input to the I edge that it makes at the
samplers' input, both taken half way. Each I edge is traced back to the rising ``div_m`` edge before it, the
falling ``div_tspc2`` edge before that (the half-cycle latch opens while its clock is low) and the rising
input edge before that. The model takes the mean over the rising and falling I edges of the run. A falling
I edge comes later than a rising one, by the amount given in the last three rows.

=============================  =======  =======  =======
Divider delay, ps              typical  slow     fast
=============================  =======  =======  =======
M = 4, 4.0 GHz                 89.14    119.26   69.08
M = 5, 5.0 GHz                 91.87    123.52   70.76
M = 6, 6.0 GHz                 88.55    118.85   67.95
div_tspc2 at M = 5             31.65    40.44    25.81
div_m at M = 5                 23.87    32.73    17.96
div_ms2 at M = 5               36.35    50.34    26.99
falling less rising, M = 4     4.03     6.73     2.73
falling less rising, M = 5     3.29     5.71     1.77
falling less rising, M = 6     3.88     6.65     2.42
=============================  =======  =======  =======

The I/Q skew is the Q edge less a quarter of the I period after each I edge of the same direction, at the
outputs of ``div_ms2`` with M = 5 at 5.0 GHz. The model takes the larger in magnitude.

=============================  =======  =======  =======
I/Q skew, ps                   typical  slow     fast
=============================  =======  =======  =======
rising edges                   3.63     5.21     1.84
falling edges                  0.51     1.07     -0.21
=============================  =======  =======  =======

These are from the schematic, in the hand runs of ``measure()`` listed in detectors.rst (Model parameters).
The skew at 5.0 GHz lies inside the 6.3, 7.3 and 5.3 ps that the chain bench finds at bands 0 and 63.

Random jitter estimates
~~~~~~~~~~~~~~~~~~~~~~~

The model also needs the random jitter that each block adds to the edges it passes on, and we estimate it
from the devices' noise in ``.noise``. ngspice finds no operating point for the TSPC flops' dynamic nodes
(a noise deck that held the whole QFD gave up after five minutes), so each stage is cut out of the deck
whose transient it comes from. The stage is every device joined to its output through drains and sources,
with the gates that its nets drive and the capacitors on its nets. Every other net is held by a source at
its level in the transient at the moment the output crosses half way. The stage's data input is then swept
until the output sits half way, and clocked stages keep their clock at its level just after the edge. The
output noise, integrated from 10 kHz to 1 THz, divided by the slope of the output edge in the transient
(30 to 70%, the slower edge where both directions are on the path), gives an rms time error per edge.
Stages on one path add in quadrature. The noise runs use the Sparse solver, because KLU does not run
``.noise``.

These are estimates from simulated device noise. Held half way, a stage keeps its full small-signal gain,
and its output pole (0.6 to 4.5 GHz at typical) then sets the band, while a real edge passes through that
region in a few picoseconds. The figures therefore overstate the noise that one edge collects. Flicker noise
is included from 10 kHz, and the model treats it as if it were white from edge to edge.

For the dividers the stages are those on the path of an I edge: the ``q`` stage, the ``qb`` inverter and the
output inverter of ``div_tspc2``, the ``half`` and ``q2_half`` latch stages and the output gate of
``div_m`` (which also drives ``div_ms2``'s clock pass gate), and the ``clkb`` inverter, the master latch and
the I driver of ``div_ms2``. The slopes come from the M = 5 chain. The DCO, the precharged ``b`` node of
``div_tspc2`` and the source resistance are left out.

=============================  =======  =======  =======  ====================
Stage, fs rms per I edge       typical  slow     fast     slope at typical,
                                                          mV/ps
=============================  =======  =======  =======  ====================
div_tspc2 q                    354      516      246      27.7
div_tspc2 qb                   223      343      153      45.1
div_tspc2 out                  112      157      71       59.9
div_m half                     220      305      171      54.4
div_m q2_half                  169      205      137      68.0
div_m out                      348      554      212      27.2
div_ms2 clkb                   255      379      178      52.8
div_ms2 master                 573      849      405      19.3
div_ms2 i                      247      399      164      30.4
dividers, per I edge           916      1369     636
=============================  =======  =======  =======  ====================

The master latch contributes most, because its output swings slowest (19 mV/ps at typical).

Open points
-----------

- The QFD guard counter on I is represented by an inverter input, not by the QFD cell.
- The top-frequency runs load ``div_ms2`` with inverter inputs in place of the samplers.
- Duty and skew are measured at bands 0 and 63, not at the band nearest 5.0 GHz.
- The mismatch of the latches and of the ``div_m`` output gate has not been run, and adds to the I/Q skew.
