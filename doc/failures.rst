Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that showed them.

Preset start left TRACK on the QFD's power-up hold
--------------------------------------------------

The first transistor closed loop (hand run at the typical corner) stepped the band from 37 to 38 five
cycles after reset release and never locked. The QFD's previous-sample flops power up in an arbitrary
state, so the first reference edge looked like a double-quadrant step and the six-cycle hold drove
qfd_up. In TRACK the logic counted those cycles as a QFD slip and went back to BAND. The fix blanks QFD
events for the first 8 cycles of TRACK, which covers the hold and the retiming. The logic testbench case
startup_hold now releases a preset with the hold active; the RTL before the fix fails it.

A hand run changed circuit halfway
----------------------------------

In the same hand run the probe deck and the closed-loop deck saw different DCO netlists, because
build/cells was rebuilt between them, and the first decision landed 47 ps early instead of 20 ps late.
Hand runs now take one snapshot of the cell netlists per process. Under signoff the netlist is already
one file per run.

Divider chain had no DC operating point
---------------------------------------

The chain deck failed its operating point ("Transient op failed, timestep too small") because the dynamic
TSPC nodes float at DC, and an RVT version of div_tspc2 also failed at the fast corner. Benches now start
with uic, and the dividers stay LVT.

I/Q skew from the clock inverter of div_ms2
-------------------------------------------

The skew between I and Q ran from +10.9 to +24.4 ps at 5 GHz, M = 5, typical, from the delay of the clkb
inverter and the duty error of div_m. A matched pass gate on clk and resizing of the div_m output stage
brought the worst skew over the chain bench to 6.3 ps at typical (chain bench, signoff sim, schematic).

False divide errors from the start-up window
--------------------------------------------

The chain bench first reported +0.87% and +1.6% division errors because its measurement window included
the start-up of the chain. The post script now skips the first I period.

Band bank of plain varactors lacked range
-----------------------------------------

A switched MOS varactor swings only about 3:1 in capacitance (0.023 fF of overlap per fin at any length),
so a band bank of varactors left band 63 far below 9 GHz. The band units are now MOS capacitors behind
pass devices.

Floating band load nodes
------------------------

A pass device and capacitor with no keeper left the load node floating when off, and ngspice stopped on a
singular matrix at bands 62 and 63. Each unit now has a 1-fin keeper.

Proportional swing too wide over corners
----------------------------------------

An LVT PMOS varactor gave a proportional swing of 2.07 to 3.31 ps, above 3.0 ps at the slow corner. An
SLVT NMOS varactor at 40 nm gives 2.09 to 2.90 ps (dco bench, hand runs at each corner, schematic).

DCO operating point at slow and cold
------------------------------------

An operating point forced by .ic did not converge at SS, 0.665 V and -40 C under any stepping method.
Every DCO run now starts with uic from set levels on the ring and code nodes.

Code inputs need a stiff drive
------------------------------

Fed through 1 kohm, band bits 0 and 1 (on one ring node only) lost up to a fifth of their weight and the
band step reached 5.7% at the fast corner, because the code nets carry large pass gates (about 0.2 pF on
band5). The DCO now carries its own code drivers, and the benches drive the codes as the logic's BUFx2
outputs would (doc/blocks/dco.rst).

Sampler sampled late against a mid-rail reference
-------------------------------------------------

A sense amplifier comparing I against a reference at the inverter threshold sampled 12 to 24 ps after the
reference edge, because the reference side sat at threshold and discharged slowly. The amplifier now
compares full-swing true and complement copies of the input, and samples within about 2 ps of the
reference edge (bisection hand runs, schematic, no mismatch).

Sampler outputs stuck between the rails
---------------------------------------

When I moved during the decision the losing output stayed at 0.3 to 0.6 V. An always-on NMOS between the
drains of the input pair gives that side a path to ground, so both outputs reach the rails.

Rising and falling I sampled at different times
-----------------------------------------------

