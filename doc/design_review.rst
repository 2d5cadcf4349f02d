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
       the best code at each corner. The fault entry is not built yet.
     - lsb (best_code); fault not built yet
   * - 3
     - The model took its thresholds from the netlist that it was compared with, so no
       circuit fault could move a model figure.
     - serious
     - The model is to decode the counts with uniform thresholds at the measured LSB and to
       take its LSB from block runs. Not built yet.
     - model (model_rms, model_lsb), not built yet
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
       sample's untrimmed LSB (code 4) beside its best code.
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
     - The model bench is to take its comparison LSB from the extracted gj_core at every
       corner, under a configuration of kind analog for gj_core that runs lsb and decode on
       the extracted netlist. Not built yet, and listed.
     - model_lsb, extracted lsb and decode, not built yet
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
     - decode, decode_duty, wake; sequencer not built yet
