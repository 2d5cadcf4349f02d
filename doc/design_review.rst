Design review
=============

The plan was reviewed before the circuits were designed, and again by the cases below
that came up while the blocks were joined. Each row gives the failing case, its severity,
the fix or the reason for none, and the bench and row that cover it. A row whose cover is
"not built yet" names a part that stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Only the starving devices were in the mismatch budget. At a ramp of about 13 mV/ps
       the switching devices and tap buffers add about 1.2 ps a stage, and the worst of
       480 stages passes 0.8 LSB of DNL with a high chance.
     - serious
     - Every device on the rising-edge path is budgeted. Switching devices and tap-buffer
       inputs are sized for 5 mV of sigma Vth, and the rising-path switches sit at
       L = 0.2 um against the kit's length mismatch. The run with the starvers' mismatch
       off, to show the switches' share, has not been made.
     - linearity (dnl, inl), 30 samples at typ
   * - 2
     - A trim MSB leg drawn at LSB weight is absorbed by the trim search, so that planted
       fault would not be caught.
     - serious
     - The planted trim fault leaves out the fast branch's base leg. The lsb bench prints
       the best code at each corner. The fault entry aims at the ratio bench, which reads
       the counted current ratio in seconds.
     - lsb (best_code); fault base_leg on bias_ratio
   * - 3
     - The model took its thresholds from the netlist that it was compared with, so no
       circuit fault could move a model figure.
     - serious
     - The model is to decode the counts with uniform thresholds at the measured LSB and to
       take its LSB from block runs. The model bench takes the per-stage delays from the
       extracted core's lines in the macro and the latch offsets from the latch fixture, and
       holds its LSB against the macro's own first and last transitions. The half-width
       starver of slow stage 8 moves model_rms from 0.4 to 31 % at typ.
     - model (model_rms, model_lsb) at every corner; fault half_width_starver
   * - 4
     - In power-down, iref was shunted to vssa, so a reference on vdda kept 20 uA flowing.
     - serious
     - A series switch opens iref, the reference diode's gate is clamped, and the pin is
       pulled to vdda so that the outside PMOS source stops. Every bench draws iref from a
       PMOS mirror on vdda.
     - leak (pd_current) at fast_hot, wake
   * - 5
     - Tap buffers and wide starving devices across the full supply leak hundreds of nA at
       fast_hot.
     - serious
     - Lines and latch cells sit on local rails cut by stacked minimum-length switches. The
       stage nodes are held low, with the stage n-wells on the local rail. q is held low
       outside the rails. The leak bench prints the current of each block.
     - leak (pd_current)
   * - 6
     - The control nets charged one after the other, and the ratio settled in 150 to
       165 ns at slow_cold.
     - serious
     - The four nets charge in parallel, with a release boost that doubles both diode
       width and current for about 55 ns. The sequencer's default wait is 24 cycles.
     - wake at every corner
   * - 7
     - A PMOS cascode mirror biased by stacked diodes needs about 1.22 V at slow_cold.
     - serious
     - The mirrors are uncascoded, built of identical fingers, with every bias device at
       0.11 V or more of Vds - Vdsat at slow_cold, code 7. The bias generator's headroom
       run is a block bench of its design, not a project bench yet.
     - lsb at slow_cold
   * - 8
     - Small bias diodes let one Vth error move all 16 stages, so many parts could not be
       trimmed into 8 to 12 ps.
     - serious
     - The replica diodes have the starvers' gate area. The linearity bench prints each
       sample's untrimmed LSB (code 3, where the trim search starts) beside its best code.
     - linearity (untrimmed_lsb_ps, best_code)
   * - 9
     - The CPU estimate left out the model's sweep and the faults' reruns.
     - serious
     - One macro transient was timed first, the print step set to 20 ps, and the trim
       search bisects the monotonic LSB against code in four or five transients. The
       README's bench table gives the measured times.
     - the whole CI run, timed
   * - 10
     - A lead-in stage biased from the other line hands S1 a different ramp.
     - minor
     - S0 of each line runs on its own line's bias. The lsb bench prints the second and
       third stage delays of each line.
     - lsb, decode_typ
   * - 11
     - The wake-up bench could pass before the lines settle. A code of 0 left over from
       power-down decodes within 1 LSB of a 2 LSB offset, and 1 % of current ratio moves
       stage 16's threshold by 1.5 LSB.
     - serious
     - The wake bench alternates offsets of 15.1 and 16.9 LSB after release and measures
       to the first code from which every later code stays within 1 LSB. The ratio must
       settle within 0.5 %.
     - wake at every corner
   * - 12
     - The model's LSB was to be compared with the schematic macro only, and no row ran
       lsb or decode on the extracted netlist.
     - serious
     - The model bench takes its comparison LSB from the first and last transitions of the
       macro with the extracted core, at every corner. Every bench of the macro runs on the
       extracted core, and gj_core's own configuration of kind analog runs lsb on it.
     - model_lsb, lsb (gj_core), decode
   * - 13
     - With the PMOS replica diodes on vdda, the lines' local rail sags by about 55 mV
       under a 5 ns clock, while vbp recovers towards its vdda-referred value over about
       50 ns. The LSB crept from 10.2 to 12.4 ps over eight cycles, and decode_typ missed
       by 5.3 LSB.
     - serious
     - The PMOS replica diodes hang from each line's local rail. The LSB now holds within
       0.15 ps from the second cycle on.
     - decode_typ, decode
   * - 14
     - A stage of 90 ps is out of reach with 5 mV switching devices and a tap-buffer load,
       and the sequencer samples q half a period after the ref edge. At slow_cold the ref
       edge reaches the last latch about 3.5 ns after the pin, near the 5 ns half period
       of a 100 MHz clock.
     - serious
     - Stages of about 150 ps (typ) are accepted, and the LSB is still 10 ps. The benches
       read every q at the falling ref edge at the pin, where the sequencer will capture
       it (row 15).
     - decode, decode_duty, wake; the sequencer's flow constrains q at 8.04 and 0.82 ns

