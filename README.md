# gunjit

gunjit is a Vernier time-to-digital jitter monitor for an SG13G2 microcontroller. The
clock under test (cut) runs down a slow line of current-starved inverters and a clean
reference edge (ref) runs down a slightly faster one, so the reference gains one LSB of
about 10 ps on the clock at every stage. A StrongARM latch at each of 16 stages records
which edge arrived first, and the number of ones is a thermometer code of the edge offset.
Counted over many cycles, the codes give the clock's jitter CDF. A trimmed bias generator
with cascoded mirrors sets both lines' control voltages from a reference current and
powers the macro down between measurements.

```
  trim[2:0]  pd   iref (PMOS source on vdda)
      |       |     |
  +---v-------v-----v---+  vbn_s vbp_s   rail_s
  |       gj_bias       |-----------------------+
  +---------------------+  vbn_f vbp_f   rail_f |
                                                |
  cut --[gate]--> gj_slow_line  S0 S1 ... S16 S17
                                   |        |
                                c1 ... c16 (taps)
                                   |        |
                               gj_latches  16 x (tap buffers, StrongARM, SR latch) --> q0..q15
                                   |        |                                             |
  ref --[gate]--> gj_fast_line  S0 S1 ... S16 S17                                         v
                                                  gj_sequencer (clk = ref): pd, wait, 16 counters
```

The decoded offset of code k is (k + 3/2) LSB, because the lead-in stage S0 takes one
LSB. Each input gate turns the rising edge of its pin into a pulse of fixed length (about
1.6 ns at typ), so the lines carry the same edge pair whatever the pins' high times. The
converter decodes offsets of 1 to 18 LSB, in whatever order they arrive. The q outputs of a
cycle are captured on the next rising edge of ref at the pin, one cycle later. Every q has
settled by then at every corner (6.60 ns after the pin edge at slow_cold), and none moves
with the next evaluation until 0.96 ns after that edge (fast_hot), both read from the
decode runs of the clean-clone run below. The acquisition sequencer
(rtl/gj_sequencer.sv) releases pd, waits, counts each q into its own counter over N
captures and powers the macro down, and gunjit/model.py recovers the rms jitter from the
sixteen counts as firmware will. doc/datasheet.rst is the integrator's document.

`make transfer` runs the macro's main job at typ (stepped offsets in, codes out), and
`make test` runs the known-answer tests and then the sign-off, as CI does.

## Results

The figures below come from one clean-clone CI run (`bash .ci/run` in a fresh clone, which
runs `signoff run` on signoff/gunjit.toml and signoff/gj_core.toml) of commit fd2eaad on
2026-12-23. It took 74.3 minutes on 8 cores and 408.7 core-minutes (user and system time),
far over the 30 minutes and 200 core-minutes that CI is allowed (see Benches), and ended
SIGNOFF OPEN for gunjit and SIGNOFF PASS for gj_core. The commits after it change
documents only. The macro's rows ran on
gj_core as extracted from the drawn layout (Magic's netlist with its parallel fingers
merged), with the bias generator and the input gates as schematics; signoff's table calls
these figures "on the schematic", because the bias is not drawn. The mismatch rows ran on
the line and latch fixtures of the schematics, at typ over 30 fixed-seed samples, and the
model's rows on gunjit/model.py against the extracted macro. doc/datasheet.rst gives the
same figures with their margins and plots.

