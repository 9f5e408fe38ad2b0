Detectors
=========

Both detectors work from one pair of samples. The ``samplers`` cell takes I and Q on the rising reference
edge, the ``bbpd`` cell turns the two samples into the early/late decision ``bb_up``, and the ``qfd`` cell
compares them with the samples of the previous cycle to steer the band search through ``qfd_up`` and
``qfd_dn``. All three outputs are retimed on the falling reference edge, so the logic, which runs on the
rising edge, always finds them settled.

The samplers hold 54 transistors and the BBPD 19 (the QFD's count is in its own section), and none of the
three cells has a capacitor. They draw 2.4 to 2.6 uW at 250 MHz (qfd bench at commit 1478ea9, the three cells and
their load inverters, Measured figures), far inside the 1 mW that the budget gives them together with the reference buffer
(architecture, Budgets).

Signs and quadrants
-------------------

We write the frequency error as x = f_feedback / f_target - 1, so x > 0 means the feedback runs fast. Q lags I
by a quarter period. At the sampling instant the feedback has a phase theta (in cycles, 0 at the rising edge
of I), and the samples ``(i_s, q_s)`` fall in one of four quadrants:

==========  ============  ============================================
theta       i_s q_s       note
==========  ============  ============================================
0 to 1/4    1 0           just after the rising edge of I
1/4 to 1/2  1 1
1/2 to 3/4  0 1           just after the falling edge of I
3/4 to 1    0 0
==========  ============  ============================================

A fast feedback moves theta forward, so the quadrant steps 10, 11, 01, 00, 10. A slow feedback steps
10, 00, 01, 11, 10. Drawn with ``q_s`` on the horizontal axis and ``i_s`` on the vertical axis, the slow
sequence turns counter-clockwise, and it must raise ``qfd_up`` (feedback slow, count the band up). The fast
sequence turns clockwise and raises ``qfd_dn``.

In lock the reference edge sits on an I edge while Q is mid-level. A late feedback has theta just below 0
(samples 00) or just below 1/2 (samples 11), so ``bb_up = XNOR(i_s, q_s)`` is 1 on both I edges, and 0
when the feedback is early (samples 10 or 01). This is the Alexander rule with Q as the data sample.

Samplers
--------

Each channel is a sense-amplifier flop. A StrongARM sense amplifier evaluates on the rising reference edge,
and a small latch holds its decision as ``i_s`` (or ``q_s``) through the low half of the cycle.

The sense amplifier compares full-swing complementary copies of the input, not the input against a
mid-rail reference. The copies come from a small split: one inverter pair gives the true side, and an
always-on transmission gate followed by one inverter gives the complement with the same delay. A
single-ended amplifier against a reference at the inverter threshold sampled 12 to 24 ps late, because
the reference side of the pair sat at threshold and discharged slowly.

The split puts two gate delays between I and the pair, while the reference used to reach the tails
directly. With I from div_ms2 the samplers therefore decided 2.5 to 5.8 ps before the reference edge,
more at the slow corner than at the fast one, and the loop locked early by as much. The tails now take
their clock (``clk_d``) through an always-on 3-fin transmission gate shared by both channels. It delays the
clock by about as much as the split delays the data, and both delays come from transistor resistance, so
they track over the corners. The precharge devices stay on ``ref`` and release a few picoseconds before the
tails turn on, which does no harm. The first inverters of the split have 2-fin NMOS, because with I from
div_ms2 the 1-fin NMOS made the rising I edge read 1.4 ps earlier than the falling one (2.9 ps at slow).

An always-on NMOS joins the two drains of the input pair. When I moves after the decision has started, the
losing side would otherwise keep its output half way between the rails (it was seen at 0.3 V and 0.6 V);
the extra device gives that side a path to ground through the other input, so the outputs always reach
the rails.

The latch is a keeper pair of cross-coupled inverters with a 2-fin PMOS on each side. When ``set_i``
falls, its PMOS pulls ``i_s`` up against the keeper's 1-fin, 40 nm NMOS, which it overpowers by about four
to one, and the keeper follows. It has two devices fewer per channel than the NAND latch it replaces, and
each sense-amplifier output drives one PMOS gate whatever the latch holds.

================  =========  =====  ============================================================
Device            P/N fins   l      Reason
================  =========  =====  ============================================================
split gate        1/1        40 nm  delays the complement as much as the first inverter
split inverters   2/2        20 nm  equal fins put both I edges at the same point with I from div_ms2
driver            2/2        20 nm  drives the 3-fin input
clock gate        3/3        20 nm  shared, delays the tails' clock as much as the split delays I
tail              4          20 nm  fast regeneration
input pair        3          20 nm  gain against kickback and offset
cross pair        1/2        20 nm  regeneration
precharge         1          20 nm  four devices, at the outputs and at the pair
pair short        1          20 nm  always on, keeps the losing output at ground
latch set, reset  2 (P)      20 nm  overpowers the keeper's NMOS by about four to one
latch keeper      1/1        20/40  holds the decision, the 40 nm NMOS is the weak side
================  =========  =====  ============================================================

All sampler devices are LVT. Both channels are built and sized alike, so the two sampling points match.
The cell holds 54 transistors, 26 in each channel and the shared clock gate.

The table gives the sampling point without mismatch: the I crossing at the samplers' input at which
``bb_up`` flips, less the reference crossing at their clock input. A positive value means the samplers
decide slightly after the reference crossing. The first two columns come from the model bench's own
measurement (``sampler_offsets`` in weavelock/model/blocks_path.py, the reference through ref_buffer, I and
Q through div_ms2, the BBPD and QFD as loads), run by hand on the schematic at each corner and recorded
at commit c6962ba. The typical pair was also measured on the netlists of that working tree
(runs/bbpd/sampler_offsets_typical), with the same result. The last column is the same measurement before the clock gate was added (Model
parameters).

==========  ===========  ============  =====================
Corner      I rising     I falling     before (rising, falling)
==========  ===========  ============  =====================
typical     +0.46 ps     -0.23 ps      -3.83, -2.47 ps
slow        +0.52 ps     -0.11 ps      -5.75, -2.81 ps
fast        +0.39 ps     -0.34 ps      -2.73, -1.97 ps
==========  ===========  ============  =====================

BBPD
----

The XNOR of the two samples is built into the first stage of a TSPC flop that captures on the falling
reference edge, half a cycle after the samples. The flop is the dual of the usual rising-edge TSPC, with
the clocked NMOS in the first stage and PMOS-evaluated second and third stages, so it runs from ``ref``
itself and needs no clock inverter. While ``ref`` is high the first stage drives ``x`` high for XOR and low
for XNOR. Its pull-down has the ``i_s``, ``q_s`` series pair in parallel with an NMOS on ``nor``, the NOR of
the two samples, and its pull-up has the ``i_s``, ``q_s`` parallel pair in series with a PMOS on ``nor``.
The NOR gate stands in for both sample complements, and ``i_s`` and ``q_s`` drive the same stacks, so
neither sample path is faster than the other. When ``ref`` falls, the second stage (precharged low) takes
``y = XNOR``, and the third stage holds ``late_n`` until the next falling edge. An output inverter drives
the DCO's proportional-unit driver and the logic with a static level. The thesis uses the Alexander
detector the same way, as an early/late counter input (section 6.6).

==============  =======  ==========  ==============================================================
Group           Devices  Fins, type  Reason
==============  =======  ==========  ==============================================================
NOR             4        1, RVT      one gate in place of two sample inverters
first stage     7        1, RVT      XNOR in the flop's input stage, same stack for both samples
second stage    3        1, RVT      precharged low while ``ref`` is high
third stage     3        1, RVT      holds ``late_n`` while ``ref`` is high
output          2        2, LVT      static drive for the proportional driver and the logic
==============  =======  ==========  ==============================================================

The flop has 2 ns to settle, so one fin is enough, and RVT leaks little enough to hold the dynamic nodes
at 125 C. The cell holds 19 transistors, four fewer than the earlier rising-edge flop with its clock
inverter and two sample inverters.

Static phase error bench
^^^^^^^^^^^^^^^^^^^^^^^^

``python3 -m weavelock.benches.bbpd`` (bench ``bbpd``) finds the I crossing at which ``bb_up`` flips, on
both I edges, for the samplers and the BBPD without mismatch and with each of 20 mismatch seeds. Each seed
is an integer from 1 to 20 given to numpy's ``default_rng``, which draws one ``delvtrand`` from a normal
distribution of the corner's ``sigma_vt`` (``SIGNOFF_SIGMA_VT``, 20 mV) for every device of the two
cells. On this kit a positive ``delvtrand`` lowers the threshold magnitude of both device types. A
one-device check at 0.7 V gate drive found +50 mV to raise the current by 10.6% (NMOS) and 11.0% (PMOS).

The reference comes through ref_buffer, and I and Q through copies of div_ms2's output inverters whose
inputs are stepped through 100 ohm. The samples drive the gates of the QFD's input devices, I and the
reference drive the QFD's and div_ms2's gates on them, and ``bb_up`` drives the DCO's 2/2 inverter. Every
port net carries its wire load.

Each reference cycle takes one decision, a rising I edge with Q low in the odd cycles and a falling one
with Q high in the even cycles, and each cycle has its own I shift. A cycle costs about 0.75 CPU seconds
at slow, most of it at the reference edges and the Q edge, so the bench's time is its number of decisions.
Each cycle stays a whole reference period, because near the flip the samplers' precharge and regeneration
time set the decision, and a run ends 0.35 ns after its last decision is retimed.
A short run of the copy without mismatch centres each edge's bracket at 3.2 ps either side of the point
where I meets the reference. Every pass then runs each unresolved copy for six cycles, trying three shifts
per edge spread evenly over its bracket, which cuts the bracket to a quarter. When all three decisions of
a pass fall on one side, the next pass searches the 1.6 ps beyond them, and twice as far at each further
one-sided pass. The offset on each edge is the mean of the two bounding decisions, each measured as the I
crossing at the samplers' input less the reference crossing at their clock input.

Only the worst flip sets the row, so the seeds are not all searched to the same resolution. Every flip is
first bracketed to 0.4 ps, which takes two passes for a flip within 2.8 ps of the copy without mismatch.
A flip then goes on to 0.1 ps when the bound of its bracket farther from zero reaches the largest nearer
bound of any flip, because only those can be the worst. This repeats until every such flip is fine, so
``offset_ps`` keeps the resolution of 0.1 ps. The copy without mismatch is always searched to 0.1 ps. At
slow the bench ran 52 six-cycle runs, against 77 when every flip was searched to 0.1 ps.

Near the flip, two decisions 0.1 ps apart can come out in the wrong order, because each cycle starts from
the state the previous decision left (seen once in the first slow run). An inversion of up to 0.25 ps
therefore counts as the flip itself, and the I crossings of the bounding decisions may differ by the
bracket plus 0.2 ps. The bench stops with a reason when a run fails, a decision is unresolved, the
decisions invert by more than that, or the flips are not found in nine passes.

The bench prints the pair of each seed (``seed_N_rise_ps``, ``seed_N_fall_ps``), the pair without
mismatch (``offset_nominal_rise_ps``, ``offset_nominal_fall_ps``), the signed worst offset, and
``offset_ps``, the largest magnitude over seeds and edges, which the static phase error row holds to 6 ps
at the slow corner. A seed's pair is good to 0.05 ps where it was searched to 0.1 ps, and to 0.2 ps
elsewhere.

All figures are from the schematic, in the runs ``signoff sim signoff/weavelock.toml bbpd --corner NAME``
at commit 680ea17. The CPU time is user plus system time of the whole command, on a machine shared with
other runs. The static phase error row is met at slow with 2.6 ps to spare.

==========================  =======  ======  ======  ==================
Figure                      typical  slow    fast    Limit
==========================  =======  ======  ======  ==================
offset_nominal_rise_ps      +0.75    +0.61   +0.62
offset_nominal_fall_ps      +0.45    +1.06   -0.04
offset_worst_signed_ps      +2.16    +3.37   +1.63
offset_ps                   2.16     3.37    1.63    at most 6 at slow
six-cycle runs              47       52      48
CPU time, s                 174      201     244
==========================  =======  ======  ======  ==================

The same command at 36af14f, which searched every flip to 0.1 ps, ran 77 six-cycle runs at slow, took
333 CPU seconds and read 3.34 ps for the same flip. The figures without mismatch are the same to 0.01 ps,
and the worst flips move by at most 0.03 ps, because the bounding decisions are not the same ones.

The worst case at slow is seed 1 on the falling edge, and at typical and fast seed 16 and seed 7 on the
rising edge. At slow the seeds move the flip by up to 3 ps either way from the copy without mismatch,
and most of them land after the reference edge, as that copy does. Without mismatch the bench reads the flip up to 1.2 ps later than the model bench's
measurement in the sampler table (falling I at slow). The bench's I edge comes from div_ms2's output
inverter driven by a 20 ps ramp, not from the divider's latch, and its decisions follow each other in
a different order. We have not separated the two causes.

QFD
---

The QFD follows the wide-range digital quadricorrelator of "Low power mm-wave transmitter architecture
with on-chip resonator / All digital Phase Locked Loop (PLL)" (chapter 6, sections 6.4 and 6.5), with the
samplers as its mixers and low-pass filters and a clocked one-cycle delay as its differentiator.

Classifier. Two TSPC flops on the rising reference edge keep the previous samples (``ip_n``, ``qp_n``,
inverted, with their complements). Two 4:1 transmission-gate multiplexers, selected by the present
samples, pick the previous-sample bit that marks a slow step into the present quadrant and the one that
marks a fast step. They pass it inverted (``slow_n``, ``fast_n``), because every gate that reads them is a
NAND or NOR of complements:

=======  ==================  ==================  ===============
present  slow from           fast from           double from
=======  ==================  ==================  ===============
10       11                  00                  01
11       01                  10                  00
01       00                  11                  10
00       10                  01                  11
=======  ==================  ==================  ===============

The multiplexer for ``slow_n`` passes the previous-sample bit that is low for both the slow and the double
predecessor, and the one for ``fast_n`` likewise. A double step (say 01 to 10) therefore pulls both low, so
``slow_n`` and ``fast_n`` both low is the double-step detector. This is where both of the thesis's outputs
fire, and its delay element, which widens the up pulse, becomes a hold here.

Hold. A double step or the guard drives ``trig`` high, through one OAI22 of ``slow_n``, ``fast_n``, ``c2``
and ``c1``, and ``trig`` sets a two-flop counter to 11. The counter is clocked by ``w0``, the reference
divided by two, and steps 11, 10, 00, 01 and stays at 01. While it is away from 01, ``qfd_up`` is forced high
and ``qfd_dn`` is held low. A double step therefore gives up for 6 or 7 cycles (the cycle of the step and 5
or 6 more, depending on the phase of ``w0``), and a new trigger restarts the count. Why the hold is not
longer is explained under Onset above +25% below.

Harmonic guard. A 3-bit ripple counter counts I rising edges. The divide-by-8 window counter (``w0`` to
``w2``, on the falling reference edge) holds it at 111 while ``w2`` is high, for four reference cycles in
eight, and lets it count down for the other four. After six edges ``c2`` and ``c1`` are both low, which
drives ``trig`` directly, with no flop in between. The guard stays up from the 6th edge until the counter
rolls over on the 8th or the window closes. A window of four cycles holds 4(1 + x) edges, rounded either
way, so the guard fires in every window from +50% and never at or below +25%. In between it fires in some
windows, which only adds up pulses where up is right. At the top of the DCO range (I at about 2.7 times
the reference) the count reaches 6 in a little over two cycles and the guard then stands for two I periods
(1.5 ns), so it sets the hold in every window. The guard feeds ``trig``, so it brings the same hold.

Retiming. Two TSPC flops on the falling reference edge take up (slow, or the hold) and down (fast and no
hold) in their first stages, as a NAND3 of ``slow_n``, ``h1_n`` and ``h2`` and a NOR3 of ``fast_n``, ``h1``
and ``h2_n``. Their third stages drive ``qfd_up`` and ``qfd_dn`` directly. The outputs are dynamic while
the reference is high, which is after the logic has taken them on the rising edge, and they move by
about 25 mV there (clock feedthrough).

============================  =======  ==========================================================
Group                         Devices  Notes
============================  =======  ==========================================================
clock and sample complements  6        ``refb``, ``i_n``, ``q_n``
previous samples              22       two TSPC flops and two inverters
slow_n and fast_n             24       transmission gates
hold trigger                  8        OAI22
window counter                27       three TSPC toggle flops, ``w2`` is the guard's clear
hold counter                  28       two TSPC flops with set, two inverters
retiming                      26       two TSPC flops with logic in the first stage
I edge counter                33       three TSPC flops with set
============================  =======  ==========================================================

Every QFD device is one fin, RVT, at 20 nm. One fin is enough because the logic has 2 ns to settle. The
retiming outputs now drive the 2-fin load inverter without a buffer, and they cross half way at most 49 ps after the
falling reference edge at typical and 69 ps at slow, with 10 to 90% edges of 28 ps and 43 ps
(qfd bench, all points). RVT leaks little enough to hold the TSPC's dynamic nodes for the 2 ns half cycle
at 125 C.

The cell held 206 devices before this version. The guard flop, the 4th counter bit, the NOR3 that cleared
the window in one cycle of eight, the inverter after ``trig`` and the two output inverters are gone. The
plan allowed about 150. Getting there needs the hold counter and the window counter to share flops, which
the hold's restart at any cycle prevents, or a classifier with fewer complements.

Onset above +25%
^^^^^^^^^^^^^^^^

Just above +25% the feedback steps one quadrant clockwise every cycle, which counts down. At x = 0.25 + d
a double step comes every 1/(4d) cycles and brings a hold of H cycles of up, so the long-run net is up only
when 8dH > 1. For the hold of 6.5 cycles on average that means d above 1.9%. A short window that starts
just after a double step reads down even where the long-run net is up, so each onset point runs over two
double-step periods from four start phases. ``make qfd-onset`` runs these points by hand, outside CI, at
the three corners and prints ``up_onset_pct``, the lowest error from which every tested point up to +30%
reads up from every phase.

=================  ================  ================  ================
Error, cycles      typical           slow              fast
=================  ================  ================  ================
+27%, 25           4, -2, 0, 0       4, -2, 0, 0       4, -2, 0, 0
+28%, 17           6, 4, 6, 8        0, 4, 6, 8        6, 4, 6, 8
+29%, 13           4, 6, 10, 14      4, 6, 10, 14      6, 6, 10, 14
+30%, 14           7, 11             7, 11             7, 11
onset              28%               29%               28%
=================  ================  ================  ================

The first column gives the error and the cycles counted, and each entry lists the nets of the start
phases (``_a`` to ``_d``, or ``_a`` and ``_b`` at +30%). The nets are from the schematic, in the run of
``make qfd-onset`` at commit ac007d8, at the bench's step, three points at a time. They are the same as in
the bench's runs before the onset points left it, and the run took 8.13, 8.01 and 9.83 CPU minutes at
typical, slow and fast.

The I/Q skew bounds the hold from the other side. With a skew of e degrees, double steps begin at
25(1 - e/90)%, and a hold longer than about 45/e cycles turns the +25% point up. The chain bench's worst
skew of 7.3 ps (0.66 degrees at 250 MHz) allows about 68 cycles. Clocking the hold counter from ``w2``
instead of ``w0`` holds for 18 to 25 cycles with no extra device. An early typical run of the qfd bench
with that hold, and with the window starting one cycle sooner than now, was stopped after its +26% points,
which read up from all four phases (nets 1, 19, 21 and 45).
The logic does not take that hold yet. TRACK ignores the QFD only for its first 8 cycles
(``TRACK_QFD_BLANK``), so after a preset start the rest of a long hold counts into the net and the loop
drops out of lock (logic bench, ``startup_hold_typical``). The hold stays on ``w0`` until that blank
covers about 27 cycles, and the onset stands on the pending list (``qfd_onset``).

Testbench
---------

``python3 -m weavelock.benches.qfd`` (bench ``qfd``) runs the three cells together. The 250 MHz reference and
I and Q at 250 MHz (1 + x), in exact quadrature, each come from a pulse source with 20 ps edges through
100 ohm. The samplers feed the BBPD and the QFD, and each output drives a 2-fin inverter standing for the
proportional driver and the logic inputs. Every net of the bench, like every net inside the cells, carries a
wire load of ``{cnet}``.

Each point starts as after a quiet stretch: the samples and the previous samples hold what the first
reference edge will find, the hold is idle, the window counter is two falling edges before its window
opens (state 101), the edge counter is set and the retiming flops are low. ngspice finds no operating point
for the dynamic nodes, so the run starts from these levels with ``uic``. Flops whose clock starts low start
with their second stage precharged. The outputs are sampled on every rising reference edge from the third
on, and the net count is the number of cycles with ``qfd_up`` high less the number with ``qfd_dn`` high.

====================  =====================================================================
Row                   Figure
====================  =====================================================================
qfd_sign              ``sign_net_min``, the least net count in the right direction over
                      x = +-2, 5, 10, 15, 20 and 25%, I at 45 degrees at the first sample.
                      The right direction is up for x < 0 and down for x > 0, so the figure
                      is the least of -sign(x) net.
qfd_far               ``far_net_up_min``, the least net count over x = -60, -50, -40, -30, +30,
                      +40, +50, +75, +100, +125 and +150%, with I at 10 degrees (``_a``) at the
                      first sample, and at 135 degrees (``_b``) as well where the start phase
                      can change the count. Up is right on both sides of the range: below
                      -25% the feedback is slow, and above +30% the search must climb and wrap.
====================  =====================================================================

The bench also prints each point's net (``net_p2``, ``net_m30_a``, ...; up less down, not corrected for
sign), the mean supply power of the three cells and their load inverters, and the CPU minutes of its
ngspice runs. Under signoff it runs one point at a time.

