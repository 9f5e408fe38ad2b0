Behavioural loop
================

The behavioural loop closes the whole PLL on simple models of every analog block, with the real loop
logic running through d_cosim. It is the first closed loop of the design and it shows the quadricorrelator
technique at work. A DCO started far above the target still makes the band counter count up, the counter
wraps to the slowest band, the search comes back to the target from below, and the BBPD takes over and holds
lock. Everything except the DCO control is XSPICE digital, so a 6 us cold start takes about 3 s of CPU.

The deck is ``benches/loop_behavioural.sp`` and the models are in ``benches/behavioural_blocks.sp``. The
runner ``python3 -m weavelock.benches.behavioural`` sets the straps and the start phases, runs ngspice, reads
the waveforms and prints every result as ``name = value``.

Models
------

Each model keeps the port list of its cell. Gates have 10 ps of delay and every flop has 20 ps from clock
to output.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Block
     - Model
     - Timing
   * - ref_buffer
     - a buffer
     - 25 ps
   * - dco
     - the codes pass a DAC bridge into a B-source that computes the frequency, and a ``d_osc`` integrates it
       into phase
     - 20 ps code ramps, output buffer 10 ps
   * - div_tspc2
     - a flop that toggles
     - 20 ps
   * - div_m
     - twisted ring of three flops, see below
     - 50 ps from input to output
   * - div_ms2
     - I toggles on the input's rising edge and Q copies I on its falling edge
     - 30 ps, Q lags I by the input's high time
   * - samplers
     - two flops on the reference rising edge
     - 20 ps
   * - bbpd
     - XNOR of the samples into a flop on the reference falling edge
     - 30 ps after the falling edge
   * - qfd
     - differentiator, correlator, glitch element, latches, harmonic guard, hold and retiming, see below
     - retimed on the reference falling edge
   * - logic
     - the RTL, compiled by Verilator and loaded by d_cosim
     - 80 ps output delay

The reference is a digital clock at 250 MHz into the buffer model. Every net in this deck is an XSPICE
digital net, so there is no analog node to drive through a source impedance. The transistor benches drive
the reference buffer through 100 ohm.

DCO
~~~

The band table is geometric from 3.2 GHz at band 0 to 9.0 GHz at band 63, which is a step of 1.65%:

.. math::

   f = f_0(b) \left(1 + \alpha\,(\mathrm{fine} - 512) + \beta\,\mathrm{bb\_up}\right), \qquad
   f_0(b) = 3.2\ \mathrm{GHz} \cdot (9.0 / 3.2)^{b/63}

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Note
   * - band step
     - 1.65%
     - band 27 is 4.984 GHz and band 28 is 5.067 GHz at mid fine
   * - alpha (fine LSB)
     - 1.5e-4
     - fine span 15.3%
   * - beta (proportional step)
     - 6e-4
     - p = 2.4 ps of phase per reference cycle, so s = 1.2 ps

``d_osc`` integrates phase at every analog step and places each edge from the phase still to go, so edges
are exact while the codes hold still. Across a code change it uses the new frequency for the whole step. With
the 20 ps code ramp this costs under a hundredth of a picosecond for the proportional step and under 0.2 ps
for a band step. The one large error is at time zero, because d_cosim drives every code low until its
first output delay has passed. The preset run allows for this, as described under Runs.

Divider by M
~~~~~~~~~~~~

Three flops A, B and C form a shift register clocked by the divider input, and A takes the inverse of a
tap. M = 6 taps C (a plain Johnson ring), M = 4 taps B, and M = 5 feeds back the NOR of B and C, which skips
one of the six states. For M = 5, C is high for two input cycles out of five. A flop on the falling edge
copies C half a cycle later, and the output is the OR of the two, which is high for 2.5 cycles. Every M
therefore gives a 50% duty. The falling-edge flops here and in div_ms2 take an inverted clock, and the
rising-edge flops take a buffer of the same delay, so Q lags I by exactly a quarter period.

QFD
~~~

The samplers take I and Q on each reference rising edge. Their pair (i_s, q_s) names the quadrant of the
feedback phase, with the order 10, 11, 01, 00 as the phase advances. A slow feedback steps backwards through
that order (10 to 00, for example) and asks for up, and a fast one steps forwards and asks for down.

We follow the wide-range digital quadricorrelator of the thesis "Low power mm-wave transmitter architecture
with on-chip resonator / All digital Phase Locked Loop (PLL)", section 6.5:

1. A delay element of 150 ps and an XOR turn each change of i_s and of q_s into a pulse.
2. Four AND gates correlate the pulses with the new quadrant. Up is a q_s pulse while i_s and q_s differ or
   an i_s pulse while they agree. Down is the other two combinations.
