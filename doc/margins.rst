Margins with doubled wire loads
===============================

weavelock is designed before layout, and on ASAP7 none of its analog blocks is drawn. The schematics carry
an estimated wire load instead, and we double it to see how much margin a layout could take away. Every
local net has one capacitor to ground of ``{cnet}``: the internal nets of every leaf cell (added by
``weavelock/netlist.py``), the nets of the hand-written level ``spice/weavelock_analog.sp``, and the port
nets that each testbench drives or loads. The sign-off variable ``wires`` picks the file that sets it.

=====  =======================  ====================  ============================================
wires  File                     ``cnet``              Use
=====  =======================  ====================  ============================================
1      ``spice/wires1.spice``   ``cwire*cscale``      default, CI and every sign-off run
2      ``spice/wires2.spice``   ``2*cwire*cscale``    margin runs, in place of a layout
=====  =======================  ====================  ============================================

``cwire`` is 0.15 fF at every corner and ``cscale`` spreads it with the other capacitors (0.8 at fast, 1.2
at slow), so a local net carries 0.12 to 0.18 fF in the default run and 0.24 to 0.36 fF in the margin run.
Hand runs of a bench take the same choice from ``WEAVELOCK_WIRES`` (1 or 2).

Running it
----------

The margin run is the whole spec check at the three corners, with every bench, and it is not part of CI
or ``make check``. It takes about as long as the spec check of a sign-off run (107 minutes for the run in
the tables below, on three jobs beside the sign-off run of the same commit).

==========================  ================================================================================
Target                      What it does
==========================  ================================================================================
``make margins``            ``signoff run signoff/weavelock.toml --only spec -D wires=2`` into
                            ``build/signoff/weavelock-wires2``, copies its ``spec/values.csv`` to
                            ``doc/margins/wires2.csv``, then runs ``make margins-report``
``make margins-baseline``   copies ``spec/values.csv`` of the default run in ``build/signoff/weavelock`` to
                            ``doc/margins/wires1.csv``
``make margins-report``     ``python3 -m weavelock.margins`` writes the tables below from the two files and
                            ``signoff/weavelock.limits.toml``
==========================  ================================================================================

Note that ``-D wires=2`` alone would write to ``build/signoff/weavelock`` and empty the default run's
folder first, so the margin run is given its own folder with ``--out``. Rows that fail with doubled loads
are results too. The copy and the report go ahead whatever the run's verdict, and the first line of each
CSV file names the command, the commit and the verdict of the run it came from. Copy the default run
straight after it finishes, because the line records the commit at the time of the copy.

The loop bench makes two runs, a settling run on a behavioural oscillator and dividers and 40 cycles on
transistors alone, and gives the loop rows from those (README, Results). ``make loop-whole`` still makes
the single 56-cycle run on transistors, and its figures stand beside the two-run figures in the section
Whole runs on transistors below.

Reading the tables
------------------

Each row of the limits file is listed at every corner it applies to. The margin is the distance from the
figure to the limit in the row's unit (figure minus min, or max minus figure). A row with both a min and a
max, such as ``loop_bandwidth``, takes the nearer bound. The percentage in brackets is the margin over the
magnitude of that bound, and a row whose bound is zero (for example ``divider_chain``, at most 0 cases)
has no percentage. A negative margin means the row fails. The change is the margin at two wire loads
minus the margin at one, so a negative change is margin lost.

For example, ``bands_4g0`` at fast read 5.635% in the first default run against a min of 3%, a margin of
2.635 (88%). If it read 4.2% with doubled loads, the margin would be 1.2, the change -1.435, and the row
would be marked "lost over half".

The notes column marks a row that loses more than half its margin at one wire load (any loss from a zero
margin counts), a row that fails, and a figure that is missing from a file. A missing figure is printed as
"not measured" and never as zero. The from column says what measured the row, taken from its figure's
bench: ``model`` for the phase-domain model (fed by block benches at the same corner), ``logic`` for the
cycle-based logic bench, ``flow`` for the logic's layout flow, and ``schematic`` for the transistor
benches. Stretch rows gate nothing and are listed in their own table.

Results
-------

.. begin generated margins

The tables are generated by ``weavelock/margins.py`` (``make margins-report``) from these files, so edit nothing between the markers by hand.

* One wire load: ``doc/margins/wires1.csv``, generated by python3 -m weavelock.margins save: signoff run signoff/weavelock.toml (make signoff in .ci/run); commit cae265e; verdict PASS; wire loads from spice/wires1.spice
* Two wire loads: ``doc/margins/wires2.csv``, generated by python3 -m weavelock.margins save: signoff run signoff/weavelock.toml --only spec -D wires=2 -j 3 --out build/signoff/weavelock-wires2; commit cae265e; verdict PARTIAL; wire loads from spice/wires2.spice

Of the 78 binding row and corner pairs, 63 are measured at both wire loads and 2 lose more than half the margin. A negative margin is past the limit, and each run's verdict is signoff's, named above.