With a plain inverter pair ahead of the sampler, rising and falling I were sampled about 6 ps apart, and
at +-50% from a 0 degree start every double step read as a slow step plus a fast step (net -1). A matched
split with 2P/1N first inverters brought the gap to 0.3 ps, and the qfd bench's first start phase moved
to 10 degrees, because at exactly 0 degrees the result rests on sub-picosecond offsets.

Time step too small in the QFD decks
------------------------------------

ngspice stopped with "timestep too small" a few ps after clock edges, because its default charge
tolerance is far above the charge on these small nodes. The qfd bench uses trap integration,
chgtol=1e-17 and a 50 ps maximum step, and starts from set levels on the flop nodes.


Band search stopped short of a target from a fine strap at the rail
-------------------------------------------------------------------

The first run of the logic bench around the phase-domain model failed two starts far above the target
with the fine strap at 1023 (+110% at typical and +269% at the fast corner, M = 4). BAND searched at the
fine code that FINE_PRESET gave it, so it stopped on a band whose fine 1023 lay 0.2% and 0.5% below the
target, and FREQ and PHASE could not reach past the rail. The same starts from fine 512 locked. BAND now
always starts the fine code at mid-scale, FINE_PRESET serves only the preset start, and the bench passes
all 180 cases (doc/blocks/logic.rst, Logic bench).

Harmonic guard counted 6.5 cycles, not 7
----------------------------------------

The model, written to the circuit, showed the guard firing in every window only above +84.6%, against the
+71.4% of the QFD notes. The window opens and closes on falling reference edges while the flag is read on
rising ones, so the last read has seen 6.5 cycles of I edges. One schematic run of the qfd cell at +78%
raised the guard in two windows of four, as the model predicted. No circuit change was needed, because
the rotation alone gives up pulses from +25% to beyond +95%. The notes now give the built range, and the
unit test that holds the first claim stays in as an expected failure.

Sampling point earlier in the loop than in the detector notes
-------------------------------------------------------------

The model bench measures the samplers' decision point with the reference through ref_buffer and I and Q
through div_ms2, as in the loop. At typical the decision flips with the I edge 3.8 ps (rising) and 2.5 ps
(falling) before the reference at the samplers, where the hand bisection of the detector notes, with
both clocks straight from sources, gave 1.06 and 0.77 ps. Rerunning that set-up gave -2.00 and -0.35 ps
and showed a falling point that moves by about 1 ps with the previous cycle and by up to 0.55 ps with
ngspice's default tolerance. The loop's hold error of -1.7 to -5.1 ps at typical sits around the new
figure, so the early lock point comes mostly from the samplers. The fix belongs to the static phase
error work and is listed in signoff/pending.

Coarser step or gear slowed the ring in the closed loop
-------------------------------------------------------

To shorten the loop bench we ran the typical closed-loop deck for 20 ns with a 4 ps maximum step, and
again with gear of order 2 at 2 ps. Both slowed the ring by about 1000 ppm against the 2 ps trapezoidal
run: the first decision came at 25.9 and 25.6 ps instead of 20.0 ps, and the error then grew by about
4 ps a reference cycle where the 2 ps run slews it down by 1.5 ps. That is more than the proportional
step of 596 ppm, so the loop cannot hold it. The ring's numerical frequency error grows with the square
of the step (a hand run with a 1 ps step found band 37 at fine 0 216 ppm faster than at 2 ps), so the
preset search and the closed loop stay on trapezoidal integration at the same 2 ps step from start to end.

Longer QFD hold drops a preset start out of lock
------------------------------------------------

To bring the QFD's up onset closer to +25%, the hold counter was clocked from ``w2`` instead of ``w0``,
which holds up for 18 to 25 cycles instead of 6 or 7. At typical the qfd bench then read up from all four
start phases at +26%, but the logic bench failed ``startup_hold_typical``. TRACK ignores the QFD only for
its first 8 cycles (TRACK_QFD_BLANK), so the rest of a long hold counts into the net, the net leaves -1
to +1, and the preset start loses lock. The hold went back to ``w0``. A longer hold needs that blank
raised to cover it first.