Review of the first cut
-----------------------

The landed first cut was reviewed against the specification and the plan, with short
runs of single blocks. The rows below carry its findings in its order, with the repair and
the run that covers each. Figures quoted as "clean-clone run" come from the CI run named in
the README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The falling-path switches were half as strong as the rising-path ones. At slow_cold
       a falling edge took 360 ps a stage against 190 ps, the low pulse of the 5 ns bench
       clock was gone by tap 12, and the code stuck at 11 (decode 5.26 LSB). The trim
       search used the first edge after the operating point, and each latch was read just
       before its next edge.
     - serious
     - Falling-path switches of 2u/0.13u and falling-path starvers twice as wide at half
       the length, so the gate load on the control nets is unchanged. Rise and fall per
       stage are 133/145 ps at typ, 176/218 ps at slow_cold and 111/109 ps at fast_hot.
       decode runs at 100 MHz with one offset a code, the trim search and the LSB use the
       third edge of a burst, and every q is read across the next rising ref edge at the
       pin (see row 28). The project's row decode_duty holds the top of the range at 35 %
       and 65 % high time.
     - decode, decode_duty at every corner
   * - 16
     - The wake-up boost ended 52 to 54 ns after release with vbp_s still 41 mV off, its end
       kicked the control nets, and vbn hung off vgp, so the nets did not charge in
       parallel (170 ns at slow_cold).
     - serious
     - Each net (vgp, the cascode bias and the four outputs) gets a pair of boost copies
       at three times the main devices, joined to the net by a switch and turned on and
       off by their gates only, so the vbn nets start with the vbp nets. Two detectors end
       the boost once vbp_s and vbn_s carry about 88 % of their final current: the join
       switches open first, while each balanced pair carries no current, and the copies'
       gates turn off behind them. Bias alone at code 4, the ratio settled within 0.5 % in
       76 ns (vbp) and 92 ns (vbn) at slow_cold. The macro's wake figure is in the README.
     - wake at every corner
   * - 17
     - The latch offset (2.06 ps sigma) comes from the comparator's own devices, which turn
       their mismatch into time at only 6 to 7 mV/ps.
     - serious
     - Each device's share was measured with a 5 mV gate offset (doc/latch.rst). Wider
       devices run at a higher gm/I and longer ones lock later, so no resize lowered the
       sigma in the mismatch runs, and the cell keeps its first-cut sizes. The budget
       needs a comparator change (a preamplifier ahead of the latch pair, a clock apart
       from the in- input, or steeper taps), which is a change of architecture and is not
       made here. dnl stays unmet and listed.
     - linearity, 30 samples
   * - 18
     - The bias generator had no cascode, although the specification names a cascoded
       mirror, and its fit factors widened the trim fingers.
     - serious
     - Every ratio is counted in identical fingers (nmos 0.5u/1u, pmos 1u/0.5u), and the
       fit factors are gone. The pmos legs carry L = 0.2 um cascodes whose gate comes from
       iref through its own diode stack, so no node is self-biased. The nmos legs and the
       pmos reference have no room for a cascode (-45 mV and -53 mV) and stay simple; the
       headroom bench prints the nmos legs' ratio error from their Vds difference (-3.2 to
       -3.9 % over the corners) and the smallest margin above Vdsat (row bias_headroom,
       0.05 V at least).
     - headroom at every corner, lsb
   * - 19
     - The trim had no code to spare at the extreme corners (9.44 ps at code 0 at
       slow_cold, 10.19 ps at code 7 at fast_hot).
     - serious
     - The replica diodes have the rising-path starvers' length, which made the LSB per
       unit of (r - 1)/r nearly the same at every corner (37, 32.6 and 31.6 ps on the
       schematic). The fast branch carries (32 + 5 + code)/32 of the slow one, a base leg
       of 5 fingers centred for the drawn core with its decoupled rails, and one finger a code. The
       project's row trim_spare holds the best code within 1 to 6.
     - lsb, trim_spare at every corner
   * - 20
     - Three of the 30 mismatch samples found no operating point, and the benches switched
       between the plain and the transient operating point.
     - serious
     - Every bench of the macro takes the operating point in power-down, where every
       block is clamped, and releases pd at 1 ns. A run whose operating point needs the
       transient fallback fails. The latch-offset fixture, which has no local rails, starts
       awake because its released bias still moved the stage delays 100 ns later.
     - every bench, linearity's 30 samples
   * - 21
     - CI took 454 core-minutes, most of it in the latch-offset bisection and a 20 ps
       print step.
     - serious
     - Trim codes run as bursts of one transient with the trim pins altered in pauses,
       the trim search starts at code 3, the latch offsets come from the comparators'
       early output in one transient a sample, the line delays of the mismatch run come
       from a fixture without comparators, the wake bench stopped after four good captures
       in a row (it now runs to the end of the sequencer's captures, which the system run
       needs), and the leak bench runs one macro, not two. The README gives each
       bench's time. The extracted core is simulated with its parallel fingers merged
       (a third off every extracted run), and the base-leg fault reads the ratio bench in
       seconds. Looser simulator settings moved the thresholds by 1.3 ps rms or more and
       KLU lost the operating point at slow_cold (doc/failures.rst, Benches). The
       clean-clone run of commit 73e76ac took 49 minutes and 314 core-minutes. With the
       searches starting at code 3 (two bursts each) and the decode and wake runs ending
       at their last capture, the clean-clone run of commit b026ad6 took 25.6 minutes and
       156 core-minutes, within the aim.
     - the clean-clone run
   * - 22
     - The leak bench started in power-down and never entered it from operation.
     - minor
     - leak releases pd, runs the clocks and asserts pd 2 ns after a ref edge, while that
       decision is under way, then averages 900 to 1000 ns after it, once the bias's slow
       nodes have settled (200 to 300 ns after pd read 579 nA where 900 to 1000 ns read
       353 nA at fast_hot). Entered that way, the first cut's bias drew 311 nA where it
       had drawn 46 nA from a start in power-down. The cascoded bias's idle pairs held
       its boost cascodes across the supply (165 nA), which is mended; the macro still
       draws 353 nA, so pd_current is open.
     - leak at fast_hot
   * - 23
     - The failure notes described fingers, cascodes, start-up benches and parallel
       charging that the netlists did not have, and the README named runs a reader cannot
       find.
     - minor
     - The notes were rewritten against the netlists, and every figure in the README names
       its command and commit.
     - reading
   * - 24
     - The LSB of one code differed by 0.24 ps between two benches at slow_cold.
     - minor
     - Every bench measures the LSB with one function on the third edge of a burst. Against
       a run at reltol=2e-5 the LSB is within 0.05 ps and the thresholds within 0.35 ps rms
       (typ, code 4).
     - lsb, decode, wake
   * - 25
     - With a 1 ns maximum step, the trapezoidal rule stopped on "timestep too small" at
       the reference mirror's gate about 20 ns after the release, when the inner nodes of
       all 36 stages charge together: the base-leg fault at typ, lsb at fs, 1.2 V, 25 C,
       and the nominal macro with a looser trtol or reltol.
     - serious
     - The maximum step is 0.3 ns in every macro bench and deck, and the mirror's source
       gate hangs from a buffered reference line (ff, 1.08 V, 85 C still stopped at the
       boost latch's flip with the shorter step alone). All of these cases then ran; the thresholds moved by 0.14 ps rms and the LSB by 0.005 ps (typ, one burst of
       a plain ngspice deck of the released macro at code 4).
     - lsb, the base_leg fault, the crossings
   * - 26
     - The macro drew 0.617 mA at typ, with every bias leg at iref's current density.
     - serious
     - Every leg carries half that density (a reference diode of twice the fingers,
       replicas of half the width): 0.561 mA at typ in the clean-clone run of commit
       85dcbd3. At fast_hot the top offset of decode then read one code low (1.03 LSB) and
       the wake took 130 ns, where they were 0.69 LSB and 50 ns. Row 30 mends the decode.
     - power (supply_current), decode, wake
   * - 27
     - decode stopped with no figure when a q stood between the logic levels at the
       capture.
     - minor
     - Such an output counts both ways, since the flip-flop may read either, and the
       larger error is taken.
     - decode, wake
   * - 28
     - At slow_cold a latch near its flip parted its outputs with a time constant of 0.62
       to 0.69 ns (13 fF of drawn wiring on each output, 5.2 fF between the two), and q
       followed 0.9 ns later, so read at the falling ref edge it still held the cycle
       before (8.08 LSB: latch 6 changed q 4.98 ns after the pin, the capture was at
       4.90 ns). decode read 1.58 LSB and wake never settled.
     - serious
     - q is captured on the rising ref edge that follows the cycle's own, one cycle later.
       In the clean-clone run the last q settles 6.60, 4.42 and 3.26 ns after the pin edge
       at slow_cold, typ and fast_hot, and the first q of the next evaluation moves 2.19,
       1.34 and 0.96 ns after it, so the sequencer's flip-flops get a whole period of setup
       and 0.96 ns of hold at fast_hot. Every q must hold its level from 0.1 ns before to 0.1 ns after that
       edge, or it counts both ways. Spacing or shielding the two output lanes in the
       layout would shorten the time constant (0.22 to 0.35 ns without their coupling),
       but the last latch would still miss the falling edge by tap 16's delay.
     - decode, decode_duty and wake at every corner
   * - 29
     - The configurations simulate the project's own netlist of the drawn core, made from
       Magic's by merging parallel fingers, and a wrong merge would shift every extracted
       figure.
     - minor
     - Only fingers with the same model, size, gate, bulk and both nets are merged, each
       net keeps its summed junction areas, and signoff matches the netlist against the
       schematic and Magic's capacitance. A ramp test of 48 fingers gave the same terminal
       currents to seven digits at ss, -40 C, and the known-answer tests of the merge run
       in CI.
     - tests/test_merge_fingers.py, lvs and pex of gj_core
   * - 30
     - The thresholds of the extracted macro sat 0.28 to 0.39 LSB above (i + 1) LSB at the
       three corners, so decode read one code low at fast_hot and at 65 % high time at
       typ.
     - serious
     - A 0.4u/0.36u gate capacitor on the fast line's input set the zero. A narrower ref
       pull-up did the same but raised the input gates' power-down current by 11 nA. The
       pulse gates of row 32 drive S0 with an edge close to a stage's, so the capacitor was
       taken out with them.
     - decode, decode_duty, leak
   * - 31
     - Nodes of the bias float between off devices in power-down, and at slow_cold the
       operating point was lost with every node at NaN after a change of an input gate's
       width.
     - serious
     - Every configuration runs with 1 Tohm from each node to ground (rshunt=1e12) and
       starts the operating point at gmin stepping (noopiter). Clamping the floating nodes
       in power-down is the fix in the circuit. It is not made, because each clamp moves
       the power-down current, which has about 9 nA of margin.
     - every macro bench at slow_cold