3. A double-quadrant step changes both samples at once, so up and down fire together. Two exclusion gates
   pass up while down is absent and down while up is absent, and their inputs are timed so that coincident
   edges cancel exactly. The glitch element ORs up with a copy delayed by 100 ps, so after a double step the
   last 100 ps of the widened up survive and the step counts as up.
4. Latches catch up, down and the coincidence of the two. The outputs are retimed on the reference falling
   edge, and a 100 ps pulse after that edge clears the latches.
5. An up that a double step left, and the harmonic guard, both set a hold. Six flops on the falling edge
   stretch it, so qfd_up stays high for six reference cycles and qfd_dn is held low meanwhile.
6. The harmonic guard counts I rising edges in a 4-bit ripple counter. A Johnson ring on the reference marks
   windows of eight cycles, a latch remembers a count of 12 (bits 3 and 2), and the window's last cycle reads
   it and then clears the counter. Edges during the 100 ps clear are lost, so the count is exact to one.

For example, a feedback 30% fast turns by 108 degrees per reference cycle. One cycle in five is a double step,
and the six-cycle hold then covers every cycle, so the net count is up.

Runs
----

The runner makes four kinds of run. Each loop run is one ngspice process with one thread, in its own folder.

``cold``
   Reset with cal_preset low and start band 63 (9.0 GHz, +80%), fine 512, M = 5. Reset is released at
   11 ns and the run stops at 6 us.
``glitch``
   The same cold start from band 42 (6.38 GHz, +27.5%). This start sits inside the glitch's own range, between
   +25% and +75%, where the sampled rotation makes double steps.
``preset``
   cal_preset high with band 27 and fine 531, the codes that put 5.0 GHz midway between the two states of the
   proportional unit (32 ppm below the midpoint by the table). A 3 ns run first finds the first I edge, and
   the reference is then placed 20 ps ahead of it, so the feedback is 20 ps late at the first decision. The
   run stops at 3 us.
``qfd``
   The divider and QFD models fed by a fixed ring frequency at every point of the qfd_sign and qfd_far grids,
   the far points from two reference phases (0 and 90 degrees). The net count of retimed up and down samples
   is taken over 200 reference cycles after 10.

Times are counted from reset release. The phase error of a cycle is the time from the reference rising edge
to the nearest I edge of either polarity, positive when the feedback is late. In lock the reference sits on
an I edge, so this is the error at the detector input. Lock is held over the last 200 cycles when every
cycle has an error within 10 ps, lock high, lol low and a QFD net count since lock within -1 to +1.

The co-simulation top has no state output. The runner therefore replays the run's own per-cycle inputs
(rst_n, bb_up, qfd_up, qfd_dn) through the same RTL in Icarus with the register port reading STATUS, and
takes the state from there. The replayed band, fine, lock and lol must match the co-simulated ones at every
edge, and the runner fails otherwise.

Results
-------

All runs below were made at commit 85d5c4c, with the logic built from that commit's RTL, by
``python3 -m weavelock.benches.behavioural --folder runs/behavioural --plot doc/behavioural_cold_start.png``.
Every run ended with exit code 0 and with no miss, and the whole command took 15 s of CPU.

.. image:: ../behavioural_cold_start.png
   :alt: band, fine code and phase error of the cold start from band 63

Cold starts
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Result
     - cold (band 63)
     - glitch (band 42)
   * - wrap to band 0
     - 0.015 us
     - 0.267 us
   * - wraps
     - 1
     - 1
   * - BAND entered
     - 0.011 us
     - 0.011 us
   * - FREQ entered
     - 0.887 us
     - 1.151 us
   * - PHASE entered
     - 1.547 us
     - 1.811 us
   * - TRACK entered
     - 1.911 us
     - 2.175 us
   * - lock asserted
     - 2.167 us
     - 2.431 us
   * - final band and fine
     - 28, 422
     - 28, 422
   * - lol, search_fail
     - 0, 0
     - 0, 0
   * - lock held, last 200 cycles
     - 200
     - 200
   * - phase error in the hold, largest and peak to peak
     - 1.74 ps, 3.11 ps
     - 1.74 ps, 3.11 ps
   * - residual frequency error from the bb_up duty
     - 0 ppm
     - 0 ppm
   * - largest QFD net count after lock
     - 1
     - 1
   * - replay mismatches
     - 0
     - 0
   * - CPU
     - about 3 s
     - about 3 s

The final codes give 4.9985 GHz with the proportional load on and 5.0016 GHz with it off, so the target sits
between them.

What drove the band search, counted over the BAND state:

.. list-table::
   :header-rows: 1

   * - Run and part
     - qfd_up samples
     - qfd_dn samples
     - double steps (glitch)
     - guard events
   * - cold, before the wrap
     - 1
     - 0
     - 0
     - 0
   * - cold, after the wrap
     - 66
     - 2
     - 7
     - 1
   * - glitch, before the wrap
     - 64
     - 0
     - 30
     - 5
   * - glitch, after the wrap
     - 66
     - 2
     - 7
     - 1

