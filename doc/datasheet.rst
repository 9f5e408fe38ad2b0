weavelock datasheet
===================

weavelock is a clock generator for a system on chip, designed on the ASAP7 predictive FinFET PDK. It is an
integer-N bang-bang all-digital PLL that multiplies a 250 MHz reference by 4M, where M is 4, 5 or 6, so
``clk_out`` runs at 4.0, 5.0 or 6.0 GHz. The feedback divider also gives ``i`` and ``q``, two 250 MHz clocks
in quadrature. The IP runs from one 0.7 V supply (plus or minus 5%) from -40 to 125 °C.

=====  ===============  ===========  ===========
M      CTRL.m           clk_out      i and q
=====  ===============  ===========  ===========
4      0                4.0 GHz      250 MHz
5      1, after reset   5.0 GHz      250 MHz
6      2                6.0 GHz      250 MHz
=====  ===============  ===========  ===========

The oscillator is a three-stage inverter ring DCO with 64 coarse bands and a 10-bit fine bank. One pair of
reference-clocked samplers serves two detectors. A wide-range digital quadricorrelator (QFD) steers the
band search. Its delay element adds an intentional glitch, so a frequency far above the target still counts
the band up until it wraps to the slowest band and comes back from below. An Alexander bang-bang phase
detector (BBPD) then holds phase. Its retimed decision drives one small load in the ring directly (the
proportional path) and the integral counter that sets the fine bank. The logic runs on the reference clock
and holds the start-up sequencer, the band search, the integral, lock detection and the registers.

::

    ref 250 MHz ─► ref_buffer ─┬─► samplers ─► i_s, q_s ──┬─► bbpd ─► bb_up ─────────────► dco (proportional)
                               │      ▲ I, Q               └─► qfd ──► qfd_up, qfd_dn ─┐
                               └─► clk ────────────────────────────────────────────► logic: sequencer, band
                                      │                                               search, integral, lock
      div_ms2 ◄── div_m (4/5/6) ◄── div_tspc2 ◄──────────────────── dco (3-stage ring) ◄── band, fine
      I, Q 250 MHz                                                      │ 5.0 GHz
                                                                        ▼
                                                        out_buffer ─► spine_stage ─► clk_out

This release is pre-layout. The analog blocks are xschem schematics, simulated on the PDK's BSIM-CMG models
with junction areas and an estimated wire load on every local net, and the logic is synthesizable
SystemVerilog. Every figure in this datasheet says whether it comes from the schematic, the phase-domain
model, the RTL or the logic's layout flow, and names the run that made it.

Pins
----

The IP is the analog core (``spice/weavelock_analog.sp``) and the logic (``rtl/weavelock_logic.sv``) joined
as one block. Inside it the logic drives ``band[5:0]``, ``fine[9:0]`` and ``m[1:0]`` into the core, and the
core returns the buffered reference ``clk_logic``, which clocks the logic, and the detector outputs
``bb_up``, ``qfd_up`` and ``qfd_dn``. These nets are not pins. In the table, "reference" means synchronous
to ``ref_in`` as seen through the reference buffer, which is the logic's clock.

.. list-table::
   :header-rows: 1
   :widths: 16 8 12 64

   * - Pin
     - Dir
     - Domain
     - Meaning
   * - ref_in
     - in
     - reference
     - 250 MHz reference clock, full swing. The benches drive it through 100 ohm with 20 ps edges.
   * - rst_n
     - in
     - asynchronous
     - Reset, asserted low. It acts at once and is released through two flops on the reference.
   * - cal_band[5:0]
     - in
     - static
     - Strap, start band and reset value of BAND_PRESET. Band 0 is the slowest.
   * - cal_fine[9:0]
     - in
     - static
     - Strap, start fine code and reset value of FINE_PRESET. A higher code is faster.
   * - cal_preset
     - in
     - static
     - Strap, 1 releases reset straight into TRACK. Reset value of CTRL.preset.
   * - cal_band_step[9:0]
     - in
     - static
     - Strap, the band step in fine LSB that a preset start uses for its first band hop. Reset value of
       HOP.band_step. The dco bench prints it for the 5.0 GHz codes (``dco.band_step_5g0_lsb``).
   * - reg_addr[2:0]
     - in
     - reference
     - Register address.
   * - reg_wdata[15:0]
     - in
     - reference
     - Write data.
   * - reg_we
     - in
     - reference
     - Write strobe, one cycle. The write takes effect on that edge.
   * - reg_rdata[15:0]
     - out
     - reference
     - Read data, registered. It belongs to the address of the previous cycle.
   * - lock
     - out
     - reference
     - Lock detect.
   * - lol
     - out
     - reference
     - Loss of lock, sticky until cleared through STATUS.
   * - search_fail
     - out
     - reference
     - The search cannot reach the target, or has given up.
   * - clk_out
     - out
     - DCO
     - 4M times 250 MHz from the spine stage, which drives 40 fF of clock spine wire.
   * - i, q
     - out
     - 250 MHz
     - Divider outputs in quadrature, Q lagging I by a quarter period. Their drivers are sized for the
       samplers and the QFD's guard counter, so any load outside the IP needs its own buffer.
   * - vdd
     - supply
     -
     - 0.7 V, shared by the analog core and the logic.
   * - vss
     - ground
     -
     -

Every output of the logic comes from a flop. While ``rst_n`` is low the codes follow the straps directly and
M is 5, so the DCO runs on ``cal_band`` and ``cal_fine`` from power-up, before the first reference edge.

Programming and start-up
------------------------

Cold start
~~~~~~~~~~

