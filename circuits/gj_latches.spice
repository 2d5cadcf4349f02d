.subckt gj_latch_cell c r pd q rail vdda vssa

* RAIL SWITCHES
* The rail is shared by all sixteen cells, so the headers and decaps of the array absorb the edge current of each cell.
Xheader_top rail_mid pd vdda vdda sg13_lv_pmos w=3u l=0.13u
Xheader_bottom rail pd rail_mid vdda sg13_lv_pmos w=3u l=0.13u
Xrail_clamp rail pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u      ; pulls every inner node to vssa in power-down
Xdecap vssa rail vssa vssa sg13_lv_nmos w=2u l=2u

* TAP BUFFERS
Xcut_n cut_b c vssa vssa sg13_lv_nmos w=3u l=0.2u      ; sigma Vth 5 mV
Xcut_p cut_b c rail rail sg13_lv_pmos w=3u l=0.13u
Xref_n ref_b r vssa vssa sg13_lv_nmos w=3u l=0.2u      ; sigma Vth 5 mV
Xref_p ref_b r rail rail sg13_lv_pmos w=3u l=0.13u

* CLOCK DUMMY ON CUT
Xdummy_tail rail cut_b rail rail sg13_lv_pmos w=2u l=0.13u
Xdummy_reset_p vssa cut_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
Xdummy_reset_m vssa cut_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* STRONGARM
* Evaluates while ref_b is low. The inner nodes node_p and node_m are not reset, because
* a reset there let the latch pair decide after the input edges had settled. The
* cross-coupled pair must regenerate within the tap pulse at slow_cold, where Vtn + Vtp
* leaves little overdrive at 1.08 V, against the drawn outputs' wiring. An undecided pair
* leaves the SR latch at its previous state.
Xtail tail ref_b rail rail sg13_lv_pmos w=2u l=0.13u
Xinput_p node_p cut_b tail rail sg13_lv_pmos w=2u l=0.2u
Xinput_m node_m ref_b tail rail sg13_lv_pmos w=2u l=0.2u
Xcross_pp out_p out_m node_p rail sg13_lv_pmos w=2u l=0.13u
Xcross_pm out_m out_p node_m rail sg13_lv_pmos w=2u l=0.13u
Xcross_np out_p out_m vssa vssa sg13_lv_nmos w=2u l=0.3u      ; Vth 0.36 V at slow_cold against 0.45 V at 0.13u
Xcross_nm out_m out_p vssa vssa sg13_lv_nmos w=2u l=0.3u
Xreset_p out_p ref_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
Xreset_m out_m ref_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* OUTPUT INVERTERS
Xset_n set_b out_p vssa vssa sg13_lv_nmos w=0.3u l=0.13u
Xset_p set_b out_p rail rail sg13_lv_pmos w=0.6u l=0.13u
Xclear_n clear_b out_m vssa vssa sg13_lv_nmos w=0.3u l=0.13u
Xclear_p clear_b out_m rail rail sg13_lv_pmos w=0.6u l=0.13u

* SR LATCH
Xhold_p1 hold set_b rail rail sg13_lv_pmos w=0.5u l=0.13u
Xhold_p2 hold hold_b rail rail sg13_lv_pmos w=0.5u l=0.13u
Xhold_n1 hold set_b hold_s vssa sg13_lv_nmos w=0.5u l=0.13u
Xhold_n2 hold_s hold_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u
Xholdb_p1 hold_b clear_b rail rail sg13_lv_pmos w=0.5u l=0.13u
Xholdb_p2 hold_b hold rail rail sg13_lv_pmos w=0.5u l=0.13u
Xholdb_n1 hold_b clear_b holdb_s vssa sg13_lv_nmos w=0.5u l=0.13u
Xholdb_n2 holdb_s hold vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* OUTPUT DRIVER
Xdrive_n q hold_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u
Xdrive_p q hold_b rail rail sg13_lv_pmos w=1u l=0.13u
Xq_clamp q pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u      ; outside the rail, holds q low in power-down

.ends gj_latch_cell

.subckt gj_latches c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16
+ r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16
+ pd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vssa

* LATCH CELLS
Xcell1 c1 r1 pd q0 rail vdda vssa gj_latch_cell
Xcell2 c2 r2 pd q1 rail vdda vssa gj_latch_cell
Xcell3 c3 r3 pd q2 rail vdda vssa gj_latch_cell
Xcell4 c4 r4 pd q3 rail vdda vssa gj_latch_cell
Xcell5 c5 r5 pd q4 rail vdda vssa gj_latch_cell
Xcell6 c6 r6 pd q5 rail vdda vssa gj_latch_cell
Xcell7 c7 r7 pd q6 rail vdda vssa gj_latch_cell
Xcell8 c8 r8 pd q7 rail vdda vssa gj_latch_cell
Xcell9 c9 r9 pd q8 rail vdda vssa gj_latch_cell
Xcell10 c10 r10 pd q9 rail vdda vssa gj_latch_cell
Xcell11 c11 r11 pd q10 rail vdda vssa gj_latch_cell
Xcell12 c12 r12 pd q11 rail vdda vssa gj_latch_cell
Xcell13 c13 r13 pd q12 rail vdda vssa gj_latch_cell
Xcell14 c14 r14 pd q13 rail vdda vssa gj_latch_cell
Xcell15 c15 r15 pd q14 rail vdda vssa gj_latch_cell
Xcell16 c16 r16 pd q15 rail vdda vssa gj_latch_cell

.ends gj_latches
