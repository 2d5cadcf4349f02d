Design failures
===============

Each entry is a failure met while the blocks were designed, with its cause and the fix.
The figures come from the scratch benches of each block at the corner named.

Delay lines
-----------

- **Stage delay of 90 ps out of reach.** With switching devices sized for 5 mV of sigma
  Vth and a tap-buffer load on every stage, a stage took about 150 ps even with 400 uA of
  starving current, and about 100 ps unstarved (typ). We kept the matching rule and let the
  stage be slower. The LSB is the difference of the two lines, so it is still 10 ps, but
  1 % of current ratio now moves it by about 0.4 ps.
- **Off-path NMOS switch too slow.** The second inverter's NMOS switch, sized 1.2u/0.52u
  for 5 mV, kept conducting against the rising output through its low long-channel
  threshold and made the stage 17 % slower (124 to 145 ps). It is now 1.2u/0.26u. That
  device is only on the falling path, and its 7 mV is accepted.
- **Mismatch estimate from thresholds alone was low.** A threshold-only estimate gave
  1.2 ps of stage LSB sigma where the kit's mismatch model gave 1.9 ps, because the kit
  also draws about 2 nm of length mismatch per device, which moves a 0.13 um PMOS by
  2.3 %. The rising-path switches moved to L = 0.2 um, for 1.58 ps.
- **Internal node held high in power-down leaked 574 nA** at fast_hot, because every
  stage kept a switch and starver pair across the supply. Both stage nodes are now held
  low and the stage n-wells sit on the local rail, so only the PMOS rail stack leaks.
- **Rail switches: drop against leakage.** A 40 um PMOS stack dropped 12 mV and a 120 um
  stack 3.9 mV but leaked 141 nA. The stack is 20 um, with 25 mV of average drop at
  100 MHz (typ), identical in both lines.
- **Operating point failed at slow_cold** and in one mismatch sample, with gmin and source
  stepping. A `.nodeset` on the control nets, local rails and stage nodes fixed it for a
  while. The benches now start from the clamped power-down state instead (see Benches).
- **Falling edge twice as slow as the rising edge.** The falling-path switches (1.6u/0.13u
  PMOS, 1.2u/0.26u NMOS) were much weaker than the rising-path ones, so at slow_cold a
  falling edge took about 360 ps a stage against 190 ps, and the low pulse of a 5 ns clock
  was gone by tap 12. Latches 13 to 16 were never clocked again and the code stuck at 11
  (decode 5.26 LSB). The falling-path switches are now 2u/0.13u and the falling-path
  starvers twice as wide at half the length, which keeps their gate area and so the load
  on the control nets. In a five-stage chain at code 4 with a 10 ns clock, rise and fall
  are 133 and 145 ps at typ, 176 and 218 ps at slow_cold and 111 and 109 ps at fast_hot.
  Switches as large as the rising-path ones (6u/0.2u and 3.1u/0.2u) balanced the stage too,
  but slowed the rising edge from 131 to 195 ps at typ through the extra input load.

Latches
-------

- **Rail droop with a rail per cell.** Each cell's own 2 um rail switches let the rail sag
  to 0.90 V on falling tap edges (crowbar current in the 3 um input inverters on slow
  taps), pulling q down to 0.95 V. One rail is now shared by all 16 cells, with a 2u/2u
  MOS decoupling capacitor per cell, and sags by 37 mV.
- **Offset sigma 2.37 ps in the first cut.** The StrongARM reset its inner nodes, so it
  decided only after both buffered edges had settled and its own mismatch dominated.
  Leaving the inner nodes unreset brought it to 2.06 ps, still above the 0.7 ps budget.
- **Power-down current read during settling.** A window 20 to 40 ns after pd gave 58.7 nA.
  The steady figure from 145 ns on is 46.7 nA (fast_hot).
- **Bench faults.** In ngspice `.control`, `let x = a > b` is read as a redirect to a file,
  so every code read 0 (use `gt`).
