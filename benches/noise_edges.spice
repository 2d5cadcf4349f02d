* BIAS AT CODE 4
xbias iref vssa vssa vdda vssa vbn_s vbp_s vbn_f vbp_f vdda vdda vdda vssa gj_bias

* SLOW TAP
vcut cut_source 0 pulse(0 {vdd} 1n 50p 50p 3n 6n)
rcut cut_source cut_in 500
xcut_drive cut_in cut_mid vbn_s vbp_s vssa vdda vssa vssa gj_slow_stage
xcut_stage cut_mid c16 vbn_s vbp_s vssa vdda vssa vssa gj_slow_stage
xcut_next c16 cut_next vbn_s vbp_s vssa vdda vssa vssa gj_slow_stage
cw_c16 c16 vssa 13.7f

* FAST TAP
vref ref_source 0 pulse(0 {vdd} 1n 50p 50p 3n 6n)
rref ref_source ref_in 500
xref_drive ref_in ref_mid vbn_f vbp_f vssa vdda vssa vssa gj_fast_stage
xref_stage ref_mid r16 vbn_f vbp_f vssa vdda vssa vssa gj_fast_stage
xref_next r16 ref_next vbn_f vbp_f vssa vdda vssa vssa gj_fast_stage
cw_r16 r16 vssa 13.7f

* LATCHES
* Cell 16 takes both edges. The other cells idle with their taps low and share its rail
* and headers, as in the core.
xlatches vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa c16
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa r16
+ vssa q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vssa gj_latches
xflop q15 vdda vssa flop_input

.control
set num_threads=1

* TAPS ALIGNED
* The ref edge is moved so that both taps cross half the supply together, which leaves
* the cell within its offset of the flip.
tran 5p 1.5n
let supply = v(vdda)[0]
let half = 0.5 * supply
meas tran cut_tap when v(c16)=$&half rise=1
meas tran ref_tap when v(r16)=$&half rise=1
let ref_delay = 1n + cut_tap - ref_tap
alter @vref[pulse] = [ 0 $&supply $&ref_delay 50p 50p 3n 6n ]

tran 5p 1.8n
let supply = v(vdda)[0]
let half = 0.5 * supply
let low = 0.4 * supply
let high = 0.6 * supply
let tenth = 0.1 * supply
meas tran cut_aligned when v(c16)=$&half rise=1
meas tran ref_aligned when v(r16)=$&half rise=1
let tap_skew = ref_aligned - cut_aligned

* BUFFER SLOPES
meas tran cut_high when v(xlatches.xcell16.cut_b)=$&high fall=1
meas tran cut_low when v(xlatches.xcell16.cut_b)=$&low fall=1
meas tran ref_high when v(xlatches.xcell16.ref_b)=$&high fall=1
meas tran ref_low when v(xlatches.xcell16.ref_b)=$&low fall=1
let cut_slope = (high - low) / (cut_low - cut_high)
let ref_slope = (high - low) / (ref_low - ref_high)

* INTEGRATION WINDOW
* It opens when ref_b, the tail's gate, falls through half the supply, and closes when
* the outputs' common mode has risen a tenth of the supply, where the cross-coupled pairs
* take over.
let common = (v(xlatches.xcell16.out_p) + v(xlatches.xcell16.out_m)) / 2
let drains = (v(xlatches.xcell16.node_p) + v(xlatches.xcell16.node_m)) / 2
meas tran window_start when v(xlatches.xcell16.ref_b)=$&half fall=1
meas tran window_end when common=$&tenth rise=1
let window = window_end - window_start
let middle = (window_start + window_end) / 2
meas tran cut_start find v(xlatches.xcell16.cut_b) at=$&window_start
meas tran cut_end find v(xlatches.xcell16.cut_b) at=$&window_end
meas tran drain find drains at=$&middle
let swing = cut_start - cut_end
print tap_skew cut_slope ref_slope window swing
.endc