reltol 3e-3 stops the qfd bench at +125%
----------------------------------------

To cut the qfd bench's run time, reltol was raised from 1e-3 to 3e-3. The +125% point (phase ``_a``)
then stopped with "timestep too small" at 13.5 ns, the same failure that the small charge tolerance
had cured. The bench uses trtol = 20 instead, which took 31% fewer Newton iterations on that point
(16,299 against 23,535) and ran through. At the slow corner trtol = 20 stopped the same way on +30%
(phase ``_b``) near the end of its run, so a point that stops with "timestep too small" now runs again
at the default trtol.

A coarser qfd step stops on the reference node
----------------------------------------------

To cut the qfd bench's CPU time we tried coarser steps than trtol = 20 with a 50 ps ceiling. At the slow
corner, reltol = 3e-3 with a 100 ps ceiling stopped with "timestep too small" on node ``ref`` at 6 of the
28 grid points, each of which then ran again at the default trtol. trtol = 40 with a 100 ps ceiling gave
the same counts at slow with 27% fewer time points, but it stopped at 12 of 26 points at typical and at 19
of the first 21 at fast, and its typical run took 11.34 CPU minutes against 7.66 at the old step.
reltol = 5e-3, trtol = 70 and a 200 ps ceiling stopped sooner and more often. The bench stays on the old
step (doc/blocks/detectors.rst, Time step).

qfd bench start drained w2 at the slow corner
---------------------------------------------

The qfd bench gave -1 at +125% at the slow corner, where the typical run gave 7. Its first window
opened four cycles late. The bench started the window counter in state 100, in which ``w1`` floats
low under a low ``w0``, and ngspice started that floating node at about 0.2 V. At 125 C the half-open
NMOS clocked by ``w1`` drained ``w2`` from 0.69 V to 0.32 V before the first clock edge, so the counter
went to 111 instead of 011. The bench now starts in state 101, where ``w0`` is high and drives ``w1``,
and it starts the second stages of flops under a low clock precharged.

Samplers deciding before the reference edge
-------------------------------------------

With I from div_ms2 and the reference from ref_buffer, the samplers decided 3.8 ps (rising I) and 2.5 ps
(falling I) before the reference at typical, and up to 5.8 ps at slow. The split puts two gate delays
between I and the input pair, while the tails took the reference directly, and the slow I edge from
div_ms2 lengthens the first of those delays. The tails now take their clock through an always-on 3-fin
transmission gate, which delays it by about as much and tracks the split over the corners, and the first
split inverters have 2-fin NMOS to bring the two I edges together. The model bench's measurement now
gives -0.34 to +0.52 ps at all three corners. A clock through two inverters overshot to 8 to 10 ps late,
and a 1-fin gate to 1.4 and 3.6 ps late.

Doubled wire loads stopped two benches on their own windows
------------------------------------------------------------

The first margin run (every local net at two wire loads) lost the model rows at every corner and the loop
rows at fast, with no row failing. With the heavier loads the divider chain started about a nanosecond
later, so the model bench's 2.6-period chain run held one rising I edge after its settling time where the
I/Q skew needs two, and the loop bench's probe at fast found its first regular I edge at 7.96 ns, outside
its 3 to 7 ns window. The chain run now lasts 3.1 periods, and the probe's window spans 3 to 8 ns with the
probe's reference edge moved from 8 to 9 ns, so the edge it picks at one wire load is the same as before.

The QFD's start-up read as a slip in the run started in lock
-------------------------------------------------------------

