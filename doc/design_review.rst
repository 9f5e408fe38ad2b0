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
     - qfd bench far points from two start phases (row qfd_far); chain bench (row divider_chain). The model's
       cold starts from bands 32 and 63 and a logic-bench case 110% fast are pending with the model and the
       logic bench.
   * - R2
     - Loss of lock fires on the sign-off step itself. A 20 ps step gives about 21 equal decisions, and a run
       limit of 16 set the sticky flag. Counting every QFD pulse as a slip also fires in lock.
     - blocker
     - Run limit 48, and a slip is the QFD net count leaving -1 to +1 since lock.
     - loop bench (rows lock_typical and lock_corners count a cycle as held only with lock high and lol low).
       The logic-bench case is pending with the logic bench.
   * - R3
     - The unipolar proportional unit slews at half the assumed rate, so at p = 1 ps the bandwidth is 1.5 MHz
       and 8.75 ps of the step remains at cycle 24.
     - blocker
     - Unit sized for a swing of 2.0 to 3.0 ps a cycle, retimed on the reference falling edge.
     - dco bench prints prop_swing_ps; the loop bench prints it again from its own deck. The model's half
       (rows loop_bandwidth and step_agreement) is pending with the model.
   * - R4
     - Gear exits wait for QFD events whose rate goes to zero near the target, so lock time passes 5 us and a
       reference outside the range hangs the search.
     - blocker
     - Quiet-cycle exits (96 cycles), a cycle cap per state, and search_fail on two wraps, a rail or an overrun.
     - pending: the model's lock_time row and logic-bench cases above and below the range come with the model
       and the logic bench. The RTL carries the exits and caps.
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
     - RTL and the co-simulation smoke deck; loop bench lock rows. The PHASE to TRACK case is pending with the
       logic bench.
   * - R7
     - The step response depends on the preset's residual frequency error, which a separate DCO bench cannot
       set to 37 ppm.
     - major
     - The loop bench picks the preset from DCO runs in its own deck at its own time step and reads e from the
       bb_up duty in the hold.
     - loop bench prints residual_error_ppm and preset_error_ppm. Starting the model from the same codes and e
       is pending with the model.
   * - R8
     - The loop bench ran close to or over 30 minutes with 385 to 450 devices.
     - major
     - 2 ps steps with interpolated crossings, only the two bands near 5.0 GHz measured in the bench, about 420
       devices, corners side by side.
     - loop bench prints devices and minutes. The 1 ps comparison run is pending with the datasheet.
   * - R9
     - div_m was rated to 4.5 GHz while band 63 of the fast corner puts about 5 GHz into it, so the search
       runs away.
     - major
     - Dividers rated to 1.1 times band 63 of the fast corner.
     - chain bench at every corner (row divider_chain).

Cases of the second review
--------------------------

These cases came from a second reading of the plan. Each is kept here in our own words with what covers it.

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
     - RTL. A logic-bench sweep of the initial fine error and phase is pending with the logic bench.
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
     - pending with the model and the step_agreement figure.
   * - S4
     - The static phase error search written for one I edge misses the other, where a sampler's offset can give
       8 ps against the 6 ps limit.
     - major
     - Search the threshold on both I edges with Q at its level for every seed and report the worst.
     - pending with the bbpd bench (row static_phase_error).
