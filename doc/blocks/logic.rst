Loop logic
==========

The logic runs on the 250 MHz reference clock and sets the DCO's band and fine codes and the divider ratio.
A sequencer walks the loop from its start codes to lock: a coarse band search steered by the QFD, a fine
frequency search, a phase pull-in at full integral gain and then tracking. The bang-bang integral sits in a
16-bit accumulator ``acc`` whose top ten bits are the fine code. The BBPD decision also drives the DCO's
proportional unit directly, outside the logic. The RTL is ``rtl/weavelock_logic.sv``. It is the one source
for co-simulation in ngspice, for synthesis in the flow bench and for the phase-domain model. Once locked,
TRACK follows temperature drift by hopping bands and rides supply steps with a run-length gear (see Band
hops and the gear).

Ports
-----

===============  =====  =====================================================================
Port             Dir    Function
===============  =====  =====================================================================
clk              in     reference clock, every flop on the rising edge
rst_n            in     reset, asserted low asynchronously, released through two flops
cal_band[5:0]    in     strap, start band (reset value of BAND_PRESET)
cal_fine[9:0]    in     strap, start fine code (reset value of FINE_PRESET)
cal_preset       in     strap, release straight into TRACK (reset value of CTRL.preset)
cal_band_step    in     strap, band step in fine LSB, 10 bits (reset value of HOP.band_step)
bb_up            in     BBPD decision, retimed on the falling edge, 1 = feedback late
qfd_up, qfd_dn   in     QFD events, retimed on the falling edge, up = feedback slow
reg_addr[2:0]    in     register address
reg_wdata[15:0]  in     write data
reg_we           in     write strobe, one cycle
reg_rdata[15:0]  out    read data, registered, valid one cycle after the address
band[5:0]        out    band code, 0 slowest, 63 fastest
fine[9:0]        out    fine code, higher is faster
m[1:0]           out    divider code, M - 4 (1 gives 5.0 GHz)
lock             out    lock detect
lol              out    loss of lock, sticky
search_fail      out    the search cannot reach the target
===============  =====  =====================================================================

Every output comes from a flop, except that the codes and ``m`` show the straps (and ``m`` = 1) while the
reset is held. The DCO therefore runs on the strap codes from time zero, before the first clock edge.

Sequencer
---------

All counts are reference cycles of 4 ns. A QFD event is a cycle with ``qfd_up`` or ``qfd_dn`` high. When both
are high the band and fine searches take it as up, following the QFD's own rule for double steps.

=======  ================================================  ===============================================  ======
State    Action                                            Exit                                             Cap
=======  ================================================  ===============================================  ======
RESET    codes from BAND_PRESET and FINE_PRESET            released and enable set: TRACK with preset,
                                                           otherwise BAND
BAND     each accepted event steps the band by one, then   second direction reversal, 96 quiet cycles, a    1250
         2 blanking cycles; the first up from 63 wraps to  down at band 0 or an up at band 63 after the
         0                                                 wrap: FREQ
FREQ     each event steps the fine code by the stride,     reversal at stride 16 or 96 quiet cycles:        400
         then 2 blanking cycles; the stride halves at      PHASE
         each reversal, 64, 32, 16
PHASE    integral at k = 0, fine code = integral           64 cycles without a run of 8 equal decisions:    250
         +/- boost by the current decision                 one band-step measurement, then TRACK
TRACK    integral at k = k_track, band hops, run-length    loss of lock with relock_enable: BAND, or FAIL
         gear                                              at the fourth return
FAIL     codes held, search_fail high                      enable cleared
=======  ================================================  ===============================================  ======

A state that reaches its cap goes to FAIL. The caps are twice the budgets of the architecture (2.5, 0.8 and
0.5 us). FREQ, PHASE and TRACK also go to FAIL when the fine code sits at a rail (0 or 1023) on band 0 or
band 63 for 64 cycles. Clearing ``enable`` returns to RESET from any state, and setting it again restarts
the search.

Events that arrive during blanking are ignored, because they come from samples taken before the step. Quiet
cycles are counted from the last accepted event, blanking included. BAND keeps its band when it is entered
again from TRACK, and it always restarts the fine code at mid-scale (512), so the fine span around the
band it stops on reaches both sides of the target. FINE_PRESET serves only the preset start into TRACK. A reversal at stride 16 means the fine code is
dithering across the target, so FREQ hands over to PHASE without a further step.

