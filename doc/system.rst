System run
==========

The wake bench runs the acquisition sequencer (rtl/gj_sequencer.sv) against the
transistor macro in the same transient. The sequencer runs in Icarus inside ngspice's
d_cosim, wrapped by benches/system.sv, which holds wait_cycles at 15 (150 ns at 100 MHz,
the specification's wake limit) and capture_cycles at 4. Its clock is the ref pin through
an adc_bridge with thresholds at 30 % and 70 % of vdd. Its pd leaves through a dac_bridge
with 50 ps edges and reaches the macro's pd pin through the fixture's 500 ohm. Each q
reaches the logic through an adc_bridge and keeps its flip-flop load. The bridges stand
only between the macro's pins and the logic.

The bench raises start at 10 ns, between the first two clock edges, so the sequencer
releases pd just after the fourth edge (35 ns). The lead alternates between 15.1 and
16.9 LSB up to the captures and is 9.5 LSB (code 8) for the four captured cycles. The
wake-up time runs from pd crossing vdd/2 at the pin, falling, to the first code from
which every later code decodes within 1 LSB. After done the wrapper walks count_sel and
writes the sixteen counts, which must be 4 for q0 to q7 and 0 above. The bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - system_count_errors
     - stages whose count differs from the expected one (row system)
   * - system_release_ns
     - pd at vdd/2 at the pin, falling
   * - system_power_down_ns
     - last capture edge at the source to pd at vdd/2 at the pin, rising
   * - system_code_after_done
     - code of the q outputs at the end of the run, which must read 0

A count that is missing or unknown, a done or a release away from its edge, and a pd that
is not high from done to the end of the run stop the bench with an error. Points to note:

- d_cosim drives its outputs low until the logic first changes them, so the wrapper sends
  pd inverted and the deck inverts it back. The operating point is then taken in
  power-down, as in every other bench.
- rst_n is high at the operating point and pulses low at 0.2 ns, because Icarus misses a
  reset that is already asserted when the co-simulation starts.
- An adc_bridge reads x between its thresholds, and Icarus counts both 0 to x and x to 1 as
  rising edges. The wrapper's clock therefore keeps its last level while the bridge reads x.
- ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an XSPICE device.
  The bench sets xtrtol=7, so that its steps match every other bench, and fails unless the
  log says so.
- The bridges' delays are 10 ps and d_cosim's output delay is 0.2 ns (a flip-flop's clock
  to output), against XSPICE's default of 1 ns. An ngspice process can run its Icarus
  simulation once, so the system run is a single transient.

tests/test_system.py runs the same wrapper, bridges and schedule with ideal sources on the
ref and q pins in under a second. ``signoff sim`` gave wake_ns = 79.4, 109.5 and 99.4 ns
(typ, slow_cold, fast_hot), releases at 35.55 to 35.60 ns, system_count_errors = 0 and
system_code_after_done = 0 at all three. The earlier bench released pd from a source at
20 ns, 5 ns ahead of a clock edge, and gave 75, 95 and 115 ns. At fast_hot the last code
outside 1 LSB (14 at 16.9 LSB, captured at 125 ns) sits at the same time in both benches,
although the release moved by 15.6 ns.
