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
                                   |        |
  ref --[gate]--> gj_fast_line  S0 S1 ... S16 S17
```

The decoded offset of code k is (k + 3/2) LSB, because the lead-in stage S0 takes one
LSB. The converter decodes offsets of 1 to 18 LSB. q is captured at the falling edge of
ref at the pin.

## Results

The figures below come from one clean-clone CI run (`bash .ci/run`, which runs `signoff
run` on signoff/gunjit.toml and signoff/gj_core.toml) of the commit "Run the two sign-off
configurations at once" (2026-12-21), except where a row names another run. The macro's
rows ran on gj_core as extracted by Magic from the drawn layout, with the bias generator
and the input gates as schematics. signoff's table calls these figures "on the schematic",
because the bias is not drawn. The mismatch rows ran on the line and latch fixtures of
the schematics, at typ over 30 fixed-seed samples. In that run the lsb bench at slow_cold
and the wake bench at slow_cold ran past their time limits, so their figures come from
the same bench on the same netlist: lsb from gj_core's configuration in the same CI run,
and wake from `signoff sim signoff/gunjit.toml wake --corner slow_cold` on the circuits
of the final commit. At slow_cold the codes settle 100 ns after the release but keep
reading 15 and 13 for offsets of 15.1 and 16.9 LSB, because the last latches have not
decided by the capture instant, so the wake bench gives no figure there.

| Row | Limit | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| lsb, extracted (best code) | 8 to 12 ps | 9.91 ps (4) | 9.58 ps (2) | 10.18 ps (5) | met, 1.58 ps of margin at worst, within 4.2 % of 10 ps |
| trim_spare (project's own) | best code 1 to 6 | 4 | 2 | 5 | met |
| decode_typ, extracted | at most 1 LSB | 0.53 LSB | | | met |
| decode, extracted | at most 1 LSB | 0.53 LSB | no figure | 0.69 LSB | open at slow_cold |
| decode_duty (project's own) | at most 1 LSB | 2.2 LSB | no figure | 0.8 LSB | open at typ and slow_cold |
| wake, extracted | at most 150 ns | 50 ns | no figure | 50 ns | open at slow_cold |
| pd_current, extracted | at most 200 nA | | | 702 nA | open |
| supply_current, extracted | at most 0.6 mA | 0.617 mA | | | open |
| dnl (30 samples) | at most 0.8 LSB | 0.52 to 1.52 LSB, sample 22 no figure | | | open |
| inl (30 samples) | at most 1.5 LSB | 0.43 to 1.31 LSB, sample 22 no figure | | | open (one sample) |
| inl_stretch | below 1 LSB | as inl | | | stretch, not met |
| bias_headroom (project's own) | at least 0.05 V | 0.032 V | -0.008 V | 0.074 V | open at typ and slow_cold |
| sampler_jitter (stretch, estimate from .noise) | below 2 ps | 0.66 ps | 0.29 ps | 0.98 ps | met |
| gj_core drc, lvs, extraction | clean | | | | met, 3166 fF of wiring |
| gj_core area | reported | | | | 27,748 um2 (447.7 x 62.0 um) |

The schematic LSB of the first cut, for comparison, was 9.97, 10.40 and 10.19 ps. On the
extracted core the ref edge reaches tap 16 2.89 ns after the pin at typ, 3.95 ns at
slow_cold and 2.31 ns at fast_hot, against 2.34 ns at typ on the schematic, because each
drawn tap carries 13.7 fF of wiring. Rows that are open stand in signoff/pending with
their reasons, and doc/failures.rst gives the causes.

## Blocks

| Block | File | Function |
|---|---|---|
| gj_slow_line, gj_fast_line | circuits/gj_slow_line.spice, gj_fast_line.spice | 18 stages of two current-starved inverters on local rails, taps of S1 to S16 |
| gj_latches | circuits/gj_latches.spice | 16 cells of two tap buffers, a StrongARM comparator and a NAND SR latch |
| gj_bias | circuits/gj_bias.spice | counted-finger mirrors from iref into replica diodes, pmos cascodes, 3-bit trim, wake-up boost, power-down |
| gj_core | circuits/gj_core.spice, layout/gj_core.py | the two lines and the latches, drawn as one array of 18 units |
| gj_tdc | circuits/gj_tdc.spice | the macro, with the input gates |

The fast branch carries (32 + 6 + code)/32 of the slow branch's current, so one trim code
moves the LSB by 0.7 to 0.9 ps on the extracted core. The PMOS replica diodes hang from
each line's local rail (rail_s and rail_f), so the lines' gate drive follows the rail's
drop under load. The
layout places each unit's slow stage above and its fast stage below its latch cell, the
latch's two halves as mirror images, so the c and r tap wires are equal (13.6 to 13.8 fF
each). The core measures 447.7 by 62.0 um (27,748 um2); doc/layout.png shows it.

## Benches

Every bench of the macro takes its operating point in power-down, where every block is
clamped, and releases pd at 1 ns. The simulator's step may grow to 0.3 ns between edges
(with 1 ns the trapezoidal rule stalled some 20 ns after the release at some corners). Edges come from 40 ps sources behind 500 ohm, iref from
a PMOS mirror on vdda, and each q drives a flip-flop input. The LSB is the fitted slope of
the 16 thresholds (cut line delay less ref line delay to each tap) on the third rising
edge of a burst at 100 MHz. A trim search runs its codes as bursts of one transient,
changes the trim pins in pauses, and walks from code 4 towards 10 ps. q is read 0.1 ns
before the falling ref edge at the pin, where the sequencer captures it; an output still
between the logic levels there counts both ways, and the larger error is taken.

| Bench | What it runs | Rows | Minutes a run in CI |
|---|---|---|---|
| lsb | trim search on the macro, two to three bursts | lsb, trim_spare | 10 (typ), over 15 at slow_cold (stopped by its old limit), 11 (fast_hot) |
| decode | trim search, then 18 offsets from 1.5 to 17.5 LSB, one a code, and two offsets near the top at 35 % and at 65 % high time, at 100 MHz | decode_typ, decode, decode_duty | 39, 47, 39 |
| wake | trim search, then pd released at 20 ns with the clocks running and offsets of 15.1 and 16.9 LSB alternating, until four captures in a row decode within 1 LSB or 16 cycles have run | wake | 23, 26 (alone), 23 |
| linearity | trim search on a fixture of the bias, the lines and their tap loads (first edge of a burst), then the 16 latch offsets from the comparators' early output at rows of leads 5 ps apart, 30 samples | dnl, inl, inl_stretch | 3.4 a sample, 103 in all |
| leak | pd asserted from operation with the clocks running and a decision under way, each block on its own supply, averaged 900 to 1000 ns after pd | pd_current | 19 |
| power | 100 MHz, cut leading by 9.5 LSB, three cycles averaged | supply_current | 5 |
| headroom | the bias at code 7 with both lines idle, margin above Vdsat of every mirror device | bias_headroom | under 1 |
| noise | .noise of one slow stage at its threshold, over the edge's slope | sampler_jitter | under 1 |
| lsb of gj_core | the lsb bench on the extracted core alone, with DRC, LVS and extraction | lsb (gj_core) | 18 for the three corners, with DRC, LVS and extraction under 2 |

The minutes are wall time in the CI run named above, where both configurations ran at once
on 8 cores, so each bench shared its core. The whole run took CI_WALL minutes and CI_CORE
core-minutes (user and system time of `.ci/run`), above the aim of 30 minutes and 200
core-minutes. One clock cycle of the extracted macro costs about 76 s of one core at typ:
about 680 time points and 2,600 Newton iterations, 85 % of it spent evaluating the 1,632
extracted devices (each finger is one device) and the bias. Looser simulator settings
moved the thresholds by 1.3 ps rms or more, so the cost comes down only with fewer
cycles. decode needs 26 cycles at each corner on top of its trim search, and wake up to
18.

The LSB's numerical error was measured once against a run at reltol=2e-5 (typ, code 4):
0.05 ps on the LSB and 0.35 ps rms on the thresholds, which shows as about 0.05 LSB of
DNL on a nominal macro.

## Commands

    make transfer        # the macro's main job at typ: stepped offsets in, codes out
    make test            # the known-answer tests, then signoff run on every configuration

`make test` is what CI runs (`.ci/run`). `make lsb`, `make decode`, `make wake` and the
other bench names run one bench at `CORNER=typ` (or slow_cold, fast_hot). `make layout`
draws the core, `make layout-png` renders doc/layout.png from it, and `make crossings`
runs the blocks' shortest benches at the crossings of the specification's ranges (outside
CI, recorded in doc/crossings.rst).

## Tools

- `signoff`, the sign-off command of this machine. It runs the benches at every corner and
  holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that every failure is listed in signoff/pending.
- ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, KLayout's Python module for the
  layout script (`$PYTHON_EXE`).
- Python 3.11 with numpy, and pytest for the tests (`requirements.txt`).

## Open items

signoff/pending lists every row that is not met and every part of the specification that
is not built yet, with its reason. CI prints it after the sign-off run. The largest open
items are the latch cell's time offset (about 2 ps of sigma, so dnl reaches 1.5 LSB),
the capture of the top codes at slow_cold on the drawn core (decode, wake and the duty
row give no figure there), the power-down current entered from operation (702 nA), the
supply current (0.617 mA) and the CI time (350 core-minutes against 200).
