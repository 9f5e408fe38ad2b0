DCO
===

The DCO is a three-stage inverter ring. Switched loads on its three nodes (``ring1``, ``ring2``,
``ring3``) set its frequency. A 6-bit band bank gives the range, a 10-bit fine bank is set by the integral
path, and a proportional unit chosen by ``m`` is driven by ``bb_up`` through its own driver. The cell drives
its own code inputs, so the logic's output cells see only small inverters. Two inverter taps feed
``div_tspc2`` (``out``, from ``ring1``) and ``out_buffer`` (``outb``, from ``ring2``). A dummy tap on
``ring3`` loads that node like the other two. The cell is ``cells/dco.sch`` and holds 135 transistors.

Ports
-----

============  ====  ==========================================================================
Port          Dir   Function
============  ====  ==========================================================================
band[5:0]     in    band code, CMOS levels, 0 is the slowest (every band load on), 63 the fastest
fine[9:0]     in    fine code, CMOS levels, a higher code is faster
bb_up         in    BBPD decision, 1 takes the proportional load off (faster)
m1, m0        in    the logic's m code (0 for M = 4, 1 for M = 5, 2 for M = 6), selects the proportional unit
out           out   buffered tap of ``ring1`` for ``div_tspc2``
outb          out   buffered tap of ``ring2`` for ``out_buffer``
vdd, vss      io    supply
============  ====  ==========================================================================

Every code input is the gate of an inverter in the cell (10 fins on a band bit, 6 on ``fine9`` and
``fine8``, and 2 to 256 on ``fine7`` to ``fine0``), so the laid-out logic can drive it through its BUFx2
output cells. The section Code drivers below gives the reason and the sizes.

Code drivers
------------

The band bank's pass gates need a stiff drive. ``band5`` carries about 0.2 pF of pass gates (3840 fins at
roughly 0.06 fF each), and the pass gates of bits 0 and 1 couple to one ring node only, so the ring's
swing ripples their gate line. Through 1 kohm that ripple costs those two bits up to a fifth of their
weight, and the frequency moves by about 0.3%. The laid-out logic drives its code outputs through BUFx2
cells of about 2.9 kohm (typical), so the cell now carries its own drivers. In a hand run at the fast
corner, the cell without them, driven through the fast Liberty's 1.9 kohm, ran 2.8% faster at band 21 fine
551 than with the 100 ohm the bank was tuned with.

Each band bit has two inverters. The first (4 and 6 fins) keeps the load on the logic near 0.6 fF. The
second (32 NMOS and 40 PMOS fins) drives the bit's pass gates and keepers. Its NMOS gives about 90 ohm at
typical (2.85 kohm a fin, 4.1 kohm at slow), which holds an on pass gate as the 100 ohm of the old bench
did. An off pass gate couples only through its overlap, so the PMOS can be weaker. We use two inverters
because a pass gate needs the code's own polarity, and one inverter would turn band 0 into the fastest
band.

``fine9`` and ``fine8`` also get two inverters (2 and 4 fins, then 16 and 32 or 8 and 16 fins). Their own
drivers have 1024 and 512 fins, about 65 and 32 fF of gate. Through the logic's 2.9 kohm, ``fine9`` would
switch about 130 ps after ``fine0`` (0.69 RC), and on a carry from 511 to 512 the ring would spend that
time near fine 0, 4.6% slow, which is a phase step of about 6 ps at 5.0 GHz. The buffers bring both bits
within about 20 ps of the others. ``fine7`` (256 fins, about 15 fF) lags by about 30 ps, which is worth
less than 0.5 ps of phase, so the other fine bits keep the logic's drive.

Together the drivers add 32 transistors. The closed-loop deck's time grows with its device count, so no
other bit has a buffer.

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

beta grows with frequency, about 465, 589 and 712 ppm at the 4.0, 5.0 and 6.0 GHz codes at typical with
the 13-fin unit alone, so its swing would be about 1.65 ps at M = 4 (fast) and 3.5 ps at M = 6 (slow). The
logic's ``m`` therefore chooses the unit, with ``m1`` and ``m0`` on the cell's ports:

======  ========================================================  ==================================
M       Units switched by ``bb_up``                               Effect
======  ========================================================  ==================================
4       13-fin unit, and a 4-fin unit (SLVT, 40 nm)               adds about 0.55 ps at typical
5       13-fin unit alone                                         as before
6       13-fin unit, and a 2-fin unit (SLVT, 45 nm) in antiphase  takes back about 0.5 ps at typical
======  ========================================================  ==================================

