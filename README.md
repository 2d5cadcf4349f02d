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

RESULTS

## Blocks

| Block | File | Function |
|---|---|---|
| gj_slow_line, gj_fast_line | circuits/gj_slow_line.spice, gj_fast_line.spice | 18 stages of two current-starved inverters on local rails, taps of S1 to S16 |
| gj_latches | circuits/gj_latches.spice | 16 cells of two tap buffers, a StrongARM comparator and a NAND SR latch |
| gj_bias | circuits/gj_bias.spice | counted-finger mirrors from iref into replica diodes, pmos cascodes, 3-bit trim, wake-up boost, power-down |
| gj_core | circuits/gj_core.spice, layout/gj_core.py | the two lines and the latches, drawn as one array of 18 units |
| gj_tdc | circuits/gj_tdc.spice | the macro, with the input gates |

The fast branch carries (32 + 6 + code)/32 of the slow branch's current, so one trim code
moves the LSB by about 0.5 ps. The PMOS replica diodes hang from each line's local rail
(rail_s and rail_f), so the lines' gate drive follows the rail's drop under load. The
layout places each unit's slow stage above and its fast stage below its latch cell, the
latch's two halves as mirror images, so the c and r tap wires are equal (13.6 to 13.8 fF
each). The core measures 447.7 by 62.0 um (27,748 um2); doc/layout.png shows it.

## Benches

Every bench of the macro takes its operating point in power-down, where every block is
clamped, and releases pd at 1 ns. Edges come from 40 ps sources behind 500 ohm, iref from
a PMOS mirror on vdda, and each q drives a flip-flop input. The LSB is the fitted slope of
the 16 thresholds (cut line delay less ref line delay to each tap) on the third rising
edge of a burst at 100 MHz. A trim search runs its codes as bursts of one transient,
changes the trim pins in pauses, and walks from code 4 towards 10 ps. q is read 0.1 ns
before the falling ref edge at the pin, where the sequencer captures it.

BENCHTABLE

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
is not built yet, with its reason. CI prints it after the sign-off run.