Windows and start phases
^^^^^^^^^^^^^^^^^^^^^^^^

The small errors run long enough for two quadrant steps from any phase and one more cycle (3 cycles at
25%). At 2% and 5% such a window ends in a run of quiet readings, so from 45 degrees the run stops one
reading after the last step that the full window holds. That gives 19 cycles in place of 26 at 2% and 8
in place of 11 at 5%, and every sign point counts the same steps as over the full window.

The sampled phase of I moves by 4x quadrants a cycle, so each far point steps by the two whole numbers of
quadrants around 4x modulo 4. A step of one quadrant forward is fast (down), two is a
double step (hold, up), three is one back (slow, up), and none gives nothing. That sets the far windows
and phases:

==============================  ===========  ===============  ======  ======
x                               Steps        Up from          Cycles  Phases
==============================  ===========  ===============  ======  ======
-50, -40, -30, +50, +75, +150%  2 and 3      every cycle      8       _a
-60, +40%                       1 and 2,     at least every   8       _a, _b
                                double 60%   other cycle
+30%                            1 and 2,     every fifth      14      _a, _b
                                double 20%   cycle
+100, +125%                     0 or 1       the guard's      14      _a, _b
                                             hold only
==============================  ===========  ===============  ======  ======

Where every step is slow or double, every cycle reads up whatever the start phase, so those points run
from ``_a`` alone. We checked that at the slow corner with ``SIGNOFF_CORNER=slow python3 -m
weavelock.benches.qfd --grid sweep --workers 2`` at commit 981a78d, which runs the six points from 135,
32.5, 55 and 77.5 degrees as well (at reltol = 3e-3, six of them again at the default trtol). All 24 runs
read 9, as ``_a`` does over its 8 cycles. Everywhere else the phase sets where the double steps or the
guard's windows fall, and the two phases have given different nets (+30%: 7 and 11, -60% and +40%: 13 and
15 over 14 cycles at commit 36af14f, +100% at fast: 8 and 10 in an earlier run), so both stay.