.. list-table:: Binding rows
   :header-rows: 1

   * - Row
     - Corner
     - From
     - Limit
     - One wire load
     - Two wire loads
     - Margin, one
     - Margin, two
     - Change
     - Note
   * - bands_4g0
     - typical
     - schematic
     - at least 3 %
     - 6.463
     - 6.472
     - 3.463 (115%)
     - 3.472 (116%)
     - +0.00883
     -
   * - bands_4g0
     - slow
     - schematic
     - at least 3 %
     - 7.573
     - 7.558
     - 4.573 (152%)
     - 4.558 (152%)
     - -0.01533
     -
   * - bands_4g0
     - fast
     - schematic
     - at least 3 %
     - 5.669
     - 5.655
     - 2.669 (89%)
     - 2.655 (88%)
     - -0.01404
     -
   * - bands_5g0
     - typical
     - schematic
     - at least 3 %
     - 7.594
     - 7.558
     - 4.594 (153%)
     - 4.558 (152%)
     - -0.03552
     -
   * - bands_5g0
     - slow
     - schematic
     - at least 3 %
     - 8.397
     - 8.355
     - 5.397 (180%)
     - 5.355 (178%)
     - -0.04195
     -
   * - bands_5g0
     - fast
     - schematic
     - at least 3 %
     - 6.744
     - 6.73
     - 3.744 (125%)
     - 3.73 (124%)
     - -0.01415
     -
   * - bands_6g0
     - typical
     - schematic
     - at least 3 %
     - 8.174
     - 8.137
     - 5.174 (172%)
     - 5.137 (171%)
     - -0.03693
     -
   * - bands_6g0
     - slow
     - schematic
     - at least 3 %
     - 8.923
     - 8.885
     - 5.923 (197%)
     - 5.885 (196%)
     - -0.03872
     -
   * - bands_6g0
     - fast
     - schematic
     - at least 3 %
     - 7.864
     - 7.851
     - 4.864 (162%)
     - 4.851 (162%)
     - -0.01215
     -
   * - divider_chain
     - typical
     - schematic
     - at most 0 cases
     - 0
     - 0
     - 0
     - 0
     - 0
     -
   * - divider_chain
     - slow
     - schematic
     - at most 0 cases
     - 0
     - 0
     - 0
     - 0
     - 0
     -
   * - divider_chain
     - fast
     - schematic
     - at most 0 cases
     - 0
     - 0
     - 0
     - 0
     - 0
     -
   * - qfd_sign
     - typical
     - schematic
     - at least 1 pulses
     - 2
     - 2
     - 1 (100%)
     - 1 (100%)
     - 0
     -
   * - qfd_sign
     - slow
     - schematic
     - at least 1 pulses
     - 2
     - 2
     - 1 (100%)
     - 1 (100%)
     - 0
     -
   * - qfd_sign
     - fast
     - schematic
     - at least 1 pulses
     - 2
     - 2
     - 1 (100%)
     - 1 (100%)
     - 0
     -
   * - qfd_far
     - typical
     - schematic
     - at least 1 pulses
     - 5
     - 5
     - 4 (400%)
     - 4 (400%)
     - 0
     -
   * - qfd_far
     - slow
     - schematic
     - at least 1 pulses
     - 5
     - 5
     - 4 (400%)
     - 4 (400%)
     - 0
     -
   * - qfd_far
     - fast
     - schematic
     - at least 1 pulses
     - 5
     - 5
     - 4 (400%)
     - 4 (400%)
     - 0
     -
   * - static_phase_error
     - slow
     - schematic
     - at most 6 ps
     - 3.37
     - 4.15
     - 2.63 (44%)
     - 1.85 (31%)
     - -0.78
     -
   * - lock_typical
     - typical
     - schematic
     - at least 32 cycles
     - 32
     - 32
     - 0 (0%)
     - 0 (0%)
     - 0
     -
   * - lock_corners
     - typical
     - schematic
     - at least 32 cycles
     - 32
     - 32
     - 0 (0%)
     - 0 (0%)
     - 0
     -
   * - lock_corners
     - slow
     - schematic
     - at least 32 cycles
     - 32
     - 32
     - 0 (0%)
     - 0 (0%)
     - 0
     -
   * - lock_corners
     - fast
     - schematic
     - at least 32 cycles
     - 32
     - 32
     - 0 (0%)
     - 0 (0%)
     - 0
     -
   * - deterministic_jitter
     - typical
     - schematic
     - at most 10 ps
     - 3.335
     - 3.424
     - 6.665 (67%)
     - 6.576 (66%)
     - -0.08831
     -
   * - deterministic_jitter
     - slow
     - schematic
     - at most 10 ps
     - 4.165
     - 4.655
     - 5.835 (58%)
     - 5.345 (53%)
     - -0.4893
     -
   * - deterministic_jitter
     - fast
     - schematic
     - at most 10 ps
     - 3.094
     - 2.813
     - 6.906 (69%)
     - 7.187 (72%)
     - +0.2807
     -
   * - reference_spur
     - typical
     - schematic
     - at most -35 dBc
     - -87.57
     - -82.19
     - 52.57 (150%)
     - 47.19 (135%)
     - -5.387
     -
   * - reference_spur
     - slow
     - schematic
     - at most -35 dBc
     - -77.94
     - -84.76
     - 42.94 (123%)
     - 49.76 (142%)
     - +6.824
     -
   * - reference_spur
     - fast
     - schematic
     - at most -35 dBc
     - -89.06
     - -89.24
     - 54.06 (154%)
     - 54.24 (155%)
     - +0.1733
     -
   * - power
     - typical
     - schematic
     - at most 30 mW
     - 3.535
     - 3.54
     - 26.47 (88%)
     - 26.46 (88%)
     - -0.00562
     -
   * - step_agreement
     - typical
     - schematic
     - at most 20 %
     - 9.091
     - 4.363
     - 10.91 (55%)
     - 15.64 (78%)
     - +4.728
     -
   * - step_agreement
     - slow
     - schematic
     - at most 20 %
     - 3.846
     - 5.979
     - 16.15 (81%)
     - 14.02 (70%)
     - -2.133
     -
   * - step_agreement
     - fast
     - schematic
     - at most 20 %
     - 14.29
     - 3.851
     - 5.714 (29%)
     - 16.15 (81%)
     - +10.44
     -
   * - random_jitter
     - typical
     - model
     - at most 5 ps
     - 1.174
     - 1.139
     - 3.826 (77%)
     - 3.861 (77%)
     - +0.03492
     -
   * - random_jitter
     - slow
     - model
     - at most 5 ps
     - 1.545
     - 1.59
     - 3.455 (69%)
     - 3.41 (68%)
     - -0.04442
     -
   * - random_jitter
     - fast
     - model
     - at most 5 ps
     - 0.8369
     - 0.9424
     - 4.163 (83%)
     - 4.058 (81%)
     - -0.1055
     -
   * - lock_time
     - typical
     - model
     - at most 5 us
     - 3.07
     - 2.95
     - 1.93 (39%)
     - 2.05 (41%)
     - +0.12
     -
   * - lock_time
     - slow
     - model
     - at most 5 us
     - 2.93
     - 2.618
     - 2.07 (41%)
     - 2.382 (48%)
     - +0.312
     -
   * - lock_time
     - fast
     - model
     - at most 5 us
     - 3.118
     - 3.182
     - 1.882 (38%)
     - 1.818 (36%)
     - -0.064
     -
   * - loop_bandwidth
     - typical
     - model
     - at least 2, at most 4.5 MHz
     - 3.617
     - 3.316
     - 0.8828 (20%)
     - 1.184 (26%)
     - +0.3014
     -
   * - loop_bandwidth
     - slow
     - model
     - at least 2, at most 4.5 MHz
     - 3.617
     - 3.979
     - 0.8828 (20%)
     - 0.5211 (12%)
     - -0.3617
     -
   * - loop_bandwidth
     - fast
     - model
     - at least 2, at most 4.5 MHz
     - 2.842
     - 3.316
     - 0.842 (42%)
     - 1.184 (26%)
     - +0.3422
     -
   * - logic_bench
     - typical
     - logic
     - at most 0 checks
     - 0
     - 0
     - 0
     - 0
     - 0
     -
   * - logic_bench_cases
     - typical
     - logic
     - at least 5 cases
     - 233
     - 233
     - 228 (4560%)
     - 228 (4560%)
     - 0
     -
   * - logic_reset
     - typical
     - logic
     - at most 0 outputs
     - 0
     - 0
     - 0
     - 0
     - 0
     -
   * - logic_slack_slow
     - typical
     - flow
     - at least 0 ns
     - 0.0372
     - 0.0372
     - 0.0372
     - 0.0372
     - 0
     -
   * - logic_slack_fast
     - typical
     - flow
     - at least 0 ns
     - 0.0262
     - 0.0262
     - 0.0262
     - 0.0262
     - 0
     -
   * - logic_route
     - typical
     - flow
     - at most 0 violations
     - 0
     - 0
     - 0
     - 0
     - 0
     -
   * - drift_lock
     - typical
     - model
     - at most 0 events
     - 0
     - 0
     - 0
     - 0
     - 0
     -
   * - drift_lock
     - slow
     - model
     - at most 0 events
     - 0
     - 0
     - 0
     - 0
     - 0
     -
   * - drift_lock
     - fast
     - model
     - at most 0 events
     - 0
     - 0
     - 0
     - 0
     - 0
     -
   * - drift_phase
     - typical
     - model
     - at most 100 ps
     - 47.83
     - 80.52
     - 52.17 (52%)
     - 19.48 (19%)
     - -32.69
     - lost over half
   * - drift_phase
     - slow
     - model
     - at most 100 ps
     - 89.58
     - 35.58
     - 10.42 (10%)
     - 64.42 (64%)
     - +54
     -
   * - drift_phase
     - fast
     - model
     - at most 100 ps
     - 46.06
     - 46.27
     - 53.94 (54%)
     - 53.73 (54%)
     - -0.2128
     -
   * - drift_range
     - typical
     - model
     - at most 0 ramps
     - not measured
     - not measured
     - not measured
     - not measured
     -
     - not measured
   * - drift_range
     - slow
     - model
     - at most 0 ramps
     - not measured
     - not measured
     - not measured
     - not measured
     -
     - not measured
   * - drift_range
     - fast
     - model
     - at most 0 ramps
     - not measured
     - not measured
     - not measured
     - not measured
     -
     - not measured
   * - random_jitter_locked
     - typical
     - model
     - at most 0 runs
     - not measured
     - not measured
     - not measured
     - not measured
     -
     - not measured
   * - random_jitter_locked
     - slow
     - model
     - at most 0 runs
     - not measured
     - not measured
     - not measured
     - not measured
     -
     - not measured
   * - random_jitter_locked
     - fast
     - model
     - at most 0 runs
     - not measured
     - not measured
     - not measured
     - not measured
     -
     - not measured
   * - loop_bandwidth_m4
     - typical
     - model
     - at least 2, at most 4.5 MHz
     - 3.617
     - 3.617
     - 0.8828 (20%)
     - 0.8828 (20%)
     - 0
     -
   * - loop_bandwidth_m4
     - slow
     - model
     - at least 2, at most 4.5 MHz
     - 3.979
     - 3.979
     - 0.5211 (12%)
     - 0.5211 (12%)
     - 0
     -
   * - loop_bandwidth_m4
     - fast
     - model
     - at least 2, at most 4.5 MHz
     - 3.316
     - 2.842
     - 1.184 (26%)
     - 0.842 (42%)
     - -0.3422
     -
   * - loop_bandwidth_m6
     - typical
     - model
     - at least 2, at most 4.5 MHz
     - 3.316
     - 3.617
     - 1.184 (26%)
     - 0.8828 (20%)
     - -0.3014
     -
   * - loop_bandwidth_m6
     - slow
     - model
     - at least 2, at most 4.5 MHz
     - 3.979
     - 4.421
     - 0.5211 (12%)
     - 0.07903 (2%)
     - -0.4421
     - lost over half
   * - loop_bandwidth_m6
     - fast
     - model
     - at least 2, at most 4.5 MHz
     - 2.487
     - 2.842
     - 0.4868 (24%)
     - 0.842 (42%)
     - +0.3552
     -
   * - supply_step
     - typical
     - model
     - at least 5 mV
     - 5.954
     - 5.954
     - 0.9537 (19%)
     - 0.9537 (19%)
     - 0
     -
   * - supply_step
     - slow
     - model
     - at least 5 mV
     - 5.123
     - 5.077
     - 0.1232 (2%)
     - 0.07732 (2%)
     - -0.04587
     -
   * - supply_step
     - fast
     - model
     - at least 5 mV
     - 8.114
     - 8.114
     - 3.114 (62%)
     - 3.114 (62%)
     - 0
     -
   * - prop_swing_m4
     - typical
     - schematic
     - at least 2, at most 3 ps
     - not measured
     - not measured
     - not measured
     - not measured
     -
     - not measured
   * - prop_swing_m4
     - slow
     - schematic
     - at least 2, at most 3 ps
     - not measured
     - not measured
     - not measured
     - not measured
     -
     - not measured
   * - prop_swing_m4
     - fast
     - schematic
     - at least 2, at most 3 ps
     - not measured
     - not measured
     - not measured
     - not measured
     -
     - not measured
   * - prop_swing_m5
     - typical
     - schematic
     - at least 2, at most 3 ps
     - not measured
     - not measured
     - not measured
     - not measured
     -
     - not measured
   * - prop_swing_m5
     - slow
     - schematic
     - at least 2, at most 3 ps
     - not measured
     - not measured
     - not measured
     - not measured
     -
     - not measured
   * - prop_swing_m5
     - fast
     - schematic
     - at least 2, at most 3 ps
     - not measured
     - not measured
     - not measured
     - not measured
     -
     - not measured
   * - prop_swing_m6
     - typical
     - schematic
     - at least 2, at most 3 ps
     - not measured
     - not measured
     - not measured
     - not measured
     -
     - not measured
   * - prop_swing_m6
     - slow
     - schematic
     - at least 2, at most 3 ps
     - not measured
     - not measured
     - not measured
     - not measured
     -
     - not measured
   * - prop_swing_m6
     - fast
     - schematic
     - at least 2, at most 3 ps
     - not measured
     - not measured
     - not measured
     - not measured
     -
     - not measured