- **Resizing did not lower the offset sigma.** One-device gate offsets at typ gave 0.10
  to 0.20 ps/mV for the tap-buffer NMOS, the input pair and the cross-coupled PMOS alike,
  because every device's mismatch current acts until the pair locks. Wider devices ran at
  a higher gm/I and longer ones locked later, and all-long sizes (L = 0.25 to 0.3 um) gave
  3.6 ps. A 6 um tail, a weak buffer PMOS, a 4/0.3 buffer NMOS and an equalizer took the
  gate-offset estimate from 2.07 to 1.71 ps, but eight fixed-seed samples of that cell gave
  2.17 ps against 1.67 ps for two samples of the first cut, measured alike (typ). The
  first-cut sizes stay, and the 0.7 ps budget is not met.
- **Decisions against the previous one.** A trial with long devices and no equalizer,
  decided at rising leads 1.6 ns apart, read 1, 0, 1, 0 at leads 3.5 ps apart (typ). An
  NMOS across node_p and node_m, on while ref_b is high, cleared it.
- **Offset from one row of leads was up to 0.9 ps off.** Reading out_p - out_m at leads
  5 ps apart put the flip 0.41 ps above the bisection on average, with 0.29 ps of spread
  (typ, one sample), because the zero of out_p - out_m drifts as the pair regenerates. A
  second row 1 ps apart around the first estimate brought the spread to 0.15 ps.
- **A cell balanced on its flip.** In the 1 ps row one edge lay within a few fs of the
  flip, and out_p - out_m stayed at -23 mV up to 400 ps while q later went high, so no
  readout fitted. Such an edge is now taken as the flip.
- **A mismatch sample's flip outside the row.** A row of +-6 ps missed one cell of a
  sample (typ). The first row is now +-10 ps and a cell outside it is tried again 20 ps
  further on.
- **Timestep too small with every cell on its flip.** A bisection transient with all
  sixteen cells at their final leads stopped at "trouble with node reference_gate" (typ).
  The check bisection took the skew from its last step instead.

Bias generator
--------------

- **`.param ln` clashed** with the natural-logarithm function and gave "Undefined parameter
  [l]". Parameters were renamed (`ln_unit`).
- **Series iref switch barely conducted at slow_cold.** Two stacked NMOS switches on pd_b
  had their source near 0.45 V with body effect, so the pin rose to 0.95 V and starved the
  reference. Two stacked transmission gates replaced them.
- **Cascode bias did not track over corners.** A narrow PMOS diode fed by a short-channel
  NMOS sink let the PMOS legs fall into triode at slow_cold. The cascode bias is now a
  weak-inversion NMOS diode fed by a PMOS leg of the mirror, with start-up benches.
- **NMOS cascodes do not fit at slow_cold.** Under the PMOS diodes only about 0.37 V is
  left, and an NMOS needs at least 0.09 V of Vdsat, so the NMOS legs and the reference
  diode are uncascoded. Both legs see nearly the same Vds, so the ratio holds.
- **Narrow trim legs drifted over corners.** Legs of 0.2 to 1.4 um against a 20 um unit
  moved the ratio at code 4 from 1.051 (slow_cold) to 1.078 (fast_hot) through the
  narrow-width threshold shift. Legs are now single 1 um fingers of the unit, scaled by
  length, with 1.065 to 1.069.
- **Power-down current 192 nA** at fast_hot. An NMOS gate capacitor held at vdda tunnelled
  127 nA, single 4 um cut switches above long low-threshold legs leaked about 9 nA each,
  and PMOS cascode gates at 0 V drew gate current. A PMOS delay capacitor, stacked cut
  switches and a clamped cascode bias brought it to 24.5 nA.
- **Boosting the reference diode alone did not speed up wake-up**, and current-only boost
  legs on the nets overshoot and then settle with the same time constant. The first cut
  settled in 338 ns (typ) and 425 ns (slow_cold). The release boost now doubles both the
  diode width and the current of every branch for about 55 ns.