The boost in PHASE is a proportional term on the fine code, 32 LSB by default, which pulls in about 1%. It
goes away at the change to TRACK, and the accumulator does not move there.

Every path from reset ends in lock or FAIL. BAND, FREQ and PHASE have their caps, and TRACK can send the
search back at most three times before FAIL, unless lock has held for 1024 cycles in between (see below).
TRACK before lock has no cap of its own. It leaves on a slip or a rail, and every run of 48 there moves the
integral by 1.5 LSB, so a frequency error that TRACK cannot pull in ends at a rail.

Band search
-----------

The QFD's hold forces ``qfd_up`` high and ``qfd_dn`` low for 6 or 7 cycles after a double step or a
harmonic-guard event, while a single step gives an event in one cycle only. Within 12.5% of the target the
sampled phase turns less than 45 degrees a cycle, so single steps never come in two cycles running, and
more than 12.5% slow they are all ups. BAND therefore reads an up in two cycles running as a hold and opens
a hold window, which stays open until 8 cycles after the last up of the hold. Inside the window downs are
ignored, and ups step the band but set no direction and count no reversal. Outside the window a single up
sets the direction one cycle late, once the next cycle has shown no up, so the first cycle of a hold never
counts as a reversal either. The window is watched in every cycle, so the ups of a hold that fall in BAND's
2 blanking cycles still open it.

This is the architecture's rule, which ignores downs and reversals for 8 cycles after each guard event,
in a form the logic can see. Every guard event starts a hold, and the window opens on the hold's second
cycle and closes 13 or 14 cycles after the guard event. Above +84.6% the guard fires once in every window
of 8 cycles, so two holds are at most 3 cycles apart and the window stays open all through the alias
zone. Take a cold start from band 63 at +110% (M = 5, typical). The samples advance 396 degrees a cycle,
which reads as a fast 36 degrees and gives a down every 2.5 cycles between the guard's holds. Counted as
reversals, those downs would hand over to FREQ at twice the target. Inside the window none of them reaches
the band counter, so BAND climbs through the holds, wraps and comes back to the target from below. The window also
opens on the holds of double steps (from about +25% to +71% and below -25%), where it drops only downs that
go against the net up the QFD is designed to give.

Near the target the rule costs next to nothing. Within 12.5% of the target the window does not open, and
from 12.5% to 25% slow, where single ups can open it, every event is an up anyway. The only change there is
that a reversal made by an up hands over to FREQ one cycle later. That cycle falls in BAND's blanking,
whose events come from samples taken before the step.

BAND also opens the window for 15 cycles when it is entered and when it wraps from band 63 to band 0. At
entry the guard can take a whole window of 8 cycles plus its 7 counting cycles to fire for the first time,
and the QFD's first outputs come from samples taken before BAND. After the wrap, band 0 can lie 60% or
more below the target. There the rotation gives single fast steps between its double steps (at -64%, which
is band 0 of the slow corner for M = 6, 57% of the steps are single fast steps), and only the holds of the
double steps keep those downs out. When BAND starts above the target, the entry window delays the first
down by at most 15 cycles (60 ns).

Ends of the range
-----------------

A down at band 0, outside the hold window, hands over to FREQ. It means that the target lies below band 0's
centre, where only the fine bank can reach it. FREQ walks the fine code down, and if the target lies below
the fine span too, the fine code sits at 0 and the rail rule (64 cycles at a rail on band 0 or band 63)
sets ``search_fail``.

The first up at band 63 wraps to band 0. After the wrap an up at band 63 hands over to FREQ, because the
search has climbed from band 0 all the way back, so the target lies above band 63's centre. FREQ's rail
rule then decides as at band 0, and a second wrap cannot happen. A target above band 63's centre costs a
second climb from band 0, at 3 cycles or more a band, which the BAND cap covers.

