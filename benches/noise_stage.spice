* BIAS AT CODE 4
xbias iref vssa vssa vdda vssa vbn_s vbp_s vbn_f vbp_f vdda vdda vdda vssa gj_bias

* STAGE AT ITS THRESHOLD
vin in_source 0 dc 0.6 ac 1
rin in_source in 500
xstage in out vbn_s vbp_s vssa vdda vssa vssa gj_slow_stage
xnext out next vbn_s vbp_s vssa vdda vssa vssa gj_slow_stage
xtap out vdda vssa vssa gj_slow_dummy_buffer

* SAME STAGE ON A REAL EDGE
vedge edge_source 0 pulse(0 {vdd} 1n 50p 50p 3n 6n)
redge edge_source edge_in 500
xdrive edge_in edge_mid vbn_s vbp_s vssa vdda vssa vssa gj_slow_stage
xedge edge_mid edge_out vbn_s vbp_s vssa vdda vssa vssa gj_slow_stage
xedge_next edge_out edge_next vbn_s vbp_s vssa vdda vssa vssa gj_slow_stage
xedge_tap edge_out vdda vssa vssa gj_slow_dummy_buffer

.control
* slope from the 40 % and 60 % crossings, because meas has no derivative here
tran 5p 4n
let supply = v(vdda)[0]
let low = 0.4 * supply
let high = 0.6 * supply
meas tran t_low when v(edge_out)=$&low rise=1
meas tran t_high when v(edge_out)=$&high rise=1
let slope = (high - low) / (t_high - t_low)
let transition = supply / slope
let band_start = 1 / (2 * 3.14159 * transition)
* Noise slower than the edge itself only shifts the threshold while the output is far from
* it, so the output noise is integrated from the edge's own corner frequency up.
set slope_value = $&slope
set band_value = $&band_start

* The stage is non-inverting, so its threshold is where its output equals its input.
dc vin 0.2 1.0 1m
let gap = v(out) - v(in)
meas dc threshold when gap=0
alter vin dc = $&threshold
noise v(out) vin dec 20 $band_value 1e11
print onoise_total
let stage_ps = onoise_total / $slope_value * 1e12
* the path to the last latch passes S0 to S16 of both lines
let jitter_ps = stage_ps * sqrt(2 * 17)
print stage_ps jitter_ps
.endc
