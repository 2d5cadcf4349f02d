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
  gate-offset estimate from 2.07 to 1.71 ps, but sample 1 by bisection gave 1.97 ps for
  both cells (typ). The first-cut sizes stay, and the 0.7 ps budget is not met.
- **A NOR arbiter in place of the StrongARM (third attempt, not kept).** The StrongARM
  turns mismatch into time at only 6 to 7 mV/ps, because ref_b is both its clock and its
  in- input. Two cross-coupled NOR gates on the buffered taps, with NOR3 gates that pass
  the decision only while both buffered taps are low and a NOR SR latch, brought the
  offset sigma from 2.32 ps (6 of 10 samples gave a figure) to 1.14 ps (10 of 10) on the
  latch fixture at typ, with the slowest decision at 0.69 ns (typ) and 0.85 ns nominal at
  slow_cold. The 30-sample linearity run on that cell gave DNL of 0.32 to 0.91 LSB over
  29 samples (one above 0.8) and INL of 0.31 to 0.73 LSB, and sample 17 gave no figure
  (latch 9's early response did not rise with the lead). The tap buffers' 3u/0.2u NMOS
  then dominate, at 0.61 ps each, so the 0.7 ps budget would also need larger tap buffers
  and a larger tap load on both lines. An isolated cell drew 2.5 uA more at 100 MHz,
  which would leave the macro near its 0.6 mA limit. An inverter ahead of a NAND arbiter
  did worse (1.26 ps from threshold mismatch alone), because the buffered tap falls at
  only about 10 mV/ps where that inverter trips. The cell is not kept, because the
  specification names a StrongARM latch at each stage, and the drawn core would have to
  be redrawn for it. The netlist stays on record in the history of the latch work, not in
  the product.
- **Decisions against the previous one.** A trial with long devices and no equalizer,
  decided at rising leads 1.6 ns apart, read 1, 0, 1, 0 at leads 3.5 ps apart (typ). An
  NMOS across node_p and node_m, on while ref_b is high, cleared it.
- **Offset from one row of leads was up to 0.9 ps off.** Reading out_p - out_m at leads
  5 ps apart put the flip 0.41 ps above the bisection on average, with 0.29 ps of spread
  (typ, one sample of the resized cell), because the zero of out_p - out_m drifts as the
  pair regenerates. A second row 1 ps apart around the first estimate brought the spread
  to 0.15 ps.
- **Offsets read low against bisection.** The two-row measurement still reads the sigma
  5 to 17 % below bisection, with up to 1.1 ps on one cell (typ, two samples of each
  cell). Its edges follow each other at rising leads 4 ns apart, while each bisection edge follows a warm-up edge at its
  own lead, so the cells' memory of the previous decision enters differently. Not fixed.
- **A cell balanced on its flip.** In the 1 ps row one edge lay within a few fs of the
  flip, and out_p - out_m stayed at -23 mV up to 400 ps while q later went high, so no
  readout fitted. Such an edge is now taken as the flip.
- **A mismatch sample's flip outside the row.** A row of +-6 ps missed one cell of a
  sample (typ). The first row is now +-10 ps and a cell outside it is tried again 20 ps
  further on.
- **Timestep too small on a warm-up edge at the flip.** The first-cut cell at slow_cold
  stopped at "trouble with node iref" 0.97 ns into the second transient, whose warm-up
  edges sat within 2 ps of each flip. The warm-up edge now comes 10 ps below the row.
- **Timestep too small with every cell on its flip.** A bisection transient with all
  sixteen cells at their final leads stopped at "trouble with node reference_gate" (typ).
  The check bisection took the skew from its last step instead.

Bias generator
--------------

First cut:

- **`.param ln` clashed** with the natural-logarithm function and gave "Undefined parameter
  [l]". Parameters were renamed. The same clash came back with the counted fingers and was
  mended the same way (`wfn`, `lfn`).
- **Series iref switch barely conducted at slow_cold.** Two stacked NMOS switches on pd_b
  had their source near 0.45 V with body effect, so the pin rose to 0.95 V and starved the
  reference. Two stacked transmission gates replaced them.
- **A cascode bias that did not track over corners.** A narrow PMOS diode fed by a
  short-channel NMOS sink let the PMOS legs fall into triode at slow_cold. The first cut
  then dropped its cascodes altogether, which the review of the first cut found against
  the specification.
- **Narrow trim legs drifted over corners.** Legs of 0.2 to 1.4 um against a 20 um unit
  moved the ratio at code 4 from 1.051 (slow_cold) to 1.078 (fast_hot) through the
  narrow-width threshold shift. The first cut used fit factors on wider fingers, which the
  review found to bring the corner-dependent ratio back.
- **Power-down current 192 nA** at fast_hot, started in power-down. An NMOS gate capacitor
  held at vdda tunnelled 127 nA, single 4 um cut switches above long low-threshold legs
  leaked about 9 nA each, and PMOS cascode gates at 0 V drew gate current. A PMOS delay
  capacitor and stacked cut switches brought it to 24.5 nA.
- **Single wide fingers did not scale.** In this kit an NMOS carries more current per um as
  its finger widens (a 24 um finger carried 4.0 times an 8 um one).
- **Boost legs cut on one side only moved the nets** by 25 to 80 mV through their channel
  charge.
- **The boost ended early and kicked the nets.** The first cut's one-shot ended the boost
  52 to 54 ns after release at slow_cold with vbp_s still 41 mV off, its end stepped vgp
  by +34 mV and the vbp nets by 15 to 26 mV, and vbn hung off vgp.

Cascoded generator:

- **No uniform trim step fitted every corner with long replicas.** With replica diodes of
  2.2 and 1.25 um, the LSB per unit of (r - 1)/r was 59 ps at slow_cold against 32 ps at
  fast_hot, so a step coarse enough for the range was too coarse at slow_cold. The
  replicas now have the rising-path starvers' length (37, 32.6 and 31.6 ps).
- **NMOS cascodes do not fit.** At slow_cold and code 7 a cascode on the fast nmos leg
  would have -45 mV of room, so the nmos legs stay simple. The headroom bench prints
  the ratio error that the legs' Vds difference makes (about -3.2 to -3.9 % over corners).
- **A cascoded pmos reference** had -53 mV of margin at fast_hot. It sets both legs
  alike, so it stays a plain diode.
- **The boost never ran** when the timer's hold path discharged the timer at release
  (slow_cold). A NOR latch replaced it.
- **The copies' gates lagged their nets**, so vgp undershot by 80 mV and vbn overshot by
  50 mV (slow_cold). Wider gate switches and a pair for the cascode bias mended it.
- **The cascode bias started high** (0 to 0.7 V at release) and starved the legs while it
  settled. It got its own boost pair.
- **Pairs out of balance.** The cut switches dropped 17 mV and the copies' cascodes had
  wider fingers than the main ones, each giving about 5 % of imbalance and a 2 to 3 %
  tail after the boost. The switches are sized per finger and every copy keeps the main
  finger width.
- **Kick at gate-off.** Turning the copies' gates off kicked the cascode bias by +0.15 V
  through the copies' cascodes. The copies got a cascode gate of their own.
- **PMOS legs near Vdsat.** 0.5u/1u fingers left 0.149 V of Vdsat. The pmos finger is now
  1u/0.5u.
- **Operating point with two solutions.** The boost latch made gmin stepping fail at
  fast_hot. A slow discharge of the timer (about 2 us) gives the operating point one
  solution and ends a boost whose detectors never turn.
- **Settling transient collapsed** from all nodes at zero, with the symmetric latch
  ringing. A 3 um PMOS capacitor on done_b mended it.
- **Trim centred on the schematic, not on the drawn core.** The trim was first centred
  with a base leg of 10 fingers against 32 on lines that carried 2 fF a tap. The drawn
  core's taps carry about 13.7 fF, which slowed a stage at slow_cold from 189 to about
  262 ps, and the first-cut bias then gave 12.98 ps at code 0 there. The base leg was
  then set to 6 fingers.

Layout
------

- **Floating dogbone gates.** The 0.15 um power-down inverter devices lost their gates
  (Gat.e and Gat.b, and pd short of three gates in LVS), because the poly strap missed
  gates that end 0.105 um below Activ. The strap now rises to meet them.
- **Latch rail well split.** The rail NWell started at the cut half's first device and
  left the ref half's drive PMOS in a floating well (NW.b1, and a split rail in LVS). The
  right end's rail never reached the rail strip either. The well now spans both halves and
  the right end reaches the rail through Metal4 and Metal5.
- **Hand-drawn tie contacts** had too little Metal1 around them (M1.c1).
- **Overlapping vias.** Same-net risers 0.3 um apart gave overlapping Via2 and Via3 and
  Metal3 notches (V2.a, V3.a, V3.b, M3.b). Risers of one net are now coincident or at least
  0.5 um apart.
- **Drawn taps four times heavier than estimated.** The extracted taps carry 13.6 to
  13.8 fF against the 2 fF estimate, the vbn nets 138 fF and the vbp nets 116 fF. The
  stages at slow_cold went from 189 ps to 260 to 266 ps, and the first-cut bias gave
  12.98 ps at code 0 there (typ 10.27 ps at code 1, fast_hot 10.23 ps at code 3). The trim
  was moved down (see Bias generator), and the lines fixture of the mismatch run carries
  the extracted loads.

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

Joining the drawn core
----------------------

These come from the clean-clone run of the commit that joined the drawn core (see the
README).

- **Capture at 35 % and 65 % high time.** On the extracted core the ref edge reaches tap 16
  2.89 ns after the pin at typ and about 3.95 ns at slow_cold. With q read 0.1 ns before a
  falling edge 3.5 ns after the rising one, the last latches have not decided, and at
  typ the offsets of 15.7 and 17.3 LSB read codes 12 and 14 (2.2 LSB of error). At 65 %
  the 3.5 ns low pulse leaves the last latches too little precharge, and 15.7 LSB read
  code 13 (1.2 LSB). At slow_cold a q stood at 0.36 V at the capture instant, so the
  decode bench gave no figure there. The balanced stage was the first attempt on this
  row. The drawn taps (13.7 fF against 2 fF estimated) took back the speed it gained.
- **decode at slow_cold reads low.** With the undecided-bit rule decode gives a figure
  there: 1.58 LSB in the clean-clone run of commit 85dcbd3. Every offset from 4.3 LSB up
  reads one code low, and 8.1 and 9.0 LSB read two low. A scratch run of the macro
  fixture at slow_cold, code 3, with 22 clock cycles at 100 MHz and no lead, shows the
  lines steady from the second cycle: LSB 10.00 to 10.10 ps, tap 1 at 22.5 ps and tap 16
  at 175.6 ps, 0.24 and 0.48 LSB above (i + 1) LSB. The ladder does not creep under a
  running clock, so the codes two low point at the latches' decisions (the nominal
  cell's offset is 1.62 ps at ss, 1.08 V, -40 C, in doc/crossings.rst), not at the lines.
  It was not traced further.
- **Wake at slow_cold gives no figure.** After the release the codes settle within
  100 ns, but then alternate 15 and 13 for offsets of 15.1 and 16.9 LSB (errors of 1.4 and
  2.4 LSB) to the end of the record. This was first put down to latches that had not
  decided by the capture. A later run (`signoff sim signoff/gunjit.toml wake --corner
  slow_cold`, with the idle-pair fix and the bias before its current was halved) shows
  every q at a clean logic level at the capture: for 16.9 LSB latches 14 to 16 decide 0.
  In the same run's trim bursts (code 2) the cut edge needs 4.14 ns from the pin to tap 16
  rising and 5.14 ns falling, so tap 16 falls 10.14 ns after the rising pin edge, when the
  next rising edge is already in the line. That overlap is the likely cause; it is not
  proven. typ and fast_hot woke in 50 ns with the first bias.
- **decode and wake at slow_cold read the previous cycle.** The latches decided right but
  late. A scratch run of the macro fixture (slow_cold, code 3, 11 cycles at 100 MHz)
  shows out_p and out_m of a cell near its flip rising together to about 0.5 V and
  parting with a time constant of 0.62 to 0.69 ns, with node_p, node_m and the tail
  already at the rail, and q following 0.9 ns later. At 8.08 LSB cell 6 changed q 4.98 ns
  after the pin, and at 16.9 LSB cell 14 at 6.47 ns, both past the capture 0.1 ns before
  the falling edge, so the SR latch still held the cycle before. The same offset repeated
  read right (9.03 LSB read 6, then 7), which is also the wake's 15 and 13. The overlap
  of tap 16's falling edge with the next rising edge was not the cause, as the taps were
  clean in every cycle. Most of the time constant comes from the drawn output nets, about
  13 fF each, 5.2 fF of it between out_p and out_m, which cross the array's axis on
  neighbouring Metal3 lanes. With those couplings taken out of a scratch copy of the
  netlist it was 0.22 to 0.35 ns, and with no wiring on the outputs 0.10 to 0.14 ns, but
  even then the last cell misses the falling edge, because tap 16 is reached 0.98 ns
  before it. q is now captured on the next rising ref edge, one cycle later, and must hold
  its level from 0.1 ns before to 0.1 ns after it (design review, row 28).
  `signoff sim signoff/gunjit.toml decode --corner slow_cold` on the merged commit gives
  0.69 LSB and decode_duty 0.8 LSB, and wake at slow_cold 115 ns. At fast_hot decode
  stays at 1.08 LSB (16.58 LSB reads 14 and 17.53 LSB reads 15), and both capture edges
  read the same codes there, so that miss is the thresholds' placement, not timing. At
  typ the 35 % cases now read right, and 15.7 LSB at 65 % still reads 13.
- **Thresholds above the code boundaries.** With q read on the next rising edge, decode
  still missed at fast_hot (17.53 LSB read 15, and 6.2 to 9.0 LSB read one code low) and
  decode_duty at typ (15.7 LSB at 65 % read 13). The lsb bench's thresholds, from the tap
  delays of the extracted lines at the best code, sat 0.28 (typ), 0.39 (slow_cold) and
  0.39 LSB (fast_hot) above (i + 1) LSB, nearly alike at every tap, and the latch
  fixture's mean offset adds about 0.12 LSB (typ, 26 samples). S0 is driven by the input
  gate's sharp edge, where every later stage sees a stage's slower one, so the lead-in is
  not one LSB. This is the third attempt on both rows, and it sets the zero in the input
  gates. A narrower ref pull-up (1.8u against 2u) met decode at every corner (0.69, 0.92
  and 0.53 LSB at typ, slow_cold and fast_hot) and decode_duty (0.2, 0.2 and 0.8 LSB),
  but the input gates then drew 32 nA in power-down at fast_hot where they drew 21 nA, and
  pd_current read 202 nA. A 2.25u cut pull-up did the same (205 nA). In a DC run of one
  gate the narrower device leaked less, so the extra current appears only with the
  clocks running in power-down. It was not traced further. With the enable transistor
  at the top of the NAND stack the gates drew 112 nA, because the clocked device below
  holds the off device's drain at ground half the time. The zero is now set by a
  0.4u/0.36u gate capacitor on in_f, with both gates alike. `signoff sim
  signoff/gunjit.toml lsb` and `decode` at each corner on the commit that adds it put the
  lines' thresholds at -0.08, -0.10 and +0.14 LSB about (i + 1) LSB, and give decode
  0.69, 0.75 and 0.53 LSB and decode_duty 0.2, 0.2 and 0.8 LSB. A 0.6u/0.6u capacitor
  moved the zero by 0.80 LSB at typ and left the gates at 20 nA in power-down.
- **Supply current over the limit.** 0.617 mA at typ against 0.6 mA on the extracted core
  with the cascoded bias, where the first cut drew 0.491 mA on the schematic. Split by
  block (a copy of the leak deck without power-down), the core drew 518 uA, the bias
  71 uA, the reference source 20 uA and the input gates 7 uA. Every bias leg ran at
  iref's current density, 0.625 uA a finger. Mended: the reference diode now has 64
  fingers against the slow leg's 32, so every leg carries half that density, the replica
  diodes are half as wide (0.25u/0.5u and 0.6u/0.25u), which keeps the starvers' current,
  and the detectors compare a whole replica copy with 28 fingers where they compared a
  half copy with 14, as a half copy would be narrower than the kit allows. The
  clean-clone run of commit 85dcbd3 gives 0.561 mA. It costs at fast_hot: decode reads
  15 for the top offset of 17.53 LSB (1.03 LSB of error, where the full-current bias
  gave 0.69 LSB in the clean-clone run of commit abd4cc6; 6.2 to 9.0 LSB also read one
  code low, within 1 LSB), and the wake code at fast_hot
  settles 130 ns after the release, where it took 50 ns in that run, because 16.9 LSB
  reads 14 until 150 ns. With the full-current bias and the same benches (`signoff sim
  signoff/gunjit.toml wake --corner fast_hot` on the circuits of commit dae0a37) the wake
  at fast_hot is 50 ns again, so the slower wake comes from the half current. With half
  the current the replica diodes' nets are twice as soft against the lines' switching,
  which is the likely cause of both; it was not traced further. The bias was taken back
  to full current in commit dae0a37 and restored in the next one, before a whole run of
  dae0a37 had finished, because the half current meets the supply row and leaves the
  bias more headroom, while decode was already unmet at slow_cold.
- **Power-down current entered from operation.** 702 nA at fast_hot, of which the bias
  drew 581 nA, the core 80 nA and the input gates 28 nA, averaged 200 to 300 ns after pd.
  Two causes were found. First, the idle pairs of the nmos branches' boost copies held
  one end of each pmos cascode at vdda and the other at vssa, so that cascode alone stood
  off the supply: in the operating point in power-down at fast_hot the bias drew 285 nA,
  165 nA of it through the two cascodes. Both ends are now held low, and the bias draws
  175 nA there. Second, the bench's window was too early: bias alone, entered from
  operation, drew 364 nA 200 to 300 ns after pd, 182 nA at 0.8 us and 180 nA at 2.8 us.
  The leak bench now averages 900 to 1000 ns after pd, on one macro with each block on a
  supply of its own (it ran two copies before). `signoff sim signoff/gunjit.toml leak
  --corner fast_hot` gives 353 nA (bias 252 nA, core 78 nA, input gates 21 nA, reference
  3 nA), so the row is still open. What is left in the bias, in the operating point: the
  boost copies' pmos leg and cut switch in series (32 and 23 nA), the idle pull of the
  vgp pair (23 nA), the vbp clamps (21 and 18 nA), and the other idle pulls and clamps
  (10 to 16 nA each). Halving the legs' current did not change it (174 nA). A second
  attempt held both ends of those cascodes high instead of low, which leaves the nmos
  replica copies and the join switches across the supply in place of the pmos copies:
  149 nA in the operating point and 156 nA 0.8 us after pd (bias alone, fast_hot),
  against 174 and 181 nA. It would leave the macro near 330 nA, far from 200 nA, and the
  boost would start from nets held at vdda, which no wake run has checked, so it is not
  kept. In the macro the bias draws about 70 nA more than alone 1 us after pd; that
  difference has not been traced (the lines' local rails, which float in power-down and
  feed the pmos replica diodes, are one candidate).
  A third attempt traced every device of the macro 1 us after pd at fast_hot, from a
  copy of the leak deck that prints each device's currents at the end. Of the bias's
  252 nA, the vbp clamps carried 112 nA, and 71 nA of that left the bias through the vbp
  nets: the lines' floating rails were still falling (0.85 V at that time), and the
  starvers' gates, clamped to vdda, were charged from vdda as the rails fell. That was the
  70 nA that the bias drew in the macro and not alone. The rest went into wide devices at
  zero gate voltage that stood off the supply: the vbn pairs' pmos copies and cut
  switches (46 nA), the vgp pair's join switches and pmos copy (23 nA), the vbp pairs'
  join switches (24 nA) and the gate delay's 0.15/1 um pull-down (6 nA). In this kit a
  long nmos leaks more than a short one (12 nA/um at L = 1 um against 1.9 nA/um at
  0.13 um, Vgs = 0, ff, 85 C), and a short pmos more than a long one (4.2 against
  0.32 nA/um at 0.5 um). The vbp nets are now clamped to their rails by nmos switches, so
  the rails fall to a few mV without drawing on vdda. The vgp and vbn pair nodes are held
  at vdda, with the vbn joins' pmos halves at 3u/0.2u, and the pull-down is two
  0.15u/0.5u devices in series (2 nA). `signoff sim signoff/gunjit.toml leak --corner
  fast_hot` gives 191 nA (bias 83 nA, core 84 nA, input gates 21 nA, reference 3 nA), and
  205 nA 200 to 300 ns after pd, so the row is met with 9 nA to spare. The core draws
  6 nA more through its rail switches now that the rails sit near 0 V. Of the core's
  share, the latch cells' rail headers take 46 nA and the lines' rail stacks 29 nA. The
  wake stays at 130 ns at fast_hot and 80 ns at typ.
- **Bias headroom.** At code 7 the smallest margin above Vdsat was 0.032 V at typ and
  -0.008 V at slow_cold (0.074 V at fast_hot), against the project's 0.05 V, on the pmos
  cascode of the fast nmos branch. Attempts:

  1. Wider cascodes at four fingers (2, 2.5 and 3 um a finger in place of 1 um): the
     fingers, up to 34 um wide, needed a larger |Vgs| (0.66 V against 0.55 V at 3 um),
     so the leg lost what the cascode gained (slow_cold 0.044, 0.004 and -0.021 V). With
     the finger width kept and the fingers counted up, the sum of the leg's and the
     cascode's margins went only from 0.089 to 0.097 V, short of the 0.1 V that both need.
     Not kept.
  2. With the legs at half current (see Supply current), the cascode bias leg was swept
     over 12, 8, 6 and 5 fingers of the new density: slow_cold gave -0.039, 0.000, 0.028
     and 0.045 V. Five fingers are kept: 0.045 V at slow_cold, 0.068 V at typ and 0.046 V
     at fast_hot, where the reference diode, now at half density, is the smallest. The
     row stays open.
  3. The two corners were taken apart. At fast_hot the reference diode runs at 0.19 V of
     Vgs, and its margin grows with the density of the nmos fingers. These went from
     0.5u/1u to 0.3u/1.5u, at 0.9 times the gate area (0.35u/1.5u gave 0.050 V and
     0.35u/2u 0.060 V), and every ratio is still counted in identical fingers. The longer
     nmos legs also have less channel-length modulation, so the pmos branches run a little
     lower (vbn_f 0.779 V against 0.793 V at slow_cold). The fast branch's pmos leg and
     cascode gain about 15 mV of room together, and the cascode-bias diodes, narrowed from
     2 um to 1.9 um, split it between them. `signoff sim signoff/gunjit.toml headroom`
     gives 0.073 V at typ, 0.052 V at slow_cold (the fast branch's trim finger, with its
     leg at 0.053 V and its cascode at 0.052 V) and 0.056 V at fast_hot (the reference
     diode). The row is met, with 2 mV to spare at slow_cold. The nmos legs' ratio error
     went from -3.4, -3.7 and -2.8 % to -2.1, -2.4 and -1.7 %. Wider cascodes (2 and 3 um
     a finger on four or eight fingers, with five to eight fingers in the cascode-bias
     leg) and wider pmos fingers (1.5 and 2 um) were tried first, and none gave both
     devices 0.05 V at slow_cold (0.049 V at best). The best trim code moved down to 3, 2
     and 2 (LSB 10.02, 9.68 and 9.66 ps), where it was 4, 3 and 5. At the crossing ff,
     1.08 V, 85 C the fast branch's cascode keeps only 0.016 V (listed).

Model
-----

- **Latch memory showed in the macro's transitions.** The model bench first bisected the
  first and last code transitions on alternating cycles, so that each probe was read at
  the next rising edge before its successor was set. At slow_cold the first transition
  came out at 11.5 ps against the model's 18.0 ps and the last at 170.5 ps against
  165.0 ps, which made the macro's LSB 10.60 ps against 9.66 ps (model_lsb 0.94 ps,
  model_rms 9.4 %). Before each first-transition probe latch 1 had decided 1 at a lead of
  about 165 ps, and before each last-transition probe latch 16 had decided 0, and the
  StrongARM's inner nodes, which are not reset, keep part of that decision. Each
  transition is now bisected on consecutive cycles, and a decision is read 9.6 ns after
  its edge, before the next cut edge, so that the next probe can follow it. slow_cold then
  gave 15.5 and 165.5 ps, an LSB of 10.00 ps against the model's 9.66 ps (0.34 ps), and
  3.4 % of rms error. At typ the two orders gave the same transitions within 1 ps.
