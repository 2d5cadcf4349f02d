.subckt gj_core in_s in_f vbn_s vbp_s vbn_f vbp_f rail_s rail_f pd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vssa

* LINES
xslow in_s
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 vbn_s vbp_s pd rail_s vdda vssa gj_slow_line
xfast in_f
+ r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 vbn_f vbp_f pd rail_f vdda vssa gj_fast_line

* LATCHES
xlatches
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 r1 r2 r3 r4 r5 r6 r7 r8 r9
+ r10 r11 r12 r13 r14 r15 r16 pd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdda vssa gj_latches

* WIRE LOAD ESTIMATES
* Each tap runs about 10 um from its stage to its latch cell inside the unit. The same
* estimate sits on both lines, so it moves the stage delays and not the LSB.
cw_c1 c1 vssa 2f
cw_r1 r1 vssa 2f
cw_c2 c2 vssa 2f
cw_r2 r2 vssa 2f
cw_c3 c3 vssa 2f
cw_r3 r3 vssa 2f
cw_c4 c4 vssa 2f
cw_r4 r4 vssa 2f
cw_c5 c5 vssa 2f
cw_r5 r5 vssa 2f
cw_c6 c6 vssa 2f
cw_r6 r6 vssa 2f
cw_c7 c7 vssa 2f
cw_r7 r7 vssa 2f
cw_c8 c8 vssa 2f
cw_r8 r8 vssa 2f
cw_c9 c9 vssa 2f
cw_r9 r9 vssa 2f
cw_c10 c10 vssa 2f
cw_r10 r10 vssa 2f
cw_c11 c11 vssa 2f
cw_r11 r11 vssa 2f
cw_c12 c12 vssa 2f
cw_r12 r12 vssa 2f
cw_c13 c13 vssa 2f
cw_r13 r13 vssa 2f
cw_c14 c14 vssa 2f
cw_r14 r14 vssa 2f
cw_c15 c15 vssa 2f
cw_r15 r15 vssa 2f
cw_c16 c16 vssa 2f
cw_r16 r16 vssa 2f
* control nets run the length of the 18-unit array
cw_vbn_s vbn_s vssa 150f
cw_vbp_s vbp_s vssa 150f
cw_vbn_f vbn_f vssa 150f
cw_vbp_f vbp_f vssa 150f
.ends gj_core
