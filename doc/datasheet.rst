gunjit datasheet
================

gunjit measures the jitter of a clock on an SG13G2 microcontroller. The clock under test
(cut) and a clean reference clock (ref) each run down a line of 18 current-starved stages.
The cut line is slower by one LSB of about 10 ps a stage, so the ref edge gains one LSB on
the cut edge at every stage. A StrongARM latch at each of 16 taps records which edge came
first, and the number of ones is a thermometer code of the lead of cut over ref. The
acquisition sequencer counts, for every stage, how many of N cycles saw cut first. The
sixteen counts are the jitter CDF, from which firmware recovers the rms jitter. A trimmed
bias generator sets both lines from a reference current and powers the macro down between
measurements.

::

      trim[2:0]  pd   iref
          |       |     |
      +---v-------v-----v---+   vbn_s vbp_s rail_s
      |       gj_bias       |-------------------------+
      +---------------------+   vbn_f vbp_f rail_f    |
                                                      |
      cut --[gate]--> slow line  S0 S1 ... S16 S17    |
                                    |        |        |
                                 16 latch cells -----> q0..q15 --> gj_sequencer --> counts
                                    |        |                        (clk = ref)
      ref --[gate]--> fast line  S0 S1 ... S16 S17

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 8 76

   * - Pin
     - Dir
     - Function
   * - cut
     - in
     - clock under test, vdda levels; its rising edges are measured
   * - ref
     - in
     - reference clock, vdda levels, 100 MHz; also the sequencer's clock
   * - iref
     - in
     - reference current, 20 uA sunk from a PMOS source on vdda; the pin is pulled towards
       vdda in power-down, so the source stops
   * - pd
     - in
     - power-down, active high, vdda levels
   * - trim0 to trim2
     - in
     - static trim code of the LSB, 0 to 7; written before pd is released
   * - q0 to q15
     - out
     - thermometer code, q(i - 1) = 1 when cut leads ref by more than (i + 1) LSB; low
       in power-down
   * - vdda, vssa
     - supply
     - 1.08 to 1.32 V, -40 to 85 C

Transfer
--------

Latch i (1 to 16) reads 1 when cut leads ref at the pins by more than T_i = (i + 1) LSB,
because the lead-in stage S0 takes one LSB. Code k, the number of ones, stands for a lead
of (k + 3/2) LSB, so the converter decodes leads of 1 to 18 LSB, and reads 0 below 1 LSB,
and 16 from 18 LSB up to a lead of about the input pulse (Operating range). A longer lead
reads 0, as a lag does. A bubble is counted where it lies. Firmware places the mean cut
edge near 9.5 LSB with a coarse delay outside the macro, so a jitter of 20 ps rms spans
the range at about 4 sigma each side.

The q of a cycle is read on the next rising edge of ref at the pin. In the decode runs of
the clean-clone run of commit 61de272, every q had settled 6.60 ns after its own ref edge
at slow_cold, and none moved with the next evaluation until 0.96 ns after the next edge at fast_hot. The
sequencer's flow constrains q at 8.04 and 0.82 ns, which hold both figures.

Each trim code adds current to the fast line and moves the LSB by 0.9 to 1.1 ps. The best
code is 3 at typ and fast_hot and 2 at slow_cold, so one code is left to spare at each end
of the range. The trim is static and must not change while the lines run.

Acquisition
-----------

gj_sequencer (rtl/gj_sequencer.sv) runs on the reference clock. On a rising edge of start
it clears its sixteen counters, releases pd, waits wait_cycles cycles while the bias
settles, then adds q[i] into counter i on each of capture_cycles rising edges. It then
raises pd and done. The counters are 15 bits wide and saturate, so 16384 captures always
fit. The sequencer's note (doc/sequencer.rst) gives its ports, special cases and benches.

