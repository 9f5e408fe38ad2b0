Phase-domain model
==================

The phase-domain model steps the whole loop once per reference cycle. The analog side (DCO, dividers,
samplers, BBPD, QFD and noise) is plain Python in ``weavelock/model/analog.py``, and the logic is the RTL
itself, ``rtl/weavelock_logic.sv``, compiled by Verilator and driven by cocotb. The same SystemVerilog
therefore runs in ngspice, in the model and in synthesis. Every block parameter comes from transistor runs
of the schematic at the corner under test (``blocks_dco`` and ``blocks_path``), so no block constant is
chosen by hand. It gives the lock time, the step response and bandwidth at each M, the random jitter, and
how the locked loop holds through temperature ramps and supply steps.

Loop elements
-------------

Phases are counted in cycles. The DCO phase is :math:`\phi`, the I phase :math:`\theta` (a rising I edge
at every whole number), the reference period :math:`T` and the cycle index :math:`k`, with reference edge
:math:`k` at :math:`kT`.

DCO
~~~

The band table holds the frequencies at fine codes 0 and 1023 of the measured bands, with the proportional
load on. Only a few bands are measured: bands 0, 18, 36, 54 and 63, and the band that holds each of 4.0,
5.0 and 6.0 GHz nearest the middle of its fine range (8 bands at typical). Between measured bands
:math:`\log f` is interpolated in the band code by a cubic spline through the measured bands
(``analog.log_spline``, not-a-knot ends), and within a band the period is linear in the fine code
:math:`c`:

.. math::

   T_{osc}(b, c) = T_0(b) + \bigl(T_{1023}(b) - T_0(b)\bigr)\,\frac{c}{1023}, \qquad
   f(b, c, p) = \frac{1 + \beta p}{T_{osc}(b, c)}\; \sigma \left(1 + S\,\frac{\Delta V}{V}\right)

where :math:`p` is ``bb_up``, :math:`\beta` the proportional step, :math:`S` the supply sensitivity and
:math:`\sigma` a frequency scale that scenarios use for jumps beyond pull-in and for temperature. A
``freq_ramp`` event multiplies :math:`\sigma` by :math:`1 + r` every cycle until another one changes
:math:`r`. A start at a given multiple of the target (``start_ratio``) scales the strap codes' frequency to
that value until the logic first moves a code.

The proportional step grows with frequency, because the unit's load is a fixed share of a total load that
falls as the band rises, and the DCO therefore chooses its proportional unit from m (doc/blocks/dco.rst).
The DCO block run measures :math:`\beta` at the 4.0, 5.0 and 6.0 GHz codes, each with the m of its own M
(``beta_points``), and the model takes :math:`\beta(f)` with :math:`\log\beta` piecewise linear in
:math:`\log f` through the three points, carried on past the ends along the end segments. Every M thus
gets its own unit's step at its own target, which is where it locks, ramps and rides supply steps. In the
bands between the targets the curve mixes the units, which only the band search sees. :math:`f` here is
the code's frequency with the load on, before any scale, so a measured code gets back exactly its measured
step. A cell without the m ports gives three points of one unit, and the same curve is then its shape
against frequency (466, 594 and 715 ppm at typical before the units were added, which is
:math:`f^{1.06}` between 4.0 and 5.0 GHz).

We use a spline because :math:`\log f` bends upwards with the band code. Each band bit removes a fixed load
from a total that shrinks as the code rises, so the step per band grows from about 1.2% at band 0 to 3.2%
at band 63 (typical). A line in :math:`\log f` through bands 18 apart misses the bend by up to 2%. We checked
the spline against the earlier tables of 19 and 20 measured bands (``tests/cases/model_params_*.json`` as of
commit 36af14f, schematic). Through bands 0, 18, 36, 54 and 63 alone it misses every other measured band by
at most 0.10% at typical and 0.38% at fast. The worst is at fast, at bands 30 and 31 just below the band MSB,
where the step falls from 2.1% to 1.8%. That is a sixth of a band step, and the target bands, where the loop
settles, are measured. The bench's preset for 5.0 GHz always sits on a measured band.

Phase and latency
~~~~~~~~~~~~~~~~~

The BBPD decision :math:`p_k` of sample :math:`k` is retimed on the falling edge, half a cycle after the
sample, and drives the proportional unit directly. The logic's codes :math:`b_k, c_k` change on the rising
edge :math:`k`. One cycle therefore advances the DCO phase by

.. math::

   \phi_{k+1} = \phi_k + \frac{T}{2}\bigl(f(b_k, c_k, p_{k-1}) + f(b_k, c_k, p_k)\bigr), \qquad
   \theta_{k+1} = \theta_k + \frac{\phi_{k+1} - \phi_k}{4M}