The first run on transistors alone, ten cycles from the preset codes with no phase error, stopped on a
QFD net count of +5, with every output cycle counted right and the correction of the right sign. The QFD
powers up with its hold and guard counters in no particular state and fires up counts in the first five
or six cycles of every preset start, which the logic ignores for TRACK_QFD_BLANK cycles after entering
TRACK. The whole 56-cycle run hid them in its settling cycles. The run now counts the QFD only from the
cycle the logic listens, and prints the blanked counts.

The settling run stopped on its time step
-----------------------------------------

The settling run, with the ring as a phase integrator and the detectors on transistors, stopped with
"timestep too small" near 80 ns when its maximum step was 10 ps, with trap and with gear alike, and a
first version with a d_osc ring and XSPICE dividers stopped the same way at 75 to 205 ns. No device was
named. At 5 ps it runs through, and its typical errors stay within 0.52 ps of the whole run on
transistors over the 24 settling cycles.

A longer settling step moved the settling figures
-------------------------------------------------

To shorten the settling run we ran its typical deck again by hand with only the maximum step changed, and
with KLU (the deck written by ``signoff sim signoff/weavelock.toml loop --corner typical`` at commit
36af14f for 7 ps, at 383635f for 10 and 20 ps). At 7 ps it ran through the 56 cycles, but its phase errors
moved by up to 1.36 ps over the 24 settling cycles and 2.7 ps in the hold, and the residual error read -74
ppm instead of 0. At 10 ps the first error over a 40 ns run was 20.9 ps instead of 20.0 ps, with trtol at
1 and at 3 alike, because nearly every step sat at the maximum (27 of 4176 were rejected) and the
truncation error check did not shorten them around the edges. At 20 ps with trtol = 1 the run stopped with
"timestep too small" at 2.06 ns, on the first I edge. The settling run stays at 5 ps, where it follows the
whole run on transistors.

Bench time-outs tripped on a shared machine
-------------------------------------------

The first side-by-side run of ``.ci/run`` at commit 36af14f, made while hand runs of five other benches
shared the same eight cores (load 18 to 23), had its spec check end in error (10 of 22 items passed): the qfd bench passed
its time-out of 40 minutes, the loop its 45, the bbpd bench its 25 and the logic bench its 5, and every row
whose runs finished was met. That run was stopped there and made again on a quieter machine. The time-outs
then allowed for an eight-core machine with little else running. Each is now the bench's largest CPU time at one corner,
times 1.8 for the slower of the project's machines, times 2 for two cores shared with the widest other
bench, times 1.3, and never under 10 minutes (``signoff/weavelock.toml``). The two-core run of cc26411 then
passed with every bench inside its time-out.

An idle proportional unit cut the M = 5 swing
---------------------------------------------

The first unit for M = 4 was a 4-fin NMOS varactor turned round, with its gate on its drive node and its
source and drain on ``ring3``, driven by a NOR of ``drive_bb``, ``m1`` and ``m0``. That saved the
inverter of an OR. In hand runs of ``code_control``'s 24-cycle runs at the fast corner, the M = 5 swing
was 2.06 ps with the unit in the cell and switched off, against 2.13 ps with it removed and 2.10 ps for the
cell before the change, which leaves too little room above 2.0 ps. The unit now has the orientation of the
13-fin unit, with its gate on ``ring3``, behind an OR (a NOR and an inverter). Switched off, its drive node
sits at ``vdd``, and the M = 5 swing at fast reads 2.12 ps again.

Band-step measurement ran off the fine span near band 63
--------------------------------------------------------

The first logic bench run with the band-step measurement (``python3 -m weavelock.benches.logic`` on the
working tree just before commit 72cf3e0) failed the six cases with the target at fine 768 of band 63. PHASE hopped
down to band 62 with the 205 LSB strap step, but a band step near band 63 is about twice that, so the
second PHASE ran into the fine rail and the search ended in FAIL. A second PHASE that reaches a rail or its
cap now undoes the hop and enters TRACK with the old step.

Lock declared during a geared run
---------------------------------