Phase ``_a`` starts just after the rising edge of I rather than on it. With I at 0 degrees, the exact ratios
of +-50% and +150% put every sample right on an edge of I for the whole run, and each reading of I is then
decided by a fraction of a picosecond of sampler offset, mismatch or step error. A sampler that reads I the
same on both edges turns every double step into a slow and a fast single step. Runs at 0 degrees gave nets
of 1 to 7 at +-50% (typical and slow), and -1 with an earlier sampler whose rising and falling sampling
points were 1.8 ps apart. In the loop this case needs a frequency error exact to about 1e-5 and a phase held
within a picosecond, so the band search does not dwell there.

8 cycles are one guard window and hold at least four slow or double steps. +30%, +100% and +125% keep 14,
because their first up can come 5 cycles after the start (the +30% ``_a`` run reads down for its first
four cycles).

The onset points between +25% and +30% are not part of the bench under signoff. ``make qfd-onset`` runs
them by hand at the three corners (``--grid onset``), in runs/qfd-onset/<corner>, and prints each
point's net and ``up_onset_pct`` (Onset above +25%).

Time step
^^^^^^^^^

Every run uses trap integration with a 100 ps maximum step, a charge tolerance of 1e-17 C and trtol = 20,
and it ends 50 ps after the reference edge of its last reading. With the default charge tolerance the step
outruns the TSPC stack nodes and ngspice stops with "timestep too small". trtol = 20 (the default is 7)
takes about 30% fewer Newton iterations. A point that still stops that way runs again with a 50 ps
ceiling, and then once more at the default trtol.

