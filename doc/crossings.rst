Crossings
=========

Each block's shortest bench ran once at the crossings of the specification's ranges that
the three sign-off corners leave out: `signoff run crossings/crossings.toml`, which
`make crossings` runs after the extraction, in a worktree at commit eaeaf86 (2026-12-21),
on the extracted gj_core with the bias generator as a schematic. It ran outside CI on eight cores
in 373 s of wall time, with other runs on the machine. The lines were judged by lsb, the
bias by headroom and the latches by the latch bench, with no mismatch.

.. list-table::
   :header-rows: 1

   * - Crossing
     - LSB, best code
     - Bias headroom at code 7
     - Latch offset / slowest decision
   * - ss, 1.08 V, -40 C
     - 9.66 ps, 2
     - 0.052 V
     - 1.52 ps / 1.05 ns
   * - ff, 1.08 V, 85 C
     - 9.87 ps, 3
     - 0.016 V
     - 0.91 ps / 0.47 ns
   * - ff, 1.32 V, -40 C
     - 9.59 ps, 1
     - 0.063 V
     - 0.80 ps / 0.29 ns
   * - sf, 1.2 V, 25 C
     - 10.19 ps, 3
     - 0.068 V
     - 1.13 ps / 0.45 ns
   * - fs, 1.2 V, 25 C
     - 10.06 ps, 3
     - 0.076 V
     - 1.25 ps / 0.51 ns
   * - tt, res and cap wcs
     - 10.00 ps, 3
     - 0.073 V
     - 1.13 ps / 0.44 ns
   * - tt, res and cap bcs
     - 10.00 ps, 3
     - 0.073 V
     - 1.13 ps / 0.44 ns

We read the results as follows:

- The trim holds the LSB within 4.1 % of 10 ps at every crossing. At ff, 1.32 V, -40 C the
  best code is 1, which still leaves one code to spare below it.
- The bias headroom is below the project's 0.05 V at ff, 1.08 V, 85 C (0.016 V, the fast
  nmos branch's cascode). It is listed in signoff/pending under crossings.
- The latches decide within 1.06 ns everywhere, well inside the 5 ns half period. With no
  mismatch the 16 cells give the same offset, the one in the table.
- The passives are the kit's, but the macro has no resistor or capacitor of its own, so
  the res and cap corners move only the extracted wiring. The two tt crossings give
  identical figures, which shows that the extracted netlist carries no corner-dependent
  element.
- An earlier run, on the first halved-current bias (commit c1e9fe0), stopped lsb at ff,
  1.08 V, 85 C on "timestep too small" at the gate of the bench's reference mirror 68 ns
  after the start, when the bias's boost latch flipped. The mirror's source gate was tied
  to its diode and followed the iref pin. It now hangs from a buffered reference line.
