DCO
===

The DCO is a three-stage inverter ring whose frequency is set by switched loads on its three nodes
(``ring1``, ``ring2``, ``ring3``). A 6-bit band bank gives the range, a 10-bit fine bank is set by the
integral path, and one small proportional unit is driven by ``bb_up`` through its own driver. Two inverter
taps feed ``div_tspc2`` (``out``, from ``ring1``) and ``out_buffer`` (``outb``, from ``ring2``), and a
dummy tap on ``ring3`` loads that node like the other two. The cell is ``cells/dco.sch`` and holds 89
transistors.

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

Ring and taps
-------------

The ring inverters are large and 40 nm long, for flicker, and they are not starved. A ring draws about the
same supply power whatever its load, because a heavier load slows it in proportion. So we pick the inverter
size for power and noise, and then set the frequency with the loads. With 256 NMOS and 320 PMOS fins a stage,
the DCO draws 3.4 mW at 5.0 GHz at typical, against its budget of 6 mW. The PMOS has 1.25 times the fins
of the NMOS because it is the weaker device at 40 nm.

The taps are 8/10-fin inverters at 20 nm. They add about 1 fF to a ring node that carries several hundred,
and they give clean edges into the divider at the top of the range.

Band bank
---------

A band unit is a PMOS pass device from the ring node to a load node, an NMOS gate capacitor on the load
node, and a 1-fin keeper. A band bit of 0 turns the pass device on, so band 0 has every load on. When the
bit is 1 the keeper holds the load node at ``vss`` and the ring node sees only the pass device's junction
and overlap. The PMOS passes the upper part of the swing, which is where the NMOS capacitor is inverted.
Both are SLVT, so the load follows as much of the swing as it can.

==========  ====================  ======  ======  =====================================================
Bit         Nodes                 Pass    Load    Note
==========  ====================  ======  ======  =====================================================
5           ring1, ring2, ring3   1280    2816    32 units on each node
4           ring1, ring2, ring3   640     1408    16 units on each node
3           ring1, ring2, ring3   320     704     8 units on each node
2           ring1, ring2, ring3   160     352     4 units on each node
1           ring1                 280     616     7 units, stands for 6
0           ring1                 128     282     3.2 units, stands for 3
==========  ====================  ======  ======  =====================================================

The unit is 40 pass fins (SLVT, 20 nm) and 88 load fins (SLVT, 40 nm). The two low bits sit on ``ring1``
alone, which saves twelve devices. A load gathered on one node pulls the frequency less than the same load
spread over three, so these bits get 3.2 and 7 units. That evens the band steps at typical. At the fast
corner the gathered loads are weaker still, and the step into every fourth band grows (see the figures).

We tried MOS varactors for the band bank first. An ASAP7 gate carries about 0.023 fF of overlap per fin in
both states, whatever its length, so a varactor switches only about 3 to 1 in capacitance over the swing.
The ring then had to carry so much varactor that band 63 fell well below the 9 GHz we need at typical. The
pass device hides its load completely when off, which gives the range with a band step of 3.5% at band 63.

Fine bank
---------

Each fine bit is a PMOS varactor (LVT, 20 nm, 5 fins per LSB) with its gate on ``ring2`` and its source and
drain on a drive node, and an inverter that drives that node from the code bit. A bit of 1 puts the drive
node at ``vss``, where the varactor never inverts, so a higher code is faster. The drivers have one fin for
every five varactor fins. The drive node then ripples by the same fraction for every bit, and the weights
stay binary. In a hand run at band 37 at typical (24 cycles a code at a 2 ps step), the steps from code 0
to 1, 511 to 512 and 1022 to 1023 are 0.81, 1.20 and 1.15 times the mean LSB, where the growth of the LSB
with frequency alone gives 0.91, 0.99 and 1.09. The major carry is thus 0.2 LSB large, and every step
measured is positive.

The mean LSB is 89 ppm at 5.0 GHz at typical, against a proportional step of 578 ppm. The fine span (8.1%
at the band used for 4.0 GHz) is well above the band step there plus 3%, so each target lies in two
overlapping bands.

Proportional unit
-----------------

The proportional unit is an NMOS varactor (SLVT, 40 nm, 13 fins) on ``ring3``, behind two inverters of 2
and 5 fins. With ``bb_up`` at 1 the drive node sits at ``vdd``, the varactor cannot invert and the ring runs
faster. The first inverter keeps the load on the BBPD flop small.

We chose the NMOS varactor because its step moves least over the corners. At the 5.0 GHz codes of each
corner, a 27-fin LVT PMOS varactor gave swings of 2.07 ps (fast) to 3.31 ps (slow), and a 12-fin SLVT PMOS
varactor at 40 nm gave 2.24 to 3.30 ps. A 12-fin SLVT NMOS varactor at 40 nm gave 1.97 to 2.68 ps, a spread
of 1.36 to 1, which fits inside the 2.0 to 3.0 ps window once sized to 13 fins.