The M = 4 unit has its own drive node, pulled low only while ``bb_up`` is 0 and ``m`` is 0 (an OR of
``drive_bb``, ``m1`` and ``m0``, then an inverter). The M = 6 unit sits on a NAND of ``drive_bb`` and
``m1``, so it loads ``ring3`` while ``bb_up`` is 1 and takes part of the step back. At M = 5 both drive
nodes stay at ``vdd``, where a varactor never inverts, so the M = 5 swing and the band rows stay where they
were. The 45 nm length sets the M = 6 unit between 2 and 3 fins at 40 nm, because one fin moves the swing
by about 8%. The two units cost 14 transistors.

A first M = 4 unit had its gate on its drive node and its source and drain on ``ring3``, which saved two
transistors. Switched off at M = 5, it still cut the M = 5 swing at fast from 2.12 to 2.06 ps, so we use
the same orientation as the 13-fin unit (see doc/failures.rst).

Testbench
---------

``python3 -m weavelock.benches.dco`` runs at the corner that signoff sets in its environment. The DCO has
its own supply. Every code bit and ``m`` come from a DC source through the resistance of the logic's
output cell at the corner's Liberty, which ``spice.code_source`` writes (2859, 4626 and 1906 ohm at
typical, slow and fast), and ``bb_up`` comes through 100 ohm. ``out`` drives ``div_tspc2`` and
``outb`` drives ``out_buffer``. Their outputs carry 1.5 fF and 4 fF (scaled by ``cscale``) for the inputs of
``div_m`` and the spine stage, and ``out`` and ``outb`` carry ``cwire``.

The overlap rows need, for each target, the fine 0 and fine 1023 frequencies of every band that holds it,
and proof that the bands either side do not. The bench runs only those codes. Each run starts with
``uic`` from ``ring1`` low, ``ring2`` high and the code inputs and the cell's code drivers at their
levels, because an operating point
forced by ``.ic`` does not converge at slow process and -40 C. Its step is 1/56 of the period we expect, so
a run up to 12% faster than expected still gets 50 steps a cycle, and it lasts six expected periods. The
frequency comes from interpolated rising crossings of ``out`` over two cycles, after three are skipped.
The count is even because the divider's input load changes with its state, and consecutive periods differ
by about 0.2% (0.4 ps at 5 GHz). In the typical run at 36af14f, two cycles read within 0.05% of the four
that the earlier sweep used, which moves an overlap by at most 0.1 point against the 3% limit.

The runs come in three groups of decks, each deck one ngspice process with ``alterparam`` and ``reset``:

===========  ==============================================  ==============================================
Runs         Codes                                           Purpose
===========  ==============================================  ==============================================
ends_first   band 0 and band 62 at fine 0                    range and pace; fixed steps of 4 ps and 1.4 ps,
                                                             lengths for periods up to 600 ps and 200 ps
ends         band 0 and 62 at fine 1023, band 63 at both     range, band step at 63, and the ends from
                                                             which the target bands are predicted
targetsN     both codes of every band that holds a target,   the three overlap rows
             fine 1023 of the band below, fine 0 of the
             band above
codes        the 4.0, 5.0 and 6.0 GHz codes, each with its   proportional swing by M, temperature
             own ``m``                                       coefficient, ripple spur
===========  ==============================================  ==============================================

Adding a band load adds a fixed capacitance, so the period falls almost linearly with the band code. The
first target deck takes its bands and paces from periods interpolated linearly between the measured bands.
At typical that guess is within 1% at fine 0 and 2.5% at fine 1023 (about one band), so the measured edges
can show a holding band outside the guess. A further deck then adds it with its bounding code, until every
target is bounded, and the bench fails after four decks. The typical run takes 42 runs, against 128 for
the sweep of every band, which ``make tuning-plot`` still runs (``sweep_control``).

The power figure comes from the same runs. A ring draws about the same supply power whatever its load, so
the bench interpolates the power of the 5.0 GHz band's fine 0 and fine 1023 runs in period to the 5.0 GHz
code. The codes that were run are left in the run folder as ``tuning.csv``, with ``nan`` for a code not
run.

Each record is read with a check of its vectors. A band or code run holds ``v(out)`` and ``i(vdco)``, and
the runs of weavelock_lo that record the clocks hold ``v(clk)`` and ``v(clk_q)`` after them, so a file with a
vector missing or one too many fails the bench. The frequency is the mean period of the rising crossings of
``out`` from the fourth rising edge over the run's cycles, and the power is the mean of ``-i(vdco)`` times
``vdd`` over the same window, so a supply that sinks current reads negative.

