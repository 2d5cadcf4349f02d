Latch cell
==========

Each of the sixteen cells in gj_latches takes one cut tap (c) and one ref tap (r) and
holds q high when the cut edge arrived first. Both taps drive identical inverting
buffers. The buffered ref tap (ref_b) clocks a PMOS-input StrongARM and is also its
in- input, and the buffered cut tap (cut_b) is its in+ input. cut_b carries a dummy
load equal to the comparator's clock input (tail and both output resets), so both lines
see the same tap load. Two output inverters feed a NAND SR latch, which holds the
decision through precharge, and an output inverter drives q. All cells share one local
rail behind two stacked 3 um headers, and q is clamped to vssa outside that rail in
power-down.

While ref_b is high, out_p and out_m are held at vssa. When r rises, ref_b falls and
turns the tail on. The input that fell first has passed more charge by the time the
latch pair regenerates, and that side wins.

Mismatch budget
---------------

A device's share of the time offset is its sigma Vth times the shift that one millivolt
at its gate gives the flip. The shift was measured at typ for one device at a time, with
a 5 mV gate offset in one cell of the offset fixture, against an unchanged cell of the
same run.

.. list-table::
   :header-rows: 1

   * - Group
     - Size (W/L, um)
     - sigma Vth (mV)
     - Shift (ps/mV)
     - Share (ps)
   * - tap buffer NMOS (cut, ref)
     - 3/0.2
     - 5.0
     - 0.10, 0.12
     - 0.52, 0.60
   * - input pair (in+, in-)
     - 2/0.2
     - 3.5
     - 0.20, 0.17
     - 0.71, 0.59
   * - cross-coupled PMOS
     - 1/0.13
     - 6.1
     - 0.17
     - 1.03 each
   * - cross-coupled NMOS
     - 0.6/0.13
     - 14.0
     - 0.032
     - 0.45 each
   * - output resets
     - 0.3/0.13
     - 19.7
     - 0.018
     - 0.36 each
   * - tap buffer PMOS, tail, output inverters
     - 
     - 
     - below 0.01
     - below 0.05
   * - total (root sum of squares)
     - 
     - 
     - 
     - 2.07

The input pair turns about 5 mV into 1 ps (0.19 ps/mV), and the tap ramp at the buffer
threshold gives about 9 mV/ps. The kit also draws width, length and mobility mismatch
(2 nm of length, 4 nm of width, 0.5 % and 0.33 % of mobility over the square root of the
area in um2), which this table leaves out.

Resizing
--------

Every device's mismatch current acts from the tail's turn-on until the pair locks, about
100 ps later, while the lead adds only a charge of the on-current times the lead. A
device's share is therefore about its sigma Vth times gm/I times that time. A wider device
has a lower sigma Vth but runs at a higher gm/I, and a longer one locks later. The shifts
confirm it:

- a cross-coupled PMOS pair of 2/0.13 went from 0.15 to 0.22 ps/mV, and one of 0.5/0.13
  stayed at 0.16 ps/mV, so its share hardly moved either way;
- all matched devices at L = 0.25 to 0.3 um doubled every shift, to 3.6 ps in all;
- a 6 um tail, a 0.6 um buffer PMOS, a 4/0.3 buffer NMOS and an NMOS equalizing node_p
  and node_m in precharge brought the gate-offset total to 1.71 ps;
- clocking the comparator from the first inverter of three-inverter buffers, so that the
  reset has let go before the inputs move, cut the comparator's shares by 20 to 40 %, but
  the added inverters gave back most of it (1.57 ps in all).

The resized cell of the third line showed no gain in the mismatch run. By bisection,
sample 1 gave a sigma of 1.97 ps for both cells. The offset measurement below gave 2.17 ps
over eight samples of the resized cell and 1.67 ps over two of the first cut, but it reads
the first cut 8 to 17 % low against bisection and the resized cell 5 to 11 % low, so it cannot
rank them. The gate-offset budget leaves out the kit's width, length and mobility
mismatch, which fall hardest on the narrow 0.13 um devices and on the weak buffer PMOS of
the resized cell. The cell keeps its first-cut sizes.

