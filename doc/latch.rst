Latch cell
==========

Each of the sixteen cells in gj_latches takes one cut tap (c) and one ref tap (r) and
holds q high when the cut edge arrived first. Both taps drive identical inverting
buffers. The buffered ref tap (ref_b) clocks a PMOS-input StrongARM and is also its
in- input, and the buffered cut tap (cut_b) is its in+ input. cut_b carries a dummy
load equal to the comparator's clock input (tail, both output resets and the
equalizer), so both lines see the same tap load. Two output inverters feed a NAND SR
latch, which holds the decision through precharge, and an output inverter drives q.
All cells share one local rail behind two stacked 3 um headers, and q is clamped to
vssa outside that rail in power-down.

While ref_b is high the comparator is in precharge: out_p and out_m are held at vssa
and node_p and node_m are shorted together. When r rises, ref_b falls and turns the
tail on. The input that fell first has passed more charge by the time the latch pair
regenerates, and that side wins.

Sizing
------

A device's share of the time offset is its sigma Vth times the shift that one millivolt
at its gate gives the flip. That shift was measured for every device group at typ, one
device at a time, with a 5 mV gate offset in one cell of the offset fixture. The table
gives the figures of the cell as drawn.

.. list-table::
   :header-rows: 1

   * - Group
     - Size (W/L, um)
     - sigma Vth (mV)
     - Shift (ps/mV)
     - Share (ps)
   * - tap buffer NMOS, two
     - 4/0.3
     - 3.6
     - 0.12
     - 0.43 each
   * - input pair
     - 2/0.2
     - 3.5
     - 0.15
     - 0.52 each
   * - cross-coupled PMOS
     - 1/0.13
     - 6.1
     - 0.15
     - 0.89 each
   * - cross-coupled NMOS
     - 0.6/0.13
     - 14.0
     - 0.021
     - 0.29 each
   * - output resets
     - 0.3/0.13
     - 19.7
     - 0.017
     - 0.34 each
   * - tap buffer PMOS, tail, equalizer, output inverters
     - 
     - 
     - below 0.01
     - below 0.1
   * - total (root sum of squares)
     - 
     - 
     - 
     - 1.71

The input pair turns about 6.6 mV into 1 ps (0.15 ps/mV), and the tap ramp at the
buffer threshold gives about 8.3 mV/ps. The kit's length mismatch (about 2 nm) is not
in the table.

The shares barely move with size, because every device's mismatch current acts from
the tail's turn-on until the pair locks, about 100 ps later, while the lead only adds a
charge of its on-current times the lead. A device's share is therefore its sigma Vth
times gm/I times that time. A wider device has a lower sigma Vth but runs at a higher
gm/I, and a longer one slows the lock. Every such change was measured and none gained
more than about 10 %. What did help:

- a tail three times wider (6 um), so the pair locks sooner;
- a weak buffer PMOS (0.6 um), so the buffered edges fall early and fast, which also
  takes load off the tap;
- an equalizer across node_p and node_m in precharge, which clears the last decision. A
  trial with longer devices and no equalizer decided against its previous decision at
  leads of several ps with edges 1.6 ns apart. In the trials with longer devices the
  equalizer also lowered the input pair's share by 40 %, and in the cell as drawn its
  gain is within the spread of the runs.

The 0.7 ps budget is not reached. The two tap buffers alone give 0.61 ps at the tap
ramps that the lines deliver, and the comparator adds about 1.5 ps. Reaching the budget
needs a cell that compares the edges before a regenerative stage, or steeper taps.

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
until late, and its figure is kept. A cell that does not flip within its first row is
moved by 20 ps and tried again, up to four transients in all.

The measurement fails, naming the cell, when the decisions do not read 0 and then 1 along
the leads, when the response falls with the lead, when no readout suits, or when a cell
has not flipped within 2 ps of its first estimate or within four transients.

Results
-------

RESULTS