.. list-table::
   :header-rows: 1
   :widths: 18 6 6 70

   * - Port
     - Dir
     - Width
     - Function
   * - clk, rst_n
     - in
     - 1
     - reference clock (the ref pin's clock), asynchronous reset active low
   * - start
     - in
     - 1
     - a run begins at its rising edge (two-flop synchroniser); ignored while busy
   * - wait_cycles
     - in
     - 8
     - cycles from the release of pd to the first counted evaluation (24)
   * - capture_cycles
     - in
     - 15
     - captures in a run (16384); 0 gives 32768
   * - q, count_sel
     - in
     - 16, 4
     - thermometer code from the macro, stage whose count is read
   * - pd, busy, done
     - out
     - 1
     - power-down of the macro (high at reset and when idle), run in progress, run finished
   * - count
     - out
     - 15
     - count of stage count_sel, stable while done

R is the rising clk edge at which pd falls, the third after start rises. W is wait_cycles
and N is capture_cycles.

::

    clk edge   R-2   R-1   R     R+1 .. R+W   R+W+1  ..  R+W+N   R+W+N+1
    start    _/"""""""""""""""""\_____________________________________________
    pd       """""""""""""""""""\__________________________________/""""""""""
    busy     ___________________/""""""""""""""""""""""""""""""""""""""""\____
    done     """" last run """""\_________________________________________/""""
    macro       powered down    |  waking   | evaluations R+W .. R+W+N-1 | off
    q taken                                 | R+W+1 ...... R+W+N |

Firmware runs a measurement as follows:

- Write the trim code found at test, with pd high.
- Write wait_cycles and capture_cycles, then raise start.
- Wait for done, and read the sixteen counts through count_sel.
- Recover the rms and the mean from the counts, N and the LSB with gunjit.model.recover.

The default wait of 24 cycles (240 ns at 100 MHz) covers the 150 ns wake-up limit with
margin. A wait of 15 cycles meets it exactly, and the system run below uses 15.

The rms recovery fits a Gaussian CDF to the sixteen shares count_i / N at uniform
thresholds (i + 1) LSB, weighting each stage by its binomial information (a probit fit).
Firmware never sees the true thresholds, so per-stage errors show in the result. At 10 ps
LSB the method stays within 0.3 % from 5 to 40 ps rms on an ideal converter, where the
moments of the code histogram with Sheppard's correction were 1.7 % off at 5 ps and 4 %
low at 40 ps. On the model of the macro at typ (doc/model_rms_sweep.png, ten seeds a
point) the mean recovered rms reads 1.3 % low at 20 ps and at most 2.4 % low (at 10 ps),
and comes within 1.1 % from 22.5 ps up, because the macro's thresholds at typ are not
uniform.

Electrical characteristics
--------------------------

Every figure comes from one clean-clone CI run (``bash .ci/run`` in a fresh clone) of
commit fd2eaad on 2026-12-23, which ran ``signoff run`` on signoff/gunjit.toml and
signoff/gj_core.toml in 74.3 minutes. The source column says what was simulated:

- extracted: the macro with gj_core as extracted from the drawn layout (Magic's netlist,
  parallel fingers merged), the bias generator and the input gates as schematics, 40 ps
  edges through 500 ohm, iref from a PMOS source on vdda, each q loaded by a flip-flop
  input;
- schematic: a fixture of the blocks' schematics with estimated wire loads;
- model: gunjit/model.py on block figures of the same corner, held against the extracted
  macro;
- logic and flow: the sequencer's RTL in Verilator and Icarus, and its routed netlist in
  OpenSTA.

Corners are typ (tt, 1.2 V, 25 C), slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff,
1.32 V, 85 C).