.. list-table:: Stretch rows (printed, gate nothing)
   :header-rows: 1

   * - Row
     - Corner
     - From
     - Limit
     - One wire load
     - Two wire loads
     - Margin, one
     - Margin, two
     - Change
     - Note
   * - deterministic_jitter_stretch
     - typical
     - schematic
     - at most 6 ps
     - 3.335
     - 3.424
     - 2.665 (44%)
     - 2.576 (43%)
     - -0.08831
     -
   * - deterministic_jitter_stretch
     - slow
     - schematic
     - at most 6 ps
     - 4.165
     - 4.655
     - 1.835 (31%)
     - 1.345 (22%)
     - -0.4893
     -
   * - deterministic_jitter_stretch
     - fast
     - schematic
     - at most 6 ps
     - 3.094
     - 2.813
     - 2.906 (48%)
     - 3.187 (53%)
     - +0.2807
     -
   * - random_jitter_stretch
     - typical
     - model
     - at most 4 ps
     - 1.174
     - 1.139
     - 2.826 (71%)
     - 2.861 (72%)
     - +0.03492
     -
   * - random_jitter_stretch
     - slow
     - model
     - at most 4 ps
     - 1.545
     - 1.59
     - 2.455 (61%)
     - 2.41 (60%)
     - -0.04442
     -
   * - random_jitter_stretch
     - fast
     - model
     - at most 4 ps
     - 0.8369
     - 0.9424
     - 3.163 (79%)
     - 3.058 (76%)
     - -0.1055
     -

