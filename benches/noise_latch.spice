* TAP BUFFERS AT THEIR THRESHOLD
* Each buffer of cell 16 is held at its threshold with the other tap as it is when the
* cut edge leads. With both taps at the threshold the comparator would settle in an
* arbitrary DC state, and its current would move the shared rail.
vtap_c tap_c_source 0 dc 0 ac 1
vtap_r tap_r_source 0 dc 0 ac 1
rtap_c tap_c_source c16 500
rtap_r tap_r_source r16 500
xbuffers vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa c16
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa r16
+ vssa buffer_q0 buffer_q1 buffer_q2 buffer_q3 buffer_q4 buffer_q5 buffer_q6 buffer_q7
+ buffer_q8 buffer_q9 buffer_q10 buffer_q11 buffer_q12 buffer_q13 buffer_q14 q15 vdda vssa gj_latches
xflop q15 vdda vssa flop_input

* COMPARATOR IN EVALUATION
* Both taps of cell 16 are high, so ref_b is low and the tail is on. cut_b is held at vref,
* where the pair is balanced, through a follower of the shared reference, so the
* reference's own noise reaches input_m as it does in the core. At DC the free latch
* settles at its metastable point with the pair in triode, so the pair's drains are held
* at their level in the middle of the integration window and their currents are sensed.
* A renamed inner net would leave these sources on a net of their own, so the bench
* checks the held pair's current.
xcomparator vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vdda
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vdda
+ vssa held_q0 held_q1 held_q2 held_q3 held_q4 held_q5 held_q6 held_q7
+ held_q8 held_q9 held_q10 held_q11 held_q12 held_q13 held_q14 held_q15 vdda vssa gj_latches
ebalance balance vssa xcomparator.vref vssa 1
vgate_p xcomparator.xcell16.cut_b balance dc 0 ac 1
vdrain_p xcomparator.xcell16.node_p vssa dc {drain}
vdrain_m xcomparator.xcell16.node_m vssa dc {drain}
hsense_p sense_p vssa vdrain_p 1k
hsense_m sense_m vssa vdrain_m 1k

.control
set num_threads=1

op
let supply = v(vdda)
let cut_band = cut_slope / (2 * 3.14159 * supply)
let ref_band = ref_slope / (2 * 3.14159 * supply)
let density_frequency = 1 / (2 * window)
set supply_value = $&supply
set cut_band_value = $&cut_band
set ref_band_value = $&ref_band
set density_value = $&density_frequency

* COMPARATOR INPUT DENSITY
* The density is read at the window's noise bandwidth, 1/(2 window), which lies above the
* pair's flicker corner. This must stay the first noise analysis, because its spectrum is
* read from plot noise1.
let pair_current = i(vdrain_p)
print pair_current
noise v(sense_p, sense_m) vgate_p lin 1 $density_value $density_value
setplot noise1
let input_density = inoise_spectrum * inoise_spectrum
print input_density

* CUT BUFFER
dc vtap_c 0.2 1.0 10m
let gap = v(xbuffers.xcell16.cut_b) - v(c16)
meas dc cut_coarse when gap=0
let sweep_start = cut_coarse - 10m
let sweep_stop = cut_coarse + 10m
dc vtap_c $&sweep_start $&sweep_stop 2m
let gap = v(xbuffers.xcell16.cut_b) - v(c16)
meas dc cut_threshold when gap=0
alter vtap_c dc = $&cut_threshold
noise v(xbuffers.xcell16.cut_b) vtap_c dec 20 $cut_band_value 1e11
let cut_onoise = onoise_total
let cut_buffer_ps = onoise_total / cut_slope * 1e12
print cut_onoise cut_buffer_ps

* REF BUFFER
alter vtap_c dc = $supply_value
dc vtap_r 0.2 1.0 10m
let gap = v(xbuffers.xcell16.ref_b) - v(r16)
meas dc ref_coarse when gap=0
let sweep_start = ref_coarse - 10m
let sweep_stop = ref_coarse + 10m
dc vtap_r $&sweep_start $&sweep_stop 2m
let gap = v(xbuffers.xcell16.ref_b) - v(r16)
meas dc ref_threshold when gap=0
alter vtap_r dc = $&ref_threshold
noise v(xbuffers.xcell16.ref_b) vtap_r dec 20 $ref_band_value 1e11
let ref_onoise = onoise_total
let ref_buffer_ps = onoise_total / ref_slope * 1e12
print ref_onoise ref_buffer_ps
.endc