From band 63 the first QFD event already wraps the counter. At +80% the feedback turns by 288 degrees a
cycle, which the samples read as 72 degrees backwards, so that event is a plain single step and not the glitch.
The guard also fired at the end of the first window of eight cycles, just after the wrap. In both runs the
one guard event after the wrap comes from the window that holds the wrap. From band 42 the climb to band 63 is the glitch's work, with 30 double steps. The guard joins above +62.5%.
After the wrap both runs climb from band 0 (-36%), where 7 double steps help, and the two runs then follow
the same path. The BAND state ends on a QFD event, which always happens at a quadrant boundary, so both runs
enter FREQ with nearly the same phase.

The QFD events near the target are few because their rate is 4|x| per cycle. In the cold run band 27
(-0.3%) waited 86 cycles for its next up. Band 28 (+1.3%) gave a down after 20 cycles, which was the first
reversal, and band 27 an up after 10 more, which was the second. BAND therefore ended on band 28. FREQ
moved the fine code from 512 down by two strides of 64 and back up by 32, and left after 96 quiet cycles.
PHASE took 91 cycles and TRACK raised lock 64 cycles after its entry.

In lock the BBPD dithers across an I edge, so i_s changes while q_s stays. The QFD therefore gives alternating
up and down events in lock, about one every other cycle, and its net count never leaves -1 to +1.

Preset start
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Result
     - Value
   * - phase error at the first decision
     - 20.0 ps
   * - cycles to fall within 7.4 ps (t63)
     - 11
   * - last cycle outside 10 ps
     - 9
   * - longest run of equal decisions
     - 15
   * - TRACK entered, lock
     - 0.010 us, 0.062 us
   * - lol, search_fail
     - 0, 0
   * - lock held, last 200 cycles
     - 200
   * - phase error in the hold, largest and peak to peak
     - 1.51 ps, 2.88 ps
   * - residual frequency error from the bb_up duty
     - -6 ppm
   * - replay mismatches
     - 0
   * - CPU, with the 3 ns alignment run
     - about 2 s

A t63 of 11 cycles is an effective bandwidth of 1/(2 pi 11 x 4 ns) = 3.6 MHz, close to the estimate of
1.5 + 12.6/s = 12 cycles for s = 1.2 ps. The longest run of 15 equal decisions is far from the 48 that set
loss of lock. The limit cycle of 2.9 ps peak to peak sits under the estimate 2(1 + D)s = 3.6 ps.

QFD model
~~~~~~~~~

Net count of retimed up less down samples over 200 reference cycles, for a feedback slower and faster than
the target by the same fraction. The far points gave the same count from both reference phases.

.. list-table::
   :header-rows: 1

   * - Error
     - Net count, slow
     - Net count, fast
   * - 2%
     - 16
     - -16
   * - 5%
     - 40
     - -40
   * - 10%
     - 80
     - -80
   * - 15%
     - 120
     - -120
   * - 20%
     - 160
     - -160
   * - 25%
     - 200
     - -200
   * - 30%, 40%, 50%
     - 200
     - 200
   * - 60%
     - 200
     - not run
   * - 75%
     - not run
     - 200
   * - 100%
     - not run
     - 150
   * - 125%
     - not run
     - 100
   * - 150%
     - not run
     - 200

Inside ±25% the count is 4|x| per cycle with the right sign. Beyond it the count is up everywhere. At +100%
I and Q stand still and only the guard acts (six cycles of hold in every window of eight). At +125% the
samples turn forwards by 90 degrees a cycle and give down, and the guard's hold outweighs it.

To see what the glitch does, the far grid and four sign points were also run once, by hand, on a copy of the
blocks in which the glitch element's OR takes up twice instead of up and its delayed copy. Double steps then
cancel, and nothing else changed. The sign points were unchanged, but the far grid gave the counts below from
both phases. At +30% and +40% the count then follows the single steps. Between -50% and -60% it is zero or
down, so a DCO that slow would be pushed further down and stay on band 0. The glitch is what makes the
count up on both sides.

.. list-table::
   :header-rows: 1

   * - Feedback error
     - -60%
     - -50%
     - -40%
     - -30%
     - +30%
     - +40%
     - +50%
     - +75% to +150%
   * - Net count without the glitch
     - -80
     - 0
     - 80
     - 160
     - -160
     - -80
     - 150
     - 100 to 200

Limits of these runs
--------------------