The logic takes :math:`p_k` at edge :math:`k + 1` and sets the fine code there, so the integral acts one
cycle after the sample and the proportional path half a cycle after it. The architecture counts 1.5
cycles for the integral, but the RTL adds the decision into ``acc`` on the same edge that registers it.
Before cycle 0 the retimed decision is the scenario's ``start_bb_up``, 0 unless a run gives the level at
which the BBPD's retiming flop powered up (the loop bench's step comparison does).

Dividers and samplers
~~~~~~~~~~~~~~~~~~~~~

The I edge lags its DCO edge by the measured divider delay :math:`d_M`, and Q lags I by a quarter period
plus the measured skew :math:`s_{IQ}`. At reference edge :math:`k`, moved later by any reference step
:math:`\tau` and by the reference jitter, the I phase is

.. math::

   \theta(kT + \tau) = \theta_k + (\tau - d_M)\, f_I, \qquad \theta_Q = \theta - \tfrac{1}{4} - s_{IQ} f_I

with :math:`f_I` the I frequency over the second half of the previous cycle. A sampler's decision flips when
a rising I edge comes :math:`o_r` after the reference edge (:math:`o_f` for a falling edge), so it reads high
when the latest edge before its own decision point was a rising one. The same offsets apply to Q. The phase
error ``error_s`` is the time from the reference edge to the nearest I edge of either polarity, positive
when the feedback is late.

BBPD
~~~~

:math:`p_k = \mathrm{XNOR}(i_s, q_s)`, 1 when the feedback is late on either I edge, retimed half a cycle
later.

QFD
~~~

The QFD works on the sampled quadrants, so a phase advance of more than a quarter cycle per reference
cycle aliases as it does in the circuit. It follows ``detectors.rst`` gate by gate:

- Classifier. With the quadrants numbered 10, 11, 01, 00 in the order of a fast feedback, a step of +1
  between samples sets ``fast``, a step of -1 sets ``slow``, and a step of 2 sets both.
- Hold. A double step or the guard (``trig``) sets a two-flop counter to 11 for as long as it lasts. The
  counter steps 11, 10, 00, 01 on rising edges of ``w0``, the reference divided by two on its falling
  edges, and rests at 01. Away from 01 it forces up and blocks down, for 6 or 7 cycles depending on the
  phase of ``w0``. A new trigger restarts it.
- Harmonic guard. A 3-bit counter of I rising edges is held set while the window counter's top bit is
  high, four reference cycles in eight, and counts for the other four. From the 6th edge until it rolls
  over on the 8th, or the window closes, the guard drives ``trig`` directly and so sets the hold.
- Retiming. On the falling edge, up is ``slow`` or the hold, and down is ``fast`` without the hold.

The start state is the qfd bench's: previous samples equal to the first samples, hold idle, window counter
two cycles before the window opens, edge counter set, outputs low.

A window of four cycles holds 4(1 + x) I edges, rounded either way, so the guard fires in every window
from +50%, never at or below +25%, and in some windows between. The window opens and closes 100 ps after
its falling edges (``GUARD_DELAY``), and an edge must come that long before a falling edge to set the hold
in time for its retiming.

Noise
~~~~~

Noise is off unless a scenario asks for it. Every source is drawn from ``numpy.random.default_rng(seed)`` in
one fixed order, so a run with one source alone sees the same draws as the run with all of them. The DCO's
phase noise at the carrier :math:`f_c` where it was measured is
:math:`\mathcal{L}(\Delta f) = a_{th}/\Delta f^2 + a_{fl}/\Delta f^3`. We apply it as fractional frequency
noise, so it scales with the DCO's own frequency:

- thermal: white frequency noise, a random walk of the output's timing with variance
  :math:`a_{th} T / f_c^2` per cycle,
- flicker: a 1/f fractional frequency :math:`y` with :math:`S_y(f) = 2 a_{fl} / (f_c^2 f)`, drawn with
  Kasdin's fractional integration filter,
- dividers and samplers: white timing jitter of the I and Q sampling, :math:`\sqrt{j_{div}^2 + j_{smp}^2}`
  per sample,
- reference buffer: white timing jitter of each reference edge,
- output buffers: white timing jitter added to ``out_phase_s`` only.

Co-simulation
-------------