A reference outside the range ends in FAIL through the same rules. A target a little below band 0's fine
span (0.85 times band 0 at fine 0 in the logic bench) hands over at band 0, and FREQ's fine code reaches 0.
One further below reads at band 0 as a feedback more than 25% fast, where the QFD gives a net up, so the
search climbs and wraps as for a target above the range and ends in FAIL at band 63 with the fine code at
1023, holding clk_out at the top of the DCO's range. The logic bench has no case below 0.85 times band 0 at
fine 0. Above band 63's fine span, the search climbs, wraps, climbs again, and FREQ's fine code reaches
1023. Well outside the span the QFD keeps giving events in one direction, so FREQ neither reverses nor falls
quiet, and PHASE and TRACK are never reached.

Integral
--------

Each decision adds 2^(6-k) to ``acc`` when ``bb_up`` = 1 and subtracts it otherwise, saturating at 0 and
65535. The fine code is ``acc[15:6]`` at every gear, so changing k changes the gain and never the code. At
k = 0 one decision moves the fine code by one LSB. At k = 5 it moves ``acc`` by 2, so 32 equal decisions
move the fine code by one LSB. A k_track above 6 is taken as 6.

``bb_up`` is retimed on the falling edge and reaches the logic about 2.2 ns into the cycle, so it has
less than half a cycle to settle. The logic therefore forms the integral's sum, its rail check and the
boosted PHASE code for both decisions from registers, and the decision only picks one of each. The pick
is written as an and-or, because synthesis folds a plain multiplexer of two sums back into one adder
behind the decision.

Whenever the accumulator is loaded from a fine code its low six bits are set to 32 (mid-LSB). A run of up
decisions from a fresh preset therefore moves the fine code after 16 decisions and then once every 32.

Lock and loss of lock
---------------------

Lock is asserted after 64 good cycles in TRACK. Entering TRACK straight from reset with ``cal_preset`` set,
the count is preloaded so that lock rises on the 16th rising clock edge after ``rst_n`` goes high, whatever
the phase error. Two of those edges are spent in the reset synchronizer and one in the RESET exit. After a
preset start lock therefore says only that the codes are loaded. Until the start's phase error has been
pulled in, clk_out's TIE can exceed the specification's deterministic-jitter limit, and it does with the
preset codes a few LSB off. The logic bench's preset case (RTL around the model, a 20 ps start error) checks
the edge on which lock rises and the error over the last 100 of its 300 cycles, not the error in the cycles
just after lock rises.

Once locked, any of these is a loss of lock:

- a run of 48 equal decisions outside the gear,
- a QFD slip, the net count (up minus down, per cycle) since lock leaving -1 to +1,
- the fine code reaching 0 or 1023, which with hops enabled happens only at band 0 or 63 or within 256
  cycles of a hop.

A harmonic-guard event shows up as a held ``qfd_up`` and so as a slip. A loss of lock clears ``lock``, sets
``lol`` (which stays until a 1 is written to STATUS bit 1) and, with ``relock_enable``, returns to BAND.
A 20 ps reference step gives about 21 equal decisions, well short of 48.

The sequencer counts its returns from TRACK to BAND in ``returns``, whether they follow a loss of lock or a
slip or rail before lock. The fourth return goes to FAIL instead, and 1024 consecutive cycles of lock
(4.1 us) clear the count. Without the bound a search that hands over at the wrong frequency and slips in
TRACK would start again for ever, because every return clears the other counts.

Before lock the slip and rail conditions also return to BAND, but a run of 48, or any cycle in gear, only
restarts the good-cycle count. PHASE can hand over an integral a few LSB off target, because the phase pull-in winds it up, and at
k = 5 it then takes a run of 50 to 150 decisions to walk in. Treating that run as a failure sent the search
back to BAND again and again in 5 of 24 cold starts of the behavioural loop below (12 start phases at
each fine LSB).

QFD events in the first 8 cycles of TRACK are ignored. After a preset release the QFD's previous-sample
flops hold their power-up state, so the first reference edge can look like a double step, and the QFD then
holds ``qfd_up`` for six cycles. Counted as a slip, that sent the first transistor closed loop back to BAND
five cycles after release.

Band hops and the gear
----------------------

When ``hop_enable`` is set and the fine code in TRACK leaves 128 to 895, the band steps by one toward the
side the code left, and the accumulator moves by the learnt step the other way (band + 1 takes the step
off). The frequency then stays where it was and the code lands about a band step inside the threshold.
The shift takes the place of that cycle's integral step, so that ``bb_up``, which arrives half a cycle
late, does not pass through the hop's adder. A hop waits for a cycle without a gear reversal, and no hop
follows another within 256 cycles. At band 0 and 63 there is no hop in that direction, so the code runs
on to the rail and sets loss of lock as before.