- **The half-width starver barely moved an unweighted fit.** With a plain least-squares
  probit fit in place of the model's recovery, the fault read 10.5 % of rms error at typ.
  The model's recovery weights each stage by its binomial information, as firmware's will,
  and reads 31.1 % at typ and 18.4 % at slow_cold on the same fault.
- **CI over 30 minutes with the model and its fault.** The first clean-clone run with the
  model bench, the half-width fault and the sequencer's flow (commit 8eca7f6) took 32.4
  minutes and 143 core-minutes. The model bench took 280 to 320 s, with its latch fixture,
  its noise deck and two full bursts of trim search in series, and the faults ran after
  every row, two runs at a time, so the half-width fault added 11.6 minutes. The model
  bench now takes its trim from the first edge of each burst, as the linearity bench does,
  and its delays from the first probe, the third edge after the best code is set. Its
  latch fixture and the line stages' .noise run in a second process beside the macro, and
  the latch cell's .noise is left to the noise bench. It then took 201 to 212 s, the fault
  6.9 minutes, and the clean-clone run of commit 62022b3, which added the system run and
  the latch cell's noise to the noise bench, 24.9 minutes and 137 core-minutes. Listing
  the longest benches first in the configuration changed nothing, because signoff starts
  its runs in the order of the rows. The run stays above our aim of 130 core-minutes: two
  later clean-clone runs of the same benches (commits 1902485 and 18182e8) took 148.5 and
  142.5 core-minutes.

