# weavelock

weavelock is a clock-generator IP for an SoC on ASAP7 at 0.7 V. It is an integer-N bang-bang all-digital
PLL that multiplies a 250 MHz reference by 4M to give 5.0 GHz (M = 5), or 4.0 and 6.0 GHz (M = 4 and 6).
A three-stage inverter ring DCO with 64 coarse bands and a 10-bit fine bank is steered by two detectors
that share one pair of reference-clocked samplers. A wide-range digital quadricorrelator (QFD) drives the
band search. Its delay element adds an intentional glitch, so a frequency far above the target still
counts the band up until it wraps to the slowest band and comes back from below. An Alexander bang-bang
phase detector then holds phase, driving one small proportional load in the ring directly and the
integral counter that sets the fine bank.

```
 ref 250 MHz ─► ref_buffer ─┬─► samplers ─► i_s, q_s ──┬─► bbpd ─► bb_up ─────────────► dco (proportional)
                            │      ▲ I, Q               └─► qfd ──► qfd_up, qfd_dn ─┐
                            └─► clk ────────────────────────────────────────────► logic: sequencer, band
                                   │                                               search, integral, lock
   div_ms2 ◄── div_m (4/5/6) ◄── div_tspc2 ◄──────────────────── dco (3-stage ring) ◄── band, fine
   I, Q 250 MHz                                                      │ 5.0 GHz
                                                                     ▼
                                                     out_buffer ─► spine_stage ─► clk_out
```

The analog blocks are xschem schematics on the PDK's BSIM-CMG models, the level above them is hand-written
SPICE, and the logic is synthesisable SystemVerilog that runs inside ngspice through d_cosim and Verilator.

## Results

Every figure below comes from the `signoff run signoff/weavelock.toml` inside `.ci/run` on a clean clone of
commit cc26411, with an empty HOME, on two cores of the project's machine (`make ci-cpu` with
`CORES=0,1`). Every row of the table was met at every corner it carries, all four planted faults were
caught, and the run ended SIGNOFF PASS after 59.5 minutes and 108.7 CPU minutes. The
schematic rows are transistor runs of the pre-layout cells, with junction areas and an estimated wire load on
every local net (0.15 fF spread with the other capacitors). The model rows are the phase-domain model
(doc/blocks/model.rst), fed at each corner by block runs of the same schematic, the logic rows run the RTL,
and the flow rows come from the logic's layout. The project's own open items are listed in
`signoff/pending`, and doc/margins.rst gives every row again with the wire loads doubled.

| Row | Limit | typical | slow | fast | Source, bench |
|---|---|---|---|---|---|
| bands_4g0 | at least 3% | 6.49% | 7.60% | 5.60% | schematic, dco |
| bands_5g0 | at least 3% | 7.46% | 8.38% | 6.74% | schematic, dco |
| bands_6g0 | at least 3% | 8.18% | 8.94% | 7.88% | schematic, dco |
| divider_chain | 0 cases | 0 | 0 | 0 | schematic, chain |
| qfd_sign | at least 1 pulse | 2 | 2 | 2 | schematic, qfd |
| qfd_far | at least 1 pulse | 5 | 5 | 5 | schematic, qfd |
| static_phase_error (slow only) | at most 6 ps | | 3.37 ps | | schematic, bbpd (worst of 20 mismatch seeds) |
| lock_typical, lock_corners | at least 32 cycles | 32 | 32 | 32 | schematic settling run, loop |
| deterministic_jitter | at most 10 ps | 3.77 ps | 4.04 ps | 2.95 ps | schematic on transistors alone, loop |
| reference_spur | at most -35 dBc | -60.5 dBc | -53.9 dBc | -60.7 dBc | schematic on transistors alone, loop (ten cycles, pessimistic) |
| power (typical only) | at most 30 mW | 3.54 mW | 2.20 mW | 5.82 mW | schematic on transistors alone, loop (logic not included) |
| step_agreement | at most 20% | 3.9% | 4.7% | 7.1% | schematic settling run and model, loop |
| random_jitter (an estimate) | at most 5 ps | 1.13 ps | 1.51 ps | 0.95 ps | model, model |
| lock_time | at most 5 us | 1.91 us | 2.39 us | 2.83 us | model, model |
| loop_bandwidth | 2.0 to 4.5 MHz | 3.32 MHz | 3.62 MHz | 2.65 MHz | model, model |
| logic_bench | 0 failed checks | 0 | | | RTL around the model, logic |
| logic_bench_cases | at least 5 cases | 180 | | | RTL around the model, logic |
| logic_reset | 0 outputs | 0 | | | RTL in Icarus, logic |
| logic_slack_slow, logic_slack_fast | at least 0 ns | 0.024 ns, 0.020 ns | | | flow, flow |
| logic_route | 0 violations | 0 | | | flow, flow |

