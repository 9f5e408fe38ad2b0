DCO of weavelock_lo
===================

weavelock_lo runs from 2.0 to 4.0 GHz and needs a clock 90 degrees after its output clock at the DCO
frequency, so its DCO is a four-stage ring with two phases in each stage. Each stage is two inverters, one
for each phase, with a cross-coupled pair of smaller inverters between their outputs. The pair makes the
two phases of a stage switch together, so the ring runs differentially and its eight nodes sit 45 degrees
apart. Stage 0 takes its inputs crossed from stage 3, which makes the differential loop inverting. Band,
fine and proportional loads set the frequency as in the three-stage ``dco`` (doc/blocks/dco.rst), and the
cell carries the same code drivers. The cell is ``cells/dco_lo.sch`` with 286 transistors.

The schematic repeats one unit on each of the eight nodes, and the reason for each size is written
beside the device, as in the other cells.

Ports
-----

============  ====  ==========================================================================
Port          Dir   Function
============  ====  ==========================================================================
band[5:0]     in    band code, CMOS levels, 0 is the slowest (every band load on), 63 the fastest
fine[9:0]     in    fine code, CMOS levels, a higher code is faster
bb_up         in    BBPD decision, 1 takes the proportional load off (faster)
m1, m0        in    the logic's m code (0 for M = 2, 1 for M = 3, 2 for M = 4), selects the proportional unit
out           out   tap of ``ring0b`` for ``div_tspc2``, in phase with ``ring0``
outb          out   tap of ``ring0`` for the ``out_buffer`` and ``spine_stage`` of clk_out
out_q         out   tap of ``ring2b``, in phase with ``ring2``, spare (the bench loads it with wire only)
out_qb        out   tap of ``ring2`` for the ``out_buffer`` and ``spine_stage`` of clk_out_q
vdd, vss      io    supply
============  ====  ==========================================================================

The ring nodes are ``ring0`` to ``ring3`` (one phase) and ``ring0b`` to ``ring3b`` (the other). ``outb``
and ``out_qb`` go through the same chain of one tap, two out_buffer stages and the spine stage, so
clk_out follows ``ring0`` and clk_out_q follows ``ring2``, a quarter period later. The other four nodes
carry dummy taps of the same size, so every node sees the same load.

Ring and cross pairs
--------------------

Each phase of a stage is an LVT inverter of 144 NMOS and 180 PMOS fins at 40 nm, as in ``dco``, for
flicker. Eight nodes share the power that three share in ``dco``, so the inverters are smaller. The size
is a compromise between the top of the range and power. Band 63 at the slow corner must reach 4.2 GHz,
and the DCO must draw at most 6 mW at 4.0 GHz at typical. In hand runs with 128/160 fins and 80/100-fin
cross pairs, band 63 reached only 4.11 GHz at slow, and with 160/200 fins and 120/150-fin LVT cross pairs
the DCO drew 5.8 mW near 4.0 GHz at typical.

With both phases equal (the common mode), the twist at stage 0 drops out and each phase is a ring of four
inverters. Such a ring latches with stages 0 and 2 high and 1 and 3 low, and a noiseless transient started
there stays there. In silicon a supply ramp that lifts both phases together can put it there. In the
common mode the cross inverter of a node has its input on its own output, so it acts as a load that pulls
the node towards its trip point. The common-mode gain of a stage is then roughly the main inverter's
transconductance over the cross inverter's. When that gain is below 1 at the trip point, the four-stage
ring has only one common-mode solution (every node at the trip point), and from there the differential
mode grows.

The cross inverters are therefore large, 88 NMOS and 110 PMOS fins, and SLVT at 20 nm. SLVT gives more
transconductance near mid-supply for its capacitance than LVT, and a shorter device more for its
capacitance than a longer one, so this pair stops the latch with less slowing of the ring than the
LVT and 40 nm pairs we tried. The DC
transfer of one common-mode stage, built from the cell's own devices into ``ring0``, was swept at each
corner:

=====================================  ========  ========  ========
Main and cross inverters (fins)        typical   slow      fast
=====================================  ========  ========  ========
128/160, cross 64/80 LVT, 20 nm        1.27      1.22      1.32
128/160, cross 64/80 SLVT, 20 nm       0.97      0.96      1.02
144/180, cross 80/100 SLVT, 20 nm      0.87      0.87      0.92
144/180, cross 88/110 SLVT (the cell)  0.79      0.79      0.84    
=====================================  ========  ========  ========

