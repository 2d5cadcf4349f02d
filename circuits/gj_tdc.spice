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
* Both gates are drawn alike and loaded alike, because any difference between them is a
* zero offset of the whole converter. They hold both line inputs low in power-down.
xpd_n pd_b pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xpd_p pd_b pd vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xcut_gate cut pd_b in_s vdda vssa gj_input_gate
xref_gate ref pd_b in_f vdda vssa gj_input_gate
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
