Logic layout
============

The loop logic (``rtl/weavelock_logic.sv``, top ``weavelock_logic``) is laid out by the stock
OpenROAD-flow-scripts (ORFS) flow on its asap7 platform, with RVT cells and the 250 MHz reference as its
only clock. We add no tool of our own. The design is described by ``flow/config.mk``, its constraints
by ``flow/constraint.sdc`` and its pin sides by ``flow/io.tcl``. The co-simulation wrapper
``rtl/weavelock_cosim.sv`` is not laid out.

The flow bench (``weavelock/benches/flow.py``, or ``make flow`` by hand into ``build/flow``) runs ORFS
up to its final report step (``6_report``), which writes the routed ``6_final.odb`` and its extracted
``6_final.spef``, and then ``flow/report.tcl`` three times on them. Each run loads one library corner
only, taken from the platform's own lists (slow, fast, and typical for power), and applies the 5% derate
again on top of the SDC. The flow's ``make lvs`` fails as installed and is never called.

The bench runs the flow with as many threads as signoff gives it, which is one (signoff sets
``OMP_NUM_THREADS`` to the bench's cores, and the bench passes it to ORFS as ``NUM_CORES``). A hand run
without ``OMP_NUM_THREADS`` uses one thread too. The merged GDS of ``make finish`` feeds no figure, so
the bench does not make it. ``make layout-plot`` has ``flow/plot_layout.py`` run the flow's own GDS
target on the bench's results before it draws the plot.

Settings
--------

====================================  ==================  ============================================================
Setting                               Value               Why
====================================  ==================  ============================================================
SYNTH_HDL_FRONTEND                    slang               SystemVerilog through yosys's built-in ``read_slang``
CORNER                                WC                  synthesis maps to the slow library, the platform's default
                                                          being the fast one
CORNERS                               slow fast           the repair steps see both, with the WC and BC NLDM lists
HOLD_SLACK_MARGIN                     20 ps               hold is the binding check (below)
DIE_AREA, CORE_AREA                   44 um, 39.69 um     464 um2 of cells fill under a third of the core
IO_CONSTRAINTS                        ``flow/io.tcl``     pins that face the analog core on the bottom edge, SoC pins
                                                          on the top
GPL_TIMING_DRIVEN                     0                   the timing-driven pass stopped with RSZ-2008 on this block
CELL_PAD_IN_SITES_GLOBAL_PLACEMENT    2                   cells rarely abut, so pin access has fewer patterns (below)
CELL_PAD_IN_SITES_DETAIL_PLACEMENT    1                   as above
DETAILED_ROUTE_ARGS                   the defaults and    the router takes the access points that global routing
                                      ``-no_pin_access``  stored in the database (below)
PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES  empty               no IR drop analysis in the final report, which no figure
                                                          reads
SKIP_LAST_GASP                        1                   a short run for CI
NUM_CORES                             from the bench      one thread under signoff
====================================  ==================  ============================================================

The trials in this section were hand runs of ``make flow`` with ``flow/config.mk`` changed for each, and
every figure is the flow's own. A core of 21.6 um square (47% full) also routed clean, but detailed
routing took 9.8 minutes there against 7.3 in the larger core (both without the pin sides, recorded at
commit dd631eb), so we kept the larger one.

ORFS works out the pin access of every cell twice, once in global routing (``pin_access``) and again at
the start of detailed routing, at about a CPU minute each on this block. With ``-no_pin_access`` the
detailed router reads the access points that global routing left in ``5_1_grt.odb``. On the same
global route, the run with it reached 295, 26, 3 and 0 violations after its four iterations, exactly as
the run without it did (recorded at commit 206e989). Note that ORFS passes the same arguments to the reruns of detailed routing after
an antenna repair, whose new diodes would then have no access points of their own. This block needed no
antenna repair, and that case has not been run with the option.

Cell padding of two sites in global placement and one in detailed placement cut the pin access in
global routing from 53 to 66 CPU seconds (three runs without padding) to 18 to 26 (four with it, recorded
at commit 560938d).
Detailed routing itself took about as long either way (4.9 and 6.0 CPU minutes in two runs with the
padding, 5.1 and 6.0 in two without it, the spread being the load of the machine). A
placement density of 0.40, padding with a density of 0.40, a die of 36 um and routing only up to M5
were also tried. The first routing iteration still took 1.97 to 2.8 CPU minutes and left 272 to 454
violations (454 in the larger die), so we kept the 0.60 density and M7, in what was then a 30 um die. Detailed
routing with ``-disable_via_gen`` on the same global route left the same 335, 51, 11 and 0 violations in
5.1 CPU minutes (recorded at commit d2aa9db), so it gains nothing beyond the spread between runs and is
not used.

Detailed routing of the larger logic
------------------------------------

With the band hops and the gear, and before the logic shared its arithmetic, detailed routing took about
22 of the flow bench's 29 CPU minutes (the bench in the ``.ci/run`` at cae265e). Its first two iterations
rerouted every net at about 8 CPU minutes each, and the repair iterations after them took another 5. We looked for settings of the stock flow
that shorten it, in hand runs of ORFS at commit b572e70 on one thread (``make -C $FLOW_HOME
DESIGN_CONFIG=<trial>/config.mk WORK_HOME=<trial> NUM_CORES=1`` up to ``6_report``, with each trial's
``config.mk`` including ``flow/config.mk`` and overriding the settings in the table). Three ran at a time
on a machine whose load average stood at 15 to 21. The table gives the CPU time of ``pin_access`` in
global routing and of the first detailed routing iteration, and the violations that iteration left.
Trials marked "stopped" were ended partway, and for them the table gives the CPU time of the iteration's
first half.

=======  =========  ========  =======  ==========  =========  ==========  ===============  ==========
Die      Padding    Density   Top      Adjustment  Synthesis  Pin access  First iteration  Violations
(um)     (global,             layer                           (s)         (CPU min)
         detailed)
=======  =========  ========  =======  ==========  =========  ==========  ===============  ==========
44       2, 1       0.60      M7       0.25        speed      49          7.97             868
44       2, 1       0.60      M7       0.5         speed      52          7.35             718
44       2, 1       0.60      M7       0.25        area       46          7.60             792
44       2, 1       0.60      M5       0.25        speed      47          stopped, 2.8
44       2, 1       0.60      M5       0.5         speed      42          7.20             724
36       2, 1       0.65      M5       0.5         speed      37          6.83             929
34       1, 0       0.65      M7       0.25        speed      212         stopped, 3.1
34       1, 0       0.65      M5       0.5         speed      162         6.15             864
32       0, 0       0.70      M5       0.5         speed      162         stopped, 2.5
=======  =========  ========  =======  ==========  =========  ==========  ===============  ==========

The first row is ``flow/config.mk`` as it stands. Its trial went on through 868, 147, 99 and 0
violations, as the run at cae265e did, in 22.73 CPU minutes of detailed routing and 29.4 up to
``6_report``. An adjustment of 0.5 needs ``FASTROUTE_TCL`` cleared, because the platform's own script
sets 0.25 on every layer, and the flow then applies ``ROUTING_LAYER_ADJUSTMENT`` itself. Synthesis with ``ABC_AREA = 1`` gave 3575 cells against 3651.

No setting shortened the first iteration by more than a quarter, and the same settings vary by about a
tenth from run to run. The 36 um trial and a run of ``signoff sim signoff/weavelock.toml flow`` with
the same settings in ``flow/config.mk`` on top of b572e70 (started 12 minutes later) reached the same
929 violations in 6.83 and 7.62 CPU minutes. That trial then needed 8.65 minutes for the second
iteration (99 violations), 4.05 for the third (47) and two guides iterations that left 3, and a
stubborn-tiles iteration took 8.57 minutes to clear them. Its detailed routing took 28.87 CPU minutes in
all, against 22.73 for the first row, and the whole flow up to ``6_report`` 34.7 (4496 cells, no route or
antenna violations). So ``flow/config.mk`` was left as it was, and the bench's run was stopped in its
third iteration. The 34 um trial with routing up to M5 saved 1.8 CPU minutes in the first iteration but spent 1.9 more in ``pin_access``, and its second
iteration took 7.38 minutes (67 violations), so it gains nothing either. Without padding in detailed
placement, ``pin_access`` took 162 to 212 CPU seconds, which confirms the padding above.

A profile of the router (``perf record`` over 40 s of the first iteration of the area-synthesis trial)
put two thirds of the time in setting up each worker: the costs of fixed shapes and of the other
nets' wires near it, the DRC engine's view of the pins, and the grid graph. The maze search itself took
an eighth. That setup follows the cells and their pins, and the die and the routing layers change it
by a quarter at most, which is what the table shows. None of the settings tried brings the bench
near 13 CPU minutes on one thread for a block of 4618 cells.

Constraints
-----------

The SDC is in ps and fF, as the asap7 Liberty is. The clock ``ref`` has a period of 4000 ps, an input
transition of 25 ps from ``ref_buffer``, 50 ps of setup uncertainty and 10 ps of hold uncertainty. Every
cell and net carries a derate of 0.95 early and 1.05 late.

=============  ===================================  ========================  ===========================
Group          Ports                                Delay (ps) after ``ref``  Drive or load
=============  ===================================  ========================  ===========================
detectors      bb_up, qfd_up, qfd_dn                20 to 200, falling edge   INVx2
SoC inputs     rst_n, cal_band, cal_fine,           50 to 1600                BUFx2
               cal_preset, reg_addr, reg_wdata,
               reg_we
band code      band[5:0]                            0 to 1000                 2.6 fF
fine code      fine[7:0], fine[9:8]                 0 to 1000                 0.06 fF x 2^k + 2 fF, 2.4 fF
divider        m[1:0]                               0 to 1000                 4 fF
SoC outputs    lock, lol, search_fail, reg_rdata    0 to 1600                 4 fF
=============  ===================================  ========================  ===========================

The code loads are the DCO's gates at 0.06 fF a fin plus 2 fF of wire. The DCO buffers every band bit
and fine bits 8 and 9 itself, so those inputs are a first inverter of 10 and 6 fins, and fine bit k below
8 drives a varactor driver of 2^k fins.

Because the detector outputs are retimed on the falling reference edge, they arrive 2.2 ns after the
rising edge in the worst case, which leaves the logic half a cycle for the paths that start there. That
is where the worst setup path lies.

Results
-------

The figures below come from ``signoff sim signoff/weavelock.toml flow --corner typical`` with one thread,
run on the tree of b2b3d19 and then on that of a67fac5, whose logic shares its arithmetic (Loop logic,
Shared arithmetic) and is otherwise the same cycle for cycle. Both runs routed the block themselves
(``routed_here = 1``) on the AMD EPYC machine (8 cores) while other jobs shared it. The figures are the
flow's own estimates: OpenSTA on OpenRCX parasitics for slack and power, TritonRoute for violations. The
slow corner is the platform's SS library (0.63 V, 100 C in its ``config.mk``) and the fast corner its FF
library (0.77 V, 25 C).

=====================  ========  ========  ==============================================
Figure                 b2b3d19   a67fac5   Row or note
=====================  ========  ========  ==============================================
slack_slow_ns          0.0372    0.0380    logic_slack_slow, at least 0
slack_fast_ns          0.0262    0.0266    logic_slack_fast, at least 0
route_violations       0         0         logic_route, at most 0
cells                  4618      4333      taps and tie cells included, fill left out
cells in synthesis     3651      3398      the flow's ``synth_stat.txt``
area_um2               489.55    463.73
power_mw               0.2227    0.5926    typical library, vectorless activity (below)
CPU minutes            12.92     10.81     the whole bench, user and system time
detailed routing       9.96      8.04      CPU minutes, from ``5_2_route.log``
=====================  ========  ========  ==============================================

==================  ===============  ===============  ===============
Worst slack (ns)    slow             fast             typical
==================  ===============  ===============  ===============
setup and recovery  0.637 / 0.641    1.133 / 1.100    1.018 / 0.999
hold and removal    0.037 / 0.038    0.026 / 0.027    0.034 / 0.029
==================  ===============  ===============  ===============

Each cell of the slack table gives b2b3d19 first and a67fac5 second. Detailed routing left 868, 147, 99
and 0 violations after its iterations at b2b3d19, and 794, 115, 54, 2 and 0 at a67fac5. The shared logic
took 0.84 of the bench's CPU time and 0.81 of that of detailed routing, but the same settings vary by
about a tenth from run to run on a loaded machine (see Detailed routing of the larger logic). A run at
51026c2, whose RTL synthesizes to the same netlist, routed the same block (its ``6_final.def`` the same
byte for byte) in 10.73 CPU minutes, 8.11 of them in detailed routing. In the two CI runs made one after
the other with nothing beside them (doc/margins.rst, CPU time of CI), the flow bench took 11.9 CPU minutes
at 88755e3 and 12.1 at 67c9856, so the smaller logic saves nothing beyond that spread. With the logic bench,
the two benches still need about 35 CPU minutes on the slower machine against the 20 that the budget allows
them.

The worst setup path runs from ``qfd_up`` through the FREQ and TRACK control into the mark
(``mark[8]`` at a67fac5, ``run[5]`` at b2b3d19), with about 0.64 ns to spare at the slow corner in the
half cycle that the detectors leave. The worst hold paths run from the straps (``cal_fine``), whose
minimum delay of 50 ps is shorter than the clock tree's insertion delay, into ``acc`` and ``fine_code``.
After clock tree synthesis the flow found 95 endpoints with hold violations at a67fac5 and added 218
hold buffers, and one more after global routing (97 endpoints and 251 buffers at b2b3d19), so both
printed slacks sit close to the 20 ps margin. Recovery and removal checks are included in the worst
slacks. A hand run of ``make flow`` at one and at four threads placed the same layout (recorded at
commit 206e989), so the thread count does not change the figures.

Power is taken at the typical library (0.70 V) with the activity of a locked loop. ``bb_up`` changes
about every other cycle (0.5 transitions a cycle), every other input and the drivers of ``band``,
``fine`` and ``m`` toggle at 0.01 a cycle, and the clock runs at 250 MHz. OpenSTA carries these rates
through the logic and through the registers without a simulation, and around the loops of the sequencer
this overstates them. At both commits it gives many registers close to one toggle a cycle, ``band_code``
among them at a67fac5, where a locked loop hops bands hundreds of cycles apart. The registers of the two
commits switch on the same cycles, and the rise from 0.2227 to 0.5926 mW is in the combinational logic
(73 against 395 uW from ``report_power`` in OpenROAD, with the activity of ``flow/report.tcl``, on the
routed blocks of the two runs above), where the estimate follows the gate structure. The clock tree is
78 uW at both.

Every code output is driven by a BUFx2 output buffer, which the flow chose at both commits. From the
slope of its typical Liberty delay table it presents about 2.6 kohm. Through 1 kohm the DCO's band bits 0
and 1 lose up to a fifth of their weight (DCO, Code drivers), so the DCO has its own drivers at its code
inputs, and the benches drive the codes as the BUFx2 would
(``weavelock/spice.py``).

.. figure:: ../logic_layout.png

   The routed block, M2 to M6 with cell outlines, drawn by ``make layout-plot`` (``flow/plot_layout.py``)
   from the flow bench's run on the tree of a67fac5.
   The analog side is at the bottom and the SoC side at the top. The wide vertical M5 and horizontal
   M6 stripes are the platform's power grid.

The planted fault of the flow is ``tests/faults/report_derate_typo.patch``, which types the late derate
of ``flow/report.tcl`` as 1.5 for 1.05. The bench run on a scratch copy of a67fac5 with the patch applied
and the routed block of the run above in its ``build/flow`` reused that block (``routed_here = 0``) and
gave -0.3424 ns of setup slack and -0.0307 ns of hold slack at the slow corner (``slack_slow_ns =
-0.3424``, ``slack_fast_ns = -0.0108``), so ``logic_slack_slow`` fails. It took 0.23 CPU minutes. A slip
in the SDC was tried first: counting the detectors' half cycle twice gave ``slack_slow_ns = -1.5813`` and
``slack_fast_ns = -0.8838`` in a scratch copy (recorded at commit dd631eb), but the bench took 22.8
minutes there, because the repair steps work on the 106 failing endpoints without closing them. A fault
reruns its bench, so CI keeps the one that leaves the flow's own run unchanged.

Reruns of the flow bench keep the routed block
----------------------------------------------

The bench routes the block in ``build/flow`` and writes a SHA-256 digest of its inputs beside it: config.mk,
every file that config.mk names with ``$(FLOW_DIR)`` (the RTL, the SDC and the pin sides), and the installed
flow's Makefile and asap7 platform configuration. A later run whose digest matches takes the routed block
as it is and runs only the three timing and power reports, and any other digest clears every stage and
routes again from synthesis. The bench prints ``routed_here`` (1 when it routed the block itself). A clean
clone has no ``build/flow``, so CI's own run always routes, and the planted fault's rerun in signoff's copy
of the project finds that block, so a slip in ``flow/report.tcl`` costs one set of reports and not a second
route. Two runs of ``signoff sim signoff/weavelock.toml flow --corner typical`` one after the other on the
tree of commit eacb259 gave ``routed_here = 1`` in 8.5 CPU minutes and then ``routed_here = 0`` in 0.26,
with the same slack, violations, cells, area and power.