The figure is the magnitude of the stage's gain at its trip point, and a gain above 1 is a latch (the
first row latches at 0.52 and 0.16 V at typical). The rows other than the cell's are hand runs of one
main and one cross inverter of those sizes. The dco bench prints it for the cell
(``common_mode_gain_nominal``), together with the number of common-mode solutions of the four-stage ring
(``common_mode_solutions_nominal``, 1 when the ring cannot latch), and both again as the worst under
threshold mismatch (``common_mode_gain`` and ``common_mode_solutions``).

Taps and quadrature
-------------------

The taps are 8/10-fin inverters at 20 nm on every node, as in ``dco``. A load on one stage alone delays
that stage, and a load that changes the frequency by x moves the lag from stage 0 to stage 2 by about
90x degrees. A band bit that holds 3% of the frequency would then cost almost 3 degrees against the
2-degree limit. So every load that can be split goes on all eight nodes in equal parts, and the small ones
sit on stages 1 and 3, or on both phases of one stage. A load spread evenly over stages 1 and 3 delays the
path from stage 0 to stage 2 by exactly a quarter of what it adds to the period, so the lag stays at 90
degrees.

Band bank
---------

A band unit is a PMOS pass device (SLVT, 20 nm) from the ring node to a load node, an NMOS gate capacitor
(SLVT, 40 nm) on the load node, and a 1-fin keeper, as in ``dco``. A band bit of 0 turns the load on. The
unit on one node is 16 pass fins and 88 load fins.

==========  ===================================  ======  ======  =============================
Bit         Nodes                                Pass    Load    Units on each node
==========  ===================================  ======  ======  =============================
5           all eight                            512     2816    32
4           all eight                            256     1408    16
3           all eight                            128     704     8
2           all eight                            64      352     4
1           ring1, ring1b, ring3, ring3b         64      352     4, the same pull as 2 on eight
0           ring1, ring1b, ring3, ring3b         32      176     2, the same pull as 1 on eight
==========  ===================================  ======  ======  =============================

The range must be wider than in ``dco``. Band 63 at the slow corner must reach 4.2 GHz and band 0 at the
fast corner must stay below 1.9 GHz, a ratio of 2.21 across the corners against 1.66 in ``dco``. The top
of the range is set by the ring's own capacitance and the off pass devices, and the bottom by the loads
behind them. The load has therefore 5.5 load fins for each pass fin (2.2 in ``dco``). An off pass device
hides its load, so more load fins lower band 0 without slowing band 63. A first unit of 20 pass and 44 load
fins gave band 0 at 2.46 GHz at fast.

Fine bank
---------

Each fine bit is a set of PMOS varactors (LVT, 20 nm) with their gates on ring nodes and their sources and
drains on the bit's drive node, and an inverter that drives that node. The LSB is 8 varactor fins, and a
driver has one fin for every 8 varactor fins. Bits 6 to 9 are spread over all eight nodes. Bits 0 to 4 sit
on both phases of stage 1 and bit 5 on both phases of stage 3, so the two stages carry 31 and 32 LSB. Each
drive node then sees two phases that move in opposite directions, and its ripple nearly cancels.

The fine span must exceed the band step by 3% at the most loaded band in use, which is the 2.0 GHz band at
the fast corner. A first cell with an LSB of 6 fins spanned only 3.6% at band 0 at typical (hand run), so the
LSB went to 8 fins, with which the 2.0 GHz overlap holds at every corner (below). The fine bank's off
capacitance is then a large part of band 63's load.

Proportional unit
-----------------

The proportional unit is a pair of NMOS varactors (SLVT, 40 nm, 12 fins each) on ``ring3`` and
``ring3b``, behind two inverters of 2 and 5 fins, as in ``dco``. With ``bb_up`` at 1 the drive node sits at
``vdd`` and the ring runs faster. beta grows with frequency, so the logic's ``m`` chooses extra units as in
``dco``:

======  ======================================================  ===================================
M       Units switched by ``bb_up``                             Effect
======  ======================================================  ===================================
2       the 12-fin pair, and a 5-fin pair (SLVT, 40 nm)         adds about 0.72 ps at typical
3       the 12-fin pair alone                                   the row's swing
4       the 12-fin pair, and a 3-fin pair (SLVT, 40 nm) in      takes back about 0.81 ps at typical
        antiphase
======  ======================================================  ===================================

The M = 2 pair sits on an OR of ``drive_bb``, ``m1`` and ``m0`` (a NOR and an inverter), and the M = 4 pair
on a NAND of ``drive_bb`` and ``m1``, as in ``dco``. At M = 3 both drive nodes stay at ``vdd``.

Code drivers
------------