The 0.7 ps budget is out of reach of resizing. The two tap buffers alone give 0.8 ps at
the tap ramps that the lines deliver, and the comparator adds about 1.9 ps. Reaching the
budget needs a comparator that holds the input difference for the whole regeneration
(a preamplifier ahead of the latch pair), a clock separate from the in- input, or steeper
taps.

Noise
-----

The noise bench estimates the cell's jitter from .noise, because ngspice has no periodic
noise analysis. The tap buffers are treated like the line stages, with the output noise
at the threshold divided by the slope of a real edge at cut_b and ref_b. For the
comparator we take the input pair's input-referred noise density with both gates low and
both drains held at their level in the middle of the integration window, read at the
window's noise bandwidth 1/(2T). The window T opens when ref_b falls through half the
supply and closes when the outputs' common mode has risen by a tenth of the supply, both
taken from a transient of the cell with its taps aligned. The rms noise voltage is divided
by the mean slew of cut_b over the window (its fall within T, over T) and not by its slope
at the threshold, because cut_b has settled well before the window closes and a lead only
counts while the gates move. At typ this gives 0.108 ps, where the slope at the threshold
would give 0.040 ps.

Offset measurement
------------------

gunjit/latch.py measures the offsets of all sixteen cells of one mismatch sample in two
transients of one ngspice run. Each tap is driven by a slow stage and loaded by the next
stage and its latch, with the stage fed from a 40 ps source behind 500 ohm, and the stages
run from a bias block of their own at code 4. After a warm-up edge, which is thrown away,
each cell is decided at five leads, 4 ns apart in time. At every edge the lead is read at
the latch pins, q gives the decision, and out_p - out_m is read every 10 ps after the r
pin crossing. The flip is the zero of the line through the two edges on either side of it,
at the latest readout where both still lie within a quarter of the supply and on the side
their decisions give.

The first transient places the leads 5 ps apart. Its estimate is up to about 1 ps off,
because the zero of out_p - out_m drifts while the pair regenerates and the edge nearer
to the flip is still small when the other has saturated. The second transient decides
each cell again at leads 1 ps apart around that estimate, where both edges stay small
until late, and its figure is kept. An edge still within a tenth of its neighbour when the
neighbour saturates is balanced on the flip and is taken as the flip. A cell that does not
flip within its first row is moved by 20 ps and tried again, up to four transients in all.

The measurement fails, naming the cell, when the decisions do not read 0 and then 1 along
the leads, when the response falls with the lead, when no readout suits, or when a cell
has not flipped within 2 ps of its first estimate or within four transients.

Results
-------

All figures are schematic simulations at typ unless named. The latch bench now runs from
crossings/crossings.toml; the mismatch run of linearity keeps the rows of leads 5 ps
apart only. Times are wall-clock seconds
of one core on a machine whose 8 cores carried a load of 6 to 8.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - offset sigma, first-cut cell
     - 1.97 ps over 6 samples (96 offsets)
     - `signoff sim signoff/gunjit.toml latch --samples 30` at commit 1f6d47d, where the
       latch bench was listed, stopped after 6 samples for time
   * - worst offset, first-cut cell
     - 6.48 ps (mean 1.33 ps, worst from the mean 5.15 ps)
     - the same run
   * - time per sample
     - 222 to 314 s for two transients
     - the same run
   * - bisection of the same fixture
     - 678 s (13 transients)
     - sample 2, resized cell
   * - two-row offsets against bisection, first cut
     - mean -0.16 and +0.16 ps, spread 0.38 and 0.25 ps, worst 1.02 and 0.75 ps, sigma 17
       and 8 % low
     - samples 1 and 2
   * - two-row offsets against bisection, resized cell
     - mean +0.40 and +0.50 ps, spread 0.15 and 0.36 ps, worst 0.65 and 1.14 ps, sigma
       5 and 11 % low
     - samples 1 and 2
   * - slowest decision within 1 ps of the flip, first cut
     - 1.09 ns (nominal offset 1.45 ps)
     - signoff sim latch at slow_cold, no mismatch
   * - decision 0.07 ps from the flip, resized cell
     - 1.37 ns, growing by 110 to 150 ps an e-fold nearer the flip
     - slow_cold, one edge a cell at 16 leads around the flip

The bisection decides each cell at one lead a transient, after a warm-up edge at the same
lead and 10 ns apart, and takes 11 transients to reach 0.02 ps. The target of about one
core-minute a sample is not met.