``cosim.run(dut, params, scenario)`` runs one scenario in any cocotb test on ``weavelock_logic`` and returns
a ``Trace``. It drives ``clk`` itself, holds ``rst_n`` low for four cycles with the straps applied, and
releases it half a cycle before reference edge 0. Two edges later, when the reset synchronizer has let go,
it writes CTRL (enable, M, relock_enable and preset from the scenario). Each cycle it waits for the falling
edge, reads the codes the logic set on the rising edge, steps the analog side, and drives ``bb_up``,
``qfd_up`` and ``qfd_dn`` for the next rising edge. Scenario events (reference phase steps, frequency scale,
supply steps, register writes and reads, resets) take effect in the cycle they name. ``runner.simulate``
builds the RTL once per run folder (``sim_build``, with ``--public-flat-rw`` so that ``state`` can be read,
and with the environment's compiler flags cleared) and runs every scenario of a call in one simulator
process. ``runner.run_module`` runs another cocotb module, such as the logic bench's, against the same build.

A Trace holds, per cycle: band, fine, M, state, lock, lol, search_fail, the decisions, the phase error and
its unwrapped form, the mean DCO frequency, the output's excess phase against an ideal :math:`4 M f_{ref}`
grid in seconds, and the register read data.

Temperature and supply
----------------------

The DCO block run measures the temperature coefficient :math:`\alpha_T = d\ln f/dT` at the 5.0 GHz code
from two 8-cycle runs 15 degrees below and above the corner's temperature (ngspice's ``temp`` option,
set after each ``reset`` because a reset restores the header's ``.temp``). It is -0.144% per degree at
typical. A ramp from :math:`T_1` to :math:`T_2` in :math:`N` cycles is then a ``freq_ramp`` of
:math:`r = e^{\alpha_T (T_2 - T_1)/N} - 1` per cycle, and :math:`\alpha_T` is taken as constant over the
whole range and over every band.

Each ramp starts from lock at its own starting temperature. The DCO is scaled by
:math:`e^{\alpha_T (T_1 - T_c)}` from before cycle 0 and preset at the code nearest the target there, with
BAND_STEP set by the strap to that code's band step from the table (the step that the search would have
measured). The loop settles for 512 cycles, the ramp runs, and 256 quiet cycles follow. The figures are
read from the start of the ramp, where the loop must already be in lock. When the target would come within
32 fine LSB of band 0's or band 63's rail before the ramp ends, the ramp is cut at that temperature and
the bench prints a line naming the case, the band and the temperature.

A supply step scales the DCO by :math:`1 + S\,\Delta V/V` from the cycle it is applied. The search
starts from the preset code at M = 5, steps the supply after 256 cycles in lock and watches 1024 cycles. A
slip is the unwrapped phase error moving by more than a quarter of an I period (the nearest edge changes),
the QFD net count since the step leaving -1 to +1, or lol. The step is found by bisection in its logarithm
between 0.001% and 10% of vdd, 10 steps for a rise and 10 for a fall. Every trial runs in the bench's one
simulator process (``weavelock/model/search.py``), so the search adds no process starts.

Run-length gear
---------------