The models have no noise, no corner and no supply, and their delays are fixed guesses, not fits to the
transistor benches. The DCO table is a smooth geometric law, so it cannot show a band overlap problem. The
loop runs only at M = 5, because the co-simulation top ties the register port off and the logic resets to
M = 5. Nothing here is a sign-off figure.

Loop bench on transistors
-------------------------

The loop bench (``python3 -m weavelock.loop``, run through ``signoff sim`` by ``make loop``) closes the loop on the schematic
at one corner, from preset codes for 5.0 GHz. Two shorter runs stand in for one long one, as the
specification allows. The settling run takes a 20 ps reference step through the slew and then holds 32
cycles, with the reference buffer, div_ms2, samplers, BBPD and QFD on transistors (275 of them) and the
ring, div_tspc2 and div_m as a phase integrator fitted to the corner's DCO runs. The run on transistors
alone has all 486 transistors of the loop deck. It starts 5 ps from lock, waits out the logic's 8-cycle QFD
blank, and then records 32 reference cycles, which show the right output count and a correction of the
right sign and give the TIE, the spur and the power. The record must hold at least one period of the
longest limit cycle in the settling hold, and the bench fails when the hold's period
(``hold_limit_cycle_cycles``) is longer than the record. A shorter record was tried and dropped (Length
of the record on transistors alone, below). ``make loop-whole`` makes the single 56-cycle run on
transistors instead, outside CI.

The device counts (``devices`` and ``settling_devices``) are the transistors that each deck instantiates
through its subcircuits. A transistor with a multiplier m counts once, because it is evaluated once and
the counts measure the simulator's work.

Each run below is one ngspice process on one thread, except the model step, and each gives a row or
something a later run needs.

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Run
     - Deck and length
     - Gives
   * - preset search, 8 or 9 runs
     - the DCO at static codes in its whole loop load, 2 ps steps. A probe at band 32 and fine codes 0 and
       1023 of the two bands around the target are counted from 0.6 ns. The proportional pair and the fine
       search are counted from 3 ns, when the switched-off band loads have settled. Eight cycles each.
     - preset band and fine code, beta, the band's span, and the oscillator of the settling run
   * - settling probe
     - settling deck to 9.15 ns, reference low until 9 ns, 1 ps maximum step
     - the settling run's first regular I edge, and the reference buffer delay for both closed-loop runs
   * - transistor probe
     - whole deck to 8.05 ns with the reference held low, beside the settling probe
     - the first regular I edge of the run on transistors alone
   * - settling run
     - 56 reference cycles from 20 ps late, 1 ps maximum step (Time step of the settling run, below),
       ending 0.5 ns after the lock flags of its last cycle are sampled
     - lock_typical, lock_corners, the residual frequency error, and the step response for step_agreement
   * - run on transistors alone
     - 40 reference cycles from 5 ps late, 2 ps steps, beside the settling run. The first 8 cycles are
       the logic's QFD blank, and the figures are read over the 32 after them.
     - deterministic_jitter, reference_spur and power, the output count in each I cycle, the QFD net, and
       the correction per cycle of bb_up against the proportional swing (within 25%)
   * - samplers' decision points
     - the model's sampler deck (``weavelock/model/blocks_path.py``), a bisection for each I edge, beside
       the two probes
     - the sampling offsets that the model's step uses
   * - model step
     - 24 cycles in cocotb around the RTL on Verilator
     - step_agreement

The settling deck has the same reference buffer and clock load as the whole deck, so the settling probe
alone measures the buffer delay. In the typical run of 36af14f the two probes gave 16.18 and 16.14 ps, and
the transistor probe has since stopped just after its window, without a reference edge of its own. A probe
looks for the first I edge between 3 and 8 ns that follows the one before by a reference period, so the
divider chain already divides by 4M. With the buffer delay of the settling probe, the run on transistors
alone started 0.05, 0.13 and -0.15 ps from its I edge at typical, slow and fast
(``transistor_first_error_ps`` of 383635f).

Every deck uses KLU, which gave the same waveforms as Sparse 1.3 on the typical probe and settling decks
(edges within 1e-17 s). It saves little, because the BSIM-CMG evaluations take about 92% of a run. In a
3 ns hand run of the typical probe deck the factor and solve steps took 0.90 s with KLU and 1.36 s with
Sparse, of 24 and 29 s.