| Row | Limit | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| lsb (best code) | 8 to 12 ps | 9.95 ps (3) | 9.54 ps (2) | 10.34 ps (3) | met |
| lsb of gj_core alone | 8 to 12 ps | as lsb | as lsb | as lsb | met (SIGNOFF PASS) |
| trim_spare (project's own) | best code 1 to 6 | 3 | 2 | 3 | met |
| decode_typ | at most 1 LSB | 0.63 LSB | | | met |
| decode, offsets stepped up and stepped down, and leads just below 15.5 and 16.5 LSB | at most 1 LSB | 0.63 LSB | 0.74 LSB | 0.91 LSB | met; at fast_hot leads just below 15.5 and 16.5 LSB read one code low |
| decode_duty (project's own) | at most 1 LSB | 0.07 LSB | 0.19 LSB | 0.05 LSB | met, each pin at 35 % and 65 % against the other at 50 % |
| wake | at most 150 ns | 79.4 ns | 99.4 ns | 119.4 ns | met, pd from the sequencer |
| system (project's own) | 0 count errors | 0 | 0 | 0 | met |
| pd_current | at most 200 nA | | | 178.4 nA | met, 21.6 nA of margin |
| supply_current | at most 0.6 mA | 0.571 mA | | | met |
| dnl (30 samples) | at most 0.8 LSB | 0.31 to 1.64 LSB, every sample with a figure, 22 above 0.8 | | | open |
| inl (30 samples) | at most 1.5 LSB | 0.39 to 1.16 LSB | | | met |
| inl_stretch | below 1 LSB | 1.16 LSB (sample 23) | | | stretch, not met |
| model_rms | at most 10 % | 1.70 % | 0.43 % | 2.03 % | met |
| model_lsb | at most 1 ps | 0.09 ps | 0.09 ps | 0.17 ps | met |
| sampler_jitter (stretch, estimate from .noise) | below 2 ps | 0.65 ps | 0.32 ps | 1.00 ps | met |
| latch_memory (project's own) | at most 0.1 ps | 0 ps | 0 ps | | met |
| bias_headroom (project's own) | at least 0.05 V | 0.074 V | 0.052 V | 0.056 V | met, 2 mV of margin at slow_cold |
| bias_ratio (project's own) | at most 4.6 % | 1.91 % | 2.21 % | 1.58 % | met |
| sequencer_bench, sequencer_reset | 0 | 0, 0 | | | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 1.403, 0.106 ns | | | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 2.041, 0.121 ns | | | met |
| flow_violations | 0 | 0 | | | met |
| base_leg fault (bias_ratio) | caught | 12.1 to 12.3 % | | | caught |
| half_width_starver fault (model_rms) | caught | 27.7 to 39.6 % | | | caught |
| open_tap fault (gj_core lvs) | caught | | | | caught |
| counter_enable fault (sequencer_bench) | caught | 217 failures | | | caught |

The flow's rows are the sequencer's routed netlist at its own slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) library corners, printed under typ. In the same run the power-down current
splits into the bias (70.3 nA), the core (91.1 nA), the input gates (15.6 nA) and the
reference source (1.4 nA). Over the 30 samples the latch offset sigma within a sample is
2.96 ps rms and the stage-step sigma 2.07 ps rms (pooled, doc/model_mismatch.csv), and
their best codes spread from 0 to 7, against the 1.0 and 1.4 ps that 0.8 LSB of DNL needs (doc/latch.rst, doc/lines.rst). Rows
that are open stand in signoff/pending with their reasons, and doc/failures.rst gives the
causes and the attempts.

The decode runs its 18 offsets upwards after two edges at zero lead and downwards after
one edge above the range, so that each latch near its flip has decided 0 on the cycle
before in one series and 1 in the other. On their way the upward steps pass through ten
leads 0.03 LSB apart just below 15.5 and 16.5 LSB, set in the LSB that the codes are read
in, where a top latch that flips early after a 0 reads one code high.
The stepped series read 0.63 (upwards) and 0.57 LSB (downwards) at typ, 0.74 and 0.58 LSB
at slow_cold and 0.60 LSB at fast_hot, and the band 0.15 LSB at typ and slow_cold, so no
lead there reads one code high. At fast_hot the band reads one code low at 15.35 to 15.41
and 16.35 to 16.38 LSB (0.91 LSB), because the taps from 11 up sit 0.35 to 0.50 LSB above
(i + 1) LSB there (ladders.csv of the decode). There the fitted LSB of a cycle grows with
its lead, from 10.36 ps at 1.5 LSB to 10.62 ps at 17.5 LSB, while the codes are read in
the LSB of the first cycle; capacitors on the control voltages flattened that but cost
the slow_cold band (doc/failures.rst). At
slow_cold latch 16 flips at about 2.3 ps of cut lag after a 0 and 2.1 ps of cut lead after
a 1 (a scratch deck of the macro, before the rails were decoupled), so the upper latches
there still flip more readily against their previous bit (doc/failures.rst).

The macro with the schematic core (no tap wiring, so its stages are faster) finds its
operating point at every corner: an `op` of the whole macro in power-down at code 4
converged by dynamic gmin stepping with either core at each of the three corners (commit
9f6cf9c). `make transfer-schematic` runs its decode at typ, which read 0.69 LSB in both
orders (duty cases 0.50 LSB, best code 7) on commit 61de272. At slow_cold it read 1.41 LSB
on commit 9f6cf9c, with the first-cut cross-coupled pair, because the schematic lines,
without their tap wiring, put the zero about 0.45 LSB lower than the drawn ones do; it was
not run again. signoff judges the extracted core, as it does once a layout exists.

The clock sweep (`make clocking`, outside CI) ran on commit 83d4e96, before the line
rails were decoupled and the lead-in raised, and has not been run on the present circuit.
It runs offsets of 2.5, 9.5, 16.5, 9.5 and 2.5 LSB at each clock rate and high time after a
trim search at 100 MHz, so that the bottom and the middle of the range are decided after a
lower and after a higher code. There every case decoded within 0.81 LSB at typ: 110, 125,
150 and 200 MHz with both pins at 50 %, and 100 MHz with either pin high for 15 % or 90 %.
At slow_cold 2.5 and 9.5 LSB decoded within 0.001 LSB in both directions at 110, 125 and
150 MHz and at 90 % high, while 16.5 LSB read code 16 (1.001 LSB) at 110 and 125 MHz and at
90 % high, as leads just below 16.5 LSB did at 100 MHz on that circuit. 200 MHz (4.0 LSB)
and 15 % high (2.0 and 3.0 LSB) failed there. At fast_hot every case decoded within
0.19 LSB, 200 MHz and 15 % high included. We state 150 MHz at typ, 110 MHz at slow_cold and
200 MHz at fast_hot, the fastest clocks run at which the pulse has left the lines before
the next edge enters (doc/datasheet.rst, Operating range).

## Blocks

| Block | File | Function |
|---|---|---|
| gj_slow_line, gj_fast_line | circuits/gj_slow_line.spice, gj_fast_line.spice | 18 stages of two current-starved inverters on local rails, taps of S1 to S16 |
| gj_latches | circuits/gj_latches.spice | 16 cells of two tap buffers, a StrongARM comparator and a NAND SR latch |
| gj_bias | circuits/gj_bias.spice | counted-finger mirrors from iref into replica diodes, pmos cascodes, 3-bit trim, wake-up boost, power-down |
| gj_core | circuits/gj_core.spice, layout/gj_core.py | the two lines and the latches, drawn as one array of 18 units |
| gj_tdc | circuits/gj_tdc.spice | the macro, with the input gates, each a NAND with pd, a pulse chain and a NOR driver |
| gj_sequencer | rtl/gj_sequencer.sv | acquisition sequencer on the reference clock: wake, wait, count into sixteen saturating 15-bit counters, power down |

The fast branch carries (32 + 5 + code)/32 of the slow branch's current, so one trim code
moves the LSB by 0.9 to 1.1 ps on the extracted core. The reference diode has 64 fingers
against the slow leg's 32, so every leg carries half of iref per 32 fingers, and the
replica diodes are scaled to match. The PMOS replica diodes hang from
each line's local rail (rail_s and rail_f), so the lines' gate drive follows the rail's
drop under load. The
layout places each unit's slow stage above and its fast stage below its latch cell, the
latch's two halves as mirror images, so the c and r tap wires are equal (13.6 to 13.8 fF
each). The core measures 462.1 by 62.0 um (28,640 um2); doc/layout.png shows it.

## Benches

Every bench of the macro simulates gj_core as Magic extracts it from the drawn layout,
with the parallel fingers of each device merged into one device line with m
(layout/merge_fingers.py, 1632 fingers in 898 devices; `make extracted`). signoff takes
this netlist as the project's own extraction and matches it against the schematic and
against Magic's capacitance. Every bench of the macro takes its operating point in
power-down at code 4, sets its trim code at 0.5 ns (as firmware writes the trim before it
releases pd) and releases pd at 1 ns. Some nodes of the bias float in power-down, so every
run puts 1 Tohm from each node to ground (rshunt, under 0.5 nA in all) and starts the
operating point at gmin stepping (noopiter). The simulator's step may grow to 0.3 ns
between edges (with 1 ns the trapezoidal rule stalled some 20 ns after the release at
some corners).
Edges come from 40 ps sources behind 500 ohm, iref from a PMOS mirror on vdda whose gate
hangs from a buffered reference line, and each q drives a flip-flop input. The LSB is the fitted slope of
the 16 thresholds (cut line delay less ref line delay to each tap) on the third rising
edge of a burst at 100 MHz. A trim search runs its codes as bursts of one transient,
changes the trim pins in pauses, and starts at code 3 (set in power-down) and walks
towards 10 ps. q is read across
the next rising ref edge at the pin, where the sequencer captures it. An output that is
not at one logic level from 0.1 ns before to 0.1 ns after that edge counts both ways, and
the larger error is taken.

The wake bench also runs the acquisition sequencer against the transistor macro through
ngspice's d_cosim (doc/system.rst).

| Bench | What it runs | Rows | Minutes a run in CI (typ, slow_cold, fast_hot) |
|---|---|---|---|
| lsb | trim search on the macro, two bursts (codes 3 and 2, or 3 and 4) | lsb, trim_spare | 5.8, 6.4, 6.6 |
| decode | trim search on the first edge of each burst, then the macro powered down, set to the best code and released, two warm-up edges, then 18 offsets from 1.5 to 17.5 LSB at 50 % high time stepped upwards, the first of which gives the LSB, with ten offsets 0.03 LSB apart just below 15.5 and 16.5 LSB among them (set in that LSB), one edge at 18.6 LSB, the same 18 offsets stepped downwards, and three offsets near the bottom, middle and top of the range for each of four cases (cut at 35 % and 65 % against ref at 50 %, ref at 35 % and 65 % against cut at 50 %), at 100 MHz, up to the last capture | decode_typ, decode, decode_duty | 40.9, 43.2, 43.7 |
| wake | trim search on the first edge of each burst, then the sequencer through d_cosim with the clocks running: pd released just after the fourth edge, offsets of 15.1 and 16.9 LSB alternating, 15 cycles of wait, four captures at 9.5 LSB, pd and done, the counts read | wake, system | 13.0, 13.7, 14.8 |
| linearity | trim search on a fixture of the bias, the input gates, the lines and their tap loads (first edge of a burst), then the 16 latch offsets from the comparators' early output at rows of leads 5 ps apart, with further rows for a cell that needs them, 30 samples | dnl, inl, inl_stretch | 2.5 to 5.7 a sample, 104.9 in all |
| model | the latch fixture and the line stages' .noise in a second process, beside a trim search on the macro (first edge of a burst), then the best code, two warm-up edges, and three probes each of the first and the last code transition, bisected on consecutive cycles; the model on 16384 cycles | model_rms, model_lsb | 7.7, 8.2, 8.1 |
| leak | pd asserted from operation with the clocks running and a decision under way, each block on its own supply, averaged 900 to 1000 ns after pd | pd_current | 11.7 (fast_hot) |
| power | 100 MHz, cut leading by 9.5 LSB, three cycles averaged | supply_current | 4.0 |
| headroom | the bias at code 7 with both lines idle, margin above Vdsat of every mirror device | bias_headroom | under 1 |
| ratio | the bias at code 7 with both lines idle, fast and slow replica currents against 44/32 | bias_ratio | under 1 |
| latch_memory | one latch cell from a slow and a fast stage at 100 MHz, its flip bisected after a 1 and after a 0 in the same 14 transients | latch_memory (typ, slow_cold) | 11.2, 12.2 |
| noise | .noise of one stage of each line and of a latch cell's tap buffers at their threshold, each over its edge's slope, and the comparator's input-referred noise over its integration window, summed over the path to the last latch (estimates) | sampler_jitter | 1.5, 1.7, 2.8 |
| lsb of gj_core | the lsb bench on the extracted core alone, with DRC, LVS and extraction | lsb (gj_core) | 7.0 for the three corners at once, with DRC, LVS and extraction 1.2 |
| base_leg fault | ratio at the three corners on a copy with the fast branch's base leg left out | faults | 1.1 for the three runs |
| half_width_starver fault | the model bench at the three corners on a copy whose stage 8 of the slow line is drawn and extracted again with its rising-path starver at half width | faults | 19.3 for the three runs and the build, two runs at a time |
| sequencer | Verilator bench of gj_sequencer around a model of the macro's pins, once | sequencer_bench | 0.6 |
| reset | Icarus reset test of gj_sequencer, once | sequencer_reset | under 1 |
| flow | ORFS on sg13g2_stdcell, then OpenSTA at the slow and fast corners, once | flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_violations | 15.6 |
| counter_enable fault | the sequencer bench on a copy with the counters' enable stuck | faults | under 1 |

The minutes are wall time in the CI run named above, where both configurations ran at once
on 8 cores, taken from the times of each run's files. The spec rows took 54.2 minutes and
the faults, which signoff runs after every row, two runs of a fault at a time, 19.6
minutes more. The whole run took 74.3 minutes and 408.7 core-minutes (user and system time
of `.ci/run`), against the 30 minutes on 8 cores and 200 core-minutes that CI is allowed,
and our aim of 130: CI time is not met. The decode (62 cycles after its restart, 41 to 44
minutes a corner) and the 30 linearity samples (105 core-minutes) take more than half of
it, and the half-width fault's three model runs keep two cores busy for 19 minutes at the
end. In that run one clock cycle of the extracted macro cost about 30 s of one core at
typ, where the run of commit 61de272 measured about 16 s on another machine of the same
kind (the lsb bench at typ, whose bench has not changed since, took 5.8 minutes against
3.0), so the cost of a bench can differ by a factor of two from machine to machine. The
decode's two series, its band and its duty cases come from the decode rows as they stand,
and looser simulator settings moved the thresholds by 1.3 ps rms or more, so the cost
comes down only with fewer cycles or fewer transients, which no attempt has yet found
without dropping a case. The trim searches start at code 3, the best code at typ and one
step from the best at slow_cold and fast_hot, so the present macro needs two bursts a
search.

The LSB's numerical error was measured once against a run at reltol=2e-5 (typ, code 4):
0.05 ps on the LSB and 0.35 ps rms on the thresholds, which shows as about 0.05 LSB of
DNL on a nominal macro.

## Commands

    make transfer        # the macro's main job at typ: stepped offsets in, codes out
    make transfer-schematic   # the same with the schematic core
    make clocking        # clock rates and high times at which decoding holds, three corners
    make test            # the known-answer tests, then signoff run on every configuration
    make stage-steps     # the stage pair's steps over 30 samples at typ, without latches
    make starver-share   # the same with the starvers' mismatch switched off

`make outside-share` and `make stage-sensitivity` give the rest of the stage pair's budget
(doc/lines.rst). `make sequencer` runs the sequencer's bench, its reset test and its flow (doc/sequencer.rst).
`make test` is what CI runs (`.ci/run`). `make lsb`, `make decode`, `make wake` and the
other bench names run one bench at `CORNER=typ` (or slow_cold, fast_hot). `make layout`
draws the core, `make layout-png` renders doc/layout.png from it, and `make crossings`
runs the blocks' shortest benches at the crossings of the specification's ranges (outside
CI, recorded in doc/crossings.rst).

Records that are too long for CI come from the model (gunjit/model.py) and from a finished
run. Each target writes a CSV and a PNG into doc/ (or `RECORDS=folder`), and the CSV's
first line names the input folder and the commit. `RUN` is the spec folder of a run
(build/signoff/gunjit/spec by default, or build/signoff/gunjit.sim.BENCH/spec after
`signoff sim`), and `MODEL_RUN` is a folder that holds blocks.csv and model.csv.

| Target | Input | Plot |
|---|---|---|
| model-mismatch | RUN/linearity | largest \|DNL\| and best-fit \|INL\| of 1000 converters drawn from the spread within the samples |
| model-rms-sweep | MODEL_RUN | recovered rms error against an input of 5 to 40 ps rms, ten seeds a point |
| model-cdf | MODEL_RUN | counts / N against threshold for 20 ps rms, with the fitted Gaussian |
| datasheet-plots | RUN | transfer at each corner, DNL and INL of every mismatch sample, wake-up, power-down current by block |

| File | Columns | Contents |
|---|---|---|
| blocks.csv | tap,slow_ps,fast_ps,latch_offset_ps | pin-to-tap delays of both lines and the latch offsets, taps 1 to 16 |
| model.csv | name,value | one row each of lsb_ps (the LSB that firmware uses), slow_stage_noise_ps, fast_stage_noise_ps and latch_noise_ps (rms of one stage or latch, estimates from .noise) |

The datasheet and model records in doc/ were made by these targets from the clean-clone
run of commit fd2eaad, and each CSV says so in its first line. A mismatch sample whose bench failed leaves
no stages.csv. The records name such samples
and leave them out, so the spread comes from the samples that ran.

## Tools

- `signoff`, the sign-off command of this machine. It runs the benches at every corner and
  holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that every failure is listed in signoff/pending.
- ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, KLayout's Python module for the
  layout script (`$PYTHON_EXE`).
- Python 3.11 with numpy, matplotlib for the record plots, and pytest for the tests
  (`requirements.txt`).
- Verilator 5 and Icarus Verilog for the sequencer's benches, and the OpenROAD flow scripts
  in `FLOW_HOME` (Yosys, OpenROAD and OpenSTA) for its flow. The wake bench runs Icarus
  inside ngspice through ngspice's ivlng.so and ivlng.vpi and Icarus's libvvp.so.

## Open items

signoff/pending lists every row that is not met and every part of the specification that
is not built yet, with its reason. CI prints it after the sign-off run. The largest open
item is dnl: the latch cell's time offset (3.0 ps of sigma against a budget of 1.0 ps) and
the stage pair's step (2.1 ps against 1.4 ps) take DNL to 1.64 LSB. A StrongARM clocked by
the ref tap alone did worse and is not drawn (doc/latch.rst), and no size of the stage pair
within the supply row reached its budget (doc/lines.rst). At slow_cold the upper latches
still flip more readily against their previous bit, by less than the decode rows allow
(doc/failures.rst). At fast_hot the taps from 11 up sit 0.35 to 0.50 LSB above (i + 1)
LSB, so leads just below 15.5 and 16.5 LSB read one code low there (0.91 LSB), and the
thresholds are not within half an LSB with margin at that corner; capacitors on the
control voltages took that out but put slow_cold at 1.09 LSB, and three attempts are
recorded (doc/failures.rst). CI takes far longer than its 30 minutes on 8 cores and its
200 core-minutes (74.3 minutes and 408.7 core-minutes in the run named above; see
Benches). The clocking sweep and the crossings have not been run on the present circuit.
The bias headroom at the crossing of fast process, 1.08 V and 85 C stays listed.
