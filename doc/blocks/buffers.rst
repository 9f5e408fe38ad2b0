Clock buffers
=============

Three small cells sit at the edges of the IP. The reference buffer squares up the 250 MHz reference for the
samplers, the BBPD and QFD reference inputs and the logic clock. The output buffer takes the DCO's buffered
``outb`` ring tap and drives the spine stage, which stands for the clock spine the IP drives on the SoC. All
devices are LVT because these cells sit in the clock path, where edge rate matters more than leakage.

Cells and sizes
---------------

Every cell has the ports ``in``, ``out``, ``vdd`` and ``vss``, in that order. Sizes are fins per device.

=============  ======  ==========  ======  ========================================================
Cell           Stage   PMOS/NMOS   l       Reason
=============  ======  ==========  ======  ========================================================
ref_buffer     1       4/4         40 nm   less flicker, and at 250 MHz the stage has time to spare
ref_buffer     2       18/16       20 nm   edge under 25 ps into 6 fF at the slow corner
out_buffer     1       2/2         20 nm   light load on the ring tap
out_buffer     2       8/8         20 nm   fanout of about 4 into the spine stage
spine_stage    1       32/32       20 nm   the spine load as specified, into 40 fF of wire
=============  ======  ==========  ======  ========================================================

The three cells hold 10 transistors (4, 4 and 2). The 40 fF at the spine output is an ideal capacitor and
scales with ``cscale`` like every other capacitor. The internal net of each two-stage cell carries ``cwire``
from the netlist step.

The reference buffer's second stage is sized for the load it will see in the loop. The sampler clock is
taken as 2 fF, and we allow another 4 fF for the BBPD and QFD retiming flops and the logic clock, so the
buffer drives 6 fF in total. These loads are capacitors in the testbench, because the samplers, BBPD and
QFD cells did not exist when it was run. The edge into the real inputs is given under Measured figures. The
second stage can grow without noticeable power cost (its switching power is about 1 uW).

Testbenches
-----------

Both decks are hand runs, outside CI, on the schematic netlists from ``make netlists``, with trap
integration and a 0.5 ps maximum step. Their figures were recorded at commit aad4baa. Every interconnecting net in the testbench carries ``cwire``.

- ``ref_buffer``: an ideal 250 MHz pulse with 20 ps edges, through 100 ohm, into ``in``. The output drives
  6 fF (scaled by ``cscale``). Edges are measured over two reference cycles after the first.
- ``out_buffer`` with ``spine_stage``: a 5 GHz pulse with 20 ps edges, through 100 ohm, into a 4-fin
  inverter on its own supply, which stands in for the DCO's tap buffer. The spine stage is the load. Power
  is the mean supply power of both cells together over 24 cycles, after 4 cycles of settling.

Edge times are 10 to 90% and the worst over the measured cycles. Delays are from the 50% point of the tap to
the 50% point of the spine output. There are three inversions on that path, so a rising tap gives a falling
spine edge.

Measured figures
----------------

The corners are those of the hand runs: typical (TT, 0.70 V, 25 C), slow (SS, 0.665 V, 125 C, passives
+20%), fast (FF, 0.735 V, -40 C, passives -20%), and the two crossings of the specification's ranges, slow
cold (SS, 0.665 V, -40 C, passives as slow) and fast hot at low supply (FF, 0.665 V, 125 C, passives as
fast). All figures are from the
schematic.

==========================================  =======  =====  =====  =========  =============
Figure (5.0 GHz unless noted)               typical  slow   fast   slow cold  fast hot, low
==========================================  =======  =====  =====  =========  =============
ref_buffer rise into 6 fF, ps               12.1     20.3   7.6    15.4       10.6
ref_buffer fall into 6 fF, ps               12.0     19.5   7.6    15.1       10.9
ref_buffer delay, rising/falling, ps        19/22    25/31  15/17  23/26      18/21
spine output rise, ps                       31.1     55.8   17.7   43.2       24.3
spine output fall, ps                       25.3     41.8   15.5   35.1       20.0
tap to spine delay, tap rising, ps          31.1     44.3   22.2   38.9       27.9
tap to spine delay, tap falling, ps         32.9     49.5   22.8   41.5       29.1
spine output duty cycle, %                  49.5     47.8   50.2   49.2       49.7
out_buffer and spine_stage power, mW        0.12     0.13   0.12   0.13       0.10
==========================================  =======  =====  =====  =========  =============

At 6.0 GHz the power is 0.15 mW at both typical and slow. The slow corner at 6.0 GHz is the hardest case for
the spine. Its output then reaches 0.64 V of the 0.665 V supply, and the duty cycle is 46.9%, because the
32-fin PMOS is weaker than the NMOS there. The output buffer's own edges stay between 9 and 18 ps at every
corner.

Against the budgets in the architecture (Blocks and ports, Budgets), the reference edge is under 25 ps at
every corner run, and the output path uses about 0.12 mW of its 2 mW. The rest of that budget is margin,
because a larger output buffer would not speed up the spine stage, whose edge is set by its own 40 fF.

Model parameters
----------------

``weavelock/model/blocks_path.py`` estimates the random jitter of both paths for the phase-domain model
from the devices' noise, with the method described in dividers.rst (Model parameters). Each stage is
biased half way with its neighbours held at their levels in the transient, and its output noise from 10 kHz
to 1 THz is divided by the slope of its edge. The figures are per edge, rms, and overstate the noise that
one edge collects.

The reference path is taken on its rising edge, the one the samplers use, from the transient of the
sampler run, where ``ref_buffer`` drives the samplers, the BBPD and the QFD as in the loop. The reference
source and its 100 ohm are left out. The output path is taken for a rising edge at the spine output, with
``out_buffer`` fed at 5.0 GHz by a source with 20 ps edges through 100 ohm in place of the DCO's tap and
``spine_stage`` with its 40 fF as the load. The DCO's own noise is not included.

========================================  =======  =======  =======
Jitter, fs rms per edge                   typical  slow     fast
========================================  =======  =======  =======
ref_buffer, first stage                   158      210      119
ref_buffer, second stage                  51       80       32
ref_buffer                                166      225      123
out_buffer, first stage                   183      268      127
out_buffer, second stage                  80       116      56
spine_stage                               64       110      36
out_buffer and spine_stage                210      312      143
========================================  =======  =======  =======

Into its real loads the reference edge at the samplers' clock input rises in 6.8, 10.0 and 5.0 ps (10 to
90%, typical, slow, fast), well inside the 25 ps budget and faster than into the 6 fF used above. These
are from the schematic, in the hand runs of ``measure()`` listed in detectors.rst (Model parameters).

Open points
-----------

- The buffer testbench measures the reference edge into capacitors standing for the sampler, BBPD, QFD and
  logic clock inputs. Only the hand runs of ``measure()`` drive the real cells.
- The jitter per edge above is an estimate that holds each stage half way, so it overstates what one edge
  collects. The model adds it to the random jitter as white noise (doc/blocks/model.rst).
- The cells are exercised in the loop bench only. They have no bench or row of their own.