Figures of the sign-off run
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives what the bench printed beside its rows in the sign-off run inside ``.ci/run`` on a clean
clone of commit cc26411, on two cores (``make ci-cpu`` with ``CORES=0,1``). The last row comes from the
single 56-cycle run on transistors that the loop bench made in the sign-off run of commit 4e2062c, which
``make loop-whole`` repeats. All are schematic figures, and the settling run has the behavioural ring.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - phase error at the first decision
     - 20.04 ps
     - 19.99 ps
     - 19.92 ps
   * - t63, settling run and model
     - 12, 12 cycles
     - 10, 10 cycles
     - 14, 13 cycles
   * - rms difference over the 24 settling cycles, of the step
     - 3.9%
     - 4.7%
     - 6.6%
   * - mean phase error over the hold
     - +0.78 ps
     - +0.97 ps
     - +0.66 ps
   * - output cycles in every I cycle, transistors alone
     - 20
     - 20
     - 20
   * - QFD net count once the logic listens, transistors alone
     - -1
     - -1
     - -1
   * - error moved per cycle of bb_up, transistors alone
     - -2.42 ps
     - -3.12 ps
     - -2.06 ps
   * - proportional swing from the preset runs
     - 2.38 ps
     - 2.90 ps
     - 2.10 ps
   * - CPU minutes of the bench
     - 12.9
     - 9.8
     - 11.1
   * - mean phase error over the hold, whole run at 4e2062c
     - +0.64 ps
     - +0.92 ps
     - +0.49 ps

step_agreement is the larger of the rms difference and the relative difference in t63, which gives the
7.1% at fast. At typical the settling run's errors stay within 0.52 ps of the whole run's over the 24
settling cycles. The first loop settled 3 to 6 ps early, before the samplers' clock passed a gate that
matches the delay of their input split (doc/blocks/detectors.rst). The preset search took 1.8 to 2.2 of
the bench's CPU minutes.

The ten-cycle record reads the spur 20 to 30 dB above the whole run's (-77.9 to -88.9 dBc at 4e2062c),
and the short record is the cause. Ten-cycle windows cut from the typical hold of the 4e2062c run read -55.0 to
-58.5 dBc, against -83.2 dBc over its 32 cycles, because the limit cycle's own sidebands leak through the
window of a 40 ns record. When the transistor run's probe began to stop once its window was read and to
take the reference buffer's delay from the settling probe, the fast corner's TIE moved from 2.34 to
2.95 ps and its spur from -56.6 to -60.7 dBc (sign-off runs of 1192641 and cc26411). The other corners
stayed as they were.

Time step of the settling run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling run's figures move with its maximum step, and they also move when the run starts a fraction
of a picosecond later, because a bang-bang decision can turn on a sub-picosecond difference at the
samplers. We ran the settling run alone at 5, 2 and 1 ps (0.5 ps once at fast), each from the bench's own
start and from starts 0.2 and 0.4 ps later, and took as fine enough a step whose figures lie within the
spread of the start phases at the next finer step. The command was

.. code-block:: sh

   SIGNOFF_CORNER=<corner> python3 -m weavelock.loop --settling-only --settling-step <step> \
       --start-offset <offset> --preset-runs <preset_runs.csv> --folder <run folder>

at commit 409b5aa, whose settling deck is the bench's own with the step and the reference's start changed.
A later start moves every reference edge, so the first error reads 20 ps less the offset. The preset runs
were read from the hand runs of b2b3d19 at typical and slow, and from the first 1 ps run at fast. At
typical and slow the 5 ps rows from the bench's own start are the settling runs of those hand runs, whose
figures equal the sign-off run of 7a4aced, and at fast the 5 ps run from the bench's own start gave the
sign-off run's 14.3% too. Every figure is from the schematic, with the behavioural ring. The CPU minutes
are those of the settling-only command (probe, settling run, samplers' deck and model step, with the
preset read back), on the AMD EPYC machine of eight cores with other benches beside them (load average
4 to 10).