The gear is set by three module parameters of ``weavelock_logic``: ``GEAR_RUN`` (the run of equal
decisions after which it starts), ``GEAR_GROWTH`` (decisions per doubling of the integral's step) and
``GEAR_CAP`` (the largest step in accumulator units, 64 to a fine LSB). A supply step wants a short run
and a steep, high step, because the phase drifts by the whole frequency step times 4 ns every cycle until
the integral has caught up, and a slip comes at 1 ns. The 20 ps step and the limit cycle want the gear
never to change them. A plain look at one trial shows why the cap must not be too high either. At typical
with the first gear, a 0.75% step drove the phase to -986 ps in 36 cycles, and the fine code ran on at 8
LSB a decision until the phase came back to zero, 305 LSB in all where 96 would have matched the step, with
a band hop on the way. The reversal then halved it back.

We tried the settings below by hand runs of the model alone
(``python3 -m weavelock.benches.model --params P --logic-parameter GEAR_RUN=R --logic-parameter
GEAR_GROWTH=G --logic-parameter GEAR_CAP=C``). Attempts 1 to 5 ran at commit 9a2cde9, with P the
``params.json`` of ``signoff sim signoff/weavelock.toml model --corner <corner>`` at 92a11ed (typical and
slow) and 9a2cde9 (fast), without the two extra points of M = 5's unit that 92a11ed measured. Attempts 6
and 7 ran at 6e4cc21, after the logic's last change, with P from the bench runs at 6e4cc21, on the same
cells as the Results.
In every attempt t63 of the M = 5 step read 11, 11 and 14 cycles at typical, slow and fast, the limit
cycle's peak-to-peak read 2.90, 3.45 and 2.41 ps, and t63 at M = 4 and 6 did not move. The runs then
labelled gear off wrote HOP in cycle 0, which the reset synchroniser drops, so they ran with the gear on
and say nothing about it. The runs with the gear truly off are in Results. The supply step is the
model's, in mV at the corner's vdd.

=======  ========  ======  ====  =======  =======  =======
Attempt  GEAR_RUN  GROWTH  CAP   typical  slow     fast
=======  ========  ======  ====  =======  =======  =======
1        16        1       512   5.25     4.52     7.09
2        12        1       512   5.85     5.08     7.90
3        12        1       1024  6.34     5.46     8.64
4        11        1       1024  6.57     5.66     8.96
5        12        1       2048  5.30     4.13     9.04
6        14        1       1024  5.95     5.12     8.11
7        14        1       512   not run  4.81     not run
=======  ========  ======  ====  =======  =======  =======

Attempt 1 is the logic's first setting, and it misses 5 mV at slow. A shorter run helps at every corner,
and a cap of 16 LSB beats 8, but 32 LSB overshoots so far that slow and typical get worse. Attempt 4 was
the best, but the run is bounded from below by lock, not by t63. Before lock a cycle in gear restarts the
logic's count of good cycles, and the preset start with the 20 ps step runs about 17 equal decisions. With
a run of 12 or less the gear engages there, and lock comes at cycle 86 to 90 instead of 15 (typical and
slow, hand runs at 6e4cc21), which the loop bench's 56-cycle run could not hold. A run of 13 is the
shortest that keeps cycle 15 at slow, 14 at typical. Attempt 6 is therefore the RTL's default
(``GEAR_RUN`` 14, ``GEAR_GROWTH`` 1, ``GEAR_CAP`` 1024), and it rides 5.12 mV at slow, close to the edge
that the plan expected. Attempt 7 shows that at this run the cap of 8 LSB would miss 5 mV again.

Reference phase steps
---------------------

A step of the reference phase leaves no frequency error, so whatever the gear adds to the integral is
error. From lock the bench moves the reference by 30, 50 and 100 ps of either sign, with the gear on and
off, and prints each step's overshoot past the new phase and the worst of them (phase_step_overshoot_ps,
defined under Figures). The table gives the overshoot in ps with the gear on and off, from the runs of
the Results below. "lock lost" marks a run without the gear that ended its step in loss of lock.

=========  =================  =================  =================
Step       typical            slow               fast
=========  =================  =================  =================
+30 ps     11.8, 1.70         2.81, 1.54         19.7, 1.42
-30 ps     9.70, 1.50         4.03, 2.07         18.5, 1.93
+50 ps     35.0, 1.69         48.2, 2.11         52.8, 1.43
-50 ps     32.9, 2.12         50.5, 2.08         51.9, 1.95
+100 ps    114.1, lock lost   87.9, lock lost    86.1, lock lost
-100 ps    113.1, lock lost   91.7, lock lost    86.1, lock lost
=========  =================  =================  =================