The stretch rows were met too: deterministic jitter under 6 ps and random jitter under 4 ps at every corner.

The loop bench starts each corner in TRACK from preset codes. Its preset deck carries the DCO's whole loop
load (div_tspc2, div_m at M = 5, div_ms2 with the samplers, out_buffer and spine_stage) at the loop's 2 ps
step, and a search of 8 DCO runs picks the code. Then two runs go side by side, one thread each. The
settling run takes a 20 ps reference phase error (20.04, 19.99 and 19.92 ps at the first decision) through
the slew and 32 cycles of hold, with the reference buffer, div_ms2, the samplers, the BBPD and the QFD on
transistors (275 devices) and the ring with div_tspc2 and div_m as a phase integrator fitted to this
corner's preset runs. The second run has all 440 transistors alone for ten reference cycles, started in
lock from the preset codes with no phase error. It shows 20 output cycles in every I cycle, a QFD net count
of -1 at every corner once the logic listens, and a correction of the right sign (the error moves -2.42, -3.12 and
-2.06 ps per cycle of bb_up against a proportional swing of 2.38, 2.90 and 2.10 ps), and it gives the output
figures: TIE 3.77, 4.04 and 2.95 ps peak-to-peak, reference spur -60.5, -53.9 and -60.7 dBc and 3.54, 2.20
and 5.82 mW. The spur reads 20 to 30 dB above the -78 to -89 dBc of the whole 56-cycle run on transistors
(sign-off run of 4e2062c, which `make loop-whole` repeats outside CI), and the short record is the cause:
ten-cycle windows cut from that run's typical hold read -55.0 to -58.5 dBc, against -83.2 dBc over its 32
cycles, because the limit cycle's own sidebands leak through the window of a 40 ns record. The mean phase error over the hold is +0.78, +0.97 and +0.66 ps
(+0.64, +0.92 and +0.49 ps in the whole run), where the first loop settled 3 to 6 ps early; the samplers'
clock now passes a gate that matches the delay of their input split (doc/blocks/detectors.rst). After the
two runs the bench measures the samplers' decision point in its own deck and runs the model's 20 ps step
from the same codes, residual error and power-up decision of the BBPD. step_agreement is the larger of the
rms difference over the 24 settling cycles (3.9%, 4.7% and 6.6% of the step) and the relative difference in
t63 (12 against 12 cycles, 10 against 10, and 14 against 13, settling run against model). At typical the
settling run's errors stay within 0.52 ps of the whole run's over those 24 cycles. The transistor run's
probe now stops once its window is read and takes the reference buffer's delay from the settling run's
probe, so the run on transistors alone starts 0.05, 0.13 and -0.15 ps from its I edge. That moved the fast
corner's TIE from 2.34 to 2.95 ps and its spur from -56.6 to -60.7 dBc, and left the other corners as they
were. The loop bench took 12.9, 9.8 and 11.1 CPU minutes in the two-core run above, of which 1.8 to 2.2 for
the preset search (doc/blocks/behavioural_loop.rst gives the rest).