.. list-table::
   :header-rows: 1
   :widths: 20 12 11 11 11 15 20

   * - Row
     - Limit
     - typ
     - slow_cold
     - fast_hot
     - Margin at worst
     - Source
   * - LSB at the best trim code (code)
     - 8 to 12 ps
     - 9.95 ps (3)
     - 9.54 ps (2)
     - 10.34 ps (3)
     - 1.54 ps
     - extracted; gj_core alone gives the same
   * - Decoding error of stepped offsets, 1.5 to 17.5 LSB, 50 % high, offsets taken in
       either order (stepped up after zero lead, and down after a lead above the range),
       and leads 0.03 LSB apart just below 15.5 and 16.5 LSB after lower leads
     - 1 LSB
     - 0.63 LSB
     - 0.74 LSB
     - 0.91 LSB (leads just below 15.5 and 16.5 LSB read one code low)
     - 0.09 LSB
     - extracted
   * - Decoding error, each pin at 35 % and 65 % high against the other at 50 %, three
       codes a case from the bottom to the top of the range
     - 1 LSB
     - 0.07 LSB
     - 0.19 LSB
     - 0.05 LSB
     - 0.81 LSB
     - extracted
   * - Wake-up, pd release to the first code within 1 LSB
     - 150 ns
     - 79.4 ns
     - 99.4 ns
     - 119.4 ns
     - 30.6 ns
     - extracted, pd from the sequencer
   * - Sequencer counts at 9.5 LSB against the expected ones
     - 0 errors
     - 0
     - 0
     - 0
     -
     - extracted and logic through d_cosim
   * - Analog-supply current in power-down
     - 200 nA
     -
     -
     - 178.4 nA
     - 21.6 nA
     - extracted
   * - Analog-supply current at 100 MHz
     - 0.6 mA
     - 0.571 mA
     -
     -
     - 0.029 mA
     - extracted
   * - Largest DNL after trim, 30 mismatch samples
     - 0.8 LSB
     - 0.31 to 1.64 LSB
     -
     -
     - unmet, 22 of 30 samples above 0.8 LSB
     - schematic
   * - Largest best-fit INL after trim, 30 mismatch samples
     - 1.5 LSB (1 LSB stretch)
     - 0.39 to 1.16 LSB
     -
     -
     - 0.34 LSB (stretch missed by sample 23)
     - schematic
   * - Model's rms error on a 20 ps rms input
     - 10 %
     - 1.70 %
     - 0.43 %
     - 2.03 %
     - 7.97 %
     - model
   * - Model's LSB against the macro's
     - 1 ps
     - 0.09 ps
     - 0.09 ps
     - 0.17 ps
     - 0.83 ps
     - model and extracted
   * - Sampler-referred jitter (stretch, estimate from .noise)
     - 2 ps rms
     - 0.65 ps
     - 0.32 ps
     - 1.00 ps
     - 1.00 ps
     - schematic
   * - Bias headroom, smallest Vds - Vdsat at code 7
     - 0.05 V
     - 0.074 V
     - 0.052 V
     - 0.056 V
     - 2 mV
     - schematic
   * - Fast-to-slow current ratio against 44/32 at code 7
     - 4.6 %
     - 1.91 %
     - 2.21 %
     - 1.58 %
     - 2.4 %
     - schematic
   * - Shift of a latch cell's flip with its previous decision
     - 0.1 ps
     - 0 ps
     - 0 ps
     -
     - 0.1 ps
     - schematic
   * - Best trim code, one to spare at each end
     - 1 to 6
     - 3
     - 2
     - 3
     - one code
     - extracted
   * - Sequencer bench failures, reset test unknown outputs
     - 0, 0
     - 0, 0
     -
     -
     -
     - logic
   * - Sequencer setup and hold slack, 5 % derate
     - 0 ns
     - slow: 1.403 ns, 0.106 ns
     -
     - fast: 2.041 ns, 0.121 ns
     - 0.106 ns
     - flow (slow 1.08 V 125 C, fast 1.32 V -40 C)
   * - Sequencer routing, DRC and antenna violations
     - 0
     - 0
     -
     -
     -
     - flow

In the same run the power-down current splits into the bias (70.3 nA), the core (91.1 nA),
the input gates (15.6 nA) and the reference source (1.4 nA). The model recovered 19.66,
19.91 and 20.41 ps at typ, slow_cold and fast_hot, with the macro's first and last
transitions at 18.7 and 167.9 ps, 17.0 and 162.4 ps, and 22.3 and 179.6 ps. Over the 30
mismatch samples the latch offset sigma within a sample is 2.96 ps rms and the stage-step
sigma 2.07 ps rms (pooled). The sampler-jitter estimate
sums one stage of each line (0.117 and 0.101 ps at typ) over the 17 stages of the path to
the last latch, both tap buffers of the latch cell and its comparator's input-referred
noise over its integration window.