.. end generated margins

What moves
----------

The tables are of the sign-off run of cae265e in ``.ci/run`` (one wire load) and the margin run of the
same commit (``signoff run signoff/weavelock.toml --only spec -D wires=2 -j 3``, on a clean worktree,
107 minutes beside the sign-off run). No row fails with the wire loads doubled. Two rows lose more than
half their margin, both from the model at one corner. drift_phase at typical goes from 47.8 to 80.5 ps
against 100 ps. In the model's earlier fast traces a ramp's largest error lay in a geared run a few cycles
after a hop (doc/blocks/model.rst); the traces of these two runs were not read. loop_bandwidth_m6 at slow goes from 3.98 to
4.42 MHz against 4.5 MHz, where t63 moves by one reference cycle (a quantised step). The next are
static_phase_error at slow (3.37 to 4.15 ps against 6 ps) and the reference spur at typical (-87.6 to
-82.2 dBc). The DCO's band overlaps move by 0.04 points or less, and the divider chain, the QFD and the
logic do not move at all. The prop_swing rows, added after cae265e, and drift_range and
random_jitter_locked, locked since, have no figure in either run and are listed as not measured.

Crossings
---------

The sign-off corners pair slow devices with a low supply, high temperature and slow passives, and fast
devices with the opposite. The specification's ranges also allow the pairings across them, so each block's
shortest bench was run once outside CI at four crossings:

