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
latch pair regenerates, and that side wins. The input gates send each line a pulse of
fixed length (about 1.6 ns at typ), so the comparator evaluates while its r tap is high
and is reset for the rest of the period.

The pair must decide within that pulse at slow_cold, where Vtn + Vtp leaves little
overdrive at 1.08 V and each drawn output carries about 15 fF of wiring. A pair that has
not decided when the pulse ends leaves the SR latch at its previous bit. The cross-coupled
nmos are 2u/0.3u, whose threshold there is 0.36 V against 0.45 V at 0.13 um (the kit's
reverse short-channel effect), and the cross-coupled pmos 2u/0.13u. In the macro a cell
near its flip then decides in 0.9 to 1.8 ns at slow_cold, where the first-cut pair
(0.6u/0.13u nmos, 1u/0.13u pmos) often had not decided after 2 ns.

Mismatch budget
---------------

A device's share of the time offset is its sigma Vth times the shift that one millivolt
at its gate gives the flip. The shift was measured at typ for one device at a time, with
a 5 mV gate offset in one cell of the first offset fixture (r from a slow stage, no tap
wire), against an unchanged cell of the same run. The table is of the first-cut cell. The
widened cross-coupled pair was not measured this way, and its share comes only with the
offset sigma of the mismatch run below.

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
the resized cell. The cell keeps its first-cut sizes, but for the cross-coupled pair, which
is widened for its decisions at slow_cold (above).

The 0.7 ps budget is out of reach of resizing. The two tap buffers alone give 0.8 ps at
the tap ramps that the lines deliver, and the comparator adds about 1.9 ps. Reaching the
budget needs a comparator that holds the input difference for the whole regeneration
(a preamplifier ahead of the latch pair), a clock separate from the in- input, or steeper
taps.

Against a fixed level
---------------------

A cell clocked by the ref tap alone was designed and simulated, and is not drawn. ref_b
drove only the tail, the output resets and an NMOS that shorted node_p and node_m in
reset, and the input pair (4/0.2 um, two fingers, on a 6 um tail) compared cut_b against
vref, a level shared by the sixteen cells from a PMOS source and an NMOS diode on the
latch rail (0.29 V at typ). The lines' dummy tap buffers carried a load equal to the pair.

The pair is steered fully to one side long before the cross-coupled pair engages, so the
comparison is a race between input_m, which runs from the tail's turn-on, and input_p,
which runs from cut_b's fall, and every device's mismatch counts over the 100 to 170 ps
that the race lasts. The shifts below come from a scratch fixture of single cells, each
with its c tap from a slow stage, its r tap from a fast stage and the drawn tap wire on
both, with vref set to 0.2 V by a source and a 5 mV source in series with one gate, each
flip bisected to 0.01 ps. That fixture is not kept in the repository.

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


At slow_cold the same fixture gave 3.0 ps in all. In a 30-sample run stopped after twelve
samples for time, the offset search found an offset sigma of 2.83 to 4.37 ps within a sample
(3.79 ps rms) in the eight that gave a figure, against about 2.5 ps for the first cut. The flip moved with
vref by 300 to 600 ps/V and lay at -19 ps at typ, -65 ps at slow_cold and -1.5 ps at
fast_hot, a spread of 6 LSB that the converter's zero cannot take up, and the array drew
27 uA more at 100 MHz. The cut tap's own complement in place of vref locked the
comparator between the rails near its flip. doc/failures.rst gives each attempt, in
section "Latch cell against a reference". The first-cut topology stays.

Budget
------

The DNL budget of 0.2 LSB sigma asks for an offset sigma of 1.0 ps and a stage-step sigma
of 1.4 ps. Over the 30 samples at typ the cell gives 2.76 ps (1.55 to 3.89 ps within a
sample), where the first cut with its narrower cross-coupled pair gave 2.52 ps, and the
stage pair 2.29 ps (run below), so DNL reaches 1.36 LSB. The offset
fixture with the drawn tap wire reads the two tap buffers' NMOS at 0.16 and 0.22 ps/mV
(0.8 and 1.1 ps at 5 mV), which already exceeds the cell's 1.0 ps, and the comparator adds
about 2 ps. Larger buffer gates load every stage of both lines, and steeper taps need more
line current, for which the supply row leaves no room (doc/lines.rst). We keep dnl open
with these figures.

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