The band bits have two inverters each (4/6 and 32/40 fins) and ``fine9`` and ``fine8`` a buffer (2/4 then
16/32 and 8/16 fins), with the sizes and reasons of ``dco``. Bits 0 and 1 of the band now load pairs of
nodes whose swings cancel, so their gate lines ripple less than in ``dco``.

Testbench
---------

``python3 -m weavelock.benches.dco --product weavelock_lo`` runs the same script as weavelock's dco bench,
given the cell (``dco_lo``), the targets (2.0, 3.0 and 4.0 GHz, ``m`` = M - 2) and the figures. The deck
drives the codes as the logic would (``spice.code_source``). ``out`` drives ``div_tspc2`` with 1.5 fF on
its output, and ``outb`` and ``out_qb`` each drive an ``out_buffer`` into a ``spine_stage`` (clk and clk_q).
The bench runs these decks:

================  ==============================================  ==============================================
Deck              Runs                                            Figures
================  ==============================================  ==============================================
ends_first        band 0 and band 62 at fine 0, fixed steps       range, and the pace of later runs
ends              band 0 and 62 at fine 1023, band 63 at both     range, band step at 63
targetsN          the block of bands around each target           the three overlap rows, power at 4.0 GHz
codes             bb_up at 0 and 1 at the 3.0 GHz code (16        proportional swing at 3.0 GHz, quadrature at
                  cycles, 2 ps steps), and 2 cycles at the 2.0    the three codes without mismatch
                  and 4.0 GHz codes
start             the three starts at the 3.0 GHz code, 24        ring_start
                  cycles each
quadrature_seedN  the clocks at the three codes, 2 cycles each,   quadrature_error, worst over the seeds
                  with the offsets of seed N on every device
common_mode       DC sweep of the common-mode stage of each of    common_mode_gain, common_mode_solutions
                  the eight nodes, without mismatch and with
                  each seed's offsets
================  ==============================================  ==============================================

No band run takes a step above 5 ps, because at the fast corner runs near band 0 with steps of 8 to 9 ps
aborted (doc/failures.rst). The quadrature figure is the mean lag of clk_q's rising edge behind clk's over
the measured cycles, in degrees of the period, less 90. A clk_q that led clk would read near 180.

The quadrature runs at the three codes are short. Each settles for two cycles and is then measured over two,
at 100 steps a cycle (5 ps at most). The lag settles within one cycle of the start, and in hand runs at
typical with seeds 1 and 2 these runs read within 0.06 degrees of four cycles after three settling ones.
At 50 steps a cycle the lag at 4.0 GHz moved by up to 0.3 degrees, so the step was kept. The count of two
is even because the divider's input load alternates with its state.

The three starts are the common-mode latch (stages 0 and 2 at ``vdd`` and 1 and 3 at 0 V, in both phases),
every ring node at 0 V, and every ring node at mid-supply. For these runs the deck holds a copy of the cell
whose ring nodes are ports. Switches of 1 ohm hold the eight nodes at their start levels for 200 ps, far
stiffer than the ring inverters (about 20 ohm), and the cycles count from the release. Simpler ways failed
(doc/failures.rst). With ``uic`` alone the nodes did not start at their ``.ic`` levels, and an operating
point forced by ``.ic`` at the latch state did not converge at fast.

Stage 0 is in the differential mode over a half cycle of ``ring0 - ring0b`` when that difference reaches
half the supply either way, so the two phases stand at opposite levels. The start is the zero crossing
after which every half cycle to the end of the run is of that kind, and the figure is its time in periods
of the settled ring. A run that never gets there reads 25, one more than its length, so the row fails.

The three starts are symmetric between the phases, and the circuit is nearly so. The differential mode
grows from the small asymmetry of the taps' loads (``div_tspc2`` on ``out``, out_buffer on ``outb``),
which silicon shares, and from the ring's own noise, which these runs lack. Because the common mode has
no other solution than the trip point, the ring leaves every start in under one cycle.

======================  =========================================================================
Figure                  Definition
======================  =========================================================================
overlap_XgY_pct         best overlap of two adjacent bands that both hold the target, in % of it
band_step_63_pct        step from band 62 to 63, the larger of fine 0 and fine 1023
f_band0_ghz             band 0 at fine 0, the bottom of the range
f_band63_ghz            band 63 at fine 1023, the top of the range
band_step_2g0_pct       step from the 2.0 GHz band to the next, at fine 0
fine_span_pct           fine 0 to 1023 at the 2.0 GHz band, where the bank is most loaded
fine_lsb_ppm            mean fine step at the 3.0 GHz band, in ppm of 3.0 GHz
band_step_3g0_lsb       fine codes between 3.0 GHz in its band and in the next band that holds it
power_mw                DCO supply power at the 4.0 GHz code, ``bb_up`` at 0, interpolated in period
prop_swing_3g0_ps       proportional swing, beta times 4 ns, at the 3.0 GHz code with m = 1
quadrature_XgY_*_deg    lag of clk_q behind clk less 90 degrees at the target's code: ``nominal``
                        without mismatch, and over the seeds ``worst`` (signed), ``mean`` and ``sigma``
