.subckt gj_fast_line in r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 vbn_f vbp_f pd vddl vdda vssa

* POWER-DOWN INVERTER
xpd_p pd_b pd vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xpd_n pd_b pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* RAIL SWITCHES
* In power-down the pmos stack is the only path from vdda, so its width sets both the
* leakage and the average drop in operation (about 25 mV at 100 MHz, typical).
xrail_p1 vdd_mid pd vdda vdda sg13_lv_pmos w=20u l=0.13u ng=4
xrail_p2 vddl pd vdd_mid vdda sg13_lv_pmos w=20u l=0.13u ng=4
xrail_n1 vss_mid pd_b vssa vssa sg13_lv_nmos w=40u l=0.13u ng=8
xrail_n2 vssl pd_b vss_mid vssa sg13_lv_nmos w=40u l=0.13u ng=8

* STAGES
xstage0 in s0 vbn_f vbp_f pd vddl vssl vssa gj_fast_stage
xstage1 s0 r1 vbn_f vbp_f pd vddl vssl vssa gj_fast_stage
xstage2 r1 r2 vbn_f vbp_f pd vddl vssl vssa gj_fast_stage
xstage3 r2 r3 vbn_f vbp_f pd vddl vssl vssa gj_fast_stage
xstage4 r3 r4 vbn_f vbp_f pd vddl vssl vssa gj_fast_stage
xstage5 r4 r5 vbn_f vbp_f pd vddl vssl vssa gj_fast_stage
xstage6 r5 r6 vbn_f vbp_f pd vddl vssl vssa gj_fast_stage
xstage7 r6 r7 vbn_f vbp_f pd vddl vssl vssa gj_fast_stage
xstage8 r7 r8 vbn_f vbp_f pd vddl vssl vssa gj_fast_stage
xstage9 r8 r9 vbn_f vbp_f pd vddl vssl vssa gj_fast_stage
xstage10 r9 r10 vbn_f vbp_f pd vddl vssl vssa gj_fast_stage
xstage11 r10 r11 vbn_f vbp_f pd vddl vssl vssa gj_fast_stage
xstage12 r11 r12 vbn_f vbp_f pd vddl vssl vssa gj_fast_stage
xstage13 r12 r13 vbn_f vbp_f pd vddl vssl vssa gj_fast_stage
xstage14 r13 r14 vbn_f vbp_f pd vddl vssl vssa gj_fast_stage
xstage15 r14 r15 vbn_f vbp_f pd vddl vssl vssa gj_fast_stage
xstage16 r15 r16 vbn_f vbp_f pd vddl vssl vssa gj_fast_stage
xstage17 r16 s17 vbn_f vbp_f pd vddl vssl vssa gj_fast_stage

* DUMMY TAP BUFFERS
* S0 and S17 carry the same tap-buffer input as every tap, so that S1 is driven and
* S16 is loaded like the stages between them.
xdummy0 s0 vddl vssl vssa gj_fast_dummy_buffer
xdummy17 s17 vddl vssl vssa gj_fast_dummy_buffer
.ends gj_fast_line

.subckt gj_fast_stage in out vbn vbp pd vddl vssl vssa

* FIRST INVERTER
xp_starve1 p1 vbp vddl vddl sg13_lv_pmos w=48u l=0.13u ng=8      $ falling path, short for current at the same gate area
xp_switch1 mid in p1 vddl sg13_lv_pmos w=2u l=0.13u ng=2        $ falling path, minimum length to spare the input load
xn_switch1 mid in n1 vssa sg13_lv_nmos w=3.1u l=0.2u ng=2       $ sigma Vth 5 mV, flat Vth against L at 0.2 um
xn_starve1 n1 vbn vssl vssa sg13_lv_nmos w=8u l=0.5u ng=2

* SECOND INVERTER
xp_starve2 p2 vbp vddl vddl sg13_lv_pmos w=24u l=0.25u ng=4
xp_switch2 out mid p2 vddl sg13_lv_pmos w=6u l=0.2u ng=2        $ longer than minimum against length mismatch
xn_switch2 out mid n2 vssa sg13_lv_nmos w=2u l=0.13u ng=2        $ falling path
xn_starve2 n2 vbn vssl vssa sg13_lv_nmos w=16u l=0.25u ng=4     $ falling path, short for current at the same gate area

* POWER-DOWN HOLD
* Both nodes are held low. A high internal node would leave a switch and starver pair
* across the whole supply in every stage, and the line would leak several hundred nA
* at fast_hot.
xn_hold_mid mid pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xn_hold_out out pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u
.ends gj_fast_stage

.subckt gj_fast_dummy_buffer in vddl vssl vssa
xp_input out in vddl vddl sg13_lv_pmos w=3u l=0.13u
xn_input out in vssl vssa sg13_lv_nmos w=3u l=0.2u
xp_load vddl out vddl vddl sg13_lv_pmos w=4u l=0.2u        $ stands in for the comparator's input pair
.ends gj_fast_dummy_buffer
