Design review
=============

The plan was reviewed before design work by reading it against the requirements, working concrete cases
through it and recomputing its budgets. Every finding below was fixed in the plan. The last column names the
test or run that covers it, or says "pending" with the part that will bring it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sampled QFD aliases near twice the target. From band 32 at the fast corner with M = 4 the band search
       climbs to 8.0 GHz, sees I and Q standing still and the BBPD locks there.
     - blocker
     - Harmonic guard in the QFD (I edges over 8 reference cycles, 12 or more forces up with the hold), far grid
       up to +150% from two start phases, dividers rated to 1.1 times band 63 of the fast corner.
     - qfd bench far points from two start phases (row qfd_far); chain bench (row divider_chain); the model's
       cold starts from bands 0, 32 and 63 at every corner (row lock_time); logic-bench starts at +100% to
       +269%, which must lock at the target.
   * - R2
     - Loss of lock fires on the sign-off step itself. A 20 ps step gives about 21 equal decisions, and a run
       limit of 16 set the sticky flag. Counting every QFD pulse as a slip also fires in lock.
     - blocker
     - Run limit 48, and a slip is the QFD net count leaving -1 to +1 since lock.
     - loop bench (rows lock_typical and lock_corners count a cycle as held only with lock high and lol low);
       logic-bench 20 ps steps of both signs in TRACK, which must keep lol low.
   * - R3
     - The unipolar proportional unit slews at half the assumed rate, so at p = 1 ps the bandwidth is 1.5 MHz
       and 8.75 ps of the step remains at cycle 24.
     - blocker
     - Unit sized for a swing of 2.0 to 3.0 ps a cycle, retimed on the reference falling edge.
     - the loop bench prints prop_swing_ps from its own preset runs and the model bench prints beta_ppm;
       the model bench (row loop_bandwidth) and the loop bench (row step_agreement).
   * - R4
     - Gear exits wait for QFD events whose rate goes to zero near the target, so lock time passes 5 us and a
       reference outside the range hangs the search.
     - blocker
     - Quiet-cycle exits (96 cycles), a cycle cap per state, and search_fail on two wraps, a rail or an overrun.
     - the model's lock_time row at every corner; logic-bench references below and above the range, which
       must end in search_fail within the caps with lock never asserted.
   * - R5
     - Presets written through the register port leave the DCO on band 0 for three writes, so TRACK starts
       about 1.5 ns off.
     - major
     - Straps cal_band, cal_fine and cal_preset sampled in reset set the codes from time zero.
     - loop bench checks the phase error at the first decision and fails unless it is 20 ps within 2 ps. The
       Icarus reset test drives the straps.
   * - R6
     - The integral's sign and shift were ambiguous: XOR counted as up runs to a rail, and a shifted read-out
       jumps the fine code by about 500 LSB when k changes.
     - major
     - bb_up = XNOR(i_s, q_s), bb_up = 1 removes the load and counts up, acc adds plus or minus 2^(6-k), fine is
       always acc[15:6].
     - RTL and the behavioural loop's Icarus replay; loop bench lock rows; the logic bench checks every PHASE to
       TRACK change for a fine-code jump over the boost plus one LSB, and the planted integral_sign fault
       must fail it.
   * - R7
     - The step response depends on the preset's residual frequency error, which a separate DCO bench cannot
       set to 37 ppm.
     - major
     - The loop bench picks the preset from DCO runs in its own deck at its own time step and reads e from the
       bb_up duty in the hold.
     - loop bench prints residual_error_ppm and preset_error_ppm, and starts the model's step from the same
       codes and e (row step_agreement).
   * - R8
     - The loop bench ran close to or over 30 minutes with 385 to 450 devices.
     - major
     - 2 ps steps with interpolated crossings, only the two bands near 5.0 GHz measured in the bench, about 420
       devices, corners side by side.
     - loop bench prints devices and minutes (two runs side by side since the single run passed 30
       minutes). The 1 ps comparison run is recorded in doc/margins.rst.
   * - R9
     - div_m was rated to 4.5 GHz while band 63 of the fast corner puts about 5 GHz into it, so the search
       runs away.
     - major
     - Dividers rated to 1.1 times band 63 of the fast corner.
     - chain bench at every corner (row divider_chain).

