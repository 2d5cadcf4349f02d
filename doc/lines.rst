Delay lines
===========

Both lines are chains of 18 gj_slow_stage or gj_fast_stage cells (S0 to S17), and tap i
is the output of stage i. A stage is two current-starved inverters, each with its
starving devices in series with its switches. The slow and fast stages are drawn alike,
and the fast line is faster only because the bias gives its starvers (32 + base + code)/32
of the slow line's current, 41/32 at code 3.

The taps are judged on their rising edge. It runs through the first inverter's pull-down
(xn_switch1 and xn_starve1, mid falls) and then the second inverter's pull-up
(xp_switch2 and xp_starve2, out rises). The other four devices carry the falling edge,
which only has to reach tap 16 before the next rising edge. The starvers of the rising
path set the current through the replica diodes of gj_bias (1/32 of xn_starve1 and 1/40
of xp_starve2), so their W/L fixes the ratio of stage current to bias current.

.. list-table:: Devices of one stage
   :header-rows: 1

   * - Device
     - Edge at the tap
     - W/L (um), fingers
     - sigma Vth (mV)
   * - xn_switch1
     - rising
     - 3.1/0.2, 2
     - 4.95
   * - xn_starve1
     - rising
     - 8/0.5, 2
     - 1.95
   * - xp_switch2
     - rising
     - 6/0.2, 2
     - 2.01
   * - xp_starve2
     - rising
     - 24/0.25, 4
     - 0.90
   * - xp_switch1, xp_starve1
     - falling
     - 2/0.13, 2 and 48/0.13, 8
     - 4.31, 0.88
   * - xn_switch2, xn_starve2
     - falling
     - 2/0.13, 2 and 16/0.25, 4
     - 7.65, 1.95

sigma Vth is Avt/sqrt(WL) with the kit's matching constants (3.9 mV um for NMOS and
2.2 mV um for PMOS in sg13g2_moslv_mismatch.lib). The kit also draws 2 nm of length for
every device whatever its size, 4 nm of width, and a mobility factor of 0.5 % (NMOS) or
0.33 % (PMOS) over the square root of the area in um2.

Without mismatch, at typ and code 3, a slow stage takes 174.6 ps and a fast one 164.6 ps,
the LSB is 10.02 ps and tap 16 of the slow line is 2956 ps from the pin.

Mismatch budget
---------------

The DNL budget allows a sigma of 1.4 ps for the step of the slow-minus-fast stage delay,
taken over the 15 steps between the 16 taps within one mismatch sample, at the best trim
code, pooled over 30 samples at typ as an rms. The present stage gives 2.135 ps.

A device's share was measured in the stage pair's fixture (benches/lines.toml: the input
gates, the bias and both lines from their schematics, each tap loaded with a dummy tap
buffer and 13.7 fF of wire, no latches). One device was moved in one stage of each line,
with probes three stages apart (stages 3, 6, 9, 12 and 15, and a second run for the
other three devices), so that the stage before each probe, which sees its input as a
load, and the stage after it, which sees its output slope, are measured with it. A source
in series with the gate applied +20 mV and then -20 mV, and the shifts of the three
stage delays were taken from the difference of the two transients. A device's share is
its sigma Vth times the root sum of squares of the three shifts. The same was done with
the length moved by 5 nm against the kit's 2 nm, and with the kit's mobility factor moved
by 1 % against its sigma. These runs use reltol=1e-5, because at the sign-off's 1e-4 the
simulator's own error moved a stage by up to 0.3 ps between two transients.

.. list-table:: Shares at typ, code 3 (slow line, fast line), own stage's shift
   :header-rows: 1

   * - Device
     - Shift (ps/mV)
     - Vth share (ps)
     - Shift (ps/nm)
     - Length share (ps)
     - Mobility share (ps)
   * - xn_switch1
     - -0.207, -0.196
     - 1.03, 0.97
     - -0.010, -0.002
     - 0.05, 0.05
     - 0.21, 0.21
   * - xn_starve1
     - -0.083, -0.061
     - 0.16, 0.12
     - 0.029, 0.045
     - 0.06, 0.09
     - 0.06, 0.05
   * - xp_switch2
     - 0.183, 0.179
     - 0.37, 0.36
     - 0.386, 0.382
     - 0.78, 0.77
     - 0.15, 0.15
   * - xp_starve2
     - 0.152, 0.097
     - 0.14, 0.09
     - 0.074, 0.065
     - 0.16, 0.14
     - 0.04, 0.03
   * - xp_switch1, xn_switch2 (falling)
     - below 0.01
     - below 0.04
     - up to 0.064
     - 0.12 to 0.13
     - up to 0.07
   * - xp_starve1, xn_starve2 (falling)
     - below 0.01
     - below 0.01
     - below 0.01
     - below 0.01
     - below 0.01
   * - root sum of squares, both lines
     -
     - 1.53
     -
     - 1.15
     - 0.38