System run and noise
--------------------

- **pd low at the operating point.** d_cosim drives its outputs low until the logic first
  changes them, so the sequencer's pd came up low and the operating point was taken awake.
  The wrapper sends pd inverted and the deck inverts it back.
- **Reset missed.** Icarus ignored a reset that was already asserted when the
  co-simulation started. rst_n is now high at the operating point and pulses low at 0.2 ns.
- **Two clock edges a cycle.** An adc_bridge reads x between its thresholds, and Icarus
  took both 0 to x and x to 1 as rising edges. The wrapper's clock keeps its last level
  while the bridge reads x.
- **Other time steps with XSPICE.** ngspice lowers trtol from 7 to 1 for the whole circuit
  once it holds an XSPICE device, so the system run stepped unlike every other bench. It
  sets xtrtol=7 and fails unless the log says so.
- **Rail sag in a lone latch cell.** For the tap buffers' noise a single cell's rail sagged
  to 1.09 V during the edge, against 1.17 V with all sixteen cells on the shared rail and
  headers, and the buffer slope moved by 8 %. The noise decks now take cell 16 of the whole
  gj_latches.
- **Comparator in an arbitrary state.** With both taps at threshold the comparator settled
  in any DC state and moved the cut buffer's noise by 25 %. Each buffer is now held at its
  threshold with the other tap where it stands when cut leads, and the comparator's pair
  is measured with its drains held, which the deck checks by the pair's current.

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
- **No operating point at code 2 at slow_cold.** With the bias that meets the
  power-down row, the decode and wake sessions at slow_cold, whose decks were built at
  the best code (2), found no operating point by gmin or source stepping, and the
  transient fallback stopped on "timestep too small" at iref. The trim search's session,
  built at code 4, converged. Every session of the macro now takes its operating point
  at code 4 and moves the trim pins to its code at 0.5 ns, while pd is still asserted,
  as firmware writes the trim before it releases pd.