Cases of the second review
--------------------------

These cases came from a second reading of the plan, each with what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - FREQ can dither across one quadrant boundary: the stride never falls below 16, events recur every few
       cycles, the 96 quiet cycles never come and the cap ends in search_fail with the target in range.
     - major
     - FREQ also exits to PHASE on a direction reversal at stride 16, where the error is already under 16 LSB.
     - RTL; the logic bench's sweep of initial fine error and phase through FREQ (48 starts).
   * - S2
     - The closed-loop run is 56 cycles but lock asserts only after 64 good cycles, so lock and the slip check
       never act in the run and the lock rows could pass without them.
     - major
     - With cal_preset the good-cycle counter is preloaded so lock asserts 16 cycles after release, and a
       cycle counts as held only while lock is high and lol is low.
     - loop bench (lock_held_cycles and lock_cycles_in_hold).
   * - S3
     - step_agreement as an rms difference passes a model whose loop gain is 50% off, because t63 can differ by
       42% while the rms stays under 20%.
     - major
     - Report the larger of the rms figure and the relative difference in t63.
     - loop bench (step_agreement_pct prints the larger, and both parts).
   * - S4
     - The static phase error search written for one I edge misses the other, where a sampler's offset can give
       8 ps against the 6 ps limit.
     - major
     - Search the threshold on both I edges with Q at its level for every seed and report the worst.
     - pending with the bbpd bench (row static_phase_error).

Findings of the review after the first loop
-------------------------------------------