Before commit e132bf0 the ceiling was 50 ps. An earlier coarser step was tried and not used. With trtol =
40 and a 100 ps ceiling the slow corner gave the same count at every point that ran through, in 27% fewer
time points. The table compares both steps
there. The fine column is ``SIGNOFF_CORNER=slow python3 -m weavelock.benches.qfd --grid rows --step fine
--workers 2`` at commit 981a78d, and the coarse column is ``signoff sim signoff/weavelock.toml qfd
--corner slow`` at commit f191af7, both on the schematic. ``net_p30_a`` and ``net_p100_b`` stopped with
"timestep too small" at the coarse step in trial runs of single points, so the f191af7 bench started
them at the fine step.

============  ======  =======     ============  ======  =======
Point         fine    coarse      Point         fine    coarse
============  ======  =======     ============  ======  =======
net_m25       4       4           net_m60_a     7       7
net_m20       4       4           net_m60_b     9       9
net_m15       4       4           net_m50_a     9       9
net_m10       3       3           net_m40_a     9       9
net_m5        2       2           net_m30_a     9       9
net_m2        2       2           net_p30_a     7       stops
net_p2        -2      -2          net_p30_b     11      11
net_p5        -2      -2          net_p40_a     7       7
net_p10       -3      -3          net_p40_b     9       9
net_p15       -4      -4          net_p50_a     9       9
net_p20       -4      -4          net_p75_a     9       9
net_p25       -4      -4          net_p100_a    10      10
                                  net_p100_b    10      stops
                                  net_p125_a    5       5
                                  net_p125_b    5       5
                                  net_p150_a    9       9
