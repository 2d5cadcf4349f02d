* BIAS AT CODE 4
xbias iref vssa vssa vdda vssa vbn_s vbp_s vbn_f vbp_f vdda vdda vdda vssa gj_bias

* STAGES AT THEIR THRESHOLD
vin in_source 0 dc 0.6 ac 1
rin in_source in 500
xstage in out vbn_s vbp_s vssa vdda vssa vssa gj_slow_stage
xnext out next vbn_s vbp_s vssa vdda vssa vssa gj_slow_stage
xtap out vdda vssa vssa gj_slow_dummy_buffer

vin_fast in_fast_source 0 dc 0.6 ac 1
rin_fast in_fast_source in_fast 500
xstage_fast in_fast out_fast vbn_f vbp_f vssa vdda vssa vssa gj_fast_stage
xnext_fast out_fast next_fast vbn_f vbp_f vssa vdda vssa vssa gj_fast_stage
xtap_fast out_fast vdda vssa vssa gj_fast_dummy_buffer

* SAME STAGES ON A REAL EDGE
vedge edge_source 0 pulse(0 {vdd} 1n 50p 50p 3n 6n)
redge edge_source edge_in 500
xdrive edge_in edge_mid vbn_s vbp_s vssa vdda vssa vssa gj_slow_stage
xedge edge_mid edge_out vbn_s vbp_s vssa vdda vssa vssa gj_slow_stage
xedge_next edge_out edge_next vbn_s vbp_s vssa vdda vssa vssa gj_slow_stage
xedge_tap edge_out vdda vssa vssa gj_slow_dummy_buffer

redge_fast edge_source edge_fast_in 500
xdrive_fast edge_fast_in edge_fast_mid vbn_f vbp_f vssa vdda vssa vssa gj_fast_stage
xedge_fast edge_fast_mid edge_fast_out vbn_f vbp_f vssa vdda vssa vssa gj_fast_stage
xedge_fast_next edge_fast_out edge_fast_next vbn_f vbp_f vssa vdda vssa vssa gj_fast_stage
xedge_fast_tap edge_fast_out vdda vssa vssa gj_fast_dummy_buffer

.control
set num_threads=1

* slope from the 40 % and 60 % crossings, because meas has no derivative here
tran 5p 2n
let supply = v(vdda)[0]
let low = 0.4 * supply
let high = 0.6 * supply
meas tran t_low when v(edge_out)=$&low rise=1
meas tran t_high when v(edge_out)=$&high rise=1
meas tran fast_low when v(edge_fast_out)=$&low rise=1
meas tran fast_high when v(edge_fast_out)=$&high rise=1
let slope = (high - low) / (t_high - t_low)
let fast_slope = (high - low) / (fast_high - fast_low)

* Noise slower than the edge itself only shifts the threshold while the output is far from
* it, so the output noise is integrated from the edge's own corner frequency up.
let band_start = slope / (2 * 3.14159 * supply)
let fast_band_start = fast_slope / (2 * 3.14159 * supply)
set slope_value = $&slope
set band_value = $&band_start
set fast_slope_value = $&fast_slope
set fast_band_value = $&fast_band_start

* SLOW STAGE
* The stage is non-inverting, so its threshold is where its output equals its input. A
* coarse sweep finds it and a 1 mV sweep around it gives the value.
dc vin 0.2 1.0 10m
let gap = v(out) - v(in)
meas dc threshold_coarse when gap=0
let sweep_start = threshold_coarse - 10m
let sweep_stop = threshold_coarse + 10m
dc vin $&sweep_start $&sweep_stop 1m
let gap = v(out) - v(in)
meas dc threshold when gap=0
alter vin dc = $&threshold
noise v(out) vin dec 20 $band_value 1e11
print onoise_total
let stage_ps = onoise_total / $slope_value * 1e12
print stage_ps

* FAST STAGE
dc vin_fast 0.2 1.0 10m
let gap = v(out_fast) - v(in_fast)
meas dc fast_threshold_coarse when gap=0
let sweep_start = fast_threshold_coarse - 10m
let sweep_stop = fast_threshold_coarse + 10m
dc vin_fast $&sweep_start $&sweep_stop 1m
let gap = v(out_fast) - v(in_fast)
meas dc fast_threshold when gap=0
alter vin_fast dc = $&fast_threshold
noise v(out_fast) vin_fast dec 20 $fast_band_value 1e11
let fast_onoise_total = onoise_total
let fast_stage_ps = onoise_total / $fast_slope_value * 1e12
print fast_onoise_total fast_stage_ps
.endc
