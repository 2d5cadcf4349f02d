Latch cell
==========

Each of the sixteen cells in gj_latches takes one cut tap (c) and one ref tap (r) and
holds q high when the cut edge arrived first. Both taps drive identical inverting
buffers, so both lines see the same tap load. The buffered ref tap (ref_b) drives only
the tail and the resets of a PMOS-input StrongARM. The input pair compares the buffered
cut tap (cut_b) against vref, a level shared by the sixteen cells. Two output inverters
feed a NAND SR latch, which holds the decision from one evaluation to the next, and an
output inverter drives q. All cells share one local rail behind two stacked 3 um
headers, and q is clamped to vssa outside that rail in power-down.

While ref_b is high, out_p and out_m are held at vssa and an NMOS shorts the inner nodes
node_p and node_m, which clears the previous decision from them. When r rises, ref_b
falls and turns the tail on. Until cut_b falls through vref the tail current flows
through input_m, and after that through input_p, so the lead sets which inner node is
ahead when the cross-coupled pair engages.

vref comes from a 0.15u/4u PMOS source and a 2u/1u NMOS diode on the latch rail, with a
10u/10u PMOS capacitor to the rail. It is about 0.29 V at typ (0.36 V at slow_cold, 0.22 V
at fast_hot) and draws about 1 uA. The rail is switched off and clamped in power-down, so
the reference draws nothing there. The lines' dummy tap buffers (gj_slow_dummy_buffer and
gj_fast_dummy_buffer) have the tap buffers' input devices and an output load equal to the
input pair.

The cell does not meet its budget. The pair is steered fully to one side long before the
cross-coupled pair engages, so the comparison is a race between input_m, which runs from
the tail's turn-on, and input_p, which runs from cut_b's fall. The flip therefore depends
on the strength of every device over the 100 to 170 ps that the race lasts, and not on
a small input difference. It also lies far from zero and moves with the corner. The
attempts are listed in Design failures, section "Latch cell against a reference".

Mismatch budget
---------------

A device's share of the time offset is its sigma Vth times the shift that one millivolt
at its gate gives the flip. The shifts were measured at typ with a scratch fixture of
single cells, each with its c tap from a slow stage, its r tap from a fast stage and the
drawn tap wire on both, with vref set to 0.2 V by a source and a 5 mV source in series
with one gate. Each flip was bisected to 0.01 ps against an unchanged cell of the same
run. The fixture is not kept in the repository.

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
     - 0.16, 0.22
     - 0.82, 1.09
   * - input pair (input_m, input_p)
     - 4/0.2
     - 2.5
     - 0.39, 0.31
     - 0.95, 0.77
   * - cross-coupled PMOS
     - 1/0.13
     - 6.1
     - 0.43
     - 2.6 each
   * - cross-coupled NMOS
     - 0.6/0.13
     - 14.0
     - 0.056
     - 0.78 each
   * - total (root sum of squares)
     -
     -
     -
     - 4.3

At slow_cold the same fixture gave 0.39 and 0.20 ps/mV for the pair, 0.23 ps/mV for the
cross-coupled PMOS, 0.015 ps/mV for the cross-coupled NMOS and 0.24 and 0.30 ps/mV for the
tap buffers, 3.0 ps in all. The reference itself is common to all cells, so its own
mismatch moves every threshold together and adds nothing to DNL.

The tap buffers' NMOS alone give 1.4 ps at typ with the drawn tap wire, against the
0.5 ps each that the first fixture gave without it. A larger buffer gate would lower their
share but load every stage of both lines, and the comparator's share makes that moot for
this cell.

Memory
------

The latch_memory bench decides cell 16 at 100 MHz, its c tap from slow stages and its r
tap from fast stages, each with the tap wire, and the other cells idle on the shared
rail. Every pulse is high for 1.5 ns. The sequence is a warm-up edge, a far positive lead,
the lead after a 1, a far negative lead and the lead after a 0. Both leads are bisected
at once from -120 to +80 ps at the sources, in 13 transients after one that checks the
bracket, so each flip is known to 0.024 ps. The figure is the difference of the two
source leads, since both edges pass through the same stages. q's settling time is read
from the r tap on the last three edges of each order.

Noise
-----

The noise bench estimates the cell's jitter from .noise, because ngspice has no periodic
noise analysis. The tap buffers are treated like the line stages, with the output noise
at the threshold divided by the slope of a real edge at cut_b and ref_b. For the
comparator we take the input pair's input-referred noise density with the tail on, cut_b
held at vref by a follower of the reference, and both drains held at their level in the
middle of the integration window, read at the window's noise bandwidth 1/(2T). The
follower lets the reference's own noise reach input_m as it does in the core. The window
T opens when ref_b falls through half the supply and closes when the outputs' common mode
has risen by a tenth of the supply, both taken from a transient of the cell with its taps
aligned. The rms noise voltage is divided by the mean slew of cut_b over the window.
At typ the window is 59 ps, cut_b falls 0.37 V within it, and the comparator gives
0.128 ps (0.108 ps for the first cut). The reference's low-frequency noise moves every
threshold together, which a spot density does not capture, so it is left out.