The step is learnt in the 256 cycles after each hop. We take the accumulator's change over that window
(A0 before the shift, A1 after 256 further updates) and remove its own drift, measured as the change
over the last free-running 256-cycle frame in TRACK that held no hop and no gear. Up-hops use
A0 - A1 + slope and down-hops A1 - A0 - slope. A window that holds a gear cycle, or that TRACK leaves, is
dropped and the step stays. A preset start takes the step from HOP.band_step. A search measures it. At
PHASE's first exit the logic hops once (up when the fine code is at 512 or more, down otherwise, the
other way at band 0 and 63), runs PHASE again on the new band and takes the change of the mean fine code
over the two quiet windows of 64 cycles as the step. We take the mean code rather than the accumulator
because the boost holds an error of several LSB in its duty cycle while the integral stands still. In
model cold starts the accumulator missed the true step by up to 6 LSB and the mean code by 3 at most. If
the second PHASE reaches a fine rail or its cap, as it can near the ends of the range where a band step
is larger, the hop is undone and TRACK starts with the old step.

The gear acts on long runs in TRACK when ``gear_enable`` is set. After ``GEAR_RUN`` equal decisions the
integral's step doubles every ``GEAR_GROWTH`` decisions from the k_track step up to ``GEAR_CAP``
(accumulator units). We keep a mark of the accumulator at every reversal. At a reversal in gear the
accumulator is set to the mean of itself and the mark, which removes half of what the run added, and the
step halves. A reversal at the k_track step leaves the gear. This matters because the decisions only
reverse once the phase is back at zero, by which time a plain gear has carried the frequency about as far
past the target as it started off, and the next run slips. Runs in gear do not count toward the 48-run
rule, and a hop in gear moves the mark with the accumulator. The three constants are module parameters
(defaults 14, 1 and 1024), so the model can try others with Verilator ``-G`` overrides.

Shared arithmetic
-----------------

``bb_up`` and the QFD outputs reach the logic about 2.2 ns into the cycle, so no adder may sit behind
them. Every sum that a decision or a QFD direction chooses between is formed from registers for both
values, and the late input only picks one. Within that rule one adder serves every state that needs it.

==============  ====  =====================================================================
Adder           Bits  Use
==============  ====  =====================================================================
integral (2)    16    PHASE and TRACK, one per decision, at the k_track or gear step
stride (2)      16    FREQ, one per QFD direction
boost (2)       11    PHASE code out for each decision, or the code of the measurement hop
shift           16    hops in TRACK and the measurement hop, either direction
mark            16    the mark's shift at a hop, either direction
rewind          17    mean of the accumulator and the mark
slope           17    slope frames
window sum      16    fine codes over PHASE's quiet window
step estimate   19    learning window in TRACK and band-step measurement in PHASE
==============  ====  =====================================================================

A saturating adder takes its overflow or borrow from its own carry, with no comparator, and an adder that
works in either direction inverts its operand rather than doubling up. The measurement hop needs the boost
adders in the cycle where PHASE's first quiet window closes. Which cycle that is depends on the decision,
because a run of 8 equal decisions restarts the window, so each decision works out from registers whether
it closes the window, and its boost adder then takes the hopped code in place of its integral sum.

The sharing changed no register and no cycle. The model bench at typical (``signoff sim
signoff/weavelock.toml model --corner typical``) printed the same figures at a67fac5 as at b2b3d19, and
the 25 traces of its model runs were the same byte for byte, as was the logic bench's results file (see
Results below). The flow's synthesis maps the shared logic to 3398 cells (410.4 um2) against 3651
(434.2 um2) at b2b3d19, the commit before it (``synth_stat.txt`` of ``signoff sim signoff/weavelock.toml
flow --corner typical`` on the trees of a67fac5 and b2b3d19). Logic layout (Results) gives the routed
block. We tried three more changes in hand runs of the flow's synthesis (``make -C $FLOW_HOME
DESIGN_CONFIG=flow/config.mk synth``) on the RTL of 51026c2 and kept none. The step estimate as one
subtraction with swapped operands gave 3547 cells, and the good and rail counters without their
saturation 3552, against 3398, while one adder for the rewind and the
slope (they never act in the same cycle) saved 3 cells.

