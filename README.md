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

All figures are schematic simulations (no layout exists yet). The runs named are
`signoff sim signoff/gunjit.toml BENCH --corner C` in a scratch copy of this tree, and the
clean-clone CI runs of 2026-12-20, with the circuits of this commit.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| lsb (LSB at best trim code) | 8 to 12 ps | 9.97 ps (code 4) | typ | first clean-clone run |
| lsb | 8 to 12 ps | 10.40 ps (code 1) | slow_cold | second clean-clone run |
| lsb | 8 to 12 ps | 10.19 ps (code 7) | fast_hot | second clean-clone run |
| decode_typ (decoding error) | at most 1 LSB | 0.71 LSB (code 4, LSB 9.97 ps) | typ | signoff sim decode, and the final clean-clone run |
| decode | at most 1 LSB | 5.26 LSB, unmet | slow_cold | second and final clean-clone runs |
| decode | at most 1 LSB | 0.96 LSB | fast_hot | final clean-clone run |
| dnl (worst of the samples) | at most 0.8 LSB | 0.98 LSB, unmet | typ, mismatch | signoff sim linearity (14 of 30 samples ran before it was stopped) |
| inl (best fit, worst of the samples) | at most 1.5 LSB | 0.79 LSB, listed because samples 11, 17 and 20 find no operating point | typ, mismatch | the same run, and the final clean-clone run |
| wake | at most 150 ns | 150 ns | typ | signoff sim wake |
| wake | at most 150 ns | 170 ns, unmet | slow_cold | second clean-clone run |
| wake | at most 150 ns | 150 ns | fast_hot | second clean-clone run |
| pd_current | at most 200 nA | 163 nA | fast_hot | second clean-clone run |
| supply_current | at most 0.6 mA | 0.489 mA | typ | second clean-clone run |
| sampler_jitter (stretch, estimate from .noise) | below 2 ps | 0.59 ps | typ | signoff sim noise |

The full `signoff run` in CI gives the figures of every corner and sample; its
spec/table.md in build/signoff/gunjit/ is the record of each CI run.

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| lsb | the macro at zero offset, trim codes 0 to 7, one edge each | lsb |
| decode | trim search, then 36 offsets from 1 to 18 LSB at a 5 ns period | decode_typ, decode |
| linearity | trim search and tap delays, then the 16 latch offsets (gunjit/latch.py), 30 samples | dnl, inl, inl_stretch |
| latch | the 16 latch offsets of one sample, their sigma and worst, and the time taken | none (design figures) |
| wake | trim search, then power-down release at 20 ns with a 100 MHz clock, offsets of 15.1 and 16.9 LSB alternating | wake |
| leak | power-down with both clocks running, current of each block | pd_current |
| power | 100 MHz, 20 cycles, cut leading by 9.5 LSB | supply_current |
| noise | .noise of one slow stage at its threshold, over the edge's slope | sampler_jitter |

A trim search bisects the LSB against the code, which rises with the code, in four or
five transients. One transient of the whole macro over 9 ns took about 20 s at typ on an
idle core. The whole sign-off run took about 45 minutes on 8 cores in the clean-clone
runs, most of it at slow_cold, where the operating point of the whole macro is found by a
300 ns settling transient.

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