After that fix the same cases locked 1.2% off target. The undone hop left a large phase error, the gear
swung the fine code by about 100 LSB, and because runs in gear no longer count as long runs, the good-cycle
count ran on through the swing. Before lock, a cycle in gear now restarts the count as a long run does.

Band-step measurement read the accumulator under the boost
----------------------------------------------------------

In model cold starts at M = 4, 5 and 6 from bands 0 and 63 at the three corners (RTL of b237ba6), the
step measured in PHASE missed the true step by up to 6 LSB (slow, M = 5), and the logic bench's case
measured_step_fast missed by 5.9 LSB. PHASE's boost of 32 LSB holds a frequency error of several LSB in the duty cycle of
its decisions, and its quiet window ends while the integral still carries that error. A hop whose step is
4 LSB or more off sets off the gear, and the learning then drops every window. The measurement now takes
the mean fine code over each quiet window, which missed by 3 LSB at most in 27 cold starts at three corners.

The first gear rode 4.5 mV at slow
----------------------------------

With the logic's first gear (``GEAR_RUN`` 16, ``GEAR_CAP`` 512) the model's largest supply step at slow was
4.52 mV against the 5 mV of supply_step (hand run of the model at commit 9a2cde9, doc/blocks/model.rst,
Run-length gear). Sixteen decisions let the phase drift about 650 ps before the integral moved, and at 8
LSB a decision it took another 20 cycles to catch up. A run of 11 and a cap of 16 LSB rode 5.66 mV there,
but with the logic's later rule that a geared cycle before lock restarts the good count, a run of 12 or
less moved lock after the 20 ps preset step from cycle 15 to about 88. The defaults are now a run of 14
and a cap of 16 LSB, which ride 5.12 mV at slow and keep lock at cycle 15.

dco_lo latched in common mode
-----------------------------

With both phases equal each phase of dco_lo is a four-inverter ring, which can rest with stages 0 and 2 high
and 1 and 3 low. The first cross pairs were too weak to prevent that. With 48/60-fin LVT pairs at 40 nm a
hand transient at typical, started in that state at band 32, settled in it (stage 0 at 0.61 V, stage 1 at
0.08 V). With 64/80-fin LVT pairs at 20 nm the common-mode stage still had a gain of 1.27 at its trip
point, and a DC sweep of it gave a latch at 0.52 and 0.16 V at typical. The cross pairs are now 88/110-fin
SLVT at 20 nm against 144/180-fin main inverters, which leaves a gain of 0.84 at fast and a single
common-mode solution at every corner (doc/blocks/dco_lo.rst).

Start runs with uic missed the latch
------------------------------------

The first start runs of the dco bench for weavelock_lo used uic, and the ring nodes did not begin at their
.ic levels. The latch start began at 0.32 V in place of 0.7 V, below the latch, so the figure (under one
cycle) said nothing about the latch. An operating point forced by .ic at the latch state then gave hundreds
of volts on the spine nets at fast, and the run aborted. The start runs now hold the eight ring nodes
through 1-ohm switches for 200 ps and count the cycles from the release.

dco_lo runs near band 0 aborted at fast
---------------------------------------

At the fast corner, runs near band 0 with time steps of 8 to 9 ps ended in "timestep too small" after
singular-matrix warnings inside a fine varactor. Steps of 6 ps and less ran, so no run of dco_lo in the dco
bench takes a step above 5 ps.

dco_lo's quadrature misses 2 degrees under mismatch
---------------------------------------------------