==================  =========================================================================
Crossing            Conditions
==================  =========================================================================
slow and cold       SS devices, 0.665 V, -40 C, slow passives (``rscale`` and ``cscale`` 1.2)
fast, hot, low      FF devices, 0.665 V, 125 C, fast passives (0.8)
SS, fast passives   SS devices, 0.665 V, 125 C, passives at 0.8
FF, slow passives   FF devices, 0.735 V, -40 C, passives at 1.2
==================  =========================================================================

The dco, chain and bbpd runs are of the current cells, made in one worktree at commits b2b3d19 to 6222bfd,
whose cells, decks and bench scripts differ only in comments. Each is ``signoff sim signoff/weavelock.toml
BENCH`` with one wire load and these options:

==================  ==================================================================
Crossing            Options
==================  ==================================================================
slow and cold       ``--corner slow --at temp=-40``
fast, hot, low      ``--corner fast --at vdd=0.665 --at temp=125``
SS, fast passives   ``--corner slow --at rscale=0.8 --at cscale=0.8``
FF, slow passives   ``--corner fast --at rscale=1.2 --at cscale=1.2``
==================  ==================================================================

signoff refuses ``--at cscale`` for the chain deck, because the deck's own text never names ``cscale`` (its
passives reach it through the cells and ``cnet``). The chain's two passive crossings were therefore run by
hand. We took the deck that signoff wrote for the slow and cold crossing and set its temperature to 125 C,
and the deck of the fast, hot and low crossing with its supply set to 0.735 V and its temperature to -40 C.
In both we changed the ``rscale`` and ``cscale`` lines, ran the deck with ``ngspice -b`` and read the runs
with ``SIGNOFF_VDD=<vdd> SIGNOFF_DIR=<folder> python3 -m weavelock.benches.chain_post``.

The bbpd bench loads its copies with the gates of the QFD and of the DCO's proportional units on its
nets, and both cells have changed since the earlier bbpd crossings (the QFD's cut at f2cab39 and the DCO's
drivers and units chosen by m at 2d78949), so the bbpd runs were made again. The samplers, the BBPD, the
QFD and their qfd bench loads have not changed since f2cab39, and the qfd rows below are still those runs
of f2cab39.

Each run took 1.4 to 2.2 CPU minutes (``/usr/bin/time``, one thread, AMD EPYC with eight cores, beside
other benches at a load of about 10). The crossings of dco_lo, weavelock_lo's ring, are not built, and
neither is a planted fault in weavelock_lo's configuration.