============  ======  =======     ============  ======  =======

At the other corners the coarse step stopped far more often, on node ``ref``, and every stopped point
ran again at a finer step. At typical 12 of the 26 points stopped, and the run took 11.34 CPU minutes
against 7.66 at the fine step (the run of 1478ea9). At fast 19 of the first 21 points stopped, and the run
was ended there. Even at slow the coarse run took 7.77 CPU minutes against 7.14 at the fine step, in runs
that shared the machine with other benches.

Looser settings stop sooner. At slow the bench at commit 981a78d, with reltol = 3e-3 in place of trtol =
40, stopped at 6 of the 28 points, and in the single-point trials reltol = 5e-3, trtol = 70 and a 200 ps
ceiling stopped at most points tried.

CPU time
^^^^^^^^

Almost all of the bench's CPU time is ngspice, and it follows the number of time points, about 4 ms each
on the AMD EPYC machine. A reference cycle takes 150 to 250 of them, and most sit within 150 ps of an
edge of the three pulse sources, because after every breakpoint ngspice cuts the step to a tenth and
drops to first order. At commit b2b3d19 the grid took 73,330 time points at typical. The six 14-cycle far
points took 35% of them and the two 2% points 14%. In the runs at the 100 ps ceiling the two cycles before
the first reading took 19%.