With every device given a threshold offset drawn with sigma_vt (20 mV, six fixed seeds), the lag of clk_q
behind clk was off by up to 7.6, 9.2 and 9.5 degrees at typical, slow and fast in the dco bench of
weavelock_lo at 21bfdb5, against 0.07, 0.29 and 0.43 without mismatch. Hand runs at typical with the offsets on one group of
devices alone showed two causes. The ring's main and cross inverters alone spread the lag by 3.4 to 3.6
degrees (one sigma) at each of the three codes, because the lag from stage 0 to stage 2 is two stage delays
and each stage's delay follows its own devices. Both clock paths alone (out_buffer and spine_stage) spread it
by 1.1 to 2.1 degrees, growing with frequency as a fixed skew does. A fixed trim load on stages 1 and 3
moves every seed's lag alike, so it can correct only the mean over the seeds (-1.6 to 0.1 degrees, small
beside a spread of 4.5 to 6.2 degrees), and it was not added. There is no fix yet, and the row is open.

The model's gear-off runs had the gear on
-----------------------------------------

The model bench turned the gear off for its second 20 ps step and limit-cycle run by writing HOP in cycle 0.
The reset synchroniser holds the registers in reset for the first two edges after release, so the write was
lost and HOP still read 0x0cd2 with the gear enabled. Every gear-off figure therefore equalled its gear-on
figure. HOP is now written in cycle 2 and read back, and the bench fails unless it reads the gear off (and
the gear-on runs read it on). A HOP write before cycle 2 is refused.

A later qfd start floated w1 again
----------------------------------

To save the settling cycle of every qfd point we started the runs one cycle later, with the window
counter in state 100 and ``w1x`` high as a settled run leaves it. Every net at typical stayed the same,
but ``w1`` again rose from 0 to 0.20 V (slow) and 0.26 V (fast) before the first edge, and at slow ``w2``
sagged to 0.54 V and the counter went to 111 in place of 011 on the first falling edge. Setting the other
46 QFD nodes to the levels of a settled run did not stop the rise. Keeping state 101 and starting the
samples one cycle later moved the guard's window one sample later and changed the nets at +100% and
+125% (9 against 10, 3 against 5). The bench keeps its start, and the cut was dropped
(doc/blocks/detectors.rst, CPU time).

The settling run's 5 ps step moved its figures
----------------------------------------------

At the 5 ps maximum step the settling run settled about 1 ps later than at 2 and 1 ps at every corner,
and at fast its step agreement read 3.1 to 14.3% against 14.3 to 26.7% at the finer steps, for starts up
to 0.4 ps apart (hand runs of ``python3 -m weavelock.loop --settling-only`` at commit 409b5aa,
doc/blocks/behavioural_loop.rst, Time step of the settling run). At 2 and 1 ps the figures agree within
the spread that the start phase alone gives, except one start at fast. The settling run now takes 1 ps,
at about four times the CPU time of the 5 ps run.

A 16-cycle record misread the spur
----------------------------------

A record of 16 cycles on transistors alone, one period of the longest limit cycle a 32-cycle hold can
show, read the typical spur at -62.9 dBc against -87.6 dBc over 32 cycles, and the slow TIE at 3.36 ps
against 4.17 ps (first 16 cycles of the 32-cycle records of hand runs at commit b2b3d19). The error wanders
over more than 16 cycles, probably with the integral, and the short window's wide main lobe carries that
wander into the 250 MHz sidebands. The record stays at 32 cycles.

step_agreement at fast misses at the converged settling step
--------------------------------------------------------------

With the settling run at 1 ps, the fast corner's step agreement reads 26.7% against 20% in the sign-off
run of 67c9856, where the 5 ps step had read 14.3%. The settling run's t63 is 15 cycles and the model's
11. The model starts from the residual error that the hold's decisions give (-98 ppm), and from the preset
runs' -19 ppm or from zero its t63 reads 13 or 14 cycles (model step rerun by hand on that run's
records). A start 0.2 or 0.4 ps later gives 20.0 and 14.3%, because t63 counts whole cycles and one
decision more in the hold moves the residual error by 33 ppm. The whole run on transistors agrees with
its model step within 2.85% at fast. There is no fix yet: the model's start has to follow the settling
run's own code and error, and the row stands open on ``signoff/pending``.