Offset measurement
------------------

gunjit/latch.py measures the offsets of all sixteen cells of one mismatch sample in one
ngspice run. Each c tap is driven by a slow stage and each r tap by a fast stage, both
loaded by the next stage, the latch and the 13.7 fF tap wire, with the stage fed from a
40 ps source behind 500 ohm. Every pulse is high for 1.5 ns, 4 ns apart. The stages run
from a bias block of their own at code 4. After a warm-up edge, which is thrown away,
each cell is decided at five leads. At every edge the lead is read at the latch pins, q
gives the decision 2.8 ns after the r pin crossing, and out_p - out_m is read every 10 ps
after the r pin crossing. The flip is the zero of the line through the two edges on
either side of it, at the latest readout where both still lie within a quarter of the
supply and on the side their decisions give.

The first row places the leads 6 ps apart around zero at the sources. With refinement,
each cell is decided again at leads 1 ps apart around its first figure, and the second
figure is kept. A cell that does not flip within its row is moved by the row's span and
tried again, and a cell whose flip lies between two rows gets a row across the gap. A cell
whose decisions are not monotonic, or whose responses
give no flip, is decided again at 1 ps steps around the two edges on either side of its
flip, and then at half that step. A cell still without a flip after five transients
fails the run, with its number, the corner, the sample and the last reason. The
linearity and model benches keep the first figure.

Results
-------

All figures are schematic simulations. Times are wall-clock seconds of one core on a
machine whose 8 cores carried a load of about 5.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - offset sigma within a sample
     - 2.83 to 4.37 ps (3.79 ps rms) over the 8 of 12 samples that gave a figure, mean
       offset -8.8 ps, DNL 0.69 to 1.77 LSB, INL 0.56 to 0.97 LSB
     - `signoff sim signoff/gunjit.toml linearity --corner typ --samples 30 --schematic -j 2`
       at commit 8a6fdc8, stopped after twelve samples for time
   * - samples without a figure
     - 5, 7, 9 and 11, each on a cell whose decisions at leads 1 ps apart were not
       monotonic
     - the same run
   * - offset search per sample
     - 35 to 44 s for one transient, 85 s for two (sample 1)
     - the same run
   * - sampler jitter
     - 0.665 ps (comparator 0.128 ps, tap buffers 0.044 ps)
     - `signoff sim signoff/gunjit.toml noise --corner typ` at commit 8a6fdc8, 40 s
   * - supply current of gj_latches alone, 100 MHz
     - 117.7 uA, against 90.4 uA for the first cut (+27 uA)
     - a scratch deck of the array with 150 ps tap ramps high for 1.5 ns and leads of -70
       to +80 ps, typ, at commit 8a6fdc8 and with the first cut's file of commit 6086e6a
   * - flip after a 1 and after a 0, typ
     - -18.90 and -18.84 ps at the pins, memory below the 0.024 ps resolution
     - `signoff sim signoff/gunjit.toml latch_memory --corner typ --schematic` at commit
       8a6fdc8, 291 s
   * - flip after a 1 and after a 0, slow_cold
     - -65.13 and -65.07 ps at the pins, memory 0.024 ps (one step of the bisection)
     - the same at slow_cold, 307 s
   * - flip after a 1 and after a 0, typ, 4 ns period (2.5 ns of reset)
     - -16.99 and -16.96 ps at the pins, memory 0.012 ps
     - the bench at commit 200b10d, 329 s
   * - flip after a 1 and after a 0, slow_cold, 4 ns period
     - -60.88 and -60.63 ps, memory 0.23 ps
     - the same at slow_cold, 358 s
   * - flip after a 1 and after a 0, slow_cold, 10 ns period
     - -65.31 and -65.22 ps, memory 0.073 ps (0.012 ps resolution)
     - the bench's first version (60 ps far leads, a wider bracket), not committed, on the
       cell of commit 2f1ba0a, from a scratch configuration
   * - flip after a 1 and after a 0, fast_hot, 10 ns period
     - -1.52 and -1.57 ps, memory 0.046 ps
     - the same at fast_hot
   * - q settled after the r tap, near the flip
     - 0.54 to 0.57 ns (typ), 1.59 to 1.99 ns (slow_cold), 0.42 ns (fast_hot)
     - the runs above

Not run: the linearity run to its thirtieth sample, latch_memory at fast_hot on the last
commit, the model bench (whose offsets come from the same fixture at every corner), and
the macro's decode, power and leak rows on a core with this cell, which is not drawn.