The last deck works at the code of each target: the band whose fine range holds it nearest its middle, at
the fine code interpolated in period. Each target runs with its own ``m``, at a 2 ps step, once with
``bb_up`` at 0 and once at 1, and the swing is beta times 4 ns. We read 16 cycles after the three settling
ones. In hand runs of ``code_control``'s runs at every corner (the cell of commit 2d78949), 16 cycles
read within 2% of 24, and 8 cycles within 4%. A step of 1/56 of the period scattered by up to 8% at
typical, because the step grid beats slowly against the period. The model bench runs the same kind of runs (``code_control``) for 24 cycles, with the DCO's supply
at 0.99 and 1.01 times ``vdd`` as well, and prints ``beta_ppm`` and ``supply_sensitivity``.

At the 5.0 GHz code two more runs of 4 cycles (1/56 of the period a step) go 15 degrees below and above
the corner's temperature (``option temp`` after each ``reset``). The coefficient is their difference over
30 degrees, relative to the frequency of the ``bb_up`` = 0 run at the corner's temperature.

For the spur, the DCO's own supply carries a 1 mV sine at 250 MHz, while ``div_tspc2`` and
``out_buffer`` stay on a clean supply. After 0.6 ns the bench takes two ripple periods (8 ns) of ``out``
and correlates them with a Hann window at the carrier and at 250 MHz either side. The carrier comes from the
rising crossings in the same window. A Hann window of two periods has nulls at +-250 MHz, so the carrier
does not leak into the sidebands and 8 ns are enough, where a plain spectrum would need several times
that. The figure is the larger sideband relative to the carrier. The sidebands grow 20 dB a decade of
ripple, so the ripple that keeps ``reference_spur`` at -35 dBc is 1 mV times 10^((-35 - spur)/20).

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
band_step_5g0_lsb      fine codes between 5.0 GHz in ``band_5g0`` and in the next band that holds it,
                       the accumulator shift of a band hop
power_mw               DCO supply power at the 5.0 GHz code, ``bb_up`` at 0, interpolated in period
devices                transistors in the ``dco`` subcircuit
band_runs              runs of band edges (fine 0 or 1023) the bench needed
prop_swing_XgY_ps      proportional swing, beta times 4 ns, at the code of X.Y GHz with its own ``m``
m_XgY                  the ``m`` code of that run
tempco_5g0_pct_per_c   fractional frequency change per degree at the 5.0 GHz code, in %, signed
f_5g0_cold_ghz         frequency 15 degrees below the corner, and likewise ``nominal`` and ``hot``
ripple_spur_dbc        larger sideband at +-250 MHz for 1 mV at 250 MHz on the DCO's supply
ripple_for_35dbc_mv    ripple at 250 MHz that puts that sideband at -35 dBc
=====================  ==================================================================================

Measured figures
----------------

With the code drivers and the units chosen by ``m``, the runs ``signoff sim signoff/weavelock.toml dco
--corner NAME`` at commit 2d78949 gave the figures below, on the schematic, one thread each. The codes
are driven as the laid-out logic drives them, and every overlap row holds with at least 2.6 points of
margin. Side by side on the same shared
machine, the bench at 0bdb606 (89 transistors, no code runs) took 1.19 CPU minutes at typical, and a deck
of four band runs took 1.2 times as long with the new cell. In the typical run above, the band decks took
about 2.0 minutes and the code deck about 1.8, most of it the six swing runs at the 2 ps step.

===========================  ========  ========  ========
Figure                       typical   slow      fast
===========================  ========  ========  ========
overlap_4g0_pct (min 3)      6.46      7.57      5.67
overlap_5g0_pct (min 3)      7.59      8.40      6.74
overlap_6g0_pct (min 3)      8.17      8.92      7.86
band_step_63_pct             3.52      3.40      3.90
f_band0_ghz                  2.840     2.081     3.636
f_band63_ghz                 10.418    7.309     14.760
band_5g0, fine_5g0           37, 441   52, 459   21, 549
fine_lsb_ppm                 90.8      105.1     78.7
band_step_5g0_lsb            217.3     239.5     195.0
power_mw                     3.40      2.06      5.69
prop_swing_4g0_ps (M = 4)    2.42      2.82      2.16
prop_swing_5g0_ps (M = 5)    2.37      2.91      2.09
prop_swing_6g0_ps (M = 6)    2.34      2.81      2.17
tempco_5g0_pct_per_c         -0.143    -0.066    -0.178
f_5g0_cold, nominal, hot     5.106,    5.043,    5.132,
(GHz, corner -+15 C)         4.997,    4.994,    4.998,
                             4.891     4.945     4.865