These are the findings of the design review of the architecture (section Review after the first loop),
which read the measured first loop and the plan's changes after it against the specification. The
figures in the second column are the review's. A bench here repeats one only where the last column names
it, and no other run of them is recorded in this repository. Each finding was fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Band 63 runs at 10.4 GHz at typical and 14.8 GHz at fast, so cold starts begin near +100% (M = 5,
       typical) and up to +269% (M = 4, fast). Between +100% and +125% the aliased rotation gives downs
       between the guard's held ups, BAND sees two reversals at twice the target and hands over to FREQ, and
       relock clears every count, so the loop can cycle with no lock and no search_fail.
     - blocker
     - In BAND, ups in two cycles running (the QFD's hold, which every guard event starts) open a window that
       ignores downs and reversals until 8 cycles after the hold's last up, and BAND entry and the wrap open
       one of 15 cycles. The sequencer counts its returns to BAND, clears the count after 1024 cycles of lock
       and sets search_fail at the fourth return.
     - logic bench cold starts at M = 4, 5 and 6 from bands 0, 32 and 63 with the fast corner's parameters,
       and its repeated loss of lock case; the model's lock_time row at every corner.
   * - A2
     - The loop bench's fast corner already takes 30.5 minutes, and loading the preset deck fully adds more.
     - major
     - The preset search is trimmed so the bench takes no longer than before; the device cut comes with the
       corners work.
     - loop bench prints devices and minutes. The samplers, BBPD and QFD lost 38 transistors (478 to
       440), and no ngspice option cut more than 4% of the Newton iterations, so the single run stayed
       at 42 to 47 minutes. The bench now makes two runs side by side: the settling run with a
       behavioural oscillator and dividers fitted to the corner's preset runs, and a run on every
       transistor that starts 5 ps late and records 32 cycles (B5c). ``make loop-whole`` keeps the single
       run outside CI.
   * - A3
     - The model bench would read the BBPD bench's results, which exist only at the slow corner and in
       another folder, so a fault copy that reruns the model bench alone would find no offset.
     - major
     - The model bench measures the samplers' offset in its own deck at its own corner.
     - model bench (blocks_path.sampler_offsets); ``signoff sim signoff/weavelock.toml model --corner
       typical`` at b572e70 ran the model bench alone, in a folder with no BBPD results, and met its rows.
   * - A4
     - Just above +25% the QFD reads down over a short window although its long-run net is up.
     - major
     - The onset is printed as its own figure (up_onset_pct, by ``make qfd-onset``) and stays on the
       pending list until it reaches 25%. It is 28, 29 and 28% with the hold of 6 or 7 cycles. A hold on w2 (18 to 25 cycles)
       read up at +26% but made a preset start lose lock, because TRACK blanks the QFD for only 8 cycles.
     - ``make qfd-onset``: points at +27, +28 and +29% from four start phases over two double-step
       periods, outside CI; pending as qfd_onset.
   * - A5
     - The loop settles 3.4 ps early with no mismatch, which with the worst seed at slow nears the 6 ps
       limit.
     - major
     - The cause was the samplers' split, two gate delays between I and the input pair while the tails
       took the reference directly. The tails now take their clock through a gate of about the same
       delay, and the systematic offset is within 0.6 ps at every corner.
     - bbpd bench (20 seeds, and its no-mismatch pair); model bench (sampler_offset_rise_ps and
       sampler_offset_fall_ps); loop bench (hold_error_mean_ps).
   * - A6
     - The ring moves about 1.2% in frequency for 1% of supply, so a supply step of well under 1 mV
       exceeds the proportional step.
     - major
     - No regulator in scope. The model bench's DCO block run gives the supply sensitivity and the model the
       largest supply step ridden through without a cycle slip, and the datasheet states both.
     - ``make model-noise-supply`` (supply_sensitivity and supply_step_max_pct, recorded in
       doc/model/noise_supply.csv).
   * - A7
     - A target in band 0's fine span below its centre gives steady downs at band 0, so BAND neither
       reverses nor falls quiet and search_fail rises at the cap although the fine bank could reach it. The
       same holds above band 63's centre.
     - major
     - A down at band 0 hands over to FREQ, and an up at band 63 after a wrap likewise, where FREQ's rail
       rule decides.
     - logic bench targets inside the fine span of band 0 and band 63 on both sides of each centre, and
       references below and above the range that must end in search_fail.
   * - A8
     - GAINS.prop_enable did nothing, because bb_up drives the proportional unit directly.
     - minor
     - Field removed from the RTL, the register map and the docs.
     - logic bench register cases read GAINS back after reset and after writes.
   * - A9
     - The loop bench's preset deck loaded div_tspc2 but not div_m and div_ms2, so the residual error e
       differed from the loop's own (-182 ppm at slow).
     - major
     - The preset deck carries the whole loop load.
     - loop bench residual_error_ppm, and step_agreement, which starts the model from that e.
   * - A10
     - The harmonic guard read its count after 6.5 cycles of I edges, so it fired in every window only
       above +84.6%, not the +71.4% planned, and the alias zone near +100% relied on that margin.
     - minor
     - A 3-bit counter runs over 4 of every 8 cycles and six edges fire the guard, so it fires in every
       window from +50% and never at or below +25%, with one counter bit and the guard flop fewer.
     - tests/test_model_analog.py guard tests; qfd bench far points from +30% to +150%; model lock_time
       from bands 32 and 63 at every corner.
   * - A11
     - The laid-out logic drives the codes through the output buffers that the flow sizes for slew. Every
       code bit but band[5:3] gets a BUFx2 of about 2.6 kohm, while the DCO's band bits 0 and 1 need
       about 100 ohm, because their pass gates couple to one ring node and through 1 kohm the ripple costs
       them up to a fifth of their weight.
     - major
     - Local drivers in the DCO at each code input give the stiff drive whatever the logic's buffers are
       (B3). A max-transition constraint in the SDC alone can't reach 100 ohm.
     - dco bench rows with the codes driven as the laid-out logic drives them (B3).

Findings of the review after the flow and the datasheet
-------------------------------------------------------

These are the findings of the design review of the architecture (section Review after the flow and the
datasheet). It read the built design, with every row met at every corner, for use inside an SoC, and it
read the plan's new parts (architecture, section Holding lock in the SoC). Its failing cases were worked
from the project's records named in them and from the plan, and the rows and tests in the last column
repeat them here. B5 held four findings, which are listed apart. C1 and C2 came from the reading of the
plan's new parts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At fixed codes the ring slows by about 0.17% a degree at the slow corner (band 0 runs at 2.67 GHz at
       -40 C and 2.08 GHz at 125 C), while the fine span is 7 to 10%. A loop locked at mid-scale reaches a
       fine rail after about 25 degrees, sets loss of lock and searches again, with clk_out up to 4% off
       for about 2 us.
     - blocker for use
     - Band hops in TRACK with a learnt band step in fine LSBs, no hop within 256 cycles of another, and
       the rail rule of loss of lock only at bands 0 and 63.
     - model rows drift_lock and drift_phase, a ramp over -40 to 125 C in 100 us in each direction from
       lock at M = 4, 5 and 6, at every corner; logic-bench hop cases in both directions at every corner's
       parameters.
   * - B2
     - The ring moves 1.17% for 1% of supply at typical (the model bench's DCO block run, ``make
       model-noise-supply`` at 9998860), so a supply step of about 0.2 mV already passes the proportional
       path's reach (about 300 ppm). The rest is left to the integral at one LSB every 32
       decisions, and a run of 48 equal decisions sets loss of lock.
     - blocker for use
     - A run-length gear in TRACK (C1). A regulated ring for larger steps and ripple is later work.
     - model row supply_step (at least 5 mV at every corner); the dco bench's spur for a 1 mV ripple at
       250 MHz on the DCO's supply.
   * - B3
     - The flow's BUFx2 code outputs present about 2.6 kohm, while band bits 0 and 1 need about 100 ohm,
       and every loop bench drove the codes through 100 ohm with ideal edges.
     - major
     - Code drivers inside the DCO, and every bench drives the codes with the drive resistance and edge of
       the flow's output cell from its Liberty (weavelock/spice.py).
     - dco bench rows (bands_4g0, bands_5g0, bands_6g0) at the flow's drive; code_drive leaves the pending
       list when they hold.
   * - B4
     - One beta, from the 5.0 GHz code, serves every band in the model. At typical beta is 465, 589 and
       712 ppm at the 4.0, 5.0 and 6.0 GHz codes, and scaled to 6.0 GHz at slow it gives about 4.6 MHz,
       outside 2.0 to 4.5 MHz, which the model would not show.
     - major
     - Beta by band in the model from the DCO runs, and the proportional unit chosen by M where a ratio
       would miss the bandwidth.
     - rows loop_bandwidth_m4 and loop_bandwidth_m6, the model's 20 ps step at M = 4 and 6.
   * - B5a
     - The logic bench ran on parameter files written at 9837276, before the samplers' clock gate, the
       QFD's cut and the wire loads. Its typical file gives sampler offsets of -3.83 and -2.47 ps, where
       the samplers now decide within 0.5 ps of the reference (doc/blocks/detectors.rst).
     - major
     - The case files are written again, and ``make logic-cases`` records a digest of the cell files it
       measured.
     - a unit test that fails when the committed case files no longer match the cells.
   * - B5b
     - The loop bench set the samplers' offsets to zero when their run failed and still judged
       step_agreement, and a unit test treated that as intended.
     - major
     - The fallback and its test are removed.
     - loop bench, which fails when the samplers' run fails
       (``test_model_step_fails_when_the_offset_run_fails`` in tests/test_loop.py).
   * - B5c
     - The run on transistors alone started at zero phase error, checked only the sign of the correction
       and read deterministic jitter over ten cycles (2.34 ps at fast, against 3.44 ps over the whole
       56-cycle run of 4e2062c).
     - major
     - The run starts a few ps off, checks the correction per cycle of bb_up against the proportional
       swing within 25%, and reads TIE and the spur over at least two periods of the limit cycle.
     - loop bench rows deterministic_jitter and reference_spur over a 32-cycle record, with the figures
       transistor_record_cycles and the correction against prop_swing_ps (``check_transistor_run`` and its
       tests in tests/test_loop.py); ``make loop-whole`` at the three corners (doc/margins.rst).
   * - B5d
     - The DCO's white-noise figure of merit from the model's parameters, about -166 dBc/Hz at typical,
       lies beyond what an inverter ring reaches (about -165 dBc/Hz at 300 K).
     - major
     - The band pass devices, the code drivers and the taps join the ``.noise`` set.
     - the model bench's DCO figure of merit; random_jitter at 10 and 100 times the flicker coefficient
       (doc/blocks/model.rst). The figure of merit moved by 0.02 dB at most and stays open as dco_fom
       on the pending list.
   * - C1
     - A plain run-length gear overshoots at a reversal. At slow a 5 mV step is a 1.02% frequency step
       (39.5 ps a cycle). Decisions reverse only at zero phase, so the frequency passes the target by 1.6
       times the step, the next run slips, and a run of 66 decisions trips the 48-run rule.
     - blocker
     - At each reversal in gear the logic removes half of the integral gained since the previous reversal
       and halves the step, and runs in gear do not count toward the 48-run rule.
     - model row supply_step; logic-bench gear cases (the 20 ps step and the limit cycle with and without
       the gear).
   * - C2
     - At slow the ramp moves the accumulator 0.107 LSB a cycle, so a band step learnt over 256 cycles is
       27 LSB short and every later hop steps the frequency by 0.29%. A preset start runs no search and has
       no first step. The plan's band step of 400 to 550 LSB was twice too large (it is 170 to 230 LSB).
     - major
     - The step is learnt less the accumulator's slope before the hop, a window that held a geared run is
       discarded, and a preset start takes its first step from the BAND_STEP register, whose reset value
       is a strap.
     - logic-bench ramp and preset-start hop cases.

