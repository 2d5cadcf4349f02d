Acquisition sequencer
=====================

gj_sequencer (rtl/gj_sequencer.sv) runs one acquisition of the macro. It runs on the
reference clock, the same clock that drives the macro's ref pin, so the captures are
synchronous by construction. On a rising edge of start it clears its sixteen counters,
releases pd, waits while the bias settles, then adds q[i] into counter i on each of
capture_cycles rising edges. It then powers the macro down and raises done.

The q of the evaluation begun at one ref edge has settled 8.04 ns after that edge at
slow_cold and holds until 0.82 ns after the next one at fast_hot. We take q on the next
rising edge of clk into a register and add it into the counters one cycle later. The
counters are 15 bits wide and saturate at 32767, so a run of 16384 captures always fits.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 6 6 72

   * - Port
     - Dir
     - Width
     - Function
   * - clk
     - in
     - 1
     - reference clock, 100 MHz, the clock of the macro's ref pin
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - start
     - in
     - 1
     - a run begins at its rising edge, synchronised by two flip-flops
   * - wait_cycles
     - in
     - 8
     - clock cycles from the release of pd to the first counted evaluation (24)
   * - capture_cycles
     - in
     - 15
     - captures in a run (16384), 0 gives 32768
   * - q
     - in
     - 16
     - thermometer code from gj_tdc
   * - count_sel
     - in
     - 4
     - stage whose count is read
   * - pd
     - out
     - 1
     - power-down of gj_tdc, high at reset and when idle
   * - busy
     - out
     - 1
     - high from the release of pd until the last count is in
   * - done
     - out
     - 1
     - high from the end of a run until the next start or reset
   * - count
     - out
     - 15
     - count of stage count_sel, stable while done

wait_cycles and capture_cycles are taken when the run starts, and changes during a run have
no effect. count follows count_sel combinationally.

One acquisition
---------------

Edges are counted from R, the rising clk edge at which pd falls. R is the third rising edge
after start rises (two synchroniser stages, then the edge that acts). W is wait_cycles and
N is capture_cycles.

::

    clk edge   R-2   R-1   R     R+1 .. R+W   R+W+1  ..  R+W+N   R+W+N+1
    start    _/"""""""""""""""""\_____________________________________________
    pd       """""""""""""""""""\__________________________________/""""""""""
    busy     ___________________/""""""""""""""""""""""""""""""""""""""""\____
    done     """" last run """""\_________________________________________/""""
    macro       powered down    |  waking   | evaluations R+W .. R+W+N-1 | off
    q taken                                 | R+W+1 ...... R+W+N |
    counters    held            cleared       +q on R+W+2 .. R+W+N+1   held

- The first counted evaluation begins at edge R+W, W cycles (240 ns at the default 24)
  after pd falls, which covers the 150 ns wake-up limit with margin.
- pd rises just after edge R+W+N, where the last q is taken, and done rises one edge later
  with every count final. A run takes W + N + 1 cycles from R.

Special cases
-------------

- wait_cycles = 0 counts the evaluation begun at R itself, while the macro still wakes, so
  its counts are of no use. It is allowed for tests.
- capture_cycles = 0 runs 32768 captures. A stage that sees cut first on every cycle then
  reads 32767, the saturated value.
- A rising edge of start while busy is ignored, and so is a start that stays high through
  done. A new run needs start to fall and rise again.
- rst_n clears every register at once, with or without the clock, and leaves pd high, busy
  and done low and every count at 0. The synchroniser resets high, so a start that is held
  high through reset starts nothing.

Verification
------------

benches/sequencer/gj_tdc_model.sv stands in for the macro's pins. It evaluates on every
rising ref edge a lead drawn from a seeded Gaussian (xorshift, 12-sample sum), drives
q[i] = 1 for a lead above (i + 2) LSB, and keeps a record of the settled q of every edge.
q is all 0 while pd is high, and random for 150 ns after pd falls. Between 0.82 ns and
8.04 ns after an edge q shows two random words, so a sequencer that samples at the falling
edge or one cycle early reads wrong codes.

The Verilator bench (benches/sequencer/sequencer_tb.sv, seed 7, random reset values)
checks pd, busy and done after every edge of a run and reads all sixteen counts against the
model's record of the capture window. It covers a short run, 16384 captures, waits of 0,
1, 15, 24 and 255, a single capture, start while busy with the run inputs changed, a second
run, 32768 captures with the lower stages saturated, and reset during the captures and
during the wait. It made 152,083 checks with no failure. The Icarus test
(benches/sequencer/reset_tb.sv) tests each output on its own with $isunknown after reset
with the clock stopped, after reset in the middle of the captures and of the wait, and at
every count_sel.

We tried the bench by hand on single changes to the RTL. It failed each of a stuck or dead
counter enable, sampling q on the falling edge, a wait one cycle short, one synchroniser
stage, counters not cleared, a reversed count_sel, pd raised one edge late, a run one
capture short, no saturation, a start taken by level and a synchroniser that resets low.
The reset test failed done without reset and a synchronous reset. The planted fault
(tests/faults/counter_enable.patch) gives 217 failures.

Flow
----

flow/run.py runs the stock ORFS flow on sg13g2_stdcell with both library corners, then
times the routed netlist in one OpenSTA session a corner with a 5 % derate and propagated
clocks. The kit's max and min extraction rules put wire capacitance up to about 20 %
above and below nominal, so the flow's SPEF is scaled by 1.2 at the slow corner and by 0.8
at the fast corner.

The constraints give q an input delay of 8.04 ns (max) and 0.82 ns (min) against clk. The
controls come from registers of the microcontroller on clk, with 3.0 ns (max) and 0.5 ns
(min) of input delay, and the status outputs go to such registers with 3.0 ns (max) and
-0.2 ns (min) of output delay. Inputs are driven by sg13g2_buf_2 and outputs see 10 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow (1.08 V, 125 C)
     - fast (1.32 V, -40 C)
   * - Worst setup slack
     - 1.403 ns (count_sel to count)
     - 2.041 ns
   * - Worst hold slack
     - 0.106 ns
     - 0.121 ns
   * - q setup and hold slack
     - 2.102 ns, 0.327 ns
     - 2.041 ns, 0.595 ns

The routed block has 2115 cells besides the fill (36,812 um2) in a die of 373.6 by 373.6 um at 30 %
utilisation, with no routing DRC error and no antenna violation. The flow took 5.5 minutes
on one core, most of it in detailed routing.
