# gunjit

gunjit is a Vernier time-to-digital jitter monitor for an SG13G2 microcontroller. The
clock under test (cut) runs down a slow line of current-starved inverters and a clean
reference edge (ref) runs down a slightly faster one, so the reference gains one LSB of
about 10 ps on the clock at every stage. A StrongARM latch at each of 16 stages records
which edge arrived first, and the number of ones is a thermometer code of the edge offset.
Counted over many cycles, the codes give the clock's jitter CDF. A trimmed bias generator
sets both lines' control voltages from a reference current and powers the macro down
between measurements.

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
LSB. The converter decodes offsets of 1 to 18 LSB.

## Blocks

| Block | File | Function |
|---|---|---|
| gj_slow_line, gj_fast_line | circuits/gj_slow_line.spice, gj_fast_line.spice | 18 stages of two current-starved inverters on local rails, taps of S1 to S16 |
| gj_latches | circuits/gj_latches.spice | 16 cells of two tap buffers, a StrongARM comparator and a NAND SR latch |
| gj_bias | circuits/gj_bias.spice | mirrors from iref into replica diodes, 3-bit trim, release boost, power-down |
| gj_core | circuits/gj_core.spice | the two lines and the latches, the unit array to be drawn |
| gj_tdc | circuits/gj_tdc.spice | the macro, with the input gates |

The PMOS replica diodes of the bias generator hang from each line's local rail (rail_s and
rail_f), so the lines' gate drive follows the rail's drop under load.

## Results

Results are filled in from the sign-off run named in each row.

## Commands

    make transfer        # the macro's main job at typ: stepped offsets in, codes out
    make test            # the known-answer tests, then signoff run on every configuration

`make test` is what CI runs (`.ci/run`). `make lsb`, `make wake` and the other bench names
run one bench at `CORNER=typ` (or slow_cold, fast_hot).

## Tools

- `signoff`, the sign-off command of this machine. It runs the benches at every corner and
  holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that every failure is listed in signoff/pending.
- ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`.
- Python 3.11 with numpy, and pytest for the tests (`requirements.txt`).

## Open items

signoff/pending lists every row that is not met and every part of the specification that
is not built yet, with its reason. CI prints it after the sign-off run.