The falling-path switches show on the rising edge only through their length, which moves
their gate and drain capacitance on in, mid and out (about 0.13 ps a line each).

Three runs of 30 samples at typ split the measured figure:

.. list-table:: Stage step sigma, 30 samples at typ, best code of each sample
   :header-rows: 1

   * - Run
     - Mismatch
     - Step sigma (ps)
   * - stage_steps
     - every device
     - 2.135
   * - starver_share
     - off on the four starvers of each stage
     - 2.064
   * - outside_share
     - off on all eight switches and starvers of each stage
     - 0.570
   * - nominal
     - none
     - 0.541

The nominal figure is the simulator's error at reltol=1e-4, which the linearity bench
counts as mismatch. The tap loads, the rails, the input gates and the bias add nothing
above it, so the stage devices carry sqrt(2.135^2 - 0.570^2) = 2.06 ps.

The starvers' share is sqrt(2.135^2 - 2.064^2) = 0.55 ps. Switching the mismatch off
changes every later draw of the sample, so the two runs are independent draws, and this
difference has a standard error of about 0.4 ps in that root. The starvers' shares in the
table add up to 0.37 ps, which agrees. The switches carry the rest, about 2.0 ps.

Gate, length and mobility together give sqrt(1.53^2 + 1.15^2 + 0.38^2) = 1.95 ps, and with
the simulator's 0.57 ps 2.03 ps, against 2.135 ps measured. The difference is within the
spread of a 30-sample figure (about 7 % in variance). The width draw (4 nm on 2 um or
more) is too small to matter. The budget in time is therefore:

.. list-table:: Stage step budget at typ (ps, both lines)
   :header-rows: 1

   * - Part
     - Share
   * - xn_switch1, Vth
     - 1.41
   * - xp_switch2, length
     - 1.10
   * - xp_switch2, Vth
     - 0.52
   * - simulator (reltol=1e-4)
     - 0.57
   * - xn_switch1, mobility
     - 0.30
   * - xp_switch2, mobility
     - 0.21
   * - starvers, all draws
     - 0.37
   * - falling-path switches, length
     - 0.26
   * - total (root sum of squares)
     - 2.03
   * - measured
     - 2.135
   * - budget
     - 1.4

Resizing
--------

The switches limit the current for most of each edge, so the delay follows the
switches more than the starvers. Taken as a fixed part plus a part inverse to the bias
current, a 10 ps LSB from 28 % more current makes that second part about 46 ps of the
175 ps stage delay. Every size that was tried moves the LSB at a fixed code, and the
largest shares trade against power or against the trim range.

Each row below is the gate and length run with one change in both lines, at typ and
code 3. These runs came before the final probe placement: they moved each device in one
stage of the odd stages 1 to 15 and measured that stage and the next. Stage 1 is driven
from S0 and the input gate, and there xn_switch1 read 0.14 ps/mV where stage 3 reads
0.21 ps/mV, so the Vth column reads low by that device's part. The other devices read
within 0.01 ps/mV of the final placement. The LSB is that of the length run, whose 5 nm
offsets move it by under 0.1 ps against the nominal lines. Line current is the charge
drawn from vdda over one 10 ns cycle of the fixture (both edges down both lines, the
input gates and the tap loads) above the quiet current, over the period.