The model bench measures its blocks at each corner (a DCO tuning table of eight measured bands, the
others filled by a cubic spline of log f, the proportional step, the DCO's phase noise from an impulse
sensitivity function of 24 kicks and .noise, the divider delays, I/Q skew, the samplers' decision points and
the path jitter) and then runs the model around the RTL. Lock time is the worst of eleven starts (M = 4, 5
and 6 from bands 0, 32 and 63, and starts at +100% and +110%), and every start above +25% wraps to band 0
and climbs back, as in the plot below. The DCO alone gives -95.0, -92.6 and -96.9 dBc/Hz at 1 MHz from
5.0 GHz. The bench took 3.1, 2.5 and 3.4 CPU minutes in the two-core run above. The fast corner's bandwidth
moved from 3.06 to 2.65 MHz with the new table, because its 5.0 GHz preset landed one side of the target
where it had landed on the other (doc/blocks/model.rst).

The runs that feed no row are `make model-noise-supply`, outside CI, recorded in doc/model/noise_supply.csv
at commit 9998860. The ring has no supply regulation: the frequency moves 1.17, 1.36 and 0.89% for 1% of
supply, and the largest supply step that the locked loop rides without a cycle slip is 0.028, 0.030 and
0.035% of vdd (about 0.2 mV, model). Much of the random jitter is the limit cycle itself, spread into a
continuum once any noise breaks its lines: a run with every source at 1% of its power gives 0.88, 0.85 and
0.75 ps. With that floor removed, the path (dividers and samplers) is the largest share at every corner
(0.65, 1.19 and 0.54 ps), and the shares and the floor add in quadrature to within 8% of the total.

![Cold start from band 63 at M = 5, typical corner, model](doc/model_cold_start.png)

![Phase noise by source at 5.0 GHz, typical corner, model](doc/model_phase_noise.png)

The logic bench closes the RTL on Verilator around the model, with the typical and fast corners' block
parameters (committed in tests/cases, written by `make logic-cases`). Its 180 cases cover cold starts over
M and start band, starts up to +269% in the alias zone, references outside the range, targets at the
ends of the range, a sweep through FREQ, the 20 ps step, frequency jumps with relock, the bound on
relocks, register access in every state and the PHASE to TRACK change (doc/blocks/logic.rst).

The behavioural loop (`make behavioural`, XSPICE blocks around the real logic in d_cosim) shows the band
search at work. From band 63 at M = 5 the band counter wraps to band 0, climbs back to the target and locks
2.17 us after reset release. From band 42 (+27.5%) the intentional glitch turns 30 double steps into up
counts that drive the band over the wrap, and the loop locks at 2.43 us. These are model runs with
chosen block delays, not sign-off figures (doc/blocks/behavioural_loop.rst).

The logic goes through the PDK's stock OpenROAD flow (`flow/`, bench `flow`, doc/blocks/flow.rst). It
routes with no violation into 2060 cells and 222.1 um2, with a worst slack of 0.024 ns at the slow library
corner and 0.020 ns at the fast one, with the 5% derate. The flow estimates 0.141 mW for the logic at
250 MHz with a locked loop's activity, beside the analog core's 3.54 mW at typical (loop bench), so
weavelock draws about 3.7 mW at 5.0 GHz. These flow figures are the flow bench's own, from the two-core
run above, on the one thread that signoff gives a bench (8.0 CPU minutes). The bench keeps the routed
block beside a digest of its inputs, so a rerun that changes none of them (the planted slip in the report
script) only reports again. The routed block:

![Routed logic, flow](doc/logic_layout.png)

The datasheet for integrators is doc/datasheet.rst: pins, start-up, the register map, every row at every
corner and what changed from the published quadricorrelator PLL. The DCO's tuning curves at the three
corners are in doc/blocks/dco.rst (`make tuning-plot`).