ripple_spur_dbc (1 mV)       -35.0     -33.7     -37.7
ripple_for_35dbc_mv          1.00      0.86      1.36
devices                      135       135       135
CPU time, minutes            3.70      3.53      3.73
===========================  ========  ========  ========

The typical ``band_step_5g0_lsb`` is from the same command at 79ed334, which printed every other figure
unchanged in 3.26 CPU minutes. At slow and fast it was computed by ``band_step_lsb`` from the
``tuning.csv`` of the runs above. The swing at M = 5 is where it was (2.37, 2.90 and 2.09 ps before), and every M lies within 2.0 to 3.0 ps
at every corner. The 16-cycle figures carry up to 2% of scatter, so the closest one, 2.09 ps at fast, read
2.12 ps in a 24-cycle hand run. The temperature coefficient at the 5.0 GHz code is far smaller at slow
(125 C) than at fast (-40 C), and it is negative everywhere, so the ring slows as it warms at each corner.
The ripple for -35 dBc is 0.86 mV at slow, so the DCO's supply must carry less than about 0.9 mV at the
reference frequency.

The typical command at 21bfdb5, where the bench reads every record with a check of its vectors, printed
all 28 figures of b2b3d19 unchanged on the AMD EPYC machine, in 1.17 CPU minutes against 1.46 for b2b3d19
(both with other benches running beside them).

The table below is the record of the cell before the code drivers. The bench as it stood then (commit
2eb7455) gave these figures in the runs ``signoff sim signoff/weavelock.toml dco --corner NAME``, on the
schematic, one thread each. The CPU time is user plus
system time of the whole command on a machine shared with other runs. The same command at 36af14f, which
swept every band, took 225 CPU seconds at typical.

=======================  ========  ========  ========
Figure                   typical   slow      fast
=======================  ========  ========  ========
overlap_4g0_pct (min 3)  6.49      7.60      5.60
overlap_5g0_pct (min 3)  7.46      8.38      6.74
overlap_6g0_pct (min 3)  8.18      8.94      7.88
f_band0_ghz              2.840     2.079     3.640
f_band63_ghz             10.421    7.310     14.764
band_step_63_pct         3.54      3.42      3.90
band_4g0                 24        42        5
fine_span_pct            8.17      9.64      6.97
band_5g0, fine_5g0       37, 434   52, 465   21, 537
power_mw                 3.40      2.06      5.69
band_runs                42        40        42
CPU time, s              52        58        58
=======================  ========  ========  ========

The overlaps lie within 0.08 point of the sweep's below, and the power within 0.2% of the figure from the
24-cycle run at the 5.0 GHz code.

The table below is the design record from the sweep of every band, recorded at commit 1fa73e3. Typical is
the run ``signoff sim signoff/weavelock.toml dco --corner typical``. Slow and fast are hand runs of the same
bench (``python3 -m weavelock.benches.dco``) at the corners
of the specification (slow: SS, 0.665 V, 125 C, passives +20%; fast: FF,
0.735 V, -40 C, passives -20%). The two crossings of the specification's ranges are hand runs too (slow
cold: SS, 0.665 V, -40 C, passives +20%; fast hot: FF, 0.665 V, 125 C, passives -20%). All figures are from
the schematic, and each run took 2.2 to 3.5 CPU minutes on one thread. The supply sensitivity was added
to the bench after those runs, so only typical has it, from the same command at commit 0cc9483, when the
dco bench printed it. That run gave the same figures otherwise and took 5.87 CPU minutes.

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
supply_sensitivity, %/%           1.17
power_mw (at most 6 at typical)   3.40      2.06      5.69      2.40       3.46
devices                           89        89        89        89         89
================================  ========  ========  ========  =========  =========

In every run the largest band step is the one into band 63. With the wire loads doubled (``cwire`` 0.3 fF,
typical, hand run of the dco bench recorded at 1fa73e3) the overlaps move by at most 0.12 percentage points and the swing by 0.02 ps, because
every ring node carries several hundred femtofarads.