.. list-table:: Sizes tried (typ, code 3, first placement)
   :header-rows: 1

   * - Change (W/L, um)
     - Vth, length share (ps)
     - LSB (ps)
     - Line current (uA)
   * - present sizes
     - 1.13, 1.15
     - 10.08
     - 346.0
   * - xn_switch1 6.2/0.2
     - 0.95, 1.23
     - 10.99
     - 394.1
   * - xn_switch1 6.2/0.2, xn_starve1 16/0.5
     - 0.92, 1.15
     - 8.56
     - 392.7
   * - xn_switch1 4.8/0.13
     - 1.17, 1.14
     - 11.17
     - 356.1
   * - xp_switch2 9/0.2
     - 1.15, 1.13
     - 12.45
     - 388.0
   * - xp_switch2 9/0.13
     - 1.00, 1.56
     - 12.21
     - 353.6
   * - xp_switch2 6/0.3
     - 1.31, 1.13
     - 10.49
     - 379.2
   * - xp_switch2 4/0.2
     - 1.25, 1.25
     - 8.42
     - 318.2
   * - xn_starve1 16/0.5
     - 1.11, 1.09
     - 8.36
     - 345.2
   * - xp_starve2 36/0.25
     - 1.00, 1.14
     - 7.25
     - 344.1
   * - xp_starve2 48/0.25
     - 0.96, 1.12
     - 6.20
     - 343.3
   * - xp_starve2 36/0.25, xn_starve1 12/0.5
     - 0.98, 1.12
     - 5.88
     - 343.5
   * - xp_starve1 24/0.13, xn_starve2 8/0.25
     - 1.14, 1.15
     - 10.12
     - 347.0

In the final placement the Vth share is 1.53 ps for the present sizes, 1.27 ps with
xn_switch1 at 6.2/0.2 and 1.25 ps with xp_starve2 at 48/0.25. We read the rows as follows:

- xp_switch2's length shift stays at 0.37 to 0.42 ps/nm for widths of 4 to 9 um and
  lengths of 0.2 and 0.3 um, and rises to 0.53 ps/nm at 0.13 um. It is about 0.77 ps a
  line in every size tried, so it alone takes 1.1 ps of the budget.
- Wider rising-path switches lower the Vth share, but their gates load the taps and mid
  and cost 14 to 16 uA a um of width. Twice the width of xn_switch1 takes the Vth share
  from 1.53 to 1.27 ps for 48 uA, where the power row leaves the lines no increase.
- Wider rising-path starvers cost nothing in power and lower the Vth share as much, but
  the delay then follows the bias less. With xp_starve2 at 48/0.25 the LSB at code 3
  falls to 6.2 ps, and the fast-to-slow ratio would have to rise from 41/32 (1.28) to about
  1.55 (a base leg of about 15 fingers in place of 6) to bring it back to 10 ps, with
  each trim code then moving the LSB by about 0.4 ps in place of about 0.9 ps. These
  ratios follow from the same split of the delay into a fixed and a current part.
- Narrower or longer PMOS switches raise both shares, and the falling-path starvers
  neither cost nor save power.

No size within the present line current and trim range reaches the budget. With
xp_starve2 at 48/0.25 and a ratio of about 1.55, the shares would give about 1.81 ps
(1.25, 1.12 and 0.38 ps with the simulator's 0.57 ps). Adding xn_switch1 at 6.2/0.2,
at 48 uA more, would give about 1.7 ps, an estimate from the single changes that was not
run. The stage keeps its sizes. Reaching 1.4 ps needs
another form of stage in which the starvers, not the switches, limit the current through
the whole edge, which costs line current, or a finer reltol in the linearity bench for
the simulator's 0.57 ps. Note that the kit's single 2 nm length draw per device does not
shrink with width, whereas a device drawn as separate instances gets a draw each. The
merged extraction joins parallel fingers into one device, so that route would not hold on
the drawn core, and we did not take it.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - Value
     - Run
   * - stage step sigma, 30 samples at typ
     - at most 1.4 ps
     - 2.135 ps (not met)
     - `make stage-steps`
   * - same, starvers' mismatch off
     -
     - 2.064 ps
     - `make starver-share`
   * - same, every switch and starver matched
     -
     - 0.570 ps
     - `make outside-share`
   * - Vth, length and mobility shares
     -
     - 1.53, 1.15 and 0.38 ps
     - `make stage-sensitivity`

Each target writes its record into doc (stage_steps.csv, starver_share.csv,
outside_share.csv, and stage_gate_sensitivity.csv, stage_length_sensitivity.csv and
stage_mobility_sensitivity.csv), with one row a sample or a device. Every run used the
circuits of commit 6086e6a. stage_steps ran through its target on commit a0e7ba4 and
starver_share on commit c38ad67. outside_share ran on c38ad67 with its bench mode not yet
committed (it is in a0e7ba4), and the gate, length and mobility runs through their
target on commit f8da563. The sizes tried were run with the gate and
length benches on the line netlists edited in place and were not committed. The stage's sizes are unchanged, so the LSB, power, leakage and slow_cold
line-delay rows stand at their last recorded figures, and the margin for a larger tap
buffer was not measured here.