Findings of the review of the 2.0 to 4.0 GHz variant
----------------------------------------------------

These are the findings of the design review of the plan's change for weavelock_lo (architecture, section
The 2.0 to 4.0 GHz variant). The figures in the second column are the review's. C3 is covered by a run;
C4 and C5 are open and listed on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C3
     - With both phases equal, each phase of the pseudo-differential ring is a four-inverter ring, which
       latches with stages 0 and 2 high. A noiseless bench started there stays there, and so can silicon
       after a supply ramp that lifts both phases together.
     - blocker
     - The cross pair is sized so that the latch has no DC solution (or a device held on in reset breaks
       the symmetry).
     - row ring_start of weavelock_lo (starts from the latch, from one rail and from equal phases), met at
       every corner, 0.50 to 0.68 cycles; the dco bench's common_mode_gain (0.79 to 0.84) and
       common_mode_solutions (1) (doc/blocks/dco_lo.rst).
   * - C4
     - Band 0 at slow near 1.1 GHz is -72% for M = 4, which the samples read as 28% fast, so BAND sees
       downs at band 0 and fails. Band 63 at fast near 8.5 GHz is +325% for M = 2, past the guard's read
       range.
     - blocker
     - The guard gains a low branch and a counter that reads to +350%, and the variant's far points become
       a row.
     - pending: qfd_far_lo and lock_time of weavelock_lo, with qfd_guard_low, div_m_ratios and
       logic_m_base. The dco bench gives band 0 at 1.00 GHz at slow and band 63 at 8.74 GHz at fast.
   * - C5
     - weavelock alone was 318 CPU minutes (48 on eight cores, about 160 on two against a landing limit of
       120), and the variant adds about 100.
     - major
     - weavelock cut to 0.6 of that run's CPU time, both products within 0.8 (aim 0.69), time-outs set for
       two cores.
     - the CPU table in doc/margins.rst; pending as ci_time (258.2 CPU minutes for weavelock at fe4c4fb).