Registers
---------

The port is synchronous to ``clk``. A write takes effect on the edge where ``reg_we`` is high. Read data is
registered and belongs to the address of the previous cycle. Unlisted bits read as 0.

=======  ============  ======  ==============  =========================================================
Address  Register      Bits    Field           Reset and use
=======  ============  ======  ==============  =========================================================
0        CTRL          0       enable          1
                       2:1     m               1 (M = 5); a write of 3 is ignored
                       3       relock_enable   1
                       4       preset          cal_preset
1        BAND_PRESET   5:0     band            cal_band, start band of BAND, or TRACK band with preset
2        FINE_PRESET   9:0     fine            cal_fine
3        GAINS         2:0     k_track         5
                       8:3     boost           32, fine LSB
4        STATUS (r)    0       lock
                       1       lol             write 1 to clear
                       2       search_fail
                       5:3     state           RESET 0, BAND 1, FREQ 2, PHASE 3, TRACK 4, FAIL 5
5        CODES (r)     9:0     fine            the fine output
                       15:10   band            the band output
6        HOP           9:0     band_step       cal_band_step, fine LSB; a write also sets the learnt step
                       10      hop_enable      1
                       11      gear_enable     1
7        HOP_STATUS    9:0     learnt          learnt step in fine LSB, the one the next hop uses
         (r)           15:10   hops            hops in TRACK, modulo 64
=======  ============  ======  ==============  =========================================================

With the straps at their defaults (band 0, fine 512, preset 0) CTRL reads 0x000B after reset and GAINS reads
0x0105. The proportional unit is driven by the BBPD output directly and has no gate in this port list, so
the proportional path stays on in RESET.

Co-simulation
-------------

``rtl/weavelock_cosim.sv`` wraps the logic for ngspice's ``d_cosim`` with one input vector and one output
vector, because the Verilator bridge reorders named ports. The register port is tied off, so the straps set
every code. ``cal_band_step`` is tied to 205 inside the wrapper, the step from band 37 to band 36 at fine
433 in the typical parameters of ``tests/cases/model_params_typical.json`` (measured bands of ``make
logic-cases`` on the schematic). In a ``d_cosim`` bracket list the first node is the most significant bit, so the nodes are
listed in exactly this order:

======  ===================================================================================
Vector  Bracket order, most significant first
======  ===================================================================================
input   clk rst_n cal_preset cal_band5 ... cal_band0 cal_fine9 ... cal_fine0 bb_up qfd_up qfd_dn
output  band5 ... band0 fine9 ... fine0 m1 m0 lock lol search_fail
======  ===================================================================================

The input vector is ``in_vec[21:0]`` (``clk`` is bit 21, ``qfd_dn`` bit 0) and the output vector is
``out_vec[20:0]`` (``band5`` is bit 20, ``search_fail`` bit 0). ``make cosim`` builds
``build/logic/weavelock_cosim.so`` with ngspice's ``vlnggen``, which compiles with ``-fpic`` and Verilator's
default ``-Os``. The build clears compiler flags from the environment and fails if ``-march=native``
appears in its log. Set the model's ``delay`` (we use 40 ps) because the default is 1 ns.

Verification
------------

The checks below run at one point, because no analog corner bears on them.
``verilator --lint-only -Wall rtl/weavelock_logic.sv`` is clean, with one waiver for the unused top bits of
``reg_wdata``.

- ``make behavioural`` (part of ``make check``) runs the shared library in ngspice around behavioural
  blocks, from two cold starts and a preset start, and replays each run's decisions through the RTL in
  Icarus. The replay must give the same band, fine code, ``lock`` and ``lol`` at every reference edge, so
  a wrong bit order in either d_cosim vector shows as a mismatch.
- ``make reset-test`` runs Icarus with the straps driven, samples every output before the first clock edge,
  during four clocked reset cycles and for 24 cycles after release while the read address steps through
  all eight registers, and prints ``reset_unknown_outputs = 0``.
- ``python3 -m weavelock.benches.logic`` closes the logic around the phase-domain model (below).