.. list-table:: Crossing results, schematic
   :header-rows: 1

   * - Bench (blocks)
     - Figure
     - Slow and cold
     - Fast, hot, low
     - SS, fast passives
     - FF, slow passives
     - Limit
   * - dco (dco, div_tspc2, out_buffer)
     - least band overlap at 4.0, 5.0, 6.0 GHz, %
     - 5.71
     - 7.50
     - 7.58
     - 5.66
     - at least 3
   * - 
     - band step into band 63, %
     - 3.13
     - 4.05
     - 3.39
     - 3.89
     - target 4
   * - 
     - band 0 to band 63, GHz
     - 2.66 to 8.71
     - 2.62 to 10.81
     - 2.08 to 7.31
     - 3.63 to 14.76
     - 4.0 and 6.0 inside
   * - 
     - proportional swing at M = 4, 5, 6, ps
     - 2.25, 2.23, 2.21
     - 2.65, 2.69, 2.72
     - 2.83, 2.91, 2.81
     - 2.15, 2.09, 2.17
     - 2 to 3
   * - chain (DCO, dividers, ref_buffer, spine_stage)
     - divide errors, bands 0 and 63, M = 4, 5, 6
     - 0
     - 0
     - 0
     - 0
     - at most 0
   * - 
     - worst I/Q skew, ps
     - 6.0
     - 6.0
     - 7.1
     - 3.7
     - target 30
   * - 
     - div_m duty, %
     - 49.95 to 50.09
     - 49.99 to 50.15
     - 49.98 to 50.17
     - 49.97 to 50.12
     - target 50 +- 1.5
   * - bbpd (ref_buffer, samplers, bbpd)
     - worst offset over 20 seeds, ps
     - 2.50
     - 2.16
     - 3.48
     - 1.73
     - at most 6
   * - 
     - offset without mismatch, rising and falling I, ps
     - 0.14, 0.67
     - 0.74, 0.35
     - 1.12, 1.18
     - 0.45, -0.12
     - target 2
   * - qfd (samplers, qfd, bbpd)
     - least net count in the right direction within 25%
     - 2
     - 2
     - 2
     - 2
     - at least 1
   * - 
     - least net count up beyond 25%
     - 5
     - 5
     - 5
     - 5
     - at least 1

signoff sim printed every row of its dco, chain and bbpd runs as met, and the two hand runs of the chain
counted no divide error. The closest to a limit is the proportional swing at M = 5, 2.91 ps against 3 ps
with SS devices and fast passives and 2.09 ps against 2 ps with FF devices and slow passives, as at the
slow and fast corners (2.91 and 2.09 ps in the sign-off run of 7a4aced). The bbpd bench's largest offset
is at SS with fast passives, 3.48 ps against 6 ps, where the offset without mismatch is also largest (1.12
and 1.18 ps). The band step into band 63 reads 4.05% at fast, hot and low supply, against 4%,
with the band overlaps at 7.5% or more there, so no row moves. Against the earlier runs of 9847cff, on the
DCO before its drivers, the least band overlaps moved by 0.05 points at most, the band ends by 0.01 GHz
and the worst I/Q skew by 1.5 ps, and the bbpd bench's worst offsets moved by 0.18 ps at most. The qfd bench's
onset read 28% at FF with slow passives, as at the fast corner (then part of the qfd bench, now ``make
qfd-onset``). Its figure at the other three crossings was not kept.

Time step
---------

The loop bench runs at a 2 ps step, which gives 100 points a DCO cycle. To bound what the step does to the
jitter, the whole typical loop bench was run once by hand with a 1 ps step (``STEP`` in
``weavelock/loop.py`` changed in a copy of commit 9847cff, ``python3 -m weavelock.loop``, 74.5 minutes on
one thread). Its circuit is that of the sign-off run of commit 62539e3 (478 transistors, before the
detectors changed), so the two runs below differ only in the step. Both are schematic figures.

=====================  ==========  ==========  ==========
Figure                 2 ps        1 ps        change
=====================  ==========  ==========  ==========
tie_pp_ps              4.26        4.42        +0.16
spur_dbc               -79.5       -80.2       -0.7
settled_error_ps       -2.38       -3.77       -1.39
preset fine code       440         437         -3
step_agreement_pct     10          8.3         -1.7
t63, cycles            10          12          +2
lock_held_cycles       32          32          0
=====================  ==========  ==========  ==========

The ring runs about 216 ppm faster at 1 ps than at 2 ps on the same codes, so the preset search picks a
fine code three steps lower and the loop starts from a slightly different residual error. The TIE in the
hold moves by 0.16 ps, 4% of the figure and 1.6% of the 10 ps limit, which we take as the bound of the
2 ps step's error on deterministic_jitter. The settling figures move more, because a different preset
leaves a different residual error, and step_agreement stays within its limit at both steps.

Every block met every row at every crossing. The closest to a limit was the bbpd bench at SS with fast
passives, 3.39 ps against 6 ps (57% of the limit, a margin of 2.61 ps), where the offset without mismatch
is also largest (1.12 and 1.17 ps). We have not separated which passive moves it. The band step into band 63
reached 4.08% at fast, hot and low supply, against 4%, with the band overlaps at 7.5% or more
there, so no row moves. The qfd bench's onset read 28% at FF with slow passives, as at the fast corner
(then part of the qfd bench, now ``make qfd-onset``).
Its figure at the other three crossings was not kept, because each run's folder was emptied by the next.