Three cuts are kept. They leave every net and both row figures exactly as they were at all three corners
(Measured figures), so they stay inside any spread over start phases.

- The ceiling went from 50 to 100 ps, with the finer steps behind it for a point that stops. All 28 points
  ran through at typical at 100 ps, in 60,834 time points against 73,330. At fast two points stopped and
  ran again (``net_p75_a`` once, ``net_p30_b`` twice), against four points at the old step.
- Each run ends 50 ps after its last read edge in place of 400 ps, which saves about 550 time points.
- The sign windows at 2% and 5% end one quiet reading after their last step (Windows and start phases).

The cuts below were tried and not kept. Unless stated, each was a hand run of single points at typical on
the schematic, from the deck of commit b2b3d19 with the change named.

=====================================  ========================================================
Cut                                    Result
=====================================  ========================================================
150 ps ceiling                         stopped with "timestep too small" on node ``ref`` at
                                       ``net_p2`` and ``net_p125_b``, the first two points tried
200 ps ceiling                         stopped on ``ref`` at all five points tried (``net_p2``,
                                       ``net_p125_b``, ``net_p30_a``, ``net_m60_a``,
                                       ``net_p150_a``), and with rshunt = 1e12 at all three tried
chgtol = 1e-16 at 100 ps               stopped on ``ref`` at the same five points
trtol = 28 at 100 ps                   stopped on ``ref`` at ``net_p125_b`` (on the deck that
                                       starts one cycle later, below)
vntol = 1e-5, abstol = 1e-11           0.8% fewer time points at ``net_p2`` (on the same deck)
KLU, or five saved vectors             the two, run side by side at ``net_p2`` and
                                       ``net_p125_b``, took the same CPU time to 2%; neither was
                                       run beside the plain deck
several points in one ngspice run      not built, because a run starts in 0.11 CPU seconds (the
                                       deck with a 2 ps transient), about 3 s for the grid
later start, counter in state 100      every net unchanged at typical in 7.6% fewer time points,
                                       but ``w1`` floats up to 0.20 V (slow) and 0.26 V (fast)
                                       before the first edge, and at slow ``w2`` sagged to 0.54 V
                                       and the counter (w2 w1 w0) went to 111 in place of 011 on
                                       the first falling edge; setting the other 46 QFD nodes
                                       to the levels of a settled run did not stop the float
later start, counter in state 101      +100%: 9 and 9 against 10 and 10, +125%: 3 and 3 against
                                       5 and 5, because the guard's window then opens one sample
                                       later
smooth edges on I and Q                a behavioural tanh edge of 20 ps with no breakpoints stopped
                                       at 0.5 ns
sines through two kit inverters        I, Q and ref from sine sources through two inverters of
                                       the kit stopped at the first transition, also at the two
                                       finer steps (``net_m60_a``)
8 cycles at +30, +100 and +125%        not run, because the first nine readings of the 14-cycle
                                       runs already give +30%: 1 and 5 against 7 and 11, +100%: 5
                                       and 6 against 10 and 10, +125%: 3 and 3 against 5 and 5
=====================================  ========================================================