Logic bench
-----------

The logic bench runs the RTL on Verilator and closes its loops around the phase-domain model
(``weavelock/model``), which steps the DCO, dividers, samplers, BBPD and QFD once per reference cycle.
``python3 -m weavelock.benches.logic`` first runs ``make -s reset-test``, then verilates
``rtl/weavelock_logic.sv`` once into the run folder and runs every case of ``tb/logic_bench.py`` in one
cocotb process. Each case starts the logic from reset through ``weavelock.model.cosim.run``. The block
parameters come from ``tests/cases/model_params_CORNER.json`` (``make logic-cases`` writes them). The
search cases run at the typical and fast corners, the hop and gear cases at typical, slow and fast, and
the bench fails when one of the three files is missing. We take the fast set for the search
because its band 63 sits near 14.8 GHz, so a cold start there at M = 4 begins near +269%, deep in the
QFD's alias zone.

Every check in the test source is written as its pass condition, and the bench prints that text for a
miss. It prints one line a case (``pass`` or ``miss``, the case name, a short note and the failed
conditions), then ``failed_checks`` (failed conditions over all cases) and ``cases_run``. It exits
non-zero only when something cannot run: the reset test, the Verilator build or the simulator fails, a
parameter file is missing, or a case crashes or does not finish. A failed condition is counted and
listed, never raised.

Cycles count reference edges from the release of reset. The lock limit is 1250 cycles (5 us), and a lock
is at the target when the DCO is within 0.5% of 4 M f_ref. Out of range the QFD never stops giving
events, so FREQ neither falls quiet nor reverses at stride 16, and it fails on its rail rule or its cap.
search_fail must therefore rise within 1653 cycles, which are the BAND and FREQ caps plus the two
synchronizer edges and the RESET exit.

=====================================================  ======  ==========================================
Cases                                                  Runs    Pass conditions
=====================================================  ======  ==========================================
cold start at M = 4, 5, 6 from bands 0, 32, 63,        27      lock within 1250 cycles, no search_fail,
typical, slow and fast                                         at the target at lock, fine code change
                                                               from PHASE into TRACK at most boost + 1,
                                                               PHASE on two adjacent bands, measured step
                                                               within 3 LSB of the true step
cold start at M = 5 from band 0, 8 start phases        16      as above
start at +100% and +110% (4 phases) at M = 5, and      11      every locked cycle at the target (never at
the top of the range at M = 4 fast (+269%), fine               a harmonic), lock within 1250 cycles, no
strap 512                                                      search_fail
start at +115% and +127% at M = 5, 8 phases            32      as above
start at +110% (4 phases, typical) and +269%           5       as above
(M = 4, fast) from band 63 with the fine strap at
1023
reference below band 0 fine 0 (target 0.85 times)      8       search_fail within 1653 cycles, lock never
and above band 63 fine 1023 (1.15 times), from bands           asserted
0 and 63
target at fine 256 and 768 of band 0 and band 63,      24      lock within 2500 cycles, at the target,
from bands 0, 32 and 63                                        no search_fail
FREQ sweep: start ratios 0.95 to 1.05 (about three     48      lock within 1250 cycles, at the target,
band steps either way), 4 start phases                         every FREQ visit steps 64, 32, 16 halving
                                                               at each reversal and leaves by a reversal
                                                               at 16 or after 96 quiet cycles, no jump
                                                               into TRACK
FREQ schedule over the whole sweep                     1       a halving, an exit by a reversal at 16 and
                                                               an exit after 96 quiet cycles each occur
preset start with a 20 ps error                        2       lock on the 16th edge, no lol, longest run
                                                               in TRACK under 48, error within 10 ps over
                                                               the last 100 of 300 cycles
20 ps reference step in TRACK, both signs              4       lock held, no lol, error within 10 ps over
                                                               the last 100 cycles
frequency jump of +3% and -3% in TRACK                 4       lol set, relock within 1250 cycles at the
                                                               target, lol held until STATUS bit 1 is
                                                               written and clear after, lock held
jumps after each relock, 200 cycles into lock          1       relock after the first three losses, three
                                                               returns to BAND, search_fail at the fourth
                                                               loss and not before