The usual start needs no register access at 5.0 GHz:

1. Bring up ``vdd`` and ``ref_in`` with ``rst_n`` low and ``cal_preset`` at 0. ``cal_band`` is the band the
   search starts from. ``cal_fine`` only sets the DCO while reset is held, because the search always starts
   the fine code at mid-scale (512).
2. Release ``rst_n``. The straps are loaded on the reference edges while the synchronized reset is still
   low, which includes the two edges after the release, so they must stay stable until then.
3. On the next edge the sequencer leaves RESET, because CTRL.enable resets to 1, and searches for 5.0 GHz.
4. Wait for ``lock``. The specification bounds the time from the release of reset to lock at 5 us for the
   worst start, a wrap included, and the model's figure is the lock_time row of the performance table.

For 4.0 or 6.0 GHz, write CTRL with ``m`` = 0 or 2 right after the reset synchronizer lets go. The model's
lock-time starts at M = 4 and 6 write CTRL two reference edges after the release, and the lock_time row
covers them. To change M at any later time, write CTRL with ``enable`` cleared and the new ``m``, then set
``enable`` again, which restarts the search from RESET. A new M written in TRACK also works. The frequency
jump is a loss of lock, so ``lol`` is set and, with ``relock_enable``, the search starts again and locks at
the new frequency (the logic bench's register case, M = 5 to 4). Note that every CTRL write also writes
``preset`` (bit 4), so keep that bit at the value you want. A write of 3 to ``m`` is ignored.

The sequencer goes through these states, which STATUS.state shows. All counts are reference cycles of 4 ns.

=======  ====================================================================  ====
State    What it does                                                          Cap
=======  ====================================================================  ====
RESET    codes from BAND_PRESET and FINE_PRESET                                none
BAND     steps the band by one for each QFD event, wrapping once from 63 to 0  1250
FREQ     steps the fine code by a stride of 64, 32 and then 16 LSB             400
PHASE    pulls in phase with the integral at full gain and a boost of 32 LSB   250
TRACK    holds lock with the integral at ``k_track``, hops bands and gears up   none
FAIL     holds the codes and sets ``search_fail``                              none
=======  ====================================================================  ====

Preset start
~~~~~~~~~~~~

With ``cal_preset`` at 1 the release goes straight into TRACK on ``cal_band`` and ``cal_fine``, with no
search, and ``lock`` rises on the 16th rising reference edge after ``rst_n`` goes high, whatever the phase
error, so after a preset start it says only that the codes are loaded. Until the start's phase error has
been pulled in, the output's TIE can exceed the specification's deterministic-jitter limit, and it does with
the preset codes a few LSB off. TRACK pulls in a frequency error slowly, one fine LSB every 32 decisions at
``k_track`` = 5, so the preset codes should lie within a few fine LSB of the target for TRACK to hold them
without a slip. The codes for a given frequency move with process, supply and temperature, so a preset start
suits codes read from CODES after an earlier lock of the same part. If the codes are too far off, TRACK sees
a slip or a rail and, with ``relock_enable``, returns to BAND and searches as in a cold start. The same
start can be made through the registers: write BAND_PRESET and FINE_PRESET, write CTRL with ``enable``
cleared, then write it with ``preset`` and ``enable`` set. The closed-loop transistor runs make a preset
start from the straps.

Lock, loss of lock and search_fail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``lock`` is asserted after 64 good cycles in TRACK. Before lock, a run of 48 equal BBPD decisions only
restarts the count, because the integral may still be pulling in.

Once locked, any of these is a loss of lock:

- a run of 48 equal BBPD decisions,
- a QFD slip, which is the net count of up and down events since lock leaving -1 to +1 (a harmonic-guard
  event counts as one),
- the fine code reaching 0 or 1023, which with band hops enabled happens only on band 0 or band 63 or
  within 256 cycles of the last hop.

A loss of lock clears ``lock`` and sets ``lol``, which stays high until a 1 is written to STATUS bit 1. With
``relock_enable`` set the sequencer returns to BAND and locks again. Without it the loop stays in TRACK, and
``lock`` can rise again after another 64 good cycles. A 20 ps step of the reference phase gives about 21
equal decisions at a slew of 1 ps a cycle, so it does not set ``lol``. The logic bench checks this for steps
of both signs (RTL around the model).

``search_fail`` is asserted when the sequencer enters FAIL. That happens when a state reaches its cap, when
the fine code sits at 0 or 1023 on band 0 or band 63 for 64 cycles (the target is outside the DCO's range),
or at the fourth return from TRACK to BAND without 1024 cycles of lock in between. In FAIL the codes are
held, and they may be held at either end of the range. A target far below band 0 reads there as a feedback
more than 25% fast, where the QFD gives a net up, so the search climbs and wraps as for a target above the
range and holds band 63 at fine 1023, with ``clk_out`` at the top of the DCO's range. Clearing ``enable``
returns the sequencer to RESET and drops ``search_fail``, and setting it again restarts the search.

Holding lock
~~~~~~~~~~~~

In TRACK the loop follows temperature and rides supply steps without a new search. When the fine code
leaves 128 to 895, the logic steps the band by one toward the side the fine code left and moves the
integral by the band step, so the output frequency stays where it was. No hop follows another within 256
cycles. The step is measured during the search (a second PHASE on the neighbouring band), taken from
HOP.band_step after a preset start, and learnt again 256 cycles after every hop from the integral's settled
change less its own slope before the hop. A window that held a geared run is dropped. HOP_STATUS shows the
learnt step and counts the hops.

After 14 equal decisions the run-length gear doubles the integral's step every decision, up to 16 fine LSB.
At each reversal in gear the integral goes back half way to where it stood at the previous reversal and the
step halves, and the gear ends at the first reversal at ``k_track``'s step. Runs in gear do not count toward
the 48-decision rule of loss of lock. Both features can be turned off in HOP. A preset start at M = 4 or 6
begins off target until CTRL.m is written, because M has no strap.

Register map
------------

The register port is synchronous to the reference. Unlisted bits read as 0.
With the straps at band 0, fine 512 and preset 0, CTRL reads 0x000B after reset and GAINS reads 0x0105.

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 7 12 8 37

   * - Address
     - Register
     - Field
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0
     - CTRL
     - enable
     - 0
     - 1
     - RW
     - Runs the sequencer. Clearing it returns to RESET from any state.
   * -
     -
     - m
     - 2:1
     - 1
     - RW
     - M - 4, so 0, 1 and 2 give 4.0, 5.0 and 6.0 GHz. A write of 3 is ignored.
   * -
     -
     - relock_enable
     - 3
     - 1
     - RW
     - A loss of lock returns to BAND.
   * -
     -
     - preset
     - 4
     - cal_preset
     - RW
     - RESET goes straight to TRACK on the preset codes.
   * - 1
     - BAND_PRESET
     - band
     - 5:0
     - cal_band
     - RW
     - Start band of BAND, or the TRACK band with preset.
   * - 2
     - FINE_PRESET
     - fine
     - 9:0
     - cal_fine
     - RW
     - TRACK fine code with preset. BAND always starts at 512.
   * - 3
     - GAINS
     - k_track
     - 2:0
     - 5
     - RW
     - Integral gear in TRACK. Each decision moves the accumulator by 2^(6 - k), and a value above 6 is taken
       as 6.
   * -
     -
     - boost
     - 8:3
     - 32
     - RW
     - Proportional term on the fine code in PHASE, in fine LSB.
   * - 4
     - STATUS
     - lock
     - 0
     - 0
     - R
     - Lock detect, as on the pin.
   * -
     -
     - lol
     - 1
     - 0
     - R, W1C
     - Loss of lock. Writing 1 clears it.
   * -
     -
     - search_fail
     - 2
     - 0
     - R
     - As on the pin.
   * -
     -
     - state
     - 5:3
     - 0
     - R
     - RESET 0, BAND 1, FREQ 2, PHASE 3, TRACK 4, FAIL 5.
   * - 5
     - CODES
     - fine
     - 9:0
     - cal_fine
     - R
     - Fine code the logic drives.
   * -
     -
     - band
     - 15:10
     - cal_band
     - R
     - Band code the logic drives.
   * - 6
     - HOP
     - band_step
     - 9:0
     - cal_band_step
     - RW
     - Band step in fine LSB. A write also sets the learnt step that the next hop uses.
   * -
     -
     - hop_enable
     - 10
     - 1
     - RW
     - Band hops in TRACK.
   * -
     -
     - gear_enable
     - 11
     - 1
     - RW
     - Run-length gear in TRACK.
   * - 7
     - HOP_STATUS
     - learnt
     - 9:0
     - cal_band_step
     - R
     - Learnt band step in fine LSB, the one the next hop uses.
   * -
     -
     - hops
     - 15:10
     - 0
     - R
     - Hop count, modulo 64.

Performance
-----------

The table gives every row of the specification's limits at every corner it carries. The corners pair the
process with the supply, the temperature and a 20% spread of resistors and capacitors:

=========  =======  =======  ===========  =================
Corner     Devices  vdd      Temperature  Passives
=========  =======  =======  ===========  =================
typical    TT       0.70 V   25 °C        nominal
slow       SS       0.665 V  125 °C       20% high
fast       FF       0.735 V  -40 °C       20% low
=========  =======  =======  ===========  =================

Every local net carries 0.15 fF, scaled with the other capacitors, and the static phase error is the worst
of 20 seeds of threshold mismatch (20 mV sigma). A figure tagged schematic is a transistor run of the
pre-layout cells in ngspice. The closed loop is run twice at each corner. The settling run, at steps of
at most 1 ps, takes a 20 ps reference phase step through the slew and 32 cycles of hold with the
reference buffer, div_ms2, the
samplers, the BBPD and the QFD on transistors, and the ring with div_tspc2 and div_m as a phase integrator
fitted to that corner's DCO runs (tag "settling run"). The second run has every block on transistors. It
starts 5 ps late, checks that each decision corrects the phase by the proportional swing within 25%, and
gives the jitter, spur and power over a record of 32 reference cycles, which must hold at least one
period of the longest limit cycle seen in the hold (tag "transistors alone"). A figure tagged model is the phase-domain model
(``doc/blocks/model.rst``), whose block parameters come from transistor runs of the same schematic at the
same corner, and its random jitter is an estimate from simulated sensitivities and device noise. RTL figures run the logic in Verilator
around the model or in Icarus, and flow figures come from the logic's layout. The margin is the distance to
the nearer bound in the row's unit. Whether a row is met is signoff's word, and the last column quotes the
status of the row's item in the run's ``report.json`` (pass, fail or error, with the reason from
``signoff/pending`` where the row is pending). Stretch rows are printed and gate nothing.
``doc/margins.rst`` repeats every row with the wire loads doubled.

.. begin generated performance

Generated by ``weavelock/datasheet.py`` (``make datasheet``) from the sign-off run in
``build/ci-cpu/epyc-67c9856/clone/build/signoff/weavelock``, read with the tree at commit 67c9856, which ended
SIGNOFF OPEN. Edit nothing between the markers by hand.

The status column quotes the item of each row in the run's spec check, which ended open.

.. list-table:: Specification rows
   :header-rows: 1

   * - Row
     - Corner
     - Limit
     - Figure
     - Margin
     - From
     - Status in signoff's report
   * - bands_4g0
     - typical
     - at least 3 %
     - 6.463 %
     - 3.463 %
     - schematic
     - pass
   * - bands_4g0
     - slow
     - at least 3 %
     - 7.573 %
     - 4.573 %
     - schematic
     - pass
   * - bands_4g0
     - fast
     - at least 3 %
     - 5.669 %
     - 2.669 %
     - schematic
     - pass
   * - bands_5g0
     - typical
     - at least 3 %
     - 7.594 %
     - 4.594 %
     - schematic
     - pass
   * - bands_5g0
     - slow
     - at least 3 %
     - 8.397 %
     - 5.397 %
     - schematic
     - pass
   * - bands_5g0
     - fast
     - at least 3 %
     - 6.744 %
     - 3.744 %
     - schematic
     - pass
   * - bands_6g0
     - typical
     - at least 3 %
     - 8.174 %
     - 5.174 %
     - schematic
     - pass
   * - bands_6g0
     - slow
     - at least 3 %
     - 8.923 %
     - 5.923 %
     - schematic
     - pass
   * - bands_6g0
     - fast
     - at least 3 %
     - 7.864 %
     - 4.864 %
     - schematic
     - pass
   * - divider_chain
     - typical
     - at most 0 cases
     - 0 cases
     - 0 cases
     - schematic
     - pass
   * - divider_chain
     - slow
     - at most 0 cases
     - 0 cases
     - 0 cases
     - schematic
     - pass
   * - divider_chain
     - fast
     - at most 0 cases
     - 0 cases
     - 0 cases
     - schematic
     - pass
   * - qfd_sign
     - typical
     - at least 1 pulses
     - 2 pulses
     - 1 pulses
     - schematic
     - pass
   * - qfd_sign
     - slow
     - at least 1 pulses
     - 2 pulses
     - 1 pulses
     - schematic
     - pass
   * - qfd_sign
     - fast
     - at least 1 pulses
     - 2 pulses
     - 1 pulses
     - schematic
     - pass
   * - qfd_far
     - typical
     - at least 1 pulses
     - 5 pulses
     - 4 pulses
     - schematic
     - pass
   * - qfd_far
     - slow
     - at least 1 pulses
     - 5 pulses
     - 4 pulses
     - schematic
     - pass
   * - qfd_far
     - fast
     - at least 1 pulses
     - 5 pulses
     - 4 pulses
     - schematic
     - pass
   * - static_phase_error
     - slow
     - at most 6 ps
     - 3.37 ps
     - 2.63 ps
     - schematic
     - pass
   * - lock_typical
     - typical
     - at least 32 cycles
     - 32 cycles
     - 0 cycles
     - schematic, settling run
     - pass
   * - lock_corners
     - typical
     - at least 32 cycles
     - 32 cycles
     - 0 cycles
     - schematic, settling run
     - pass
   * - lock_corners
     - slow
     - at least 32 cycles
     - 32 cycles
     - 0 cycles
     - schematic, settling run
     - pass
   * - lock_corners
     - fast
     - at least 32 cycles
     - 32 cycles
     - 0 cycles
     - schematic, settling run
     - pass
   * - deterministic_jitter
     - typical
     - at most 10 ps
     - 3.624 ps
     - 6.376 ps
     - schematic, transistors alone
     - pass
   * - deterministic_jitter
     - slow
     - at most 10 ps
     - 4.462 ps
     - 5.538 ps
     - schematic, transistors alone
     - pass
   * - deterministic_jitter
     - fast
     - at most 10 ps
     - 3.184 ps
     - 6.816 ps
     - schematic, transistors alone
     - pass
   * - deterministic_jitter_stretch
     - typical
     - at most 6 ps
     - 3.624 ps
     - 2.376 ps
     - schematic, transistors alone
     - stretch, gates nothing
   * - deterministic_jitter_stretch
     - slow
     - at most 6 ps
     - 4.462 ps
     - 1.538 ps
     - schematic, transistors alone
     - stretch, gates nothing
   * - deterministic_jitter_stretch
     - fast
     - at most 6 ps
     - 3.184 ps
     - 2.816 ps
     - schematic, transistors alone
     - stretch, gates nothing
   * - reference_spur
     - typical
     - at most -35 dBc
     - -87.35 dBc
     - 52.35 dBc
     - schematic, transistors alone
     - pass
   * - reference_spur
     - slow
     - at most -35 dBc
     - -77.94 dBc
     - 42.94 dBc
     - schematic, transistors alone
     - pass
   * - reference_spur
     - fast
     - at most -35 dBc
     - -87.9 dBc
     - 52.9 dBc
     - schematic, transistors alone
     - pass
   * - power
     - typical
     - at most 30 mW
     - 3.535 mW
     - 26.47 mW
     - schematic, transistors alone
     - pass
   * - step_agreement
     - typical
     - at most 20 %
     - 9.091 %
     - 10.91 %
     - schematic settling run and model
     - fail, pending: 26.7% at fast against 20 (9.09% typical, 2.99% slow) with the settling run at 1 ps, the step at which its figures stop moving (5 ps read 14.3%); from starts 0.2 and 0.4 ps later the same corner reads 20.0 and 14.3%, because t63 counts whole cycles (6.7% each) and one decision more in the hold moves the residual error read from the duty by beta/16 (33 ppm) and the model's t63 with it; the model's t63 reads 11, 13 and 14 cycles for residual errors of -98 (hold duty), -19 (preset runs) and 0 ppm against the settling run's 15 (doc/blocks/behavioural_loop.rst, Time step of the settling run)
   * - step_agreement
     - slow
     - at most 20 %
     - 2.99 %
     - 17.01 %
     - schematic settling run and model
     - fail, pending: 26.7% at fast against 20 (9.09% typical, 2.99% slow) with the settling run at 1 ps, the step at which its figures stop moving (5 ps read 14.3%); from starts 0.2 and 0.4 ps later the same corner reads 20.0 and 14.3%, because t63 counts whole cycles (6.7% each) and one decision more in the hold moves the residual error read from the duty by beta/16 (33 ppm) and the model's t63 with it; the model's t63 reads 11, 13 and 14 cycles for residual errors of -98 (hold duty), -19 (preset runs) and 0 ppm against the settling run's 15 (doc/blocks/behavioural_loop.rst, Time step of the settling run)
   * - step_agreement
     - fast
     - at most 20 %
     - 26.67 %
     - -6.667 %
     - schematic settling run and model
     - fail, pending: 26.7% at fast against 20 (9.09% typical, 2.99% slow) with the settling run at 1 ps, the step at which its figures stop moving (5 ps read 14.3%); from starts 0.2 and 0.4 ps later the same corner reads 20.0 and 14.3%, because t63 counts whole cycles (6.7% each) and one decision more in the hold moves the residual error read from the duty by beta/16 (33 ppm) and the model's t63 with it; the model's t63 reads 11, 13 and 14 cycles for residual errors of -98 (hold duty), -19 (preset runs) and 0 ppm against the settling run's 15 (doc/blocks/behavioural_loop.rst, Time step of the settling run)
   * - random_jitter
     - typical
     - at most 5 ps
     - 1.174 ps
     - 3.826 ps
     - model
     - pass
   * - random_jitter
     - slow
     - at most 5 ps
     - 1.545 ps
     - 3.455 ps
     - model
     - pass
   * - random_jitter
     - fast
     - at most 5 ps
     - 0.8369 ps
     - 4.163 ps
     - model
     - pass
   * - random_jitter_stretch
     - typical
     - at most 4 ps
     - 1.174 ps
     - 2.826 ps
     - model
     - stretch, gates nothing
   * - random_jitter_stretch
     - slow
     - at most 4 ps
     - 1.545 ps
     - 2.455 ps
     - model
     - stretch, gates nothing
   * - random_jitter_stretch
     - fast
     - at most 4 ps
     - 0.8369 ps
     - 3.163 ps
     - model
     - stretch, gates nothing
   * - lock_time
     - typical
     - at most 5 us
     - 3.07 us
     - 1.93 us
     - model
     - pass
   * - lock_time
     - slow
     - at most 5 us
     - 2.93 us
     - 2.07 us
     - model
     - pass
   * - lock_time
     - fast
     - at most 5 us
     - 3.118 us
     - 1.882 us
     - model
     - pass
   * - loop_bandwidth
     - typical
     - at least 2, at most 4.5 MHz
     - 3.617 MHz
     - 0.8828 MHz
     - model
     - pass
   * - loop_bandwidth
     - slow
     - at least 2, at most 4.5 MHz
     - 3.617 MHz
     - 0.8828 MHz
     - model
     - pass
   * - loop_bandwidth
     - fast
     - at least 2, at most 4.5 MHz
     - 2.842 MHz
     - 0.842 MHz
     - model
     - pass
   * - logic_bench
     - typical
     - at most 0 checks
     - 0 checks
     - 0 checks
     - RTL
     - pass
   * - logic_bench_cases
     - typical
     - at least 5 cases
     - 233 cases
     - 228 cases
     - RTL
     - pass
   * - logic_reset
     - typical
     - at most 0 outputs
     - 0 outputs
     - 0 outputs
     - RTL
     - pass
   * - logic_slack_slow
     - typical
     - at least 0 ns
     - 0.038 ns
     - 0.038 ns
     - flow
     - pass
   * - logic_slack_fast
     - typical
     - at least 0 ns
     - 0.0266 ns
     - 0.0266 ns
     - flow
     - pass
   * - logic_route
     - typical
     - at most 0 violations
     - 0 violations
     - 0 violations
     - flow
     - pass
   * - drift_lock
     - typical
     - at most 0 events
     - 0 events
     - 0 events
     - model
     - pass
   * - drift_lock
     - slow
     - at most 0 events
     - 0 events
     - 0 events
     - model
     - pass
   * - drift_lock
     - fast
     - at most 0 events
     - 0 events
     - 0 events
     - model
     - pass
   * - drift_phase
     - typical
     - at most 100 ps
     - 47.83 ps
     - 52.17 ps
     - model
     - pass
   * - drift_phase
     - slow
     - at most 100 ps
     - 89.58 ps
     - 10.42 ps
     - model
     - pass
   * - drift_phase
     - fast
     - at most 100 ps
     - 46.06 ps
     - 53.94 ps
     - model
     - pass
   * - drift_range
     - typical
     - at most 0 ramps
     - 0 ramps
     - 0 ramps
     - model
     - pass
   * - drift_range
     - slow
     - at most 0 ramps
     - 0 ramps
     - 0 ramps
     - model
     - pass
   * - drift_range
     - fast
     - at most 0 ramps
     - 0 ramps
     - 0 ramps
     - model
     - pass
   * - random_jitter_locked
     - typical
     - at most 0 runs
     - 0 runs
     - 0 runs
     - model
     - pass
   * - random_jitter_locked
     - slow
     - at most 0 runs
     - 0 runs
     - 0 runs
     - model
     - pass
   * - random_jitter_locked
     - fast
     - at most 0 runs
     - 0 runs
     - 0 runs
     - model
     - pass
   * - loop_bandwidth_m4
     - typical
     - at least 2, at most 4.5 MHz
     - 3.617 MHz
     - 0.8828 MHz
     - model
     - pass
   * - loop_bandwidth_m4
     - slow
     - at least 2, at most 4.5 MHz
     - 3.979 MHz
     - 0.5211 MHz
     - model
     - pass
   * - loop_bandwidth_m4
     - fast
     - at least 2, at most 4.5 MHz
     - 3.316 MHz
     - 1.184 MHz
     - model
     - pass
   * - loop_bandwidth_m6
     - typical
     - at least 2, at most 4.5 MHz
     - 3.316 MHz
     - 1.184 MHz
     - model
     - pass
   * - loop_bandwidth_m6
     - slow
     - at least 2, at most 4.5 MHz
     - 3.979 MHz
     - 0.5211 MHz
     - model
     - pass
   * - loop_bandwidth_m6
     - fast
     - at least 2, at most 4.5 MHz
     - 2.487 MHz
     - 0.4868 MHz
     - model
     - pass
   * - supply_step
     - typical
     - at least 5 mV
     - 5.954 mV
     - 0.9537 mV
     - model
     - pass
   * - supply_step
     - slow
     - at least 5 mV
     - 5.123 mV
     - 0.1232 mV
     - model
     - pass
   * - supply_step
     - fast
     - at least 5 mV
     - 8.114 mV
     - 3.114 mV
     - model
     - pass
   * - prop_swing_m4
     - typical
     - at least 2, at most 3 ps
     - 2.42 ps
     - 0.4196 ps
     - schematic
     - pass
   * - prop_swing_m4
     - slow
     - at least 2, at most 3 ps
     - 2.821 ps
     - 0.1792 ps
     - schematic
     - pass
   * - prop_swing_m4
     - fast
     - at least 2, at most 3 ps
     - 2.156 ps
     - 0.1561 ps
     - schematic
     - pass
   * - prop_swing_m5
     - typical
     - at least 2, at most 3 ps
     - 2.371 ps
     - 0.3713 ps
     - schematic
     - pass
   * - prop_swing_m5
     - slow
     - at least 2, at most 3 ps
     - 2.914 ps
     - 0.08591 ps
     - schematic
     - pass
   * - prop_swing_m5
     - fast
     - at least 2, at most 3 ps
     - 2.089 ps
     - 0.08894 ps
     - schematic
     - pass
   * - prop_swing_m6
     - typical
     - at least 2, at most 3 ps
     - 2.343 ps
     - 0.3429 ps
     - schematic
     - pass
   * - prop_swing_m6
     - slow
     - at least 2, at most 3 ps
     - 2.809 ps
     - 0.1913 ps
     - schematic
     - pass
   * - prop_swing_m6
     - fast
     - at least 2, at most 3 ps
     - 2.173 ps
     - 0.1734 ps
     - schematic
     - pass

.. end generated performance

Not built or not met
~~~~~~~~~~~~~~~~~~~~

These items stand on the pending list (``signoff/pending``):

- The QFD gives a net up count from 28% above the target at typical and fast and from 29% at slow, rather
  than from 25% (``make qfd-onset``, schematic, at commit ac007d8). The rows qfd_sign and qfd_far are
  met, because qfd_far's grid starts at +30%.
- A band hop across a carry of the band code can move the output phase by tens of ps, because every band
  bit has the same driver while their loads differ 32 to 1 (Design review, finding D1). Drivers sized to
  their loads with make-before-break switching are not built, and neither is the row hop_phase_hit.
- CI takes more CPU time than its budget, mostly in the loop bench (``doc/margins.rst``, CPU time of CI).
  The pending list gives the figures.
- The analog blocks have no layout. The margins with doubled wire loads stand in for it.

Supply
------

The ring DCO has no supply regulation, so its frequency follows ``vdd``. The supply sensitivity is the DCO's
fractional change of frequency over the fractional change of its supply. The model bench's DCO block run
measures it in ``make model-noise-supply``, outside CI, as a transistor run of the DCO at the 5.0 GHz code
with the DCO's supply moved by 1% either way and the codes held, and the figure is recorded in
doc/model/noise_supply.csv. The largest supply step is
the model's, from the same target. A step of ``vdd`` is applied in lock and searched by bisection
between 0.001% and 10% (ten steps, for a rise and for a fall, and the smaller is given). A slip is the phase
error moving by a quarter of an I period, the QFD net count leaving -1 to +1, or ``lol``. The model moves
only the DCO with the supply. The last row comes from the dco bench, which puts 1 mV at 250 MHz on the
DCO's supply in a transient of the ring at the 5.0 GHz code and reads the larger sideband at +-250 MHz.
The row gives the ripple that would put that sideband at the -35 dBc of ``reference_spur``, with the
sideband growing 20 dB a decade of ripple.

.. begin generated supply

Generated by ``weavelock/datasheet.py`` from doc/model/noise_supply.csv, the record of ``make
model-noise-supply`` at 7e3e804, and from the sign-off run the sign-off run in
``build/ci-cpu/epyc-67c9856/clone/build/signoff/weavelock``, read with the tree at commit 67c9856 for the
ripple row.

.. list-table:: Supply
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - From
   * - DCO supply sensitivity, df/f over dV/V
     - 1.171
     - 1.324
     - 0.8886
     - schematic (``supply_sensitivity``, the model bench's DCO block run, ``make model-noise-supply`` at 7e3e804)
   * - Largest supply step without a slip, % of vdd
     - 0.8505
     - 0.7704
     - 1.104
     - model (``supply_step_max_pct``, the model bench, ``make model-noise-supply`` at 7e3e804)
   * - The same step, mV
     - 5.954
     - 5.123
     - 8.114
     - model, at the corner's vdd
   * - Ripple at 250 MHz on the DCO's supply for a -35 dBc reference spur, mV
     - 1.003
     - 0.8624
     - 1.357
     - schematic (``dco.ripple_for_35dbc_mv``, 1 mV in the dco bench, scaled 20 dB a decade)

.. end generated supply

In the run named above, the step the loop rides through lies a little above the reach of the proportional
path (half its step over the supply sensitivity). Beyond it the run-length gear speeds the integral up, and
the phase error can pass several hundred ps during such a step while ``lock`` stays high, because the search
counts a step as ridden unless the phase moves by a quarter of an I period (Design review, finding D4).
``vdd`` must therefore come from a quiet regulator of its own, kept apart from the switching current of
other blocks. Slow drift is tracked by the integral.

Logic area and power
--------------------

The logic is synthesized for ASAP7 at 250 MHz and placed and routed by the PDK's stock OpenROAD flow (its
configuration is in ``flow/``), timed at the flow's slow and fast library corners with a 5% derate. The flow
bench prints the block's area, power and cell count as ``flow.area_um2``, ``flow.power_mw`` and
``flow.cells``, and the table below takes them from the sign-off run.

.. begin generated logic

Generated by ``weavelock/datasheet.py`` from the sign-off run in
``build/ci-cpu/epyc-67c9856/clone/build/signoff/weavelock``, read with the tree at commit 67c9856.

.. list-table:: Laid-out logic
   :header-rows: 1

   * - Figure
     - Value
     - From
   * - Logic area
     - 463.7 um²
     - flow (``flow.area_um2``)
   * - Logic power
     - 0.5926 mW
     - flow (``flow.power_mw``)
   * - Logic cells
     - 4333
     - flow (``flow.cells``)

.. end generated logic

Power
-----

The specification limits the power at the typical corner to 30 mW, and the power has two parts. The analog
core's part is the mean supply power of every transistor block over the 32-cycle record of the closed
loop's run on transistors alone at 5.0 GHz, the output buffer and the spine stage included. The logic runs
as RTL in that run and draws no supply current there, so its part comes from the flow.

.. begin generated power

Generated by ``weavelock/datasheet.py`` from the sign-off run in
``build/ci-cpu/epyc-67c9856/clone/build/signoff/weavelock``, read with the tree at commit 67c9856.

.. list-table:: Power at the typical corner
   :header-rows: 1

   * - Part
     - Power
     - From
   * - Analog core in lock, output buffer and spine stage included
     - 3.535 mW
     - schematic (``loop.power_mw``)
   * - Logic, laid out
     - 0.5926 mW
     - flow (``flow.power_mw``)
   * - Total
     - 4.127 mW
     - schematic and flow

.. end generated power

Time step
---------

The closed-loop runs on transistors alone use a 2 ps time step, which gives 100 points in a 5.0 GHz cycle
(the settling run, whose ring is behavioural, takes steps of up to 1 ps, the coarsest at which its figures
stop moving, ``doc/blocks/behavioural_loop.rst``). To bound what the step does to
the deterministic jitter, the whole typical loop bench, then a single 56-cycle run, was run once by hand with a
1 ps step (``STEP`` in ``weavelock/loop.py`` changed in a copy of commit 9847cff, 74.5 minutes on one
thread). Its circuit is that of the sign-off run of commit 62539e3 (478 transistors, before the detectors
changed). The peak-to-peak TIE in lock was 4.26 ps at 2 ps and 4.42 ps at 1 ps, a change of 0.16 ps
(schematic, both runs), which is 1.6% of the 10 ps limit. We take 0.16 ps as the bound of the 2 ps step's
error on deterministic_jitter. ``doc/margins.rst`` gives the other figures of the two runs.

Changes from the published quadricorrelator PLL
-----------------------------------------------

weavelock takes its frequency acquisition from the all-digital PLL of chapter 6 of the M.Sc. thesis "Low
power mm-wave transmitter architecture with on-chip resonator / All digital Phase Locked Loop (PLL)" (2015),
whose wide-range quadricorrelator adds an intentional glitch so that a far-off frequency drives its counter
one way until it wraps. The table gives what we changed and why. The second column cites the thesis by
section.

.. list-table::
   :header-rows: 1
   :widths: 12 28 30 30

   * - What
     - Thesis
     - weavelock
     - Why
   * - Frequency
     - The DCO locks to an incoming clock of the same frequency, with no feedback divider. The target was
       10 to 100 MHz and about 20 to 220 MHz was reached (6.2, 6.8, 6.12).
     - 4.0, 5.0 and 6.0 GHz from a 250 MHz reference, through a feedback divider of 4M.
     - An SoC clock in the GHz range from a low-frequency reference.
   * - Process
     - CMOS, simulated at schematic level (abstract, 7.1).
     - ASAP7 predictive FinFET PDK at 0.7 V, schematics with junction areas and wire loads.
     - The process of the SoC.
   * - DCO
     - A ring of two cross-coupled sets of four inverters gives quadrature phases. The two counters switch
       binary-weighted current sources or load capacitors, in four schemes, one of them non-monotonic with
       forbidden codes (6.8).
     - A three-stage inverter ring with 64 bands and a 10-bit fine bank of switched MOS loads, plus one
       proportional load. I and Q come from a master-slave divide-by-2 at 250 MHz.
     - The shortest ring reaches 6.0 GHz at the slow corner. Quadrature taken after the divider is exact to
       within its skew, so the ring need not give it, and monotonic loads leave no forbidden codes.
   * - Detector front end
     - The first version samples the incoming clock on the quadrature clocks in flip-flops. The wide-range
       version replaces them with a broad-range multiplier and the differentiating flip-flop with a time
       delay (6.5).
     - The reference samples I and Q in two flops (the samplers). The QFD classifies the step of the sampled
       quadrant from one reference cycle to the next, up for a step that shows the feedback slow and down for
       one that shows it fast.
     - The samplers are shared with the BBPD, so both detectors read the same decision point, and the QFD
       gives reference-synchronous events that the logic can count.
   * - Intentional glitch
     - A delay element widens the pulse that reports a slow oscillator, so that overlapping pulses far from
       lock still leave a net count up after the XOR (6.5).
     - Kept. The glitch element makes a double-quadrant step count as up.
     - The wrap of the band search rests on it.
   * - Hold
     - None. The glitch acts on one pulse (6.5).
     - A double step or a guard event holds up and blocks down for 6 or 7 reference cycles.
     - Just above 25% the double steps are rare and single downs come between them, so without the hold the
       net count would be down there.
   * - Harmonic guard
     - None. The counter keeps counting up and overflows (6.5).
     - I rising edges are counted over 4 of every 8 reference cycles, and a count of 6 forces up with the
       hold, so the guard fires in every window from +50% and never at or below +25%.
     - The sampled rotation aliases modulo the reference. Near twice the target it reads as still or fast,
       and the loop would lock at a harmonic.
   * - Phase detector
     - Alexander detector on the incoming clock, chosen because its outputs suit an up-down counter (6.6).
     - The Alexander rule on the shared samples, XNOR of the I and Q samples with Q as the data sample,
       retimed on the reference falling edge.
     - One set of samplers, and half a reference cycle for metastability to resolve.
   * - Proportional path
     - None. The phase counter switches weaker current sources in the DCO, so the phase loop only
       integrates (6.4, 6.8).
     - The retimed decision switches one small load in the ring directly, and a 16-bit accumulator read as
       acc[15:6] sets the fine bank at a gear k.
     - A bang-bang loop with only an integral path has no damping. The proportional step sets the slew per
       cycle, so it sets the bandwidth near 3 MHz and bounds the limit cycle.
   * - Sequencer
     - None. Two up-down counters of JK flip-flops, one for each detector, run at once, and the frequency
       counter wraps by overflow (6.4, 6.7).
     - The logic walks RESET, BAND, FREQ, PHASE and TRACK, with quiet-cycle exits, a cap on every state, one
       wrap, hand-over to the fine bank at the ends of the band range, and a bound on relocks.
     - The QFD's event rate falls to zero near the target and a bang-bang loop pulls in only about its
       proportional step, so each stage needs its own exit. The caps make every path end in lock or FAIL.
   * - Lock detection
     - None. Lock is read from simulated waveforms (6.9).
     - ``lock``, a sticky ``lol`` and ``search_fail``, with relock.
     - The SoC needs to know when the clock can be used. After a preset start ``lock`` says only that the
       codes are loaded, not that the phase has settled (Preset start).
   * - Control
     - None. The loop runs from power-up.
     - Straps, a preset start into TRACK and six registers (M, gains, presets, status and codes).
     - M is selected at run time, and the closed-loop transistor run starts from preset codes.

Plots
-----

.. figure:: dco_tuning.png
   :alt: DCO frequency against band and fine code at the three corners

   DCO tuning curves, schematic. The frequency is plotted against the band at fine 512 and against the fine
   code in the bands used for 4.0, 5.0 and 6.0 GHz, at the three corners. The runs are
   ``python3 -m weavelock.plots --tuning-run`` at each corner (``make tuning-plot``), and the foot of the
   plot names the commit they were made on.

.. figure:: model_cold_start.png
   :alt: band, fine code and DCO frequency of a cold start from band 63 at M = 5

   Lock transient from a cold start at band 63, M = 5, typical corner, model. The band wraps to 0 and
   climbs back to the target. Drawn by ``python3 -m weavelock.plots runs/model-noise-supply/typical`` from
   the traces of ``make model-noise-supply`` at commit 7e3e804.

.. figure:: model_phase_noise.png
   :alt: phase noise of the model output by source at the typical corner

   Phase noise of the output at 5.0 GHz by source, typical corner, model. Drawn by
   ``python3 -m weavelock.plots runs/model-noise-supply/typical`` from the traces of
   ``make model-noise-supply`` at commit 7e3e804, which runs each source alone outside CI.

.. figure:: logic_layout.png
   :alt: routed layout of the logic

   Routed layout of the logic from the stock OpenROAD flow (``flow/``), M2 to M6 with cell outlines, drawn
   by ``flow/plot_layout.py`` (``make layout-plot``) from the routed GDS of the flow bench's run by
   ``signoff sim signoff/weavelock.toml flow`` on 2026-12-21 (``doc/blocks/flow.rst``). The analog side is
   at the bottom.