.. list-table::
   :header-rows: 1

   * - Corner
     - Step, ps
     - Start, ps later
     - settled_error_ps
     - lock_held_cycles
     - hold_limit_cycle_cycles
     - step_agreement_pct
     - t63, settling run and model
     - residual_error_ppm
     - CPU minutes
   * - typical
     - 5
     - 0
     - -0.17
     - 32
     - 14
     - 9.1
     - 11, 10
     - -110
     - in the bench run
   * - typical
     - 5
     - 0.2
     - +0.74
     - 32
     - 7
     - 2.6
     - 11, 11
     - -73
     - 2.9
   * - typical
     - 5
     - 0.4
     - +1.81
     - 32
     - 14
     - 3.7
     - 11, 11
     - -73
     - 2.9
   * - typical
     - 2
     - 0
     - -0.07
     - 32
     - 5
     - 9.1
     - 11, 10
     - -110
     - 5.8
   * - typical
     - 2
     - 0.2
     - -0.27
     - 32
     - 14
     - 9.1
     - 11, 10
     - -110
     - 6.1
   * - typical
     - 2
     - 0.4
     - +0.65
     - 32
     - 14
     - 3.1
     - 11, 11
     - -73
     - 5.9
   * - typical
     - 1
     - 0
     - -0.11
     - 32
     - 5
     - 9.1
     - 11, 10
     - -110
     - 12.2
   * - typical
     - 1
     - 0.2
     - -0.31
     - 32
     - 14
     - 9.1
     - 11, 10
     - -110
     - 11.2
   * - typical
     - 1
     - 0.4
     - +0.61
     - 32
     - 14
     - 3.3
     - 11, 11
     - -73
     - 11.9
   * - slow
     - 5
     - 0
     - +0.92
     - 32
     - 8
     - 3.8
     - 9, 9
     - 0
     - in the bench run
   * - slow
     - 5
     - 0.2
     - +0.73
     - 32
     - 8
     - 3.8
     - 9, 9
     - 0
     - 2.9
   * - slow
     - 5
     - 0.4
     - +1.84
     - 32
     - 8
     - 4.9
     - 9, 9
     - 0
     - 2.9
   * - slow
     - 2
     - 0
     - -0.50
     - 32
     - 8
     - 3.0
     - 9, 9
     - 0
     - 6.0
   * - slow
     - 2
     - 0.2
     - -0.70
     - 32
     - 8
     - 3.2
     - 9, 9
     - 0
     - 5.9
   * - slow
     - 2
     - 0.4
     - +0.64
     - 32
     - 8
     - 3.2
     - 9, 9
     - -45
     - 6.0
   * - slow
     - 1
     - 0
     - -0.49
     - 32
     - 8
     - 3.0
     - 9, 9
     - 0
     - 11.9
   * - slow
     - 1
     - 0.2
     - -0.69
     - 32
     - 8
     - 3.1
     - 9, 9
     - 0
     - 12.0
   * - slow
     - 1
     - 0.4
     - +0.65
     - 32
     - 8
     - 3.9
     - 9, 9
     - 0
     - 11.8
   * - fast
     - 5
     - 0
     - +1.19
     - 32
     - 5
     - 14.3
     - 14, 12
     - -66
     - 3.1
   * - fast
     - 5
     - 0.2
     - +2.08
     - 32
     - 15
     - 3.9
     - 14, 14
     - 0
     - 2.9
   * - fast
     - 5
     - 0.4
     - +1.87
     - 32
     - 15
     - 3.1
     - 14, 14
     - 0
     - 2.9
   * - fast
     - 2
     - 0
     - +1.36
     - 32
     - 10
     - 20.0
     - 15, 12
     - -66
     - 6.2
   * - fast
     - 2
     - 0.2
     - +1.16
     - 32
     - 15
     - 20.0
     - 15, 12
     - -66
     - 6.0
   * - fast
     - 2
     - 0.4
     - +0.97
     - 32
     - 13
     - 14.3
     - 14, 12
     - -66
     - 6.1
   * - fast
     - 1
     - 0
     - -0.30
     - 32
     - 10
     - 26.7
     - 15, 11
     - -98
     - 12.4
   * - fast
     - 1
     - 0.2
     - +1.19
     - 32
     - 15
     - 20.0
     - 15, 12
     - -66
     - 11.6
   * - fast
     - 1
     - 0.4
     - +1.00
     - 32
     - 13
     - 14.3
     - 14, 12
     - -66
     - 11.7
   * - fast
     - 0.5
     - 0
     - -0.47
     - 32
     - 5
     - 26.7
     - 15, 11
     - -98
     - 22.0

Lock was held over all 32 cycles of the hold in every run. At 5 ps the settled error reads about 1 ps
higher than at 2 and 1 ps at every corner (0.73 to 1.84 ps at slow against -0.70 to +0.64 ps), and at fast
the step agreement falls to 3.1 to 3.9% from a start 0.2 or 0.4 ps later, against 14.3 to 20% at 2 and 1 ps.
At 2 and 1 ps the runs from the same start agree within 0.05 ps at typical and slow and within 0.03 ps at
fast from the later starts. From the bench's own start at fast, 2 ps settles at +1.36 ps with a step
agreement of 20.0%, while 1 ps settles at -0.30 ps and 0.5 ps at -0.47 ps, both with 26.7% and the same
residual error and hold. The figures thus stop moving at 1 ps, and the settling run now takes 1 ps, which
costs about 12 CPU minutes a corner on this machine against about 3 at 5 ps.

step_agreement moves in whole steps. t63 is counted in whole cycles (one cycle is 6.7% at fast, where
t63 is 15 cycles), and one bb_up decision more or less in the 32-cycle hold moves the residual error by
beta/16 (33 ppm at fast) and the model's t63 with it. At fast, with the 1 ps step, the row reads 14.3 to
26.7% depending on the start alone, on both sides of its 20% limit.