CPU time of CI
--------------

CI must land within 120 minutes on the machine of the submitting session, and the project's machines
differ in speed by up to 2.6 times. The budget is therefore set on the slower machine (Intel Xeon):
at most 60 minutes on its eight cores with nothing beside it, and a table of CPU minutes by part. We hold
CI to its CPU time, user and system summed over every process, and compare two commits only by runs on the
same machine. ``make ci-cpu REV=... NAME=...`` runs ``.ci/run`` on a clean clone of REV with an empty HOME,
as CI does, and ``weavelock/cputime.py`` takes the figures apart:

- each bench command, post script and fault build that signoff starts, from bash's own ``times`` at the
  command's exit (``weavelock/cpu_hook.sh``, loaded through ``BASH_ENV``), matched to signoff's command file
  by its text and its start and end;
- each ngspice run that signoff starts itself for a deck bench (the chain), from process accounting
  (``accton``, so the target runs as root), matched by the same times;
- the whole run, from ``/usr/bin/time``. What is left over is the build, the unit tests, the behavioural
  loop and signoff's own work, copies of the project for the faults among it.

The final run and the run of the benches before the cuts were made one after the other on the AMD EPYC
machine, each alone on its eight cores. The budget's table was measured on the slower machine at 727e0d2,
whose benches are those of 88755e3, so each part after the cuts is scaled to that machine by its own ratio
of the slower machine's record to the run of 88755e3 here. ``make cpu-table BEFORE=epyc-88755e3
AFTER=epyc-67c9856 SLOWER=xeon-727e0d2`` writes the tables below.

.. begin generated cpu

The tables are generated by ``weavelock/cputime.py`` (``make cpu-table``) from these files, so edit nothing between the markers by hand.

- before, ``doc/margins/cpu-epyc-88755e3.csv``: generated by python3 -m weavelock.cputime record: .ci/run on a clean clone of 88755e3, empty HOME, started 2026-12-22 02:57 UTC, 8 cores, exit 0; SIGNOFF PASS, SIGNOFF OPEN
- after, ``doc/margins/cpu-epyc-67c9856.csv``: generated by python3 -m weavelock.cputime record: .ci/run on a clean clone of 67c9856, empty HOME, started 2026-12-22 02:28 UTC, 8 cores, exit 0; SIGNOFF OPEN, SIGNOFF OPEN
- the slower machine, ``doc/margins/cpu-xeon-727e0d2.csv``: generated by python3 -m weavelock.cputime record: .ci/run on a clean clone of 727e0d2, empty HOME, started 2026-12-21 20:34 UTC, 8 cores, exit 0; SIGNOFF OPEN

CPU minutes (user and system) of each bench at each corner, before / after, and of each fault's reruns. A dash is a run that was not made.

=========================  ===========  ===========  ===========  ======  =====  =====
Bench or fault             typical      slow         fast         before  after  ratio
=========================  ===========  ===========  ===========  ======  =====  =====
bbpd                       - / -        2.1 / 2.1    - / -        2.1     2.1    1.01
chain                      1.8 / 1.6    1.7 / 1.6    2.1 / 1.7    5.6     5.0    0.89
dco                        1.5 / 1.3    1.4 / 1.2    1.5 / 1.3    4.4     3.8    0.87
flow                       11.9 / 12.1  - / -        - / -        11.9    12.1   1.02
logic                      0.4 / 0.5    - / -        - / -        0.4     0.5    1.26
loop                       16.1 / 28.1  15.0 / 26.6  16.6 / 28.7  47.6    83.4   1.75
model                      3.2 / 3.4    3.2 / 3.6    3.5 / 4.2    9.9     11.1   1.12
qfd                        5.8 / 4.6    5.8 / 4.8    6.3 / 5.7    17.8    15.1   0.85
weavelock_lo dco           3.4 / 4.7    2.7 / 3.7    3.4 / 4.6    9.5     13.0   1.36
fault div_m_mode_bit       1.5 / 1.6    1.5 / 1.6    1.6 / 1.7    4.6     4.9    1.07
fault hop_shift_sign       0.6 / 0.7    - / -        - / -        0.6     0.7    1.07
fault integral_sign        0.5 / 0.5    - / -        - / -        0.5     0.5    1.06
fault prop_unit_oversized  1.2 / 3.3    1.1 / 2.9    1.4 / 3.3    3.8     9.5    2.49
fault report_derate_typo   0.2 / 0.2    - / -        - / -        0.2     0.2    1.22
=========================  ===========  ===========  ===========  ======  =====  =====

The parts in CPU minutes, before and after on one machine, the slower machine's record of the same benches as before, and the part after scaled by its own ratio of the slower machine to before, against the budget on the slower machine. The last row is the wall time, scaled by the ratio of the whole runs' wall times.