quadrature_seedN_deg    the signed error of largest magnitude over the three codes, with seed N
quadrature_error_deg    the largest magnitude of them all
sigma_vt_v              threshold mismatch of each device, and ``mismatch_seeds`` the number of seeds
ring_start_NAME_cycles  cycles to the differential mode from the start NAME (latch, rail, equal)
ring_start_cycles       the largest of the three
common_mode_gain        largest magnitude of a node's common-mode gain at its trip point, over the
                        seeds and the run without mismatch (``common_mode_gain_nominal``)
common_mode_solutions   most common-mode DC solutions of the ring over the same, and
                        ``common_mode_solutions_nominal``
band_XgY, fine_XgY      codes of each target, as ``code_for`` picks them
======================  =========================================================================

Threshold mismatch
------------------

The quadrature row is judged under threshold mismatch, as the specification gives it: every device carries a
threshold offset of ``sigma_vt`` (20 mV at every corner), whatever its size. The bench takes ``sigma_vt``
from signoff's environment (``SIGNOFF_SIGMA_VT``), or for a hand run from the corner header. For each of six
fixed seeds (1 to 6) it draws a ``delvtrand`` for every device of the deck's cells (``dco_lo``,
``div_tspc2``, and both ``out_buffer`` and ``spine_stage`` chains) and runs copies of those cells with the
offsets, one deck a seed, at the three codes. ``quadrature_error_deg`` is the largest magnitude over the
seeds, the three codes and the runs without mismatch.

The common-mode check takes the same seeds' offsets for the ring's devices. Each of the eight nodes has its
own main and cross inverters, so one DC sweep holds the common-mode stage of every node, without mismatch
and for each seed. The solutions come from the eight transfers applied in turn around the loop (``ring0``
to ``ring3``, through the twist to ``ring0b`` and on to ``ring3b``). The cross inverter's input is tied to
its own node, as in the exact common mode. Under mismatch the two phases of a stage are not quite equal
there, so the check is close rather than exact.

Six seeds keep the added cost near 0.8 CPU minutes a corner, because each seed costs about as much as the
three runs at the codes. The bench's budget was already exceeded before the seeds (Measured figures).

Measured figures
----------------

The runs ``signoff sim signoff/weavelock_lo.toml dco --corner NAME`` at commit 21bfdb5 gave the figures
below, on the schematic, one thread each, on the AMD EPYC machine (the slow and fast runs side by side with
``--out`` folders of their own, and other benches running beside all three). Every row of the bench holds at
every corner except ``quadrature_error``, which misses under mismatch at all three (Quadrature under
mismatch, below).

=============================  ==================  ==================  ==================
Figure                         typical             slow                fast
=============================  ==================  ==================  ==================
overlap_2g0_pct (min 3)        4.83                6.67                4.03
overlap_3g0_pct (min 3)        8.15                10.74               6.80
overlap_4g0_pct (min 3)        10.97               12.39               9.82
f_band0_ghz                    1.356               1.004               1.745 (max 1.9)
f_band63_ghz                   6.234               4.400 (min 4.2)     8.739
band_step_63_pct               4.07                3.97                4.27
band_step_2g0_pct              1.79                2.24                1.52
fine_span_pct                  6.76                8.95                5.66
fine_lsb_ppm                   97.8                125.2               81.5
band_step_3g0_lsb              259.9               249.4               261.6
power_mw (max 6 at typical)    5.41                3.29                9.16
prop_swing_3g0_ps (2 to 3)     2.62                2.90                2.40
quadrature_2g0_nominal_deg     0.04                -0.29               0.05
quadrature_3g0_nominal_deg     0.07                -0.15               -0.01
quadrature_4g0_nominal_deg     -0.03               -0.16               -0.43
quadrature_2g0_worst_deg       5.74                -8.86               -7.24
quadrature_3g0_worst_deg       -7.58               -8.40               -6.70
quadrature_4g0_worst_deg       -6.62               -9.24               -9.48
quadrature_2g0 mean, sigma     -0.04, 4.56         -0.97, 5.87         0.14, 5.16
quadrature_3g0 mean, sigma     -0.67, 6.01         -1.04, 5.72         0.02, 4.45
quadrature_4g0 mean, sigma     -0.38, 5.45         -1.59, 6.23         -1.07, 6.09
quadrature_error_deg (max 2)   7.58                9.24                9.48
ring_start_latch_cycles        0.68                0.50                0.67
ring_start_rail_cycles         0.34                0.45                0.23
ring_start_equal_cycles        0.37                0.38                0.33
ring_start_cycles (max 20)     0.68                0.50                0.67
common_mode_gain_nominal       0.79                0.79                0.84
common_mode_gain               0.98                0.95                1.04
common_mode_solutions          1                   1                   1
2.0 GHz code (band, fine)      24, 426             39, 601             8, 489
3.0 GHz code                   42, 620             54, 577             30, 630
4.0 GHz code                   53, 438             63, 447             42, 604
band_runs                      48                  33                  44
devices                        286                 286                 286
CPU time, minutes              3.99                4.00                4.80
=============================  ==================  ==================  ==================