- **Single wide fingers did not scale.** In this kit an NMOS carries more current per um as
  its finger widens (a 24 um finger carried 4.0 times an 8 um one), and short boost copies
  at L = 1 um carried only 0.54 to 0.75 of the expected current over corners. Every mirror
  is now built of identical 1 um fingers, with fractional legs from finger counts and
  stacks, and the boost copies keep the full geometry.
- **Boost legs cut on one side only moved the nets.** Cutting only the drain dipped vgn by
  about 25 mV, and cutting only the source moved vgn by +40 mV and vgp by -80 mV, from the
  channel charge. Each boost device is now cut at source and drain on the same edge.

Joining the blocks
------------------

- **LSB crept up under a running clock.** With the PMOS replica diodes on vdda, the slow
  line's local rail sagged by about 55 mV at a 5 ns period, and vbp, coupled to that rail
  through the starvers' gate capacitance, recovered towards its vdda-referred value over
  about 50 ns. The starvers lost gate drive cycle by cycle, the LSB went from 10.2 to
  12.4 ps in eight cycles, and decode_typ missed by 5.3 LSB (typ). A 3 pF decoupling
  capacitor on each control net only slowed the creep. The PMOS replica diodes now hang
  from each line's local rail, and the LSB holds within 0.15 ps from the second cycle on.
- **Operating point of the whole macro failed at slow_cold.** The bias and the lines
  together converged, and so did the latches alone, but the three together did not, with
  node guesses, gmin or source stepping. The failing stepping took minutes per trim code.
  The benches now find the operating point with a 300 ns settling transient in 2 ns steps
  (ngspice's optran), which takes seconds and agrees with a 600 ns one within microvolts.
- **First decision after the operating point.** In the latch-offset fixture, some cells
  gave a 0 at a lead of +30 ps on the first edge after the operating point (typ). The
  fixture now decides a first edge and throws it away.

Benches
-------

- **Operating point by two methods.** The plain operating point of the awake macro needed
  gmin stepping at typ (15 s) and failed every stepping method at slow_cold, and the
  transient operating point that ngspice falls back to failed at typ with "timestep too
  small". The first cut switched between the two. Every bench now takes the operating
  point in power-down, where the lines, latches and bias are clamped, and releases pd at
  1 ns. That point converges at every corner by gmin or source stepping (3.7 s at
  slow_cold, 22 s at typ, 10 s at fast_hot), and a run that falls back to the transient
  operating point fails.
- **Reference gate with no capacitance.** With method=trap the bench's reference mirror
  stopped with "timestep too small" at its gate node at slow_cold, when the release moved
  the iref pin. The mirror's gate now carries a 10u/10u PMOS capacitor, as a distributed
  reference would.
- **reltol.** Against a run at reltol=2e-5, reltol=1e-4 (trap) puts the 16 thresholds of a
  nominal macro within 0.35 ps rms (0.73 ps at worst) and the LSB within 0.05 ps, and
  shows a DNL of 0.10 LSB where the finer run shows 0.05 LSB (typ, code 4). reltol=3e-4
  doubles the threshold error and reltol=1e-3 gives a DNL of 1.5 LSB, so the benches keep
  1e-4. Trap took 184 s where gear took 246 s for the same 234 ns (1828 against 2543
  time points).

- **ngspice limits its step to the print step.** `tran 1p 9n` ran with 1 ps steps and took
  two minutes for one edge through the macro. The benches print at 20 ps, which moved the
  16-stage LSB by under 0.1 ps against 1 ps steps, at a seventh of the time.
- **`.noise` at a stage's threshold did not converge** when the input source had no AC
  value. The source now carries `ac 1`.
- **`meas` has no derivative in `.control`.** The noise bench takes the slope from the 40 %
  and 60 % crossings.