The model's t63 follows the residual error that it starts from more than the settling run does. We
reran the model step alone on the records of the ``signoff sim`` runs of b594f88 (``loop.model_step`` with
the run's preset, sampling offsets and first decision, and three residual errors), which gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Residual error, ppm
     - t63, settling run and model
     - step_agreement_pct
   * - typical
     - -110 (hold duty), +41 (preset runs), 0
     - 11, and 10, 13, 12
     - 9.1, 18.2, 9.1
   * - slow
     - 0 (hold duty), +3 (preset runs)
     - 9, and 9, 9
     - 3.0, 2.9
   * - fast
     - -98 (hold duty), -19 (preset runs), 0
     - 15, and 11, 13, 14
     - 26.7, 13.3, 6.7

The hold duty and the preset runs disagree by up to 150 ppm at typical, a quarter of beta. The integral
may have moved the fine code during the step, but the code that it left was not read in these runs.
Neither source makes the row hold at every
corner, so the bench keeps the hold duty and step_agreement at fast stands open with its figure
(``signoff/pending``) until the model's start follows the settling run's own code and error.

Length of the record on transistors alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A record of 16 cycles, one period of the longest limit cycle that a 32-cycle hold can show, would save
about 40% of the run on transistors alone. We read it from 32-cycle records, taking the TIE and the spur
over the first 16 cycles of the record and over every other 16-cycle window in it. At typical and slow
the record is that of a hand run (``SIGNOFF_CORNER=<corner> python3 -m weavelock.loop`` at commit b2b3d19,
whose decks and figures are those of the sign-off run of 7a4aced). At fast it is that of
``signoff sim signoff/weavelock.toml loop --corner fast`` at commit b594f88. All are schematic figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - TIE, 32-cycle record
     - 3.34 ps
     - 4.17 ps
     - 3.18 ps
   * - TIE, first 16 cycles
     - 3.34 ps
     - 3.36 ps
     - 3.18 ps
   * - TIE, any 16-cycle window
     - 2.97 to 3.34 ps
     - 3.22 to 4.17 ps
     - 2.18 to 3.18 ps
   * - spur, 32-cycle record
     - -87.6 dBc
     - -77.9 dBc
     - -87.9 dBc
   * - spur, first 16 cycles
     - -62.9 dBc
     - -77.8 dBc
     - -63.6 dBc
   * - spur, any 16-cycle window
     - -70.2 to -60.7 dBc
     - -78.0 to -58.8 dBc
     - -71.2 to -63.6 dBc
   * - TIE and spur, 56-cycle run of ``make loop-whole`` at 02d45ac
     - 3.37 ps, -87.9 dBc
     - 4.83 ps, -78.1 dBc
     - 3.47 ps, -88.6 dBc

Power moved by less than 0.01%. Between runs that differ only in how they start (the 32-cycle record
against the whole run) the TIE moved by up to 0.66 ps and the spur by up to 0.5 dB. The 16-cycle record
moved the spur by 24 to 25 dB at typical and fast and the TIE by 0.8 ps at slow, so we kept 32 cycles.
The runs of b594f88 at typical and slow, which start a fraction of a picosecond apart from those of
b2b3d19 because the settling probe now takes 1 ps steps, show the same picture (typical spur -63.0
against -87.4 dBc, slow TIE 3.36 against 4.46 ps). In the slow run the
error drifts down by about 1.2 ps over 20 cycles, and near cycle 34 of the run the decisions skip a beat
(three low in a row), which is where the TIE and the spur of the later windows grow. At typical the spur needs about 28
cycles to settle: 24-cycle windows read -75.8 to -88.3 dBc and 28-cycle windows -87.3 to -87.9 dBc.

Figures at b594f88
~~~~~~~~~~~~~~~~~~

The table gives the loop rows and the bench's other figures from
``signoff sim signoff/weavelock.toml loop --corner <corner>`` at commit b594f88, with the 1 ps settling
step and the 32-cycle record. All are schematic figures, and the settling run has the behavioural ring.
signoff judged every loop row met at the three corners except step_agreement at fast (26.7% against at
most 20%).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - lock held over the hold
     - 32 cycles
     - 32 cycles
     - 32 cycles
   * - TIE over the record
     - 3.62 ps
     - 4.46 ps
     - 3.18 ps
   * - spur at 250 MHz
     - -87.4 dBc
     - -77.9 dBc
     - -87.9 dBc
   * - power
     - 3.53 mW
     - 2.20 mW
     - 5.82 mW
   * - step_agreement
     - 9.09%
     - 2.99%
     - 26.7%
   * - t63, settling run and model
     - 11, 10 cycles
     - 9, 9 cycles
     - 15, 11 cycles
   * - settled error, error at the first decision
     - -0.11, 20.00 ps
     - -0.49, 20.04 ps
     - -0.30, 19.99 ps
   * - residual error from the hold
     - -110 ppm
     - 0 ppm
     - -98 ppm
   * - limit cycle, settling hold and transistors alone
     - 5, 12 cycles
     - 8, 12 cycles
     - 10, 8 cycles
   * - error moved per cycle of bb_up, proportional swing
     - -2.37, 2.35 ps
     - -2.90, 2.89 ps
     - -2.07, 2.10 ps
   * - preset band and fine code
     - 37, 445
     - 52, 468
     - 21, 550
   * - transistors, loop deck and settling deck
     - 486, 275
     - 486, 275
     - 486, 275

The samplers' deck now runs beside the probes and gave the same sampling points as when it ran after the
closed-loop runs (typical, b2b3d19 against b594f88, both edges to the last digit of the bisection).

Run time
~~~~~~~~

The bench prints its transistor counts (``devices`` and ``settling_devices``), its wall time
(``minutes``, ``preset_minutes``, ``settling_minutes`` and ``transistor_minutes``) and its CPU time with
that of its ngspice runs (``cpu_minutes``, split into ``preset_cpu_minutes``, ``probe_cpu_minutes`` for
the two probes and the samplers' deck beside them, ``runs_cpu_minutes`` for the two closed-loop runs
together, and ``model_cpu_minutes`` for the model step).

The table gives user and system time of ``signoff sim signoff/weavelock.toml loop --corner C`` under
GNU time, on the project's machine beside the other work on it. The same commit at the same corner took
from 10.2 to 14.6 CPU minutes as that work came and went, so the figures only compare runs made close
together, and the step count below is the steadier measure.

.. list-table::
   :header-rows: 1

   * - Commit
     - Corner
     - CPU minutes, in the order run
     - Wall minutes
   * - 36af14f
     - typical
     - 15.4, 15.4, 12.7
     - 13.9, 10.7, 8.6
   * - 383635f and e7b9852 (the same decks)
     - typical
     - 14.6, 12.2, 10.2, 12.8
     - 10.6, 9.3, 7.0, 8.7
   * - 383635f
     - slow
     - 13.3
     - 10.0
   * - 383635f
     - fast
     - 15.5
     - 12.5
   * - b2b3d19 (``python3 -m weavelock.loop``, 5 ps settling step)
     - typical, slow
     - 17.3, 16.2
     - 25.0, 23.4
   * - b594f88 (1 ps settling step)
     - typical, slow, fast
     - 24.1, 21.5, 26.2
     - 12.6, 11.6, 13.9

The runs of both commits alternated between 07:26 and 09:17 UTC, and the last three typical runs (10.2,
12.7 and 12.8 minutes) show that the spread is larger than the change. In the last one the preset search
took 1.57 CPU minutes, the two probes 1.27, the two closed-loop runs 8.66 and the samplers' deck with the
model step 1.25.

The runs of b2b3d19 and b594f88 were made on an AMD EPYC machine of eight cores, about 2.6 times faster
than the Intel Xeon machine of the sign-off runs, with other benches beside them (load average 4 to 10)
and up to two ngspice runs of the step study of the settling run. The hand runs of b2b3d19 ran two
corners side by side, and the runs of b594f88 one corner at a time. At b594f88 the typical run took 1.31
CPU minutes for the preset search, 1.53 for the probes and the samplers' deck, 21.1 for the two
closed-loop runs and 0.08 for the model step. The 1 ps settling run (10.6 wall minutes) now takes as long
as the run on transistors alone (10.5), and it adds 5 to 7 CPU minutes a corner to the 5 ps bench.

Time steps times transistors give a measure that does not move with the machine. At typical the bench
made 30.1 million device steps at 36af14f and 29.1 million since: the preset search 3.8 million in both,
the probes 2.6 and 2.3 million, the settling run 13.0 and 12.8 million, and the run on transistors alone
10.8 and 10.2 million. The settling run and the run on transistors alone thus make 76% of the count
before, and each is as long as its rows need (24 settling cycles and a 32-cycle hold at 5 ps; then ten
cycles at 2 ps for the run on transistors alone, which now runs 40 cycles to read two limit-cycle periods
and takes about 3.5 times as long). The BSIM-CMG evaluations take about 92% of a run and the solver most of the rest, so no cut of
the work that no row needs takes the bench to 0.7 of its CPU time before. Two changes were tried and
dropped. A maximum step of 7 ps or more in the settling run moved its figures (``doc/failures.rst``). The
proportional pair in one DCO run, with bb_up switched after the first count, gave the same bb_up = 0
frequency at typical but a beta of 589.0 ppm against 595.8 ppm, probably because the ring still drifts
between counts 2.5 ns apart. We also left out a first reference edge on the I edge before the first
regular one, which would save 4 ns of the run on transistors alone (about 3% of the bench) but start the
loop while the switched-off band loads still settle.
