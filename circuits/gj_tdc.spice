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
* Both gates are built alike and hold their line's input low in power-down. S0 takes the
* gate's sharp edge where every later stage takes a stage's slower one, so without help
* the lead-in falls short of one LSB, by about 0.25 LSB at slow_cold. The gate capacitor
* on in_s delays the cut edge by about 2 ps at slow_cold and 0.8 ps at fast_hot, where
* the shortfall is smallest.
xpd_n pd_b pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xpd_p pd_b pd vdda vdda sg13_lv_pmos w=0.6u l=0.2u          $ off in power-down, a quarter of the leakage at 0.13u
xcut_gate cut pd_b in_s vdda vssa gj_input_gate
xref_gate ref pd_b in_f vdda vssa gj_input_gate
xzero vssa in_s vssa vssa sg13_lv_nmos w=0.15u l=0.13u
.ends gj_inputs

.subckt gj_input_gate in enable out vdda vssa
* The gate turns each rising edge of its pin into a pulse of fixed length, so the line
* carries the same edge pair whatever the pin's high time. The pulse ends when the chain's
* late output rises, about 1.6 ns at typ, 1.9 ns at slow_cold and 1.45 ns at fast_hot, and
* the chain is reset 0.2 to 0.4 ns after the pin falls. The line's input rises through the
* driver's pmos stack, whose outer device has been on since that reset, so the rising edge
* does not depend on when the pin last fell. A pin high for less than the pulse cuts the
* pulse short.

* GATE
xnand_p1 mid in vdda vdda sg13_lv_pmos w=1u l=0.13u
xnand_p2 mid enable vdda vdda sg13_lv_pmos w=1u l=0.13u
xnand_n1 mid in stack vssa sg13_lv_nmos w=2u l=0.13u
xnand_n2 stack enable vssa vssa sg13_lv_nmos w=2u l=0.13u

* PULSE CHAIN
* Only the devices that delay the pulse's end are long, so the chain resets quickly.
xdelay1_p delay1 mid vdda vdda sg13_lv_pmos w=0.15u l=0.8u            $ sets the pulse with delay2_n and delay3_p
xdelay1_n delay1 mid vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xdelay2_p delay2 delay1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xdelay2_n1 delay2 delay1 delay2_mid vssa sg13_lv_nmos w=0.15u l=0.4u    $ two halves, since one 0.8u nmos leaked 6 nA at fast_hot
xdelay2_n2 delay2_mid delay1 vssa vssa sg13_lv_nmos w=0.15u l=0.4u
xdelay3_p late delay2 vdda vdda sg13_lv_pmos w=0.15u l=0.8u
xdelay3_n late delay2 delay3_s vssa sg13_lv_nmos w=0.3u l=0.13u

* LATE HELD HIGH IN POWER-DOWN
* With late high both pmos of the driver are off, and their stack leaks 3 nA at fast_hot
* where the single pull-up of the plain gate leaked 7.5 nA.
xlate_p late enable vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xlate_n delay3_s enable vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* LINE DRIVER
xdrive_late_p drive_s late vdda vdda sg13_lv_pmos w=4u l=0.13u        $ twice the inner device, so the stack drives about as 1.3u
xdrive_p out mid drive_s vdda sg13_lv_pmos w=2u l=0.13u
xdrive_n out mid vssa vssa sg13_lv_nmos w=1u l=0.13u
xdrive_late_n out late vssa vssa sg13_lv_nmos w=1u l=0.13u
.ends gj_input_gate
