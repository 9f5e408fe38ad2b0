DCO
===

The DCO is a three-stage inverter ring. Switched loads on its three nodes (``ring1``, ``ring2``,
``ring3``) set its frequency. A 6-bit band bank gives the range, a 10-bit fine bank is set by the integral
path, and one small proportional unit is driven by ``bb_up`` through its own driver. Two inverter taps feed
``div_tspc2`` (``out``, from ``ring1``) and ``out_buffer`` (``outb``, from ``ring2``). A dummy tap on
``ring3`` loads that node like the other two. The cell is ``cells/dco.sch`` and holds 89 transistors.

Ports
-----

============  ====  ==========================================================================
Port          Dir   Function
============  ====  ==========================================================================
band[5:0]     in    band code, CMOS levels, 0 is the slowest (every band load on), 63 the fastest
fine[9:0]     in    fine code, CMOS levels, a higher code is faster
bb_up         in    BBPD decision, 1 takes the proportional load off (faster)
out           out   buffered tap of ``ring1`` for ``div_tspc2``
outb          out   buffered tap of ``ring2`` for ``out_buffer``
vdd, vss      io    supply
============  ====  ==========================================================================

The code inputs must be driven stiffly, at about 100 ohm. ``band5`` carries about 0.2 pF of pass gates
(3840 fins at roughly 0.06 fF each) and ``fine9`` a 512-fin inverter. The pass gates of bits 0 and 1 also
couple to one ring node only. Through 1 kohm their ripple costs those two bits up to a fifth of their
weight, and the frequency moves by about 0.3%.

Ring and taps
-------------

The ring inverters are large and 40 nm long, for flicker, and they are not starved. A ring draws about the
same supply power whatever its load, because a heavier load slows it in proportion. So we pick the inverter
size for power and noise, and then set the frequency with the loads. With 256 NMOS and 320 PMOS fins a
stage, the DCO draws 3.4 mW at 5.0 GHz at typical, against its budget of 6 mW. The PMOS has 1.25 times the
fins of the NMOS because it is the weaker device at 40 nm.

The taps are 8/10-fin inverters at 20 nm. They add about 1 fF to a ring node that carries several hundred,
and they give clean edges into the divider at the top of the range.

Band bank
---------

A band unit is a PMOS pass device from the ring node to a load node, an NMOS gate capacitor on the load
node, and a 1-fin keeper. A band bit of 0 turns the pass device on, so band 0 has every load on. When the
bit is 1, the keeper holds the load node at ``vss`` and the ring node sees only the pass device's junction
and overlap. The PMOS passes the upper part of the swing, which is where the NMOS capacitor is inverted.
Both are SLVT, so the load follows as much of the swing as it can.

==========  ====================  ======  ======  ===================================
Bit         Nodes                 Pass    Load    Units
==========  ====================  ======  ======  ===================================
5           ring1, ring2, ring3   1280    2816    32 on each node
4           ring1, ring2, ring3   640     1408    16 on each node
3           ring1, ring2, ring3   320     704     8 on each node
2           ring1, ring2, ring3   160     352     4 on each node
1           ring1                 240     528     6, the same pull as 2 on each node
0           ring1                 120     264     3, the same pull as 1 on each node
==========  ====================  ======  ======  ===================================

The unit is 40 pass fins (SLVT, 20 nm) and 88 load fins (SLVT, 40 nm). The two low bits sit on ``ring1``
alone, which saves twelve devices. A load on one node moves the period as much as a third of it on each of
three nodes, so these bits carry three times the unit.

We tried MOS varactors for the band bank first. An ASAP7 gate carries about 0.023 fF of overlap per fin in
both states, whatever its length, so a varactor switches only about 3 to 1 in capacitance over the swing.
To reach a 3 to 1 range the ring had to carry so much varactor that band 63 fell far below the 9 GHz we need
at typical. The pass device hides its load when off, and it gives the range with a step of 3.6% at band 63.
The keeper is needed because a load node left floating behind an off pass device gives ngspice a singular
matrix, and in silicon it would drift on leakage.

Fine bank
---------

Each fine bit is a PMOS varactor (LVT, 20 nm, 5 fins per LSB) with its gate on ``ring2`` and its source and
drain on a drive node, and an inverter that drives that node from the code bit. A bit of 1 puts the drive
node at ``vss``, where the varactor never inverts, so a higher code is faster. The drivers have one fin for
every five varactor fins. The drive node then ripples by the same fraction for every bit, and the weights
stay binary.

In a hand run at band 37 at typical (24 cycles a code at a 2 ps step), the steps from code 0 to 1, 511 to
512 and 1022 to 1023 are 0.85, 1.05 and 1.19 times the mean LSB. The growth of the LSB with frequency alone
gives 0.91, 1.00 and 1.10, so the major carry is within 0.05 LSB and every step measured is positive.

The mean LSB is 91 ppm at 5.0 GHz at typical, against a proportional step of 594 ppm. The fine span at the
band used for 4.0 GHz, where the bank is most loaded, is 8.1%, well above the band step there (1.5%) plus 3%.

Proportional unit
-----------------

The proportional unit is an NMOS varactor (SLVT, 40 nm, 13 fins) on ``ring3``, behind two inverters of 2
and 5 fins. With ``bb_up`` at 1 the drive node sits at ``vdd``, the varactor cannot invert and the ring runs
faster. The first inverter keeps the load on the BBPD flop small.

We chose the NMOS varactor because its step moves least over the corners. At the 5.0 GHz codes of each
corner, a 27-fin LVT PMOS varactor at 20 nm gave swings of 2.07 ps (fast) to 3.31 ps (slow), and a 12-fin
SLVT PMOS varactor at 40 nm gave 2.24 to 3.30 ps. A 12-fin SLVT NMOS varactor at 40 nm gave 1.97 to 2.68 ps,
a spread of 1.36 to 1, which fits inside the 2.0 to 3.0 ps window at 13 fins.

