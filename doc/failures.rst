Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that showed them.

Preset start left TRACK on the QFD's power-up hold
--------------------------------------------------

The first transistor closed loop (hand run at the typical corner) stepped the band from 37 to 38 five
cycles after reset release and never locked. The QFD's previous-sample flops power up in an arbitrary
state, so the first reference edge looked like a double-quadrant step and the six-cycle hold drove
qfd_up. In TRACK the logic counted those cycles as a QFD slip and went back to BAND. The fix blanks QFD
events for the first 8 cycles of TRACK, which covers the hold and the retiming. The logic testbench case
startup_hold now releases a preset with the hold active; the RTL before the fix fails it.

A hand run changed circuit halfway
----------------------------------

In the same hand run the probe deck and the closed-loop deck saw different DCO netlists, because
build/cells was rebuilt between them, and the first decision landed 47 ps early instead of 20 ps late.
Hand runs now take one snapshot of the cell netlists per process. Under signoff the netlist is already
one file per run.

Divider chain had no DC operating point
---------------------------------------

The chain deck failed its operating point ("Transient op failed, timestep too small") because the dynamic
TSPC nodes float at DC, and an RVT version of div_tspc2 also failed at the fast corner. Benches now start
with uic, and the dividers stay LVT.

I/Q skew from the clock inverter of div_ms2
-------------------------------------------

The skew between I and Q ran from +10.9 to +24.4 ps at 5 GHz, M = 5, typical, from the delay of the clkb
inverter and the duty error of div_m. A matched pass gate on clk and resizing of the div_m output stage
brought the worst skew over the chain bench to 6.3 ps at typical (chain bench, signoff sim, schematic).

False divide errors from the start-up window
--------------------------------------------

The chain bench first reported +0.87% and +1.6% division errors because its measurement window included
the start-up of the chain. The post script now skips the first I period.