Four planted faults test the checks, each a patch that CI applies to a copy: an oversized proportional
unit in the DCO (the model's loop_bandwidth), the integral's sign in the RTL (logic bench), div_m's mode
inverter on the wrong select bit (divider_chain) and a mistyped derate in the flow's report script
(logic_slack_slow). Each reruns the shortest bench that shows it, and together they took 14.6 CPU minutes
in the two-core run.

Each block has a short design note in `doc/blocks/`. Design failures met so far, with their causes and
fixes, are in `doc/failures.rst`, and the design review's findings with what covers them are in
`doc/design_review.rst`.

## CI time

A machine of the project may have only two cores, so CI is held to its CPU time, measured side by side on
one machine with `make ci-cpu` (doc/margins.rst, CPU time of CI). On the machine of that table `.ci/run`
took 108.7 CPU minutes at commit cc26411 against 207.7 at 36af14f (0.52 of it), and 59.5 minutes on two of
its cores. On all eight cores it took 22.6 minutes at 6c90fc7. The bench time-outs in `signoff/weavelock.toml` are set for two cores of a machine 1.8 times
slower.

## Sign-off

The project's sign-off is the `signoff` command installed on this machine, which the project needs but
does not contain. It runs every bench of `signoff/weavelock.toml` at the typical, slow and fast corners and
holds each figure to the locked limits in `signoff/weavelock.limits.toml`. Only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Set-up and use

```
python3 -m pip install -r requirements.txt
make check
```

`make` builds the cell netlists and the co-simulation library and runs the typical closed loop by hand in
runs/loop/typical, which took 22 minutes on two cores at commit 49e2900. It prints each stage as it starts
and ends (preset runs, alignment probes, settling run, run on transistors alone, model step), then the
bench's figures, and it closes with the loop rows of `signoff/weavelock.limits.toml` at that corner (lock
held, TIE, spur, power and step agreement), each with its figure, its limit and a verdict. A hand run is
not a sign-off, but it builds the same decks as `signoff sim signoff/weavelock.toml loop --corner typical`.
Only the header (the same models, temperature and parameters, written another way, without signoff's seed
option, which no deck uses) and the path of the cell netlist differ. Every loop deck writes ten digits
(`set numdgt=10`), as signoff's own start-up file asks, because the preset and probe readings feed the
later decks. The samplers' deck of the model step keeps ngspice's default digits by hand. The hand run of
49e2900 and the sign-off run of d35a0b9 (the same decks) gave the same value for every figure.
`make model` runs the model bench by hand at `SIGNOFF_CORNER` (typical unless set).
`make model-noise-supply` runs the model's per-source noise and supply-step runs at the three corners and
`make qfd-onset` the QFD's onset points from +27% to +30%, both outside CI. `make ci-cpu REV=... NAME=...`
runs `.ci/run` on a clean clone and records its CPU time by bench (as root, with Debian's acct package
installed), and `make cpu-table` writes the
comparison of two such runs into doc/margins.rst.
`make loop-whole` repeats the closed loop as one 56-cycle run on transistors (about 45 minutes, outside CI). `make flow` runs the logic's layout flow into build/flow, `make layout-plot` draws it, and `make datasheet` fills the datasheet's tables from the last sign-off run.
`make margins` runs every spec row at the three corners with the wire loads doubled (`-D wires=2`) and
writes the margin report, doc/margins.rst; it is not part of CI. `make check` builds, runs the unit tests and the behavioural loop, then runs
`signoff run` on each configuration in `signoff/` and prints `signoff/pending`. CI runs `.ci/run`, which
installs the Python packages (cocotb among them, which runs the RTL on Verilator inside the model) and
calls `make check`. ngspice, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD and the ASAP7 PDK under
`$PDK_ROOT` must be installed.

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | xschem leaf cells and the ASAP7 device symbols |
| spice/ | the hand-written level above the cells |
| benches/ | ngspice decks |
| rtl/, tb/ | the logic and its testbenches |
| weavelock/ | the netlist step, the bench scripts, the measurement code and the phase-domain model |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, block notes and plots |
| tests/ | unit tests, the logic bench's parameter cases and the planted faults |