With the gear on, every run held lock, and the DCO ran up to 8700 ppm off its target (typical). The gear
grows the integral's step after 14 equal decisions, and the detector sees the zero crossing a sample late,
so the phase runs on past zero before the halving at the reversal can act. Without the gear the 30 and
50 ps steps overshoot by no more than the limit cycle's own swing. A 100 ps step takes more than 48 equal
decisions to slew at k = 5, so loss of lock rises and the sequencer goes back to BAND (cycles 47 and 48
after the step in the fast run's traces). The gear is what rides supply_step, and a gear gentle enough to
bound the overshoot rides a smaller supply step (architecture, section Hitless hops, phase steps and
ramps), so the figure is printed without a limit.

Figures
-------

===============================  ================================================================================
Figure                           Definition
===============================  ================================================================================
lock_time_us                     Time from reset release to lock, worst over M = 4, 5, 6 from bands 0, 32 and 63
                                 (fine 512), and over starts at +100% and +110% (M = 5) from the band nearest
                                 that frequency. A start that does not lock within 2500 cycles reads 10 us. The
                                 bench stops each start at lock detect.
bandwidth_mhz                    :math:`1/(2\pi\, t_{63} T)` of the noiseless 20 ps step from the preset codes
                                 (the code whose two proportional states straddle 5.0 GHz most evenly, in the
                                 measured band whose fine range is centred nearest to it).
t63_cycles                       First cycle at which the error has fallen to 37% of the step, cycle 0 being the
                                 first decision.
t63_nogear_cycles                The same with the gear off. HOP is written with bit 11 clear in cycle 2, after
                                 the reset synchroniser has let go, and read back from cycle 3 on. The bench
                                 fails unless every later read gives the gear off, and the gear-on runs read it
                                 on.
bandwidth_m4_mhz,                The same step at M = 4 and 6 from the preset code for 4.0 and 6.0 GHz. The
bandwidth_m6_mhz                 logic's m reads M = 5 until CTRL takes effect at cycle 2, so the DCO runs 5/M
                                 times as fast until then and the reference moves by the change of divider delay
                                 at cycle 3. The I phase then stays where a divider already at M would hold it.
slew_ps                          Mean fall of the error per cycle from the first decision to t63.
limit_pp_ps,                     Peak-to-peak of the output phase over 4096 cycles after 512 cycles from the
limit_nogear_pp_ps               preset start, noiseless, with the gear on and off.
phase_step_overshoot_ps          From lock (512 cycles after the preset start, noiseless), the reference moves
                                 later by 30, 50 or 100 ps of either sign, which moves the phase error by minus
                                 the step. The overshoot is the largest excursion of the unwrapped phase error
                                 past its mean over the 64 cycles before the step, on the side opposite to the
                                 step's first error, over the 512 cycles after it, and 0 if it never passes. The
                                 figure is the worst of the six steps with the gear on. It includes the limit
                                 cycle's own swing.
phase_step_overshoot_nogear_ps   The worst of the same steps with the gear off, over the runs that held lock.
                                 Without the gear a long step runs into the 48-decision rule and searches again,
                                 and such a run is counted in phase_step_nogear_runs_unlocked instead.
phase_step_frequency_error_ppm   Largest DCO frequency error against the target over the six steps with the gear
                                 on, from the step to the end of the run.
phase_step_runs_unlocked,        The step runs in which lock fell or lol rose after the step, with the gear on
phase_step_nogear_runs_unlocked  and off.
phase_<s><size>_overshoot_ps     Each step's own overshoot, s being p or m for its sign and _nogear marking the
                                 gear off (phase_m100_nogear_overshoot_ps).
drift_lol_events                 Over six temperature ramps (M = 4, 5, 6, -40 to 125 C and back, 165 degrees in
                                 25,000 cycles), the rising edges of lol, the entries of the QFD net count beyond
                                 -1 to +1 and the returns to BAND, added up from the start of each ramp.
drift_phase_error_ps             Largest phase error at the detector over the same ramps.
supply_step_max_mv               Largest supply step, in mV at the corner's vdd, applied in lock, that causes no
                                 slip, the worse of a rise and a fall (supply_step_max_pct in percent of vdd).
dco_fom_dbc_hz                   :math:`10\log(a_{th}/\Delta f^2) - 20\log(f_0/\Delta f) +
                                 10\log(P/1\,\mathrm{mW})` at the 5.0 GHz code, P being the DCO's own supply
                                 power there.
rj_rms_ps                        Phase noise of the output in lock over :math:`2^{16}` cycles (Hann window,
                                 linear trend removed), with the bins where the noiseless run has a line (more
                                 than a tenth of the noisy run's local median, widened by three bins) replaced by
                                 that median, integrated from 10 kHz to 125 MHz.
rj_floor_ps                      The same with every source at 1% of its power (0.1 of its amplitude).
rj_<source>_alone_ps             The same with one source alone.
rj_<source>_ps                   That source's share, rj_<source>_alone_ps with rj_floor_ps removed in quadrature
                                 (0 where the run alone reads below the floor).
rj_shares_rss_ps                 The shares and the floor added in quadrature, to compare with rj_rms_ps.
limit_cycle_rms_ps               The noiseless run's output phase over the same band, nothing removed.
===============================  ================================================================================

The shares and the floor come from ``--noise-supply`` runs (see Running the model), and the bench prints
every other figure.

In a bang-bang loop any noise breaks the limit cycle's pattern, so its power leaves the discrete lines of
the noiseless run and spreads into the continuum, where the line removal cannot find it. A run with one
source alone therefore carries most of the limit cycle as well, and the raw figures of the sources alone
added in quadrature to 1.59 ps against an rj_rms_ps of 1.05 ps (typical case parameters, hand run). Taking
each share as the total less the total without that source was tried next and gave 0.78 ps, because the
sources do not act independently on a bang-bang detector. The floor run measures what breaking the lines
alone costs. It reads 0.65 ps at typical and 0.75 ps at fast, close to ``limit_cycle_rms_ps``, and with it
removed from each source the shares and the floor add to 1.13 ps against 1.05 ps at typical and 0.86 ps
against 0.88 ps at fast (hand runs of the model on ``tests/cases/model_params_typical.json`` and
``model_params_fast.json`` as of commit 36af14f, seed 1). Where a source alone reads below the floor its
share prints as 0, and the random jitter there is mostly the dithered limit cycle. In the runs of the
Results below that holds for both DCO sources at typical and at fast.

Running the model
-----------------

``python3 -m weavelock.benches.model`` (bench ``model``) measures the blocks at the corner under test in
its run folder (``runs/model/<corner>`` by hand), writes ``params.json`` there, runs the scenarios its rows
need and prints the figures as ``name = value``, with the block figures it used. These are the eleven cold
starts, the 20 ps steps (M = 5 with and without the gear, M = 4 and 6), the two limit-cycle runs, the
twelve reference phase steps, the six temperature ramps, the supply-step search and the noiseless and
all-source noise runs of :math:`2^{16}` cycles in lock, all in one simulator process. The traces are saved
in the folder's ``model`` subfolder.

The runs that feed no row are made by ``--noise-supply``, in ``runs/model-noise-supply/<corner>``. It
runs the bench's scenarios with the cold starts carried on to 2500 cycles for the plot, and adds the floor
run and one run for each source alone. ``make model-noise-supply`` runs it at the three corners one after
the other, writes the figures to ``doc/model/noise_supply.csv`` (one row a figure and corner, under a line
that names the commit) and draws the two plots below from the typical run with
``python3 -m weavelock.plots runs/model-noise-supply/typical``.

Hand runs of the model alone take ``--params FILE`` (a ``params.json`` of a bench run) in place of the
block runs, and write to ``hand`` under the run folder. With them, ``--logic-parameter NAME=VALUE``
overrides a module parameter of the logic through Verilator's ``-G`` (the gear's attempts below), and
``--flicker-scale X`` multiplies the DCO's flicker coefficient.

``--params-only OUT`` measures the blocks as the bench does, writes the parameters to OUT and stops. ``make
logic-cases`` uses it to write ``tests/cases/model_params_<corner>.json`` at the three corners for the
logic bench. Each file records the SHA-256 of the cell files that were measured (``cell_digest``: every
``cells/*.sch``, the device symbols and the wire loads that the header includes), and
``tests/test_model_params.py`` recomputes it and fails when a committed case file no longer matches the
cells.

Measured parameters
-------------------

The table gives the parameters the model bench measured on the schematic at each corner, in
``signoff sim signoff/weavelock.toml model --corner <corner>`` at commit 009d003 (its figures and
``params.json``). The DCO block run took 4.72, 3.51 and 4.79 CPU minutes and the path block run 2.22, 1.73
and 2.62 (typical, slow, fast).

==============================================  ==========  ==========  ==========
Parameter                                       typical     slow        fast
==============================================  ==========  ==========  ==========
band 0 at fine 0 (GHz)                          2.840       2.081       3.637
band 63 at fine 1023 (GHz)                      10.422      7.312       14.765
measured bands                                  8           8           8
preset code for 5.0 GHz (band, fine)            37, 438     52, 457     21, 547
preset midpoint error (ppm)                     +36.6       -37.7       -1.1
beta at the 4.0, 5.0, 6.0 GHz codes (ppm)       601, 600,   701, 723,   538, 517,
                                                583         703         544
alpha, fine LSB at the preset (ppm)             89.3        103.8       79.3
supply sensitivity (df/f over dV/V)             1.17        1.32        0.89
temperature coefficient (% per degree)          -0.143      -0.066      -0.179
divider delay, M = 4, 5, 6 (ps)                 90, 93,     127, 131,   67, 68,
                                                89          126         66
I/Q skew (ps)                                   3.67        5.52        2.01
sampler offset, rising and falling I (ps)       +0.38,      +0.50,      +0.38,
                                                -0.25       -0.10       -0.38
a_th (Hz)                                       186         401         96
a_fl (Hz^2)                                     1.31e+08    1.50e+08    1.10e+08
L(1 MHz) at 5.0 GHz (dBc/Hz)                    -95.0       -92.6       -96.9
DCO power at the 5.0 GHz code (mW)              3.40        2.06        5.68
jitter, dividers (ps rms per edge)              0.92        1.41        0.63
jitter, samplers (ps rms)                       0.15        0.25        0.09
jitter, ref_buffer (ps rms)                     0.16        0.22        0.12
jitter, out_buffer and spine_stage (ps rms)     0.21        0.32        0.14
==============================================  ==========  ==========  ==========

The sampler offsets are measured between the I crossing at the samplers' input and the reference crossing
at their clock input, which are the nodes the loop bench uses for its phase error. The offsets in
detectors.rst are taken at the sources, so they differ. The stage jitters are estimates from device noise
(``.noise`` at each stage's switching point over the slope of its edge), and the DCO noise comes from the
impulse sensitivity of 8 kicks per ring node with ``.noise`` at each kick's bias point. The ISF is smooth,
and on one typical run with 24 kicks a node, keeping every third kick moved a_th and a_fl by less than 4%
whichever third was kept. The ASAP7 cards
carry BSIM-CMG's default flicker parameters, so a_fl is not a characterised figure.

DCO noise and figure of merit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``.noise`` set takes in the whole cell. A second deck holds the three ring nodes at each kick's bias
through 0 V sense sources and lets every other node of the cell find its own operating point: the band
switches with their loads and keepers, the fine loads with their drivers, the DCO's own code drivers, the
proportional units with their driver, and the output taps. The codes come from ideal sources, so only
the cell's own devices count. The white density of the current into the kicked node replaces the ring
stage's alone in :math:`a_{th}`, and the flicker it holds beyond the stage's two devices counts as one
more independent device in :math:`a_{fl}`. The band switches add little, because a switch's noise
current mostly flows round its own load and comes back (its load's corner lies far above the carrier).
Over the ring stages alone the whole cell raises :math:`a_{th}` by 0.1% at typical, and the figure of
merit reads -166.0, -164.8 and -166.6 dBc/Hz at typical, slow and fast either way (Results). The typical
figure is still 0.8 dB beyond the -165.2 dBc/Hz that an
inverter ring with white noise reaches at 300 K (:math:`7.33\,kT/P`), so either the BSIM-CMG card's
channel noise in ASAP7 is below the long-channel value that the bound assumes, or the kicks' ISF misses
part of the noise. We have not found which. The DCO's share of random_jitter is small either way (Flicker, below).

Results
-------

All figures are from the model, on parameters measured on the schematic, in
``signoff sim signoff/weavelock.toml model --corner <corner>`` at commit 047bbdb, one corner after the
other on the AMD EPYC machine of eight cores while other benches ran beside it. Every run exited 0 and
every row of the bench was met at every corner. The same runs at c2656dd, whose bench code is the same,
gave every figure again exactly, in 2.86, 2.67 and 3.07 CPU minutes.

===============================  ==========  ==========  ==========  ====================================
Figure                           typical     slow        fast        Note
===============================  ==========  ==========  ==========  ====================================
lock_time_us                     3.07        2.93        3.12        worst of 11 starts
lock_failures                    0           0           0           of 11 starts, bound 10 us
bandwidth_mhz                    3.62        3.62        2.84        M = 5, the row loop_bandwidth
t63_cycles                       11, 11      11, 11      14, 14      gear on, gear off
bandwidth_m4_mhz                 3.62        3.98        3.32        t63 11, 10, 12
bandwidth_m6_mhz                 3.32        3.98        2.49        t63 12, 10, 16
limit_pp_ps                      2.90, 2.90  3.45, 3.45  2.41, 2.41  gear on, gear off
phase_step_overshoot_ps          114.1       91.7        86.1        gear on, worst of six steps
phase_step_overshoot_nogear_ps   2.12        2.11        1.95        gear off, the four that held lock
phase_step_frequency_error_ppm   8687        8436        7670        gear on
drift_lol_events                 0           0           0           six ramps
drift_phase_error_ps             47.8        89.6        46.1
drift_cases_cut                  0           0           0
drift_hops                       67          23          90          band hops over the six ramps
supply_step_max_mv               5.95        5.12        8.11        the worse of rise and fall
supply_step_rise_max_pct         0.914       0.828       1.104
supply_step_fall_max_pct         0.851       0.770       1.134
rj_rms_ps                        1.17        1.55        0.84        seed 1, 65536 cycles in lock
rj_noise_runs_unlocked           0           0           0
limit_cycle_rms_ps               0.93        1.05        0.58        noiseless run, 10 kHz to 125 MHz
slew_ps                          1.23        1.16        0.95
dco_fom_dbc_hz                   -166.0      -164.8      -166.6
cpu_minutes                      3.20        3.46        3.34        ngspice, Verilator and the model
===============================  ==========  ==========  ==========  ====================================

With the gear truly off, t63 of the 20 ps step and the limit cycle's peak-to-peak read exactly as with it
on at every corner. In the fast run's traces the step runs 17 equal decisions, so the gear acts on the
last three of them. That is after t63, and it moves the error there by at most 1.3 ps. The limit cycle's
longest run is 3 decisions, and its traces with and without the gear are identical. The supply step it rides is 5.1 mV at slow, the
worst corner, against about 0.2 mV before the gear (``make model-noise-supply`` at 9998860). No ramp lost
lock or slipped, and none was cut at the end of the range. The largest phase error over the ramps is
89.6 ps at slow. In the traces of the fast run at 009d003 every ramp's largest error lay in a geared run,
mostly a few cycles after a hop, where the fine code moves by 4 to 8 LSB a cycle. The lowest bandwidth of
the three M is 2.49 MHz, at M = 6 and fast.

The step's t63 depends on where the preset code leaves the loop's frequency within a fine LSB of the
target. The preset's two proportional states straddle 5.0 GHz unevenly by the midpoint error in the
parameter table, and the slew is faster toward the side with the larger margin. At fast, in an earlier run
(ebd1897, before the DCO's own drivers and units), the preset sat 29 ppm low and t63 was 15 cycles, and the same parameters with
the fine code one above (50 ppm high) gave 11 cycles and one below (108 ppm low) gave 21 cycles (hand runs
of the model's step at fine 536 to 538 on that run's ``params.json``).

The noise shares, the floor and the cold-start and phase-noise plots below come from
``make model-noise-supply`` at 7e3e804 (``doc/model/noise_supply.csv``, the three corners run side by side),
with the DCO's own units and drivers, the hops and the gear. Both DCO sources again read below the floor
at typical (floor 0.92 ps, random jitter 1.17 ps) and fast, so the random jitter is mostly the dithered
limit cycle. At slow the DCO's thermal share is 0.13 ps and its flicker share none.

.. image:: ../model_cold_start.png
   :alt: band, fine code and DCO frequency of the typical cold start from band 63 at M = 5

.. image:: ../model_phase_noise.png
   :alt: phase noise of the model output by source at the typical corner

The plots are drawn by ``python3 -m weavelock.plots runs/model-noise-supply/typical`` inside
``make model-noise-supply`` at commit 7e3e804. The noiseless curve shows the limit cycle's lines. Every
noisy curve sits within a few dB of the others, near -110 dBc/Hz from 30 kHz to 30 MHz, which is the limit
cycle with its pattern broken by the noise, as the Figures section explains.

Flicker
~~~~~~~

The ASAP7 cards carry BSIM-CMG's default flicker, so we checked how far random_jitter moves if the real
flicker is larger. These are hand runs of the model alone at commit 6e4cc21 on the typical ``params.json``
of the bench run at 6e4cc21, which matches the parameters above, ``python3 -m weavelock.benches.model --params params.json --flicker-scale X``.

================  =========  =========  =========
a_fl              x1         x10        x100
================  =========  =========  =========
rj_rms_ps         1.17       1.15       1.17
================  =========  =========  =========

Random jitter does not move, even where the flicker alone would give about -79 dBc/Hz at 1 MHz. The
proportional path answers any frequency error within beta/2 in the next cycle, so slow frequency noise
never builds up phase, and the 3.6 MHz bandwidth of the 20 ps step, which slews, says little about how
the loop treats small errors. The 0.02 ps between the runs is the scatter of the dithered limit cycle.

QFD against the schematic
-------------------------

``tests/test_model_analog.py`` runs the model's QFD open-loop at every point of the qfd bench (I and Q in
exact quadrature at 250 MHz (1 + x), the bench's start state and start phases, its cycle counts and its
reading of the retimed outputs), with one pair of sampler offsets. Its 34 nets equal the typical column of
detectors.rst, including +30% (7 and 11), +100% (10) and +125% (5), which depend on the hold length and on
the guard's window. At the onset points from +27% to +29% a double step or a guard edge can come within a
few picoseconds of a retiming edge, where a model that steps once a cycle can be one cycle off, so those
nets match to within 2, and read up wherever the schematic's do. The model's up onset reads 28%, as the schematic's does at
typical.

Limits
------

- The model steps once per reference cycle. Within a cycle the frequency is constant in each half, so edges
  that move within a cycle, and the QFD's glitches at sample changes, are not modelled.
- The temperature coefficient is taken at the corner's own temperature and held over the whole range and
  every band, and only the DCO moves with temperature. At slow it reads -0.066% per degree at 125 C,
  while band 0 at slow runs at 2.67 GHz at -40 C and 2.08 GHz at 125 C (architecture, section Holding
  lock in the SoC), an average of -0.15% per degree. The slow ramps therefore move the DCO by about 11%
  where the silicon would move by about 25%, and they hop 23 times against 68 at typical.
- Between the three targets the beta curve joins the steps of different units, so a band far from every
  target has an interpolated step. Only the band search runs there.
- Supply steps move the DCO only. The dividers' delay and the samplers' offsets keep their values.
- Random jitter is an estimate from simulated sensitivities and device noise. No transient here carries
  device noise, and the limit cycle is part of every noisy figure, as explained above.