- **Operating point lost to an input-gate width.** With the ref gate's pull-up at 1.75u
  or 1.8u in place of 2u, the operating point in power-down at slow_cold failed by every
  stepping method, and the transient fallback stopped with every node at NaN. Other
  routes (noopiter, a nodeset of the pd levels, rshunt=1e13) found it on some decks and
  lost it on others, among them the unchanged 2u deck. Two Newton solutions of one deck
  agreed within 40 uV, but with 1 Tohm from every node to ground 297 nodes moved by more
  than 1 mV: nodes of the bias that float between off devices in power-down, held only by
  leakage at -40 C. Every configuration now runs with rshunt=1e12 and noopiter, which
  starts at gmin stepping from zero, and eight decks (the three corners, three gate widths
  and three crossings) converged that way. The shunts carry 0.3 to 0.4 nA in all. The
  plain Newton iteration with rshunt reported a singular matrix at the reference gate at
  slow_cold before gmin stepping found the point, which the benches count as an error,
  and noopiter skips it. A transient operating point left some floating nodes above the
  supply, so it is not used. Clamping those nodes in power-down would mend the cause in
  the bias. It was not done, because each clamp changes the power-down current, which
  has 9 nA of margin. The macro with the schematic core still finds no operating point
  at slow_cold (`signoff sim signoff/gunjit.toml decode --corner slow_cold --schematic`
  on commit eaeaf86: dynamic gmin stepping failed and true gmin stepping stopped on a
  singular matrix at the reference gate). CI judges the extracted core, which converges.