====================================  ======  =====  =====  ==============  =============  ======
Part                                  before  after  ratio  slower, before  slower, after  budget
====================================  ======  =====  =====  ==============  =============  ======
build, unit tests, behavioural loop   1.8     1.9    1.05   3.3             3.5            5
dco, chain, bbpd                      12.1    10.9   0.90   25.7            23.2           25
qfd                                   17.8    15.1   0.85   44.9            37.9           30
loop                                  47.6    83.4   1.75   133.5           233.7          90
model                                 9.9     11.1   1.12   25.4            28.5           25
logic, flow                           12.3    12.6   1.02   34.7            35.5           20
faults                                9.7     15.8   1.63   21.7            35.4           30
weavelock_lo dco                      9.5     13.0   1.36   13.8            18.8           15
weavelock ldo bench                                                         not built      10
weavelock_lo chain, qfd, loop, model                                        not built      85
whole of .ci/run                      120.8   163.8  1.36   302.9           416.4          335
wall minutes of .ci/run               28.6    28.3   0.99   70.0            69.5           60
====================================  ======  =====  =====  ==============  =============  ======

.. end generated cpu

The final run, of 67c9856, ended with exit 0 after 28.3 minutes and 163.8 CPU minutes, with every fault
caught. signoff judged weavelock open on one row (step_agreement at fast, 26.7% against 20%) and
weavelock_lo open on its rows not yet built and on quadrature_error. The run of 88755e3 took 28.6
minutes and 120.8 CPU minutes, so the final run costs 1.36 times as much here. Scaled part by part it
comes to about 416 CPU minutes on the slower machine, against the 240 that the budget allows the parts built
so far (335 with the ldo bench and the variant's benches), and to about 69.5 minutes against 60. The
budget is missed, and ``ci_time`` stays on ``signoff/pending``. On two cores of the slower machine the
run would need about 210 minutes, a risk that is recorded and not budgeted.

The loop bench is most of the miss. Its settling run now takes the 1 ps step at which its figures stop
moving, which costs about four times the 5 ps run (doc/blocks/behavioural_loop.rst, Time step of the
settling run), so the bench costs 1.75 times what it did. Each cut named for the budget was measured:

- The record on transistors alone at 16 cycles (one limit-cycle period) moved the spur by 25 dB at
  typical and fast and the TIE at slow by 0.8 ps, against a spread of 0.5 dB and 0.66 ps between runs
  that differ only in how they start, so the record stays at 32 cycles.
- Both configurations start together, with the longest jobs first. The wall time stayed at 28.3 minutes
  against 28.6 while the CPU time grew by 43 minutes.
- The samplers' deck of the model step runs beside the alignment probes, which saves wall time only.
- The logic shares its adders, which took it from 4618 to 4333 cells with the same outputs cycle for
  cycle. The flow bench took 12.1 CPU minutes against 11.9, within the spread, so the cut saves nothing
  measurable, and logic and flow stay at about 35 against 20 on the slower machine.
- The qfd bench's windows and time step took it to 0.85 of its CPU time with every figure unchanged
  (doc/blocks/detectors.rst, CPU time). No further cut kept the figures within their spread.
- The oversized-unit fault moved from the dco bench to the model's loop_bandwidth, and its aim at the dco
  bench was dropped. Its reruns cost 9.5 CPU minutes here against 3.8.

The other parts that grew are weavelock_lo's dco bench (its six seeds of threshold mismatch, 13.0 against
9.5) and the model bench (the reference phase steps and the read-back of HOP, 11.1 against 9.9, inside
the spread of 18% seen between runs of the same code on the slower machine).

Whole runs on transistors
-------------------------

Once a release, ``make loop-whole`` runs the whole loop on transistors through the 20 ps step and the
32-cycle hold at each corner (``SIGNOFF_CORNER=<corner> make loop-whole``, at 02d45ac, one thread each,
three corners side by side on the Intel Xeon machine, 46.0, 42.6 and 48.1 CPU minutes). Its cells are
today's. The logic of 02d45ac differs from today's in the shared arithmetic alone, which gives the same
outputs cycle for cycle (doc/blocks/logic.rst, Shared arithmetic). The two-run figures are from the
sign-off run in ``.ci/run`` at 67c9856, whose settling run takes the 1 ps step.

=====================  ==========  =========  ==========  =========  ==========  =========
Figure                 typical                slow                   fast
---------------------  ---------------------  ---------------------  ---------------------
\                      whole       two runs   whole       two runs   whole       two runs
=====================  ==========  =========  ==========  =========  ==========  =========
TIE, ps                3.37        3.62       4.83        4.46       3.47        3.18
spur, dBc              -87.9       -87.4      -78.1       -77.9      -88.6       -87.9
power, mW              3.53        3.53       2.20        2.20       5.82        5.82
step agreement, %      9.09        9.09       4.31        2.99       2.85        26.7
held cycles            32          32         32          32         32          32
=====================  ==========  =========  ==========  =========  ==========  =========

The whole run reads TIE and the spur over its 32-cycle hold after the settling, and the run on transistors
alone over its 32-cycle record from 5 ps late. The two agree within 0.4 ps and 0.7 dB. Step agreement
parts at fast, where the settling run's t63 is 15 cycles against the model's 11, while the whole run on
transistors agrees with its own model step within 2.85% (doc/blocks/behavioural_loop.rst, Time step of
the settling run).