The CPU time is the bench's own ``cpu_minutes`` (its ngspice runs). The same typical command at b2b3d19,
before the seeds, took 3.77 CPU minutes with other benches beside it, and in the typical run above the six
seeds' decks took 50 s of the run's time, about 0.8 CPU minutes. On the Intel Xeon machine the bench took
8.05, 6.63 and 8.18 CPU minutes at e212043, already above the 15 minutes that the architecture's CI budget
gives it for three corners. The band, swing, start and nominal quadrature figures are those of e212043,
apart from the nominal quadrature at 2.0 and 4.0 GHz, which moved by about 0.01 degrees with the shorter
runs. The thinnest margins of the rows that hold are band 0 at fast (1.745 against 1.9 GHz), band 63 at slow
(4.400 against 4.2 GHz), the swing at slow (2.90 against 3.0 ps) and the power at typical (5.41 against 6
mW).

Under mismatch one node's common-mode gain reaches 1.04 at fast (seed by seed, the largest over the eight
nodes), but the ring keeps a single common-mode solution with every seed, because the gain around the loop
of eight stages stays below 1.

The swing at the other targets, each with its own ``m``, comes from hand runs of the bench's ``bb_up``
runs (16 cycles at 2 ps steps) at the codes above, on the same netlist. At typical the 12-fin pair alone
gives 1.74 ps at 2.0 GHz and 3.37 ps at 4.0 GHz.

==========================  ========  ========  ========
Proportional swing (ps)     typical   slow      fast
==========================  ========  ========  ========
2.0 GHz, M = 2 (m = 0)      2.46      2.83      2.19
3.0 GHz, M = 3 (m = 1)      2.62      2.90      2.40
4.0 GHz, M = 4 (m = 2)      2.56      2.70      2.38
==========================  ========  ========  ========

The schematic has changed since e212043 only in the text of its notes, and its netlist is the same.

Quadrature under mismatch
-------------------------

Without mismatch the lag of clk_q stays within 0.5 degrees of 90 at every code and corner, but with the
six seeds it misses the 2-degree limit everywhere, by up to 9.5 degrees at fast. The spread over the seeds
(4.5 to 6.2 degrees, one sigma) is far larger than the mean (-1.6 to 0.1 degrees). To find where it comes
from, we ran the bench's quadrature decks by hand at typical with the six seeds' offsets kept on one group
of devices and set to zero on the rest (``measure_quadrature`` with ``mismatch_offsets`` wrapped to do so,
with the quadrature runs of 21bfdb5):

===============================================  =================  =================  =================
Devices with offsets                             2.0 GHz            3.0 GHz            4.0 GHz
===============================================  =================  =================  =================
every device (the bench)                         5.74 (4.56)        -7.58 (6.01)       -6.62 (5.45)
dco_lo and div_tspc2                             -4.91 (4.06)       -7.01 (5.24)       -5.91 (4.51)
the ring's main and cross inverters alone        5.68 (3.57)        5.66 (3.55)        5.53 (3.35)
both out_buffer and spine_stage chains           -1.59 (1.12)       -2.42 (1.63)       -3.39 (2.14)
===============================================  =================  =================  =================

Each entry is the signed worst error over the seeds in degrees, with the standard deviation in parentheses.
The ring's inverters alone spread the lag by the same angle at every code, because the lag from stage 0 to
stage 2 is two stage delays and each stage's delay follows its own devices. The clock paths add a skew that
is nearly fixed in time, so its angle grows with frequency. A trim load on stages 1 and 3 moves the lag of
every seed alike, so it could correct only the mean, and it was not added. Under the specification's
mismatch each device carries the same ``sigma_vt`` whatever its fin count, so wider inverters do not help
either. The row stays open until the ring or the clock paths change.