.. figure:: ../dco_tuning.png
   :alt: DCO frequency against band code at fine 512, and against fine code at the bands for 4.0, 5.0 and 6.0 GHz, at three corners

   DCO tuning curves of the schematic at three corners.

The tuning curves above are from the schematic, in hand runs of ``make tuning-plot`` at commit 4c37fdd
(cells as committed) at typical, slow and fast, about 9 CPU minutes a corner. At each corner the run first
repeats the testbench's sweep to pick the bands for 4.0, 5.0 and 6.0 GHz (24, 37 and 45 at typical, 42, 52
and 59 at slow, 5, 21 and 32 at fast), and then runs every code of the plot in a second deck of the same
form. Every curve rises with its code, and at fine 512 bands 0 to 63 span 2.92 to 9.74 GHz at typical, 2.14
to 6.86 GHz at slow and 3.75 to 13.72 GHz at fast.

Phase noise
-----------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the DCO's phase noise
is an estimate. We combine the impulse sensitivity function (ISF) of each ring node, found from small
charge kicks, with the device noise at the bias points of the cycle, after Hajimiri and Lee ("A general
theory of phase noise in electrical oscillators", IEEE JSSC, 1998). ``weavelock.model.blocks_dco`` does
this at the 5.0 GHz code of each corner for the phase-domain model, in the same deck as the testbench
above. The ring nodes are reached through ``dco_probe``, a copy of the cell with ``ring1``, ``ring2`` and
``ring3`` added to its ports.

The kicks are 3 fC, 1 to 1.5% of a node's charge swing, each a 2 ps trapezoid of current into one node.
One transient at 200 steps a cycle takes 24 kicks on each node, one kick every two cycles, the nodes in
turn, and the phase moves on by 15 degrees every three kicks. The edges before the first kick (the rising
and falling crossings of ``vdd``/2 on each node) give the free-running period T and a grid for each kind
of edge. From one cycle after a kick up to the next kick, the edges lag that grid by a constant amount,
and the kick's step Δt is the change of that lag. An edge within half a pulse before a kick is left out,
because it has already taken part of the charge. The phase step per charge is then

.. math::

   \frac{d\phi}{dq} = -\frac{2\pi\,\Delta t}{T\,q}

so a kick that brings the edges forward is positive, and the normalised ISF is
:math:`\Gamma = q_{max}\,d\phi/dq` with :math:`q_{max} = C\,V_{swing}`. C is the charge over the jump
that the kick leaves against the same point one period earlier. A last kick of 6 fC on ``ring1`` checks
that the response is linear.

The noise sources are the NMOS and the PMOS of the stage that drives each node. A ``.noise`` run holds
each device at the gate and drain voltages of its stage one period before each kick, with ideal sources,
and reads its drain noise current through a current-controlled source. Each spectrum is fitted as
:math:`S(f) = S_w + K/f` from 1 kHz to 10 GHz. With :math:`\langle\,\rangle` the mean over the cycle,
white noise gives

.. math::

   a_{th} = \frac{1}{8\pi^2} \sum_{nodes} \left\langle \left(\frac{d\phi}{dq}\right)^2
   \left(S_{w,n} + S_{w,p}\right) \right\rangle

and flicker, taken as one slow source per device whose strength follows its bias, gives

.. math::

   a_{fl} = \frac{1}{8\pi^2} \sum_{nodes} \sum_{n,\,p}
   \left\langle \frac{d\phi}{dq} \sqrt{K} \right\rangle^2, \qquad
   \mathcal{L}(\Delta f) = 10 \log_{10}\left(\frac{a_{th}}{\Delta f^2} + \frac{a_{fl}}{\Delta f^3}\right)
   \ \mathrm{dBc/Hz}

For a constant noise density this is Hajimiri and Lee's
:math:`\mathcal{L} = \Gamma_{rms}^2 S / (2 q_{max}^2 \Delta\omega^2)`, and
:math:`\langle \Gamma \sqrt{K/K_{max}} \rangle` is the dc value of their effective ISF for flicker
up-conversion. Note that q_max only scales Γ and drops out of a_th and a_fl.

The figures below are from the schematic, in a hand run of ``blocks_dco.measure`` at typical (band 37,
fine 432, 4.995 GHz), recorded at commit 0cc9483. The white densities of a stage ran from 2.4e-22 to 6.4e-22 A²/Hz over the cycle,
and K of one device reached 2.9e-15 A² (NMOS) and 1.95e-15 A² (PMOS).

==========================================  ========  ========  ========
Figure                                      ring1     ring2     ring3
==========================================  ========  ========  ========
C from the kicks, fF                        313       403       280
swing, V                                    0.681     0.651     0.693
q_max, fC                                   213       262       194
gamma_rms                                   0.705     0.895     0.715
gamma_dc                                    -0.109    -0.083    -0.079
effective gamma_dc, NMOS flicker            -0.192    -0.260    -0.183
effective gamma_dc, PMOS flicker            0.153     0.211     0.165
a_th, Hz                                    57.8      61.7      66.3
a_fl, Hz²                                   4.07e7    5.20e7    3.92e7
==========================================  ========  ========  ========

The sums are a_th = 186 Hz and a_fl = 1.32e8 Hz², which give -97.3 dBc/Hz at 1 MHz from white noise
alone and -95.0 dBc/Hz in all, against the architecture's budget of about -92 dBc/Hz. The two parts are
equal at 0.71 MHz. The 6 fC kick gave 2.3% more phase per charge than the 3 fC kicks at its phase, and the
settled edges scattered by 0.3 fs rms about their lag, against steps of up to 0.52 ps. In an earlier run
with four cycles between kicks, reading the edges from half a cycle after each kick rather than from 2.7
cycles changed no step by more than 1.1 fs, so two cycles between kicks are enough.

The estimate counts only the ring inverters. The band, fine and proportional loads, the taps and the
supply are noiseless here, and the layout will add capacitance. The same run gave the other parameters of
the model: the tuning table (bands 0, 6, ..., 60 and 63, and the bands on either side of the 4.0, 5.0 and
6.0 GHz codes), beta of 589 ppm and a supply sensitivity of 1.17. Against the full sweep of the testbench
at typical (hand run of the dco bench, recorded at 0cc9483), interpolating log(f) linearly in band between the table's bands was within 12.9%
of a band step (0.38% of f). beta grows with frequency, so a beta measured at one code does not hold at
the others. An earlier hand run (recorded at 0cc9483) that also took the 4.0 GHz code gave 465, 589 and 712 ppm at the 4.0, 5.0
and 6.0 GHz codes (band 24 fine 441, band 37 fine 432, band 45 fine 599). Over 24 cycles beta carries
about 1% of scatter. Its value over each pair of cycles swings by about 8% in a slow beat, and the final
run read 721 ppm at band 45 fine 600, one LSB up. The run took 4.7 CPU minutes, about half of it in the
kick transient.

A hand run of ``blocks_dco.measure`` at the fast corner (band 21, fine 536, recorded at 0cc9483) gave a_th = 95.6 Hz and a_fl = 1.09e8 Hz², which is
-96.9 dBc/Hz at 1 MHz, with gamma_rms of 0.81 to 0.90 and node capacitances of 480 to 590 fF. It gave beta
of 523 ppm and a supply sensitivity of 0.88, and took 4.9 CPU minutes. The slow corner has not been run.

Open points
-----------

- Band 63 reaches 14.8 GHz at the fast corner, so ``div_tspc2`` must toggle up to about 16.2 GHz to keep
  the 1.1 margin of the architecture.
- At the fast, hot, low-supply crossing the step at band 63 is 4.08%, above the 4% of the architecture.
- Band 0 at fine 1023 is 3.88 GHz at the fast corner. The bottom of the range (fine 0) is 3.64 GHz.
- At the fast corner the proportional swing is 2.09 ps at M = 5 and 2.16 ps at M = 4, close to the
  2.0 ps floor.
- The ring has no regulator. At 1.17% per 1% of supply (typical), 1 mV on the DCO's supply moves the
  frequency by about 1670 ppm, nearly three proportional steps, and 0.86 mV at 250 MHz already gives a
  -35 dBc spur at slow, so the supply must be quiet or regulated.
- A band hop across a carry of the band code (31 to 32, for example) switches up to six band bits at
  once. The cell's band drivers switch within about 25 ps of each other, but any skew between the
  logic's code outputs reaches the ring as a brief wrong band. The transistor runs have not measured it.
- The flow's constraints (flow/constraint.sdc) still load the code outputs with the old pass gates and
  fine drivers. With the drivers in the cell a band input is about 0.6 fF of gate, ``fine9`` and
  ``fine8`` about 0.4 fF, and ``fine7`` the largest at about 15 fF.
- The flicker part of the phase-noise estimate rests on BSIM-CMG's default flicker parameters, because the
  ASAP7 cards carry none.