Review of the drawn core
------------------------

The drawn core was reviewed against the specification, with two short runs (the lines at
slow_cold with unequal high times on the pins, and the latch array with decisions
alternating). Its findings are rows 32 to 38, in its order, and row 39 came up later in
the decode. "The clean-clone run" is the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The benches gave cut and ref the same high time. Cut at 65 % against ref at 50 %
       left the previous falling edge in the slow line as the next rising edge entered at
       slow_cold and moved taps 7 to 16 by about 6 LSB.
     - serious
     - Each input gate shapes its pin's rising edge into a pulse of fixed length (1.6 ns
       at typ), so the lines carry the same edge pair whatever the pins' high times. The
       duty row drives cut at 35 % and 65 % against ref at 50 % and the reverse, over every
       code, at every corner, and the datasheet gives the highest clock and the high-time
       range at each corner from the clock sweep (``make clocking``).
     - decode and decode_duty at every corner
   * - 33
     - DNL reached 1.61 LSB, with a stage-step sigma of 2.04 ps and a latch offset sigma
       of 2.43 ps within a sample, where 0.2 LSB of DNL sigma needs 1.4 and 1.0 ps.
     - serious
     - The stage pair's budget was measured device by device (doc/lines.rst), with the
       starvers' mismatch switched off once (``make starver-share``: 2.06 against
       2.14 ps, so the switches carry nearly all of it). Thirteen sizes of the stage
       devices were run, and none reached 1.4 ps within the supply row. The stage keeps its
       sizes and dnl stays open with its figure.
     - linearity, 30 samples; signoff/pending
   * - 34
     - ref_b was both the comparator's clock and its in- input, so no integration gain
       divided the latch pair's mismatch.
     - serious
     - A StrongARM clocked by the ref tap alone against a shared reference was designed
       and simulated (doc/latch.rst, section "Against a fixed level"). Its offset sigma was
       3.8 ps against 2.5 ps, its zero spread by 6 LSB over the corners and it drew 27 uA
       more, so it is not drawn and the first-cut topology stays. The memory bench decides
       one cell at 100 MHz after a 1 and after a 0: 0 ps at typ and 0.024 ps at slow_cold,
       against 0.1 ps.
     - latch_memory at typ and slow_cold
   * - 35
     - Four of the 30 linearity samples gave no figure.
     - serious
     - The offset search moves a row that did not flip by its own span, puts a row across
       the gap where a flip lies between two rows, decides a non-monotonic cell again at
       finer steps, and fails with the cell, the corner and the sample. Every one of the
       30 samples now gives a figure.
     - linearity, 30 samples
   * - 36
     - The schematic core found no operating point at slow_cold, and its decode at typ was
       not recorded.
     - minor
     - Clamps on the bias's floating source nodes in power-down. An operating point of
       the whole macro in power-down converged with either core at each of the three
       corners (scratch decks, commit 9f6cf9c), and the schematic decode ran through at typ
       and slow_cold. ``make transfer-schematic`` runs the schematic decode at typ, which
       the README records (0.69 LSB).
     - decode with --schematic at typ (make target)
   * - 37
     - Power-down current was 191 nA at fast_hot (9 nA of margin), with nodes of the bias
       floating between off devices.
     - minor
     - 20 clamps on source nodes whose neighbours sit at one rail, and longer PMOS where
       the full supply lies across an off device: 170.1 nA. Nodes inside off stacks from
       vdda to vssa are left to their leakage, since a clamp there would make the stack
       leak as one device.
     - leak at fast_hot
   * - 38
     - CI took 28.9 minutes and 195 core-minutes on one machine of this kind.
     - serious
     - Each bench's time is in the README. The decode's trim search and its decoding share
       one transient, and the offset search decides every cell in one transient where it
       can. The figures of the clean-clone run are in the README.
     - the clean-clone run
   * - 39
     - At slow_cold the comparator did not decide within the tap pulse, so latches kept their
       previous bit and downward steps decoded 1.13 LSB off.
     - serious
     - Cross-coupled nmos 2u/0.3u and pmos 2u/0.13u, and the decode steps both ways.
     - decode at every corner
   * - 40
     - The Transfer section said leads above 18 LSB read 16; a lead longer than the input
       pulse reads 0.
     - minor
     - The sentence bounds code 16 by the input pulse (Operating range).
     - no row covers leads outside the range
   * - 41
     - At slow_cold latch 16 flipped below 16.5 LSB after a 0, and the decode's leads
       missed that band.
     - serious
     - Decoupled line rails, base leg of 5 fingers, a gate capacitor on in_s, and decode
       leads just below 15.5 and 16.5 LSB.
     - decode at every corner