Testbench
---------

``python3 -m weavelock.benches.dco`` runs at the corner that signoff sets in its environment. The DCO has
its own supply, and every code comes from a DC source through 100 ohm. ``out`` drives ``div_tspc2`` and
``outb`` drives ``out_buffer``. Their outputs carry 1.5 fF and 4 fF (scaled by ``cscale``) for the inputs of
``div_m`` and the spine stage, and ``out`` and ``outb`` carry ``cwire``.

One ngspice process sweeps bands 0 to 63 at fine codes 0 and 1023 with ``alterparam`` and ``reset``. Each
run starts with ``uic`` from ``ring1`` low, ``ring2`` high and the code inputs at their levels, because an
operating point forced by ``.ic`` does not converge at slow process and -40 C. The step is 1/56 of the
period measured in the previous band at the same fine code, so every cycle gets at least 50 steps, and the
run lasts eight of those periods. The frequency comes from interpolated rising crossings of ``out`` over
four cycles, after three are skipped. The count is even because the divider's input load changes with its
state, and consecutive periods differ by about 0.2% (0.4 ps at 5 GHz).

A second process runs the band whose fine range holds 5.0 GHz nearest its middle, at the fine code
interpolated in period, for 24 cycles at a 2 ps step, with ``bb_up`` at 0 and then at 1. That gives the
proportional swing, the frequency at the 5.0 GHz code and the DCO's supply power. The tuning table of each
run is left in the run folder as ``tuning.csv``.

=====================  ==================================================================================
Figure                 Definition
=====================  ==================================================================================
overlap_XgY_pct        best overlap of two adjacent bands that both hold the target, in % of the target
band_step_63_pct       step from band 62 to 63, the larger of fine 0 and fine 1023
f_band0_ghz            band 0 at fine 0, the bottom of the range
f_band63_ghz           band 63 at fine 1023, the top of the range
band_4g0               band whose fine range holds 4.0 GHz nearest its middle
fine_span_pct          fine 0 to 1023 at that band, where the bank is most loaded
band_step_4g0_pct      step from that band to the next, at fine 0
band_5g0, fine_5g0     codes nearest 5.0 GHz
fine_lsb_ppm           mean fine step at ``band_5g0``, in ppm of 5.0 GHz
beta_ppm               proportional step at the 5.0 GHz codes, (f1 - f0)/f0
prop_swing_ps          phase the proportional unit moves in one 4 ns reference cycle
power_mw               DCO supply power at the 5.0 GHz codes, ``bb_up`` at 0
devices                transistors in the ``dco`` subcircuit
=====================  ==================================================================================

Measured figures
----------------

Typical is the run ``signoff sim signoff/weavelock.toml dco --corner typical``. Slow and fast are hand runs
of the same bench at the corners of the specification (slow: SS, 0.665 V, 125 C, passives +20%; fast: FF,
0.735 V, -40 C, passives -20%). The two crossings of the specification's ranges are hand runs too (slow
cold: SS, 0.665 V, -40 C, passives +20%; fast hot: FF, 0.665 V, 125 C, passives -20%). All figures are from
the schematic, and each run took 2.2 to 3.5 CPU minutes on one thread.

================================  ========  ========  ========  =========  =========
Figure                            typical   slow      fast      slow cold  fast hot
================================  ========  ========  ========  =========  =========
overlap_4g0_pct (min 3)           6.57      7.61      5.63      5.76       7.47
overlap_5g0_pct (min 3)           7.46      8.37      6.72      6.80       8.88
overlap_6g0_pct (min 3)           8.20      8.94      7.86      7.34       9.54
band 0, fine 0, GHz               2.84      2.08      3.64      2.67       2.62
band 0, fine 1023, GHz            3.01      2.20      3.88      2.81       2.79
band 63, fine 0, GHz              9.18      6.49      12.89     7.81       9.38
band 63, fine 1023, GHz           10.42     7.31      14.76     8.71       10.82
band_step_63_pct (at most 4)      3.55      3.42      3.89      3.13       4.08
band_4g0                          24        42        5         29         27
band_step_4g0_pct                 1.52      2.15      1.22      1.51       1.63
fine_span_pct                     8.13      9.68      6.98      7.41       9.15
band_5g0, fine_5g0                37, 436   52, 463   21, 542   42, 557    39, 475
fine_lsb_ppm                      90.9      105.1     78.8      82.1       101.7
beta_ppm                          594       726       523       537        665
prop_swing_ps (2.0 to 3.0)        2.37      2.90      2.09      2.15       2.66
power_mw (at most 6 at typical)   3.40      2.06      5.69      2.40       3.46
devices                           89        89        89        89         89
================================  ========  ========  ========  =========  =========

In every run the largest band step is the one into band 63. With the wire loads doubled (``cwire`` 0.3 fF,
typical, hand run) the overlaps move by at most 0.12 percentage points and the swing by 0.02 ps, because
every ring node carries several hundred femtofarads.

Open points
-----------

- Band 63 reaches 14.8 GHz at the fast corner, so ``div_tspc2`` must toggle up to about 16.2 GHz to keep
  the 1.1 margin of the architecture.
- At the fast, hot, low-supply crossing the step at band 63 is 4.08%, above the 4% of the architecture.
- Band 0 at fine 1023 is 3.88 GHz at the fast corner. The bottom of the range (fine 0) is 3.64 GHz.
- At the fast corner the proportional swing is 2.09 ps, close to the 2.0 ps floor.
- No noise estimate has been made. The DCO's random jitter will come from the model's ISF and ``.noise``
  runs.
