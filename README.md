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