jumps after each relock, 1124 cycles into lock         1       relock after each of 5 losses, no
                                                               search_fail
register values after a preset release                 1       CTRL, BAND_PRESET, FINE_PRESET, GAINS,
                                                               STATUS and CODES read back
register accesses in every state, M = 5 to 4 in        1       every read-back, lol set by the M change,
TRACK, lol clear, enable off and on                            relock at 4.0 GHz within 1250 cycles, lol
                                                               clear, RESET while enable is clear, relock
                                                               at 5.0 GHz after it is set
register accesses in FAIL                              1       STATUS and GAINS read-back, codes held,
                                                               search_fail drops with enable clear and
                                                               rises again after it is set
boost written as 20 before PHASE                       1       lock within 1250 cycles, fine code change
                                                               into TRACK at most 21 LSB
preset release with a QFD hold                         1       the hold is seen, preset band kept, lock on
                                                               the 16th edge, no lol
hop up from fine 880 and down from 143 on a ramp of    6       one hop in that direction, fine code moved
0.02 LSB a cycle, 5.0 GHz band, all three corners              by the BAND_STEP strap (true step) within
                                                               1 LSB, error within 10 ps for 256 cycles,
                                                               learnt step within 3 LSB of the true step,
                                                               lock held, no lol
supply step of 30 fine LSB, fine code 20 LSB below     3       one hop up within 256 cycles, lock held, no
the threshold, all three corners                               lol, error within 10 ps at the end
two hops on the ramp from a strap 2 LSB below the      3       each learnt step within 3 LSB of its hop's
true step, all three corners                                   true step, error within 20 ps, lock held
20 ps step with and without the gear, all three        3       t63 within 1 cycle, peak-to-peak TIE of the
corners                                                        limit cycle within 0.5 ps, lock held
band 63 (0) drifting up (down) at 0.15 LSB a cycle     2       no hop, lol with the fine code within 8 LSB
                                                               of the rail and BAND next
BAND_STEP written over the strap before the first hop  1       read-back, fine code moved by the written
                                                               step within 1 LSB, hop counted
GAINS and CTRL written in the two cycles before a hop  1       the hop in the same cycle as without the
                                                               writes, HOP, HOP_STATUS, GAINS and CTRL read
                                                               back, lock held
M = 4 written 100 cycles after a hop, ramp stopped     1       lol, relock at 4.0 GHz within 1250 cycles,
                                                               no search_fail, measured step within 3 LSB
=====================================================  ======  ==========================================

These carry over every case of the SystemVerilog-loop testbench: its cold starts and alias-zone starts by
phase, the targets near the ends of the range, the relock bound with slips early and late in each lock,
the preset with the 20 ps error, the startup hold, the register reset values, the forced slip with its
lol clear (here a frequency jump) and the two out-of-range references.

A few stimuli need a word. A start ratio is applied at the strap codes, and the model trims the DCO there
to the exact start frequency until the logic first moves the codes. The model starts its QFD with the
previous samples equal to the first ones, so for the startup hold we make the double step with a
reference glitch of half an I period for one cycle right after a preset release. The register cases and
the repeated jumps place each event from an earlier run. The model is deterministic, so a run with one
more event repeats every cycle before it exactly.

The hop cases start from a preset at a chosen fine code of the 5.0 GHz band, with f_ref set so that the
target lies there, and drift the DCO with the scenario event ``freq_ramp``. That event applies a relative
frequency change at every cycle from its own until another ramp event replaces it (0 stops it). The
ramp of 0.02 LSB a cycle is about two thirds of what the integral can follow at k = 5 (1/32 LSB a
cycle), so it runs without the gear. The true step of a hop is the fine code on the next band that gives
the frequency of the mean code of the 16 cycles before the hop, from the model's band table.

Verilator is two-state, so this bench cannot see an unknown output. Unknown outputs are left to the Icarus
reset test, which the bench runs first and whose ``reset_unknown_outputs`` it prints.

Results
~~~~~~~

One run of the bench (``python3 -m weavelock.benches.logic`` at db2b0cb), with the model, the committed
typical and fast parameters and a slow file that ``make logic-cases`` wrote in the working tree from the
schematic and that is not committed, gave ``reset_unknown_outputs = 0``, ``cases_run = 209`` and
``failed_checks = 0``. It took 1.3 CPU minutes, the Verilator build included. The slow column will move
once the committed slow file is made. These are model figures, not schematic ones.