Findings of the review after the drift landing
----------------------------------------------

These are the findings of the design review of the architecture (section Review after the drift landing).
D1 to D8 read the built design at 88755e3, and E1 to E5 read the plan's new sections (hitless hops, phase
steps and ramps, the regulated ring, the CI budget) as first written. The figures in the second column are
the review's. Where the part that covers a finding is not built yet, the last column says so. F1 came later,
from runs outside the project that the documents at 62eaf9f did not describe.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A TRACK hop from band 32, fine 679 to band 31, fine 896 at typical, with the flow's drive on the
       codes, gives one clk_out period of 150 ps against 215 ps, a phase hit of -79.7 ps. Every band bit
       has the same driver while the loads differ 32 to 1.
     - blocker
     - Drivers sized to their loads, make-before-break switching, band and fine changed in the same cycle.
     - not built: row hop_phase_hit on transistors at every carry and corner, with the model taking the
       measured hit.
   * - D2
     - From lock, a 30 ps reference phase step at fast overshoots by 19.8 ps (2.0 ps with the gear truly
       off), and a 100 ps step at typical by 114 ps with the DCO 8500 ppm off and lock high.
     - major
     - The gear's reach and overshoot are set with the regulated ring (E1).
     - the model bench prints phase_step_overshoot_ps; row phase_step_overshoot with the regulated ring,
       not built.
   * - D3
     - The model bench wrote HOP at cycle 0, inside the reset synchroniser, so the write was lost and its
       runs with the gear off had the gear on (HOP read 0x0cd2).
     - major (evidence)
     - Write HOP after release, read it back and fail when the gear is still on.
     - the model bench's read-back of HOP, and a unit test of the write's cycle.
   * - D4
     - A 5 mV supply step at slow peaks at 888 to 967 ps of phase error and 2.9 to 3.1% of DCO frequency
       error with lock high, and supply_step counts it as ridden.
     - major
     - The row stays as defined and prints its peak errors; a bounded row comes with the regulated ring.
     - supply_step prints its peak phase and frequency error; row supply_step_bounded (phase error within
       50 ps) with the regulated ring, not built.
   * - D5
     - weavelock_lo's quadrature error of 0.07 to 0.44 degrees came from a ring without threshold
       mismatch. The supply sensitivity suggests 1.5 to 2 degrees of sigma between stages 0 and 2, near the
       2 degree limit.
     - major
     - Fixed seeds of delvtrand with the corner's sigma_vt, worst judged, and a trim load if it misses.
     - weavelock_lo's dco bench, whose quadrature and common-mode runs take six fixed seeds of delvtrand
       and judge the worst. The worst reads 7.6, 9.2 and 9.5 degrees, so quadrature_error is open. A fixed
       trim load moves only the mean over the seeds and was not added.
   * - D6
     - The oversized proportional unit was aimed at prop_swing_m5, a dco bench row, so no circuit fault
       moved a row of the model.
     - major
     - Aim the fault at a model row again.
     - signoff's faults check, prop_unit_oversized aimed at loop_bandwidth (a model row). Its aim at
       prop_swing_m5 was dropped, because it would rerun the dco bench at every corner.
   * - D7
     - Drift ramps cut at the band ends and noise runs that lost lock were printed with no row, the
       crossings were of a DCO since changed, the loop's hand run judged the limits file itself and the
       datasheet counted met rows.
     - major
     - Locked rows for both, crossings rerun, verdicts only from signoff.
     - rows drift_range and random_jitter_locked (locked); the crossings of today's cells (Margins with
       doubled wire loads, section Crossings); ``make`` runs the loop through ``signoff sim``; the datasheet
       quotes each row's status from signoff's report.
   * - D8
     - The pending row, the README and the margin report quoted three different CPU runs, the newest
       (302.9 CPU minutes, 70 minutes) none of them, and the loop's 120-minute time-out was below the
       configuration's own rule at 47.2 CPU minutes a corner.
     - minor
     - One CPU table of the final run, and time-outs from the plan's rule.
     - the CPU table of the final run (Margins with doubled wire loads, section CPU time of CI), and the
       time-outs in the configuration.
   * - E1
     - After a 100 ps step at typical the detector sees the zero crossing a sample late while the geared
       integral holds 0.75 to 0.9% of frequency, so the phase runs to -64 ps before any rule at the first
       reversal can act, and the loop rings (-64, +70, -24, +18 ps). A gear capped near 0.25 LSB a
       decision gives 3 to 6 ps but rides only 1.5 to 2 mV unregulated.
     - blocker
     - The gear's reach is set with the regulated ring, where phase_step_overshoot becomes a row.
     - the model bench prints phase_step_overshoot_ps; row phase_step_overshoot with the regulated ring,
       not built.
   * - E2
     - A full-range ramp needs 0.101, 0.040 and 0.144 LSB a cycle at typical, slow and fast, so the gear
       engages within 30 to 50 cycles and dirties every frame. A cycle model found no clean frame in 5500
       ramp cycles at any corner, so a ramp term learnt from clean frames is never learnt.
     - blocker
     - A second integrator driven by the decisions, cleared on entry to TRACK and left alone by hops.
     - not built: the ramp term and row drift_phase_hitless, which wait for hitless hops.
   * - E3
     - A regulator of -30 dB leaves 0.63 mV of a 20 mV step at the ring, four times what the proportional
       path holds. At 66 mV of dropout the pass device is in weak inversion and feeds about -5 dB through,
       and -30 dB at 10 MHz from a passive filter would need about 7 nF.
     - blocker
     - 0.85 vdd (100 mV of dropout at slow), -40 dB below 1 MHz from the loop gain and -30 dB from 1 MHz
       to 1 GHz, measured by .ac on the ring's small-signal equivalent and by transients above 100 MHz.
     - not built: the regulated ring and rows ldo_psrr_low, ldo_psrr_high, ldo_dropout and
       supply_step_bounded.
   * - E4
     - At the 31/32 carry the passing state is band 63, 105 to 125% fast, so 8 ps of skew gives 8 to 10 ps
       of hit. Retiming only the band bits puts the fine shift a reference cycle ahead of the band step,
       70 to 100 ps.
     - major
     - Make-before-break switching with the slower passing state (about 8 ps allowed for 3 ps), band and
       fine changed in the same cycle, a hit limit of 3 ps.
     - not built: row hop_phase_hit, with hitless hops.
   * - E5
     - At 727e0d2 the slower machine took 302.9 CPU minutes (loop 133.5, qfd 44.9, flow 34.7, model 25.4,
       faults 21.7). The plan's 140 for weavelock needed cuts that no named change gives, and an ldo
       transient at 100 kHz would cost about 130 CPU minutes a corner.
     - major
     - The budget is built part by part from the measured record with a named cut for each, the ldo's low
       frequencies by .ac, and the two-core case stated with its figure.
     - the CPU table of the final run against the plan's budget table (Margins with doubled wire loads,
       section CPU time of CI).
   * - F1
     - A target far below band 0 wraps and ends in FAIL at band 63, fine 1023. After a preset start lock
       rises before the phase error is pulled in.
     - minor
     - Documents narrowed.
     - datasheet and doc/blocks/logic.rst.
