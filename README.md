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

Every figure below is from the schematic (pre-layout, with junction areas and 0.15 fF on every local net)
and comes from one `signoff run signoff/weavelock.toml` on a clean clone, which ended SIGNOFF OPEN with
every row that is not on the pending list met at all three corners. Rows not yet met or not yet built are
listed in `signoff/pending`.

| Row | Limit | typical | slow | fast | Bench |
|---|---|---|---|---|---|
| bands_4g0 | at least 3% | 6.57% | 7.61% | 5.63% | dco |
| bands_5g0 | at least 3% | 7.46% | 8.37% | 6.72% | dco |
| bands_6g0 | at least 3% | 8.20% | 8.94% | 7.86% | dco |
| divider_chain | 0 cases | 0 | 0 | 0 | chain |
| qfd_sign | at least 1 pulse | 2 | 2 | 2 | qfd |
| qfd_far | at least 1 pulse | 3 | 3 | 3 | qfd |
| lock_typical, lock_corners | at least 32 cycles | 32 | 32 | 32 | loop |
| deterministic_jitter | at most 10 ps | 4.33 ps | 4.53 ps | 3.70 ps | loop |
| reference_spur | at most -35 dBc | -87.0 dBc | -77.5 dBc | -88.6 dBc | loop |
| power (typical only) | at most 30 mW | 3.53 mW | 2.20 mW | 5.82 mW | loop, logic not included |
| logic_reset | 0 outputs | 0 | | | logic (Icarus) |

The loop bench starts each corner in TRACK from preset codes with a 20 ps reference phase error (19.99,
20.00 and 19.90 ps measured at the first decision), slews it out at about 1 ps a cycle and then holds a
limit cycle of about 3 ps peak-to-peak, offset by -3 to -6 ps. It simulates 478 transistors for 56
reference cycles at 2 ps steps, which took 28.0, 27.5 and 30.5 minutes on one thread each while the eight
cores ran the other benches. The typical preset was band 37, fine 439, with a proportional swing of 2.37 ps
a reference cycle and a residual frequency error of -37 ppm read from the bb_up duty in the hold (-182 ppm
at the slow corner, against a swing of 2.91 ps).

The behavioural loop (`make behavioural`, XSPICE blocks around the real logic in d_cosim) shows the band
search at work. From band 63 at M = 5 the band counter wraps to band 0, climbs back to the target and locks
2.17 us after reset release. From band 42 (+27.5%) the intentional glitch turns 30 double steps into up
counts that drive the band over the wrap, and the loop locks at 2.43 us. These are model runs with
chosen block delays, not sign-off figures (doc/blocks/behavioural_loop.rst).

Each block has a short design note in `doc/blocks/`. Design failures met so far, with their causes and
fixes, are in `doc/failures.rst`, and the design review's findings with what covers them are in
`doc/design_review.rst`.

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

`make` builds the cell netlists and the co-simulation library and runs the typical closed loop by hand,
printing its figures. `make check` builds, runs the unit tests and the behavioural loop, then runs
`signoff run` on each configuration in `signoff/` and prints `signoff/pending`. CI runs `.ci/run`, which
installs the Python packages and calls `make check`. ngspice, xschem, Verilator, Icarus Verilog, Yosys,
OpenROAD and the ASAP7 PDK under `$PDK_ROOT` must be installed.

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | xschem leaf cells and the ASAP7 device symbols |
| spice/ | the hand-written level above the cells |
| benches/ | ngspice decks |
| rtl/, tb/ | the logic and its testbenches |
| weavelock/ | the netlist step, the bench scripts and the measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, block notes and plots |
| tests/ | unit tests and their cases |