=====================================================  =================  ========  ========  ========
Cases                                                  Figure             typical   slow      fast
=====================================================  =================  ========  ========  ========
cold starts, all M, bands and phases                   worst lock cycle   553       776       630
starts at +100% to +269% with the fine strap at 512    worst lock cycle   553                 697
starts at +110% and +269% with the fine strap at 1023  worst lock cycle   537                 529
targets in the fine spans of bands 0 and 63            worst lock cycle   918                 1008
FREQ sweep                                             worst lock cycle   522                 615
cold starts                                            measured step      -2.1 to   -3.0 to   -1.8 to
                                                       less true step     +1.3 LSB  +2.4 LSB  +1.9 LSB
20 ps step in TRACK                                    peak error         21.7 ps             21.5 ps
frequency jump of 3%                                   relock cycles      471-578             428-522
hop up and down on the ramp                            fine shift         -206,     -237,     -198,
                                                                          +207      +242      +198
                                                       true step          206.4,    236.2,    198.2,
                                                                          207.3     242.5     197.9
                                                       learnt step        206, 207  237, 242  198, 197
                                                       peak error         2.5 ps    3.0 ps    2.7 ps
two hops on the ramp, second hop                       true, learnt       210.7,    240.3,    199.8,
                                                                          210       239       199
supply step of 30 LSB with a hop                       step, peak error   1.69 mV,  1.62 mV,  2.05 mV,
                                                                          247 ps    287 ps    217 ps
20 ps step, gear on and off                            t63 (cycles)       9, 9      10, 10    10, 10
limit cycle, gear on and off                           TIE peak-to-peak   2.64 ps   3.22 ps   2.53 ps
=====================================================  =================  ========  ========  ========

With ``GEAR_RUN`` = 16, its default in that run, the gear never acts in the limit cycle or within t63 of the 20 ps
step, so both figures are the same with it on and off. The supply-step cases hold lock through the hop
but their phase error runs to 220 to 290 ps, which is for the model's supply-step search to judge. The
two end-band cases set ``lol`` with the fine code at 1020 and at 8, one capped gear step from the rail.

Every first lock of the run is within 0.05% of 4 M f_ref, and the largest fine code change from PHASE into
TRACK is 33 LSB (boost + 1). At the typical corner every FREQ visit of the sweep left after 96 quiet
cycles, so the exit by a reversal at stride 16 was seen at fast only. The fourth loss in a row raised
search_fail at cycle 2441, and five losses each 1124 cycles into lock raised none. Before the hop cases
the same command took 1.26 CPU minutes at 0bdb606 on the same machine.

The first run of the bench failed four checks in two of the starts with the fine strap at 1023
(``harmonic_m5_x2.1_fine1023_phase0.28_typical`` and ``harmonic_m4_top_fine1023_fast``). BAND then ran at
the fine code that FINE_PRESET gave it, so from a strap at the rail it stopped on the band whose fine 1023
lay just below the target, and FREQ and PHASE could not reach past the rail. BAND now always starts the
fine code at mid-scale, and FINE_PRESET serves only the preset start (doc/failures.rst).

The planted fault ``tests/faults/integral_sign.patch`` flips the integral's sign. Applied to a copy of
the project at 0c1a92e, it raised ``failed_checks`` to 435, with misses in 188 of the 203 cases then in
the bench. ``tests/faults/hop_shift_sign.patch`` gives the hop's accumulator shift the wrong sign. Applied
to a copy at db2b0cb, it raised ``failed_checks`` to 33, with misses in 15 of the 209 cases (every case
that hops in TRACK).

At a67fac5 the bench (``signoff sim signoff/weavelock.toml logic``, model figures) gave
``reset_unknown_outputs = 0``, ``failed_checks = 0``, ``listed_misses = 3`` and ``cases_run = 233``, and
its results file, with every check of every case, was the same byte for byte as at b2b3d19. With
``integral_sign.patch`` applied to a copy of a67fac5 it gave ``failed_checks = 538``, with misses in 215
cases, and with ``hop_shift_sign.patch`` 32, in 15 cases, exactly as copies of b2b3d19 did.
