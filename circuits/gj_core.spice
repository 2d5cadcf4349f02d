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

.ends gj_core