The four planted faults were caught in the same run: the fast branch's base leg left out
(bias_ratio 12.1 to 12.3 %), the rising-path starver of slow stage 8 at half width
(model_rms 27.7 to 39.6 %), a tap wire of the array left open (gj_core's LVS), and the
sequencer's counter enable stuck (217 failures of the sequencer bench).

The drawn core (gj_core, both lines and the sixteen latch cells) measures 462.1 by
62.0 um, 28,640 um2. The bias generator and the input gates are not drawn.

Operating range
---------------

Each input gate turns the rising edge of its pin into a pulse of fixed length (about
1.6 ns at typ, 1.9 ns at slow_cold and 1.45 ns at fast_hot), so the lines carry the same
edge pair whatever the pins' high times, and a pin's falling edge does not reach the
lines. A pin must stay high for at least the pulse, or the pulse ends with it, and low for
about 0.4 ns, for the gate to reset. The pulse widens along the slow_cold lines and leaves
tap 16 about 7.5 ns after the pin edge there (5.2 ns at typ, 4.1 ns at fast_hot), so the
highest clock is set where the pulse has left the lines before the next edge enters.

The decode bench runs both clocks at 100 MHz over the whole range, with both pins at 50 %
(offsets stepped up and stepped down) and with each pin at 35 % and at 65 % against the
other at 50 %, at every corner. The clock sweep (``make clocking``, outside CI, commit
83d4e96) adds offsets of 2.5, 9.5, 16.5, 9.5 and 2.5 LSB in that order at faster clocks and
at other high times, so that the bottom and the middle of the range are decided after a
lower and after a higher code.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - typ
     - slow_cold
     - fast_hot
   * - Highest clock, both pins at 50 %
     - 150 MHz (200 MHz decoded)
     - 110 MHz (150 MHz decoded, 200 MHz failed)
     - 200 MHz, the fastest run
   * - High time of either pin at 100 MHz, the other at 50 %
     - 15 % to 90 %
     - 35 % to 90 % (15 % failed)
     - 15 % to 90 %
   * - Lead of cut over ref
     - 1 to 18 LSB
     - 1 to 18 LSB
     - 1 to 18 LSB

The sweep ran on commit 83d4e96, before the line rails were decoupled and the lead-in
raised, and has not been run on the present circuit. There every case decoded within
0.81 LSB at typ and within 0.19 LSB at fast_hot. At slow_cold 2.5 and 9.5 LSB decoded
within 0.001 LSB in both directions up to 150 MHz and at 90 % high, while 16.5 LSB read
code 16 (1.001 LSB) at 110 and 125 MHz and at 90 % high, as leads just below 16.5 LSB did
at 100 MHz on that circuit. On the present circuit the decode's leads 0.03 LSB apart just
below 15.5 and 16.5 LSB read the right codes at typ and slow_cold (0.15 LSB at worst).
At fast_hot leads of 15.35 to 15.41 and 16.35 to 16.38 LSB read one code low (0.91 LSB),
because the taps from 11 up sit 0.35 to 0.50 LSB above (i + 1) LSB there. The stated
clocks are those at which the pulse has left the lines before the next edge enters.

Plots
-----

Each plot is made by a make target from the run above, and the CSV beside it names its
input folder and the commit that made it (fd2eaad).

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Plot
     - Target
     - Shows
   * - doc/datasheet_transfer.png
     - datasheet-plots
     - code against lead at each corner, both pins at 50 % and each pin at 35 % and 65 %
   * - doc/datasheet_linearity.png
     - datasheet-plots
     - DNL and best-fit INL of the 30 mismatch samples
   * - doc/model_mismatch.png
     - model-mismatch
     - largest DNL and INL of 1000 converters drawn by the model from the spread within
       those samples (step sigma 2.07 ps, latch offset sigma 2.96 ps): 31 % meet 0.8 LSB
       of DNL and every one meets 1.5 LSB of INL
   * - doc/datasheet_wake.png
     - datasheet-plots
     - decoding error of each capture after the sequencer releases pd
   * - doc/datasheet_leak.png
     - datasheet-plots
     - power-down current by block at fast_hot
   * - doc/model_cdf.png
     - model-cdf
     - the model's CDF at typ for 20 ps rms, with the fitted Gaussian and the recovered rms
   * - doc/model_rms_sweep.png
     - model-rms-sweep
     - recovered rms error against an input of 5 to 40 ps rms at typ, ten seeds a point
   * - doc/layout.png
     - layout-png
     - the drawn core

.. image:: datasheet_transfer.png
.. image:: datasheet_linearity.png
.. image:: model_mismatch.png
.. image:: datasheet_wake.png
.. image:: datasheet_leak.png
.. image:: model_cdf.png
.. image:: model_rms_sweep.png
.. image:: layout.png

Open items
----------

- DNL over the 30 mismatch samples misses its row (0.31 to 1.64 LSB), because the latch
  cell's time offset (3.0 ps of sigma) and the stage pair's step (2.1 ps) exceed their
  budgets of 1.0 and 1.4 ps. signoff/pending lists the row with its figure and the
  recorded attempts. INL is met.
- At slow_cold the upper latches still flip more readily against their previous bit (latch
  16 at about 2.3 ps of cut lag after a 0 and 2.1 ps of cut lead after a 1, a scratch deck
  before the rails were decoupled). Both orders and the leads just below 15.5 and 16.5 LSB
  decode within 0.74 LSB there.
- At fast_hot the taps from 11 up sit 0.35 to 0.50 LSB above (i + 1) LSB, so leads just
  below 15.5 and 16.5 LSB read one code low (0.91 LSB), and the thresholds there are not
  within half an LSB with margin. The fitted LSB of a cycle grows with its lead at that
  corner (10.36 ps at 1.5 LSB, 10.62 ps at 17.5 LSB). Capacitors on the control voltages
  flattened it, but then leads just below 16.5 LSB at slow_cold read code 16 (1.09 LSB);
  the attempts are in the failure notes.
- The clocking sweep (Operating range) and the crossings ran on earlier circuits and have
  not been run on the present one.
- The bias generator and the input gates are not drawn, so only the core's area is
  known.
- At the crossing of fast process, 1.08 V and 85 C, the bias leaves 0.016 V above Vdsat on
  the fast nmos branch's cascode, against the project's own 0.05 V (doc/crossings.rst).