Testbench
---------

``python3 -m weavelock.benches.dco`` runs at the corner that signoff sets in its environment. The DCO has
its own supply, and every code comes from a DC source through 1 kohm. ``out`` drives ``div_tspc2`` and
``outb`` drives ``out_buffer``. Their outputs carry 1.5 fF and 4 fF (scaled by ``cscale``) for the inputs of
``div_m`` and the spine stage, and ``out`` and ``outb`` carry ``cwire``.

One ngspice process sweeps bands 0 to 63 at fine codes 0 and 1023 with ``alterparam`` and ``reset``, from
``.ic`` on ``ring1`` and ``ring2``. Each run's step is 1/56 of the period measured in the previous band at
the same fine code, so every cycle gets at least 50 steps, and the run lasts seven of those periods. The
frequency comes from interpolated rising crossings of ``out`` over four cycles, after two are skipped. The
count is even because the divider's input load changes with its state, and consecutive periods differ by
about 0.2% (0.4 ps at 5 GHz). A second process then runs the band whose fine range holds 5.0 GHz nearest
its middle, at the fine code interpolated in period, for 24 cycles at a 2 ps step with ``bb_up`` at 0 and at
1. That gives the proportional swing, the frequency at the 5.0 GHz code and the DCO's supply power.

=====================  ==================================================================================
Figure                 Definition
=====================  ==================================================================================
overlap_XgY_pct        best overlap of two adjacent bands that both hold the target, in % of the target
band_step_63_pct       step from band 62 to 63, the larger of fine 0 and fine 1023
f_band0_ghz            band 0 at fine 0, the bottom of the range
f_band63_ghz           band 63 at fine 1023, the top of the range
fine_span_pct          fine 0 to 1023 at the band used for 4.0 GHz, where the bank is most loaded
band_step_4g0_pct      step from that band to the next, at fine 0
fine_lsb_ppm           mean fine step at the band used for 5.0 GHz, in ppm of 5.0 GHz
prop_swing_ps          phase the proportional unit moves in one 4 ns reference cycle, (f1 - f0)/f0 * 4 ns
power_mw               DCO supply power at the 5.0 GHz code, ``bb_up`` at 0
devices                transistors in the ``dco`` subcircuit
=====================  ==================================================================================

The bench takes 2.1 to 2.9 CPU minutes on one thread.

Measured figures
----------------

Typical is the run ``signoff sim signoff/weavelock.toml dco --corner typical``. Slow and fast are hand runs
of the same bench with the corners of the specification (slow: SS, 0.665 V, 125 C, passives +20%; fast:
FF, 0.735 V, -40 C, passives -20%). All figures are from the schematic.

================================  ========  ========  ========
Figure                            typical   slow      fast
================================  ========  ========  ========
overlap_4g0_pct (min 3)           6.49      8.10      5.95
overlap_5g0_pct (min 3)           7.38      8.45      7.07
overlap_6g0_pct (min 3)           7.99      9.27      7.71
band 0, fine 0 / 1023, GHz        2.82      2.07      3.61
                                  / 2.99    / 2.19    / 3.84
band 63, fine 0 / 1023, GHz       9.16      6.47      12.86
                                  / 10.39   / 7.29    / 14.73
band_step_63_pct                  3.50      3.47      3.59
largest band step, %              3.84      3.47      5.69
band used for 4.0 GHz             24        42        6
band_step_4g0_pct                 1.57      2.23      1.31
fine_span_pct                     8.12      9.61      7.02
band and fine code for 5.0 GHz    37, 526   52, 531   22, 405
fine_lsb_ppm                      89.3      104.2     80.6
proportional step, ppm            578       721       514
prop_swing_ps (2.0 to 3.0)        2.31      2.89      2.05
power_mw (at most 6 at typical)   3.40      2.07      5.69
devices                           89        89        89
CPU minutes                       2.07      2.85      2.66
================================  ========  ========  ========

At typical and fast the largest band steps sit at bands 56 and 60, where bit 2 turns off and the two
gathered low bits turn on. At the fast corner those bands run at 11 to 13 GHz and hold no target, and band
63 itself steps 3.6%.

Open points
-----------

- Band 63 reaches 14.7 GHz at the fast corner, so ``div_tspc2`` must toggle up to about 16.2 GHz to keep
  the 1.1 margin of the architecture.
- The band inputs are heavy (``band5`` drives 3840 pass fins and three keepers, roughly 0.2 pF of gate at
  about 0.06 fF a fin), and ``fine9`` drives a 512-fin inverter. The logic's code outputs need buffers sized
  for that.
- At the fast corner the proportional swing is 2.05 ps, 2.7% above the 2.0 ps floor.
- Band 0 at fine 1023 is 3.84 GHz at the fast corner. The bottom of the range (fine 0) is 3.61 GHz.
- No noise estimate has been made. The DCO's random jitter will come from the model's ISF and ``.noise``
  runs.
- The bench has not been run with the wire loads doubled.