- **Trim bursts read towards the code before.** With 60 ns of quiet after a trim change,
  a burst reads about 0.05 ps of the LSB towards the code measured before it (typ: code 3
  read 9.96 ps as the first burst and 10.02 ps after code 4, and code 4 read 10.80 ps
  first and 10.75 ps after code 3), so about 6 % of the step is still settling. The
  search starts at code 3, the best code at typ, where that burst follows the release.
- **Reference gate with no capacitance.** With method=trap the bench's reference mirror
  stopped with "timestep too small" at its gate node at slow_cold, when the release moved
  the iref pin. The mirror's gate now carries a 10u/10u PMOS capacitor, as a distributed
  reference would.
- **Latch fixture released from power-down.** Released at 1 ns, the fixture's own bias
  still shortened the stage delays by about 150 ps an edge 100 ns later, so the leads
  read at the latch pins did not rise along a row (typ). The fixture, which has no local
  rails, starts from its operating point awake.
- **Bench time-outs.** decode at 100 MHz, with 28 cycles after its trim search, ran past
  25 minutes at typ, and the lsb bench on the extracted core past 20. Their limits are now
  60 and 45 minutes.
- **Trapezoidal stall some 20 ns after the release.** With a maximum step of 1 ns the lsb
  bench with the base-leg fault planted (typ) stopped at 20.3 ns on "timestep too small"
  at the reference mirror's gate, as did lsb at fs, 1.2 V, 25 C, and the nominal macro at
  typ with trtol=20 or reltol=3e-4. At that instant the inner nodes of all 36 stages
  charge together as the bias comes up, and the step had grown to 0.9 ns. A linear
  capacitor in place of the mirror's MOS capacitor still stopped there; gear passed but
  took 1.5 times as long on the settling. The maximum step is now 0.3 ns, and all of these
  passed (fs: 9.62 ps at code 4). On one burst at typ it moved the thresholds by 0.14 ps
  rms (0.25 ps at worst) and the LSB by 0.005 ps, and the run took 243 s against 264 s.
  The shorter step was not the whole cure: at ff, 1.08 V, 85 C (`make crossings`, commit
  c1e9fe0) lsb
  stopped the same way at 68 ns, the instant the bias's boost latch flipped. The mirror's
  source gate was tied to its diode and followed the iref pin through the source's drain
  capacitance. The gate now hangs from a buffered reference line (an ideal unity buffer
  from the diode's node), as a distributed reference does, and that case then ran
  (10.18 ps at code 5).
- **Looser simulator settings for CI time.** On the same burst (released macro, 100 ns of
  settling, three edges at code 4, typ), reltol=1e-3 gave an LSB of 7.15 ps against
  10.02 ps, and trtol=20 or reltol=3e-4 moved the thresholds by 1.3 and 2.0 ps rms. One
  cycle of the extracted macro costs about 76 s of one core at typ (about 680 time points
  and 2600 Newton iterations, 85 % of it in evaluating the 1632 extracted devices and
  the bias), so the benches keep reltol=1e-4, and CI time stays open (ci_time).
- **One device line a finger.** Magic writes every finger of the drawn core as a device
  of its own, 1632 in all, and device evaluation was 85 % of a cycle's cost. The
  configurations now simulate the project's own netlist, made from Magic's by merging the
  fingers that share model, size, gate, bulk and both nets into one line with m
  (layout/merge_fingers.py, 898 devices), which signoff matches against the schematic and
  against Magic's capacitance. In a ramp test of 48 fingers in six groups (ss, -40 C) both
  netlists gave the same terminal currents to seven digits. lsb at typ gave 9.776 against
  9.767 ps in 4.3 against 6.7 core-minutes. At slow_cold, code 3, it gave 10.246 against
  10.072 ps, with single stage delays 1 to 1.5 ps apart, because the time steps differ.
  That is the simulator's own error at slow_cold, larger than the 0.05 ps measured at
  typ, and it stays within the trim's spare codes.
- **KLU.** `.options klu` gave the same time points and iterations on the macro and cut a
  burst by 13 % (lsb at typ: the same figures to the last digit in 3.3 core-minutes
  against 4.3). In the latch fixture it reported a singular matrix at a PSP noise node on
  the way to the operating point (sample 2 at typ). With the bias that meets the
  power-down row, nodes between two cut switches float in power-down, and at slow_cold
  KLU found no operating point at all at code 2 (gmin and source stepping failed), where
  the default solver finds it. The benches keep the default solver.
- **The base-leg fault reran lsb.** Aimed at lsb, the fault cost about 30 core-minutes
  at the three corners. The ratio bench now reads the fast and slow replica currents at
  code 7 against the counted 45/32 in seconds (3.3, 3.6 and 2.8 % at typ, slow_cold and
  fast_hot, from the uncascoded nmos legs), and the fault reads 14.5 to 14.8 % there.
- **CI time over the aim, mended.** The attempts: the wake bench stops after four good
  captures and the leak bench runs one macro (about 10 core-minutes); the extracted core
  is simulated with its fingers merged (a third off every extracted run); KLU (13 % off a
  burst, dropped, see above); the base-leg fault aimed at the ratio bench (about 30
  core-minutes). The clean-clone run of commit 73e76ac still took 49 minutes on 8 cores
  and 314 core-minutes, against 30 and 200, with the trim searches walking three codes
  (4, 3 and 2) at every corner. The fifth attempt starts every search at code 3 (set in
  power-down), which finds the present best codes in two bursts, drops the warm-up cycle
  of the 35 % decode cases, and ends the decode and wake runs 0.3 ns after their last
  capture edge. The clean-clone run of commit b026ad6 took 25.6 minutes and 156
  core-minutes. On commit 61f88c5 one run of the lsb bench alone at typ took 273 s of
  user time, and eight copies at once took 303 to 314 s each, so the load of a full
  machine costs about 14 %; the factor of two seen in the earlier CI runs did not recur.
- **A settings file taken for a configuration.** The simulator settings shared by the
  three configurations were first put in signoff/simulator.toml, and `make test`, which
  runs signoff on every signoff/*.toml, stopped with SIGNOFF ERROR on it ("kind must be
  one of ..."). The file now lies in signoff/settings/, and the next clean-clone run
  passed with the same figures.
- **decode without warm-up edges.** To save two cycles a corner the stepped offsets were
  started on the first edge after the settling. The first offset, 1.47 LSB, then read
  code 1 at typ and at slow_cold (1.03 LSB of error), because the lines' rails have not
  drooped on a first edge. The two warm-up edges stay.
- **An output between the logic levels stopped decode.** At slow_cold a q stood at
  0.36 V at the capture instant, and the bench stopped with no figure. The flip-flop reads
  such an input as either value, so the benches now count it both ways and take the
  larger error.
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

Stage pair mismatch
-------------------

- **Gate-offset shifts lost in the simulator's error.** With 5 mV offsets at reltol=1e-4
  the falling-path devices, which cannot move a rising edge, showed up to 0.04 ps/mV, and
  the total came out 1.09 ps where the finer run gives 1.13 ps. The sensitivity runs now
  use 20 mV of each sign at reltol=1e-5, where those devices sit within 0.01 ps/mV of zero.
- **The nominal lines show a step sigma of 0.54 ps.** With no mismatch at all, the 15
  steps at typ lie between 8.8 and 11.1 ps at reltol=1e-4. That is the simulator's
  error, which the linearity bench counts as mismatch. It stands in the budget as its own
  line.
- **A probe on stage 1 read xn_switch1 low.** The first sensitivity runs moved each
  device in one of the odd stages 1 to 15. Stage 1 is driven from S0 and the input gate,
  and xn_switch1 there read 0.14 ps/mV where stage 3 reads 0.21 ps/mV, so the gate budget
  came out 1.13 ps where it is 1.53 ps, and the shares did not add up to the mismatch run.
  The probes now sit three stages apart from stage 3, and each is measured with the stage
  before it and the stage after it.
- **Resizing did not reach 1.4 ps.** Twelve sizes of the stage devices were run
  (doc/lines.rst). Narrower or longer PMOS switches raised both shares, wider switches
  cost 14 to 16 uA a um of width, and wider starvers pulled the LSB at code 3 down to
  6 to 8.5 ps, out of the trim's reach. The stage keeps its sizes.
- **A sample run without -j.** `signoff sim` with samples and no -j ran its samples on
  every core. The make targets give -j 2.


Latch cell against a reference
------------------------------

These come from a scratch fixture of single cells, each with its c tap from a slow stage
and its r tap from a fast stage behind the drawn tap wire, whose flip was bisected over
transients, and from the latch_memory bench. The scratch fixture set vref with a source and
shifted one gate at a time with a 5 mV source in series. It is not kept in the repository.

- **A comparison against a fixed level is a race.** With ref_b on the tail alone, the tail
  turns on about 20 ps after the r tap crosses half the supply, and cut_b falls through
  vref over about 60 ps. The pair is steered fully to one side before the cross-coupled
  pair engages, so the lead sets how long input_m runs alone and not a small input
  difference, and the latch commits 100 to 170 ps after the tail turns on. The flip moved
  with vref by 300 to 600 ps/V (typ, 2u/0.2u pair): -131, -70, -41, -22 and +16 ps at vref
  0.5, 0.4, 0.3, 0.2 and 0.1 V. A reference near the tap buffer's threshold (about 0.5 V)
  puts the flip more than 100 ps from zero.
- **No gain against the old cell's mismatch.** Over 14 sizings (tail 0.5 to 6 um, pair 1 to
  4 um wide, unequal pair widths, inner nodes equalized or reset to vssa) the input pair
  shifted the flip by 0.14 to 0.46 ps/mV and the cross-coupled PMOS by 0.10 to 0.24 ps/mV
  (r from a slow stage, no tap wire). With the r tap from a fast stage and the tap wire, the
  kept sizes at vref 0.2 V gave 0.39 and 0.31 ps/mV for the pair, 0.43 ps/mV for a
  cross-coupled PMOS, 0.06 ps/mV for a cross-coupled NMOS and 0.16 and 0.22 ps/mV for the
  tap buffers' NMOS (typ). A narrow tail that limits the current made the race longer and
  the shifts larger.
- **Systematic offset over corners.** The kept cell flips at a lead of -19.0 ps at typ,
  -65.3 ps at slow_cold and -1.5 ps at fast_hot (latch_memory at commit 2f1ba0a, 10 ns
  period). vref follows the NMOS threshold (0.29, 0.36 and 0.22 V), and the race lasts
  longer at slow_cold. The spread is about 6 LSB, which the converter's zero cannot take
  up at every corner.
- **The cut tap's complement locked the comparator.** With cut_b against its own inverse,
  input_m turns off once the inputs have crossed. A cell near its flip stopped with out_m
  at 0.6 V and out_p at 0.22 V until the reset, and q kept its old value.
- **A reference at vssa with a wider input_p.** input_m fully on and input_p 1.2 to 2 times
  wider put the flip at +34 to +61 ps and gave 0.29 to 2.2 ps/mV for input_m.
- **Offset sigma 3.8 ps.** The linearity run at commit 8a6fdc8 (typ, schematics) was
  stopped after twelve samples for time. Eight gave a figure, with an offset sigma of 2.83
  to 4.37 ps within a sample (3.79 ps rms), a mean offset of -8.8 ps, DNL of 0.69 to
  1.77 LSB and INL of 0.56 to 0.97 LSB. The other four stopped on a cell whose decisions
  at leads 1 ps apart were not monotonic ([1, 0, 0, 0, 1] in sample 5, and likewise in
  samples 7, 9 and 11).
- **Decisions that may follow the other cells.** In the offset fixture all sixteen cells
  evaluate within a few picoseconds, and each cell kicks the shared vref by an amount that
  depends on its decision. With the flip moving by 300 to 600 ps/V of vref, a kick of
  1 mV moves every other cell's flip by 0.3 to 0.6 ps. This is the likely cause of the
  non-monotonic rows, since latch_memory, with one cell deciding, reads the same flip after
  a 0 and after a 1 within 0.012 ps at typ. It was not traced further. In the core the
  cells decide about 90 ps apart, so the earlier cells' kicks would move the later cells'
  thresholds with the code.
- **Supply current.** gj_latches alone drew 117.7 uA at 100 MHz (typ) against 90.4 uA for
  the first cut, in a scratch deck of the array with 150 ps tap ramps. The 6 um tail and
  the 4 um pair on ref_b and cut_b, and the reference's 1 uA, take 27 uA more, where
  about 10 uA is free in the supply row.

Input pulses and power-down clamps
----------------------------------

- **A long nmos in the pulse chain leaked 6 nA.** The first chain had one 0.15/0.9 um
  nmos, off with the full supply across it in power-down, and the input gates then drew
  33.5 nA in power-down at fast_hot (21 nA before), so pd_current read 204.2 nA against
  200. That device is now two 0.4 um halves in series, the chain's last stage holds late
  high in power-down, so the line driver's two pmos are off in series, and the gates' own
  power-down inverter has a 0.2 um pmos. The gates draw 15.6 nA.
- **The zero moved with the new driver.** The gate capacitor on in_f delayed ref by
  3.6 ps behind the old inverter and by 4.8 ps behind the NOR's pmos stack (schematic
  lines, typ), which put the thresholds 0.5 LSB below (i + 1) LSB. The decode read one
  code high over the lower half of the range, 1.19 LSB of error at typ. The capacitor is
  gone, and the same run decodes within 0.52 LSB.
- **One transient cost more than two.** Running the old trim search (third edge of each
  burst) and the decode with its duty cases in one session took 721 s of user time at typ
  against 665 s for the two sessions before, because the duty cases add 13 cycles. The
  decode's search now takes each code's LSB on the first edge after the bias has settled,
  which brought the search from 146 s to 65 s.
- **The bias was still moving after the search's quiet.** With the clock run on at the
  best code 60 ns after the last trim change, the LSB rose by 2.3 % over the next 100 ns at
  typ and by 4 % at slow_cold, so the leads set from the search no longer matched the LSB
  that the codes were read in. The decode now powers the macro down after the search, sets
  the best code in power-down and releases pd again, with the usual 200 ns of settling and
  two warm-up edges, as firmware does before it measures. The run took 662 s at typ.
  The trim searches of the other benches keep their 60 ns quiet between codes, so their
  LSB per code still carries some of the code before (at slow_cold code 2 read 10.23 ps
  coming from code 3 and 9.94 ps coming from code 1).
- **Leg switches lengthened for little.** Lengthening the pmos legs' cut switches to 0.2 um
  (at 1.5 times the width) saved 2.2 nA where a quarter of their 15 nA was hoped for,
  because the leg above each switch sets the stack's current. The pmos that are off alone
  across the supply (the boost and gates inverters, the pass gate to vcp_boost, the
  cascode chain's switch and the input switches) gave the rest of the 13.9 nA saved in the
  bias. The source clamps carry no current.
- **The schematic core found no operating point at slow_cold.** Dynamic and true gmin
  stepping and source stepping all failed, with every node at NaN, although the bias, the
  lines with the gates, and the latches each found theirs alone, as did the lines and
  latches together in a flat deck. The fault followed the ordering of the matrix, as the
  earlier loss "found by chance as the input gates' sizes changed" did. With the bias's
  floating sources clamped the same deck converged by dynamic gmin stepping in 6 s, and
  so did the macro with either core at every corner.

Joining the pulse gates and the offset search
---------------------------------------------

- **The offset fixture with the r tap from a fast stage.** The fixture that drove each r
  tap from a fast stage, with the drawn tap wire on both taps and 1.5 ns pulses, read the
  macro's first and last code transitions worse than the first fixture. The model bench's
  rms error rose from 0.26 to 3.74 % at typ, and at slow_cold, with the input pulse gates,
  the last transition lay more than 8 ps from its prediction (commit 0dc4a47), with 2 ns
  pulses as well. The first fixture with the pulse gates gave 2.44 % at slow_cold. The
  fixture keeps slow stages on both taps and 2 ns of high time in 4 ns.
- **The new offset search moved the first figure.** With the first row at 6 ps steps and
  q read 2.8 ns after the ref tap, the model bench's first transition at slow_cold lay more
  than 8 ps above its prediction (commit c1a43d8), and typ read 4.12 %. The first row is
  back at 5 ps steps with q read at 1.5 ns. A cell that does not flip in its row, or whose
  row is not monotonic, still gets the new search's further rows.
- **A longer pulse.** The pulse chain's long devices at 1.5 times their length cut the
  slow_cold decode error from 0.99 to 0.60 LSB, but the pulse then left the gate 3.27 ns
  long at slow_cold and grew to 4.2 ns by tap 16, within 0.25 ns of a pin high for 35 % of
  10 ns. The duty cases read 0.96 LSB either way. The chain keeps its lengths.
- **An equalizer in the first-cut cell.** An NMOS that shorts node_p and node_m in reset,
  with a matching dummy on cut_b, moved the memory bench at typ from 0.122 to 0.146 ps, so
  it was not kept.
- **The reference cell drawn.** layout/gj_core.py drew the reference cell's array (vref
  on one track of the latch channel, its source and capacitors at the array's end, each
  latch column as wide as its widest device), which was DRC and LVS clean at 31,736 um2.
  The cell was not kept, so neither was the drawing.


Latch decisions at slow_cold
----------------------------

These come from the decode bench on the extracted core, from a scratch deck of the macro
at slow_cold and code 2 that saved every cell's out_p and out_m over a fixed sequence of
leads, and from a scratch fixture of one schematic cell with the extracted wiring
capacitors of cell 5 added, whose taps were 180 ps ramps and whose decisions alternated
with far leads of either sign. Neither scratch deck is kept in the repository.

- **Latch memory at slow_cold.** A latch that had decided 1 on the cycle before flipped at
  least 0.75 LSB early, and one that had decided 0 about 0.45 LSB late, so the decode read
  0.99 LSB with its offsets stepped upwards, 1.125 LSB stepped downwards after two edges
  above the range and 1.153 LSB in a fixed shuffle (commit 2a18575). The comparator did
  not finish. After ref_b fell, out_p and out_m rose together to about 0.5 V and parted
  by only 0.1 to 0.4 V in the 2.2 ns of the tap pulse, even at a lead of 0.7 LSB, because
  the 0.6u/0.13u cross-coupled nmos (Vth 0.45 V there) and the 1u pmos had almost no
  overdrive, against about 15 fF of drawn wiring on each output, 5.4 fF of it between
  out_p and out_m. When the pulse ended undecided, the SR latch kept the previous bit.
  The single-cell fixture with the drawn capacitors decided nothing within the pulse even
  at 5 ps, and without the out_p to out_m capacitor it decided most leads in 1.0 to 2.3 ns. The
  cross-coupled nmos are now 2u/0.3u (Vth 0.36 V there, from the kit's reverse
  short-channel effect) and the pmos 2u/0.13u. In the macro the cells near their flip
  decide in 0.9 to 1.8 ns at slow_cold (the scratch deck of the macro). The decode with the
  shuffle still in it read 0.74, 0.58 and 0.74 LSB upwards, downwards and shuffled at
  slow_cold, 0.70 LSB in each at typ and 0.54 LSB at fast_hot, and the clean-clone run of
  commit 61de272 reads 0.74 (upwards) and 0.58 LSB (downwards) at slow_cold, and 0.74 LSB
  at typ and 0.54 LSB at fast_hot in both. 2u/0.3u nmos with 1u pmos, 1u/0.3u nmos, 1u/0.5u nmos and 2u/0.3u pmos were
  slower in the fixture. 3u/0.3u nmos with 4u/0.2u pmos decided about 0.4 ns sooner there
  and was not tried in the macro, because its gates load every output against the supply
  row.
- **A smaller shift of the other sign remains at slow_cold.** On the mended core the
  upward steps read one code higher than the downward ones at the eight offsets from 10.1
  to 16.8 LSB at slow_cold (latches 9 to 16), and at 11.0 LSB at typ, in the clean-clone
  run, so a latch now
  flips more readily against its previous bit. The single-cell fixture shows about 1.5 ps
  of it at slow_cold and 0.5 ps at typ. With the capacitors between hold or hold_b and the
  outputs left out, no lead from -3 to +1 ps read differently after a 1 and after a 0
  there, and the flip itself moved beyond +1 ps. Both decode orders stay within 0.74 LSB.
  Not fixed.
- **Outputs kept a lane apart.** Bridges of out_p and out_m that kept a free lane between
  them brought their coupling from 5.4 to 2.8 fF, but moved out_p next to cut_b and ref_b
  (1.9 and 2.3 fF), and the fixture with those capacitors decided 0 at every lead up to
  +5 ps at typ and at slow_cold. Not kept.
- **SR nodes kept a lane from the outputs.** Risers of hold and hold_b moved one lane
  further from the out_m bridge took their coupling from 0.59 and 0.67 fF to 0.35 and
  0.44 fF, and the fixture's shift of the other sign grew from about 1.5 to 2 ps at
  slow_cold and from 0.5 to 1 ps at typ. Not kept.
- **An oversized Via2.** With the wider devices the pmos and nmos straps of each output
  reached the same track 0.17 um apart, and their two cuts merged into one 0.36 um wide
  (V2.a, 32 places). A riser that already overlaps another of its net in Metal3 now takes
  no second cut.
- **The shuffled order cost too much.** The decode with the two stepped series, the
  shuffle and the duty cases took 20.3 minutes at typ (71 cycles), against about 11 minutes
  before. The shuffle read the same worst error as one of the stepped series at every
  corner, so the bench keeps the two stepped series.


Top codes at slow_cold
----------------------

These come from the decode bench on the extracted core (``signoff sim`` at one corner),
from its ladders.csv, which holds the tap thresholds of every decoded cycle, and from a
scratch deck of the macro at a fixed code.

- **Leads just under 16.5 LSB read code 16.** The decode set its leads in the trim
  search's LSB, about 1 % above the LSB that the codes are read in, so its top offsets
  landed at 16.76 and 17.71 LSB and missed the band where latch 16 flipped after a 0. The
  upward steps now pass through leads 0.03 LSB apart just below 15.5 and 16.5 LSB, set in
  the LSB of the first decoded cycle (at first after the upward steps and an edge at 14.5
  LSB). On commit 98c96fa with these leads it read 1.06 LSB at slow_cold (16.44 LSB read code 16), and 0.74 and
  0.54 LSB at typ and fast_hot. With the print step, the largest step and trtol halved it
  read 1.15 LSB at slow_cold (15.35, 15.41, 16.35 and 16.41 LSB each read one code high),
  so the band does not rest on the time step.
- **Where the thresholds sat.** The line parts lay 0.2 to 0.45 LSB under (i + 1) LSB at
  slow_cold, with taps 9 to 12 about 0.3 LSB above their neighbours, 0.1 to 0.37 LSB under
  at typ, and at fast_hot within 0.17 LSB up to tap 10 and 0.35 LSB above from tap 11. The
  scratch deck put latch 16's flip at about 2.3 ps of cut lag after a 0 and 2.1 ps of
  cut lead after a 1 at slow_cold, and within 0.4 ps of zero after either at typ. The
  single-cell fixture with cell 16's drawn capacitors showed no such shift (0.0 ps at
  slow_cold, 0.2 ps at typ), so it comes from outside the cell's own wiring. It was not
  traced further.
- **Rail dip at the end of the input pulse.** The raised taps lie where the rising edge is
  when the input pulse ends and its falling edge enters S0 (tap 8 to 9 at slow_cold, 9 to
  10 at typ, 10 to 11 at fast_hot). In the scratch deck 50 pF on each line's rail took the
  step out, and 5 pF narrowed the spread of the slow_cold thresholds about (i + 1) LSB
  from 0.50 to 0.28 LSB. The bias generator now carries 5 pF of MOS capacitor on each
  rail. The decoupled rails raised the LSB by about 6 % at a fixed code, so the base leg
  is 5 fingers where it was 6, and the best codes are 3, 2 and 3.
- **Control voltages kicked by the edges.** At fast_hot the taps from 11 up stayed about
  0.35 LSB high with the rails decoupled. 2 pF on each control voltage took the step out
  in the scratch deck, but with it the bias settled too slowly: wake-up took 159 ns at
  slow_cold and at fast_hot, and the LSB moved between the trim search and the decode, which
  then read 1.35 LSB at slow_cold. Not kept.
- **The LSB grows with the lead at fast_hot.** The slopes in ladders.csv of the decode on
  commit fd2eaad show where the fast_hot taps' height comes from: the fitted LSB of a
  cycle is 10.36 ps at a lead of 1.5 LSB and rises steadily to 10.62 ps at 17.5 LSB, in
  the upward and the downward steps alike, while the codes are read in the LSB of the
  first cycle. At typ and slow_cold the slope bows instead (9.95 to 10.15 ps and 9.4 to
  9.9 ps, highest mid-range). Three attempts on the control voltages, each with the
  decode at all three corners (`signoff sim`), none kept:

  1. 1 pF MIM capacitor on each of vbn_s and vbn_f to vssa, and on vbp_s and vbp_f to
     their rails. At fast_hot the slope then stayed within 9.49 to 9.74 ps, the
     thresholds within 0.12 LSB below and 0.33 LSB above (i + 1) LSB, and the decode read
     0.57 LSB (band 0.15 LSB). The wake-up took 119.4 ns at each corner, pd_current was
     176.6 nA, and model_rms 0.33 % at fast_hot and 1.88 % at slow_cold. But with the
     slope flat the lead-in's shortfall showed alone: at slow_cold the thresholds lay 0.2
     to 0.5 LSB low, 16.41 and 16.47 LSB read code 16 (1.09 LSB), and typ read 0.85 LSB.
  2. The same with the gate capacitor on in_s at 0.35u and at 0.25u, to lift the
     slow_cold thresholds most: typ 0.69 and 0.75 LSB, fast_hot 0.60 and 0.59 LSB (band
     0.15 LSB), but at slow_cold both runs stopped on "timestep too small" at 36.2 ns,
     at the bench's reference node, before the trim search's first burst.
  3. MOS capacitors (20u/10u, two fingers) in place of the MIM ones, with 0.35u on in_s,
     in case the MIM model's 55 milliohm series resistor caused the stop: the run went
     through, but the trim search's LSB lay 2.6 to 3.0 % above the one the codes were
     read in, as with 2 pF, and the decode read 1.45, 1.44 and 0.55 LSB at typ,
     slow_cold and fast_hot.

  The circuit stays without capacitors on the control voltages, and the fast_hot thresholds
  from tap 11 up stay 0.35 to 0.50 LSB high. A lead-in that scales with the stages (S0 fed
  a stage's edge rather than the gate's) would let the control voltages be decoupled
  without the slow_cold shortfall, and needs the core redrawn.
- **The lead-in short of one LSB.** S0 takes the input gate's sharp edge, where every later
  stage takes a stage's slower one, and the shortfall is largest at slow_cold. A gate
  capacitor of 0.35u/0.13u on in_s put the slow_cold thresholds 0.1 to 0.5 LSB above
  (i + 1) LSB and those of fast_hot from tap 11 up 0.45 to 0.5 LSB above, where leads of
  15.35 to 16.38 LSB then read one code low (0.91 LSB). The capacitor is now 0.15u/0.13u.
  With it the decode reads 0.63, 0.74 and 0.91 LSB at typ, slow_cold and fast_hot (the
  band 0.15, 0.15 and 0.91 LSB), in the clean-clone run of commit 98fd0b7. The slow_cold
  thresholds lie 0.23 LSB below to 0.33 LSB above (i + 1) LSB, typ's within 0.22 LSB, and
  fast_hot's from tap 11 up still 0.35 to 0.50 LSB above. Not fixed at fast_hot.
- **The bias benches stopped on the decoupled rails.** In the same run the headroom and
  ratio decks at slow_cold stopped on "timestep too small" 6 ns after the release, with
  their 1 ns largest step, and printed what they held then (-0.056 V and 31.5 %). Both now
  take 0.3 ns, as the macro's benches do, and read 0.052 V and 2.2 % there.
- **CI slowed by the split decode, mended.** Running the decode's two parts as two
  processes a corner, each with its own trim search, restart and first decoded cycle, put
  eleven runs on eight cores, and the clean-clone run of commit 98fd0b7 took 61.4 minutes
  and 365 core-minutes. The decode is one process again (commit fd2eaad), with the band's
  leads among the upward steps, and reads the same figures at each corner; each corner
  took 34 to 36 minutes of one core (`signoff sim` on that commit). The clean-clone run
  of that commit still took 74.3 minutes and 408.7 core-minutes on a machine where one
  cycle of the macro costs about twice what it did in the run of commit 61de272, so CI
  time stays over its bound (README, Benches).
- **Two faults failed in the same run.** The base-leg fault failed because bias_ratio
  already failed at slow_cold without it. The half-width starver fault's model bench at
  typ stopped with "latch 16: every probe read 1, so its transition lies more than 8 ps
  from the model's 167.92 ps", so the fault no longer moved model_rms at every corner. On
  the fault's copy the trim search walks from code 3 to code 0, and the bias is still
  settling on the first edge at code 0, where the model's thresholds that centre the
  bisection are taken: latch 16's threshold on the third edge lay 5.4 ps below that
  figure, and its transition 9 ps below. The bisection now moves its window by 16 ps
  towards the transition when every probe of a window reads the same bit, at most twice
  (commit b868d9e). On the fault's copy at typ the bench then gives 39.6 %, and on the
  macro as it is, the same 1.7 % as before.
