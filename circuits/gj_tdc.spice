.subckt gj_tdc cut ref iref pd trim0 trim1 trim2
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vssa

* INPUT GATES
xinputs cut ref pd in_s in_f vdda vssa gj_inputs

* BIAS
xbias iref trim0 trim1 trim2 pd vbn_s vbp_s vbn_f vbp_f rail_s rail_f vdda vssa gj_bias

* LINES AND LATCHES
xcore in_s in_f vbn_s vbp_s vbn_f vbp_f rail_s rail_f pd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vssa gj_core

* WIRE LOAD ESTIMATES
cw_in_s in_s vssa 5f
cw_in_f in_f vssa 5f
cw_pd pd vssa 20f
.ends gj_tdc

.subckt gj_inputs cut ref pd in_s in_f vdda vssa
* Both gates are drawn alike and hold their line's input low in power-down. The gate
* capacitor on in_f sets the zero of the converter. Without it the thresholds sat 0.28 to
* 0.39 LSB above (i + 1) LSB, because S0 sees a gate's sharp edge where every later stage
* sees a stage's, and the latches add about 0.1 LSB. A narrower ref pull-up gave the same
* shift, but the gates then drew 11 nA more in power-down with the clocks running.
xpd_n pd_b pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xpd_p pd_b pd vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xcut_gate cut pd_b in_s vdda vssa gj_input_gate
xref_gate ref pd_b in_f vdda vssa gj_input_gate
xzero_load vssa in_f vssa vssa sg13_lv_nmos w=0.4u l=0.36u      ; delays ref into its line by about 3.6 ps at typ
.ends gj_inputs

.subckt gj_input_gate in enable out vdda vssa
* The gate stays powered in power-down, so its off devices are kept narrow.
xnand_p1 mid in vdda vdda sg13_lv_pmos w=1u l=0.13u
xnand_p2 mid enable vdda vdda sg13_lv_pmos w=1u l=0.13u
xnand_n1 mid in stack vssa sg13_lv_nmos w=2u l=0.13u
xnand_n2 stack enable vssa vssa sg13_lv_nmos w=2u l=0.13u
xdrive_p out mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xdrive_n out mid vssa vssa sg13_lv_nmos w=1u l=0.13u
.ends gj_input_gate