The far windows stay as they are. To find the spread over start phases, the three 14-cycle points ran
at typical from seven more phases (32.5, 55, 77.5, 180, 225, 270 and 315 degrees, commit e33437a, hand
runs of single points through the bench's own ``run_point``). +100% read 10 and +125% read 5 from every one
of them, as ``_a`` and ``_b`` do, so the spread of each is that one value. Both end on an up reading, and
any shorter window reads less. +30% read from 7 to 15, with ``_a`` at the bottom, and every shorter window
takes ``_a`` below 7. The 8-cycle points read up in every cycle from every phase tried, so any shorter
window lowers their net below the one value that all phases give. The later starts in the table were run
from copies of the deck with the start levels and the I phase changed, so that the first edge of the run
takes the first step.

Measured figures
----------------

All figures are from the schematic, in the runs ``signoff sim signoff/weavelock.toml qfd --corner NAME
--out build/signoff/qfd-NAME`` at commit ad0e1df for typical, slow (SS, 0.665 V, 125 C) and fast (FF,
0.735 V, -40 C). Nets are up less down. Every net is the same as at commit b2b3d19, before the cuts in CPU
time, in runs of the same command at the three corners, and as in the earlier runs at 1478ea9.

============  =======  =====  =====     ============  =======  =====  =====
Point         typical  slow   fast      Point         typical  slow   fast
============  =======  =====  =====     ============  =======  =====  =====
net_m25       4        4      4         net_m60_a     7        7      7
net_m20       4        4      4         net_m60_b     9        9      9
net_m15       4        4      4         net_m50_a     9        9      9
net_m10       3        3      3         net_m40_a     9        9      9
net_m5        2        2      2         net_m30_a     9        9      9
net_m2        2        2      2         net_p30_a     7        7      7
net_p2        -2       -2     -2        net_p30_b     11       11     11
net_p5        -2       -2     -2        net_p40_a     7        7      7
net_p10       -3       -3     -3        net_p40_b     9        9      9
net_p15       -4       -4     -4        net_p50_a     9        9      9
net_p20       -4       -4     -4        net_p75_a     9        9      9
net_p25       -4       -4     -4        net_p100_a    10       10     8
                                        net_p100_b    10       10     10
                                        net_p125_a    5        5      5
                                        net_p125_b    5        5      5
                                        net_p150_a    9        9      9
============  =======  =====  =====     ============  =======  =====  =====

The second table gives the row figures and the cost at ad0e1df, with the runs of b2b3d19 beside them.
CPU minutes are user and system time of the whole ``signoff sim`` command as GNU time gives them, on the
AMD EPYC machine (8 cores) with other benches running beside it, the load average between 7 and 11. Each
corner of b2b3d19 ran at the same time as a run of the cut bench (typical beside commit e132bf0, which
took 4.09 CPU minutes, slow beside the typical run below, fast beside the fast run below), so each pair
shared the same load. An earlier typical run of b2b3d19 under a heavier load took 6.03 CPU minutes.

==============================  =======  =======  =======  =======  =======  =======  ============
Figure                          typical  slow     fast     typical  slow     fast     Limit
                                ad0e1df  ad0e1df  ad0e1df  b2b3d19  b2b3d19  b2b3d19
==============================  =======  =======  =======  =======  =======  =======  ============
sign_net_min                    2        2        2        2        2        2        at least 1
far_net_up_min                  5        5        5        5        5        5        at least 1
power_mw                        0.0024   0.0024   0.0026   0.0024   0.0024   0.0026
CPU minutes (user and system)   4.04     4.06     4.42     4.90     4.80     5.72
wall minutes                    4.0      4.1      4.4      5.1      4.8      5.7
time points                     57,283   58,280   57,777   73,330   72,999   76,189
points run again                0        0        2        1        0        4
==============================  =======  =======  =======  =======  =======  =======  ============

Over the three corners the cut bench takes 12.52 CPU minutes against 15.42, or 0.81, and 0.78 of the time
points (a run that stopped and ran again counts only its last time points). That is short of the two
thirds that the CI budget asks of this bench. The windows and the grid that are left hold every figure,
and the cuts that would go further either stop ngspice or move a net (CPU time).

The weakest far point is +125%, where the rotation reads a fast step every cycle, so the up pulses come
only from the guard's holds, one for each window of eight cycles.

Before the grid of 1478ea9, the bench ran 46 points (the onset points, both phases everywhere, 14 cycles
at every far point) at the 50 ps ceiling on three workers, and the same command at typical took 23.41 CPU
minutes at commit 36af14f. The grid of 1478ea9 took 7.66 CPU minutes at typical, 0.33 of that, and 7.14
and 8.72 at slow and fast, on a machine shared with other benches. Of the 15.75 CPU minutes saved, the
onset points account for about 7 to 8 (their own run takes 8.13 at typical, Onset above +25%), and the far
points that run from one phase or over 8 cycles for the rest.

Model parameters
----------------

The phase-domain model takes its sampling point and the samplers' noise from
``weavelock/model/blocks_path.py``. The model bench calls ``measure()`` at every corner, and the loop bench
calls ``sampler_offsets()`` on its own, so that the model starts from the same detector offset as the
transistors.

The deck is the loop's detector front end without mismatch. The reference comes from a 100 ohm source with
20 ps edges through ``ref_buffer``, I and Q come from ``div_ms2``, whose input is driven the same way, and the
samplers drive the BBPD and the QFD, whose outputs each drive a 2-fin inverter. One transient covers two
reference cycles. A rising I edge meets the first reference edge with Q low, and a falling I edge meets the
second with Q high, which is where Q sits in lock. ``bb_up`` is read 120 ps after each falling reference
edge, once the BBPD has retimed the decision.

A short first run measures where both I edges land and centres a 20 ps bracket on each reference edge.
Eight more runs in the same ngspice process move both I edges at once (``alterparam`` on the edge times at
the ``div_ms2`` input) and halve both brackets, which end 0.08 ps wide. The tolerance matters at this scale.
With ngspice's default the sampling point moved by up to 0.55 ps in the source-driven set-up described
below, which therefore runs with reltol = 1e-4 (1e-5 changed nothing). The loop deck, with its smoother
edges, runs with reltol = 3e-4, which stays within 0.03 ps of 1e-4 at typical and halves the run time.

The offset is the I crossing at the samplers' input less the reference crossing at their clock input
(``clk_logic``), both half way, at the point where ``bb_up`` flips. A negative offset means that the
decision is taken before the reference crossing. These are the nodes at which the loop bench measures its
phase error, and the model uses these figures. Because I comes straight from ``div_ms2``, the samplers'
input is also the I source. The samplers' kickback moves the I crossing a little with the decision, so the
two runs that bound the final bracket lie up to 0.124 ps apart at the samplers' input, and the offset is
their mean.

The table gives the offsets as first measured, before the samplers' clock gate. The sampler table above
gives them with the gate.

===============================  =======  =======  =======
Offset before the gate, ps       typical  slow     fast
===============================  =======  =======  =======
I rising                         -3.83    -5.75    -2.73
I falling                        -2.47    -2.81    -1.97
I rising, reference at source    11.85    13.42    10.38
I falling, reference at source   13.19    16.33    11.11
===============================  =======  =======  =======

These are from the schematic, in hand runs of ``SIGNOFF_CORNER=NAME python3 -m weavelock.model.blocks_path
--folder runs/h3/NAME`` at commit 5609eed on the netlists of ``make netlists``, two ngspice runs at a time
(``WORKERS`` of blocks_path.py). The last two rows
take the reference at its source, ahead of ``ref_buffer``, whose delay into the detectors is the difference
(15.7 ps at typical). ``sampler_offsets()`` alone took 1.12 CPU minutes at typical, and the whole
``measure()`` took 2.36, 2.25 and 2.69 CPU minutes at typical, slow and fast.

The set-up of the sampler table above (reference, I and Q straight from 100 ohm sources, no
``ref_buffer``) was run with the same bisection at typical (``--table``). It gives -2.00 ps for a rising and
-0.35 ps for a falling I edge at the sources (-2.07 and -0.43 ps at the samplers' inputs), against -1.06 and
-0.77 ps in the table. The falling edge depends on what went before it. Taken as the first edge of a run
(an earlier version of this deck ran each edge on its own), it gave -1.29 ps at reltol = 1e-4 and -0.75 ps
at the default tolerance, which is close to the table. After a rising edge one cycle earlier it gives
-0.35 ps. With I from ``div_ms2`` the same change is small (-2.56 ps as the first edge and -2.44 ps after a
rising one, both at reltol = 1e-4). The rising entry of the table was not reproduced at either tolerance
(-1.84 ps at the default). In the loop, the
steeper reference edge out of ``ref_buffer`` (6.8 ps from 10 to 90% at typical) and the I edge of
``div_ms2`` put the sampling point 1.8 ps (rising) and 2.0 ps (falling) earlier than in the table's set-up.

The samplers' random jitter is an estimate from device noise, made as described in dividers.rst (Model
parameters). It covers the split inverters, ``i_c`` and ``i_b`` on the true side and ``i_a`` on the
complement, each counted at half its time error because each moves one side of the comparison. It also
covers the sense amplifier in its integrating phase, with both pair inputs at their crossing level, the
clock high, and ``set_i`` and ``rst_i`` held at their mean level at the decision. Its noise between the
pair's drains is referred to the pair input, integrated up to its 3 dB corner or 1 / (2 t) with t the
10 to 90% rise of ``clk_logic``, whichever is lower, and divided by the slope of ``i_b - i_a``. The
regeneration, the Q channel and the BBPD's retiming are left out, because they do not move the decision
on an I edge.

=======================================  =======  =======  =======
Sampler jitter, fs rms per decision      typical  slow     fast
=======================================  =======  =======  =======
split inverter i_c                       235      363      153
split inverter i_b                       142      226      89
split inverter i_a                       269      437      167
sense amplifier                          44       73       29
samplers, input-referred                 197      315      125
=======================================  =======  =======  =======

Before the clock gate the rising and falling sampling points differed by 1.4 ps at typical and 2.9 ps at
slow, and with it they differ by 0.6 to 0.7 ps (sampler table). The table's set-up showed that the
falling point moves by about 1 ps with what the samplers did one cycle before. Both are without mismatch,
which the BBPD bench adds (Static phase error bench).

Open items
----------

- The QFD holds 174 transistors against the 150 planned, and the samplers and BBPD 73 against 70, counted
  in the netlists of ``make netlists`` at commit 0bdb606. The closed-loop deck holds 440 against its 420
  (``devices`` of the loop bench in the two-core sign-off run of cc26411).
- The QFD's up onset is +28% to +29%, not 25% (Onset above +25%).
- ngspice finds no DC operating point for the dynamic nodes of the TSPC flops, so every run of these cells
  starts from set levels with ``uic``.