gunjit/latch.py measures the offsets of all sixteen cells of one mismatch sample in one
ngspice run. Each tap is driven by a slow stage and loaded by the next stage and its
latch, with the stage fed from a 40 ps source behind 500 ohm. Every pulse is high for
2 ns, 4 ns apart. The stages run from a bias block of their own at code 4. After a warm-up
edge, which is thrown away, each cell is decided at five leads. At every edge the lead is
read at the latch pins, q gives the decision 1.5 ns after the r pin crossing, and
out_p - out_m is read every 10 ps
after the r pin crossing. The flip is the zero of the line through the two edges on
either side of it, at the latest readout where both still lie within a quarter of the
supply and on the side their decisions give.

The first row places the leads 5 ps apart around zero at the sources. With refinement,
each cell is decided again at leads 1 ps apart around its first figure, and the second
figure is kept. A cell that does not flip within its row is moved by the row's span and
tried again, and a cell whose flip lies between two rows gets a row across the gap. A cell
whose decisions are not monotonic, or whose responses
give no flip, is decided again at 1 ps steps around the two edges on either side of its
flip, and then at half that step. A cell still without a flip after five transients
fails the run, with its number, the corner, the sample and the last reason. The
linearity and model benches keep the first figure. A fixture with the r tap from a fast
stage and the drawn tap wire on both taps read the macro's transitions worse in the model
bench (doc/failures.rst), so the slow stage drives both taps.

Memory
------

A cell that has not decided when the tap pulse ends leaves its SR latch at the previous
bit, so the macro's memory shows near a flip when the comparator is slow. The decode bench
therefore steps its offsets upwards after two edges at zero lead, so that the latch at
each flip last decided 0, and downwards after an edge above the range, so that it last
decided 1 (README, Results). The latch_memory bench decides cell 16 at 100 MHz, its c tap
from slow stages and its r tap from fast stages, each with the tap wire, and the other
cells idle on the shared rail. Every pulse is high for 1.5 ns. The sequence is a warm-up
edge, a far positive lead, the lead after a 1, a far negative lead and the lead after a
0. Both leads are bisected at once from -120 to +80 ps at the sources, in 13 transients
after one that checks the bracket, so each flip is known to 0.024 ps. The figure is the
difference of the two source leads, since both edges pass through the same stages. q's
settling time is read from the r tap on the last three edges of each order.

Results
-------

All figures are schematic simulations of the cell at typ unless named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - offset sigma within a sample
     - 2.76 ps rms over the 30 samples (1.55 to 3.89 ps), every sample with a figure
     - the linearity row of the clean-clone run of commit 61de272
   * - stage-step sigma within a sample (slow minus fast stage delay, 15 steps)
     - 2.29 ps rms over the same 30 samples (1.48 to 2.96 ps)
     - the same run
   * - DNL and INL after trim
     - 0.54 to 1.36 LSB (18 samples above 0.8) and 0.36 to 1.09 LSB
     - the same run
   * - flip after a 1 and after a 0, typ
     - 3.09 and 3.20 ps at the pins, memory 0 ps (0.024 ps resolution)
     - the latch_memory row of the same run
   * - flip after a 1 and after a 0, slow_cold
     - 4.77 and 4.90 ps at the pins, memory 0.024 ps (one step of the bisection)
     - the same run
   * - q settled after the r tap, near the flip
     - 0.73 ns (typ), 1.30 ns (slow_cold)
     - the same run
   * - decode in the macro, offsets stepped up and down, extracted
     - 0.74 and 0.74 LSB at typ, 0.74 and 0.58 LSB at slow_cold, 0.54 and 0.54 LSB at
       fast_hot
     - the decode row of the same run
   * - decode in the macro with the first-cut pair, slow_cold, extracted
     - 0.99 LSB up, 1.13 LSB down, 1.15 LSB in a fixed shuffle
     - `signoff sim signoff/gunjit.toml decode --corner slow_cold` at commit 2a18575

The one-cell bench shows no memory at either corner, because a lone cell on the shared
rail decides well within the pulse there. In the macro at slow_cold the upper latches
still flip more readily against their previous bit (doc/failures.rst), by less than the
decode rows allow.
