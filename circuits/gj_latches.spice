.subckt gj_latch_cell c r pd q rail vref vdda vssa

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

* STRONGARM
* Evaluates while ref_b is low. cut_b is compared against vref, so the tail turns on with
* the ref tap alone and the cut tap's fall steers the tail current. node_p and node_m are
* shorted while ref_b is high, which clears the previous decision from them.
Xtail tail ref_b rail rail sg13_lv_pmos w=6u l=0.13u ng=2      ; a narrower tail lengthened the race and doubled the pair's shift
Xinput_p node_p cut_b tail rail sg13_lv_pmos w=4u l=0.2u ng=2
Xinput_m node_m vref tail rail sg13_lv_pmos w=4u l=0.2u ng=2
Xcross_pp out_p out_m node_p rail sg13_lv_pmos w=1u l=0.13u
Xcross_pm out_m out_p node_m rail sg13_lv_pmos w=1u l=0.13u
Xcross_np out_p out_m vssa vssa sg13_lv_nmos w=0.6u l=0.13u
Xcross_nm out_m out_p vssa vssa sg13_lv_nmos w=0.6u l=0.13u
Xreset_p out_p ref_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
Xreset_m out_m ref_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
Xequalizer node_p ref_b node_m vssa sg13_lv_nmos w=0.3u l=0.13u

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

* REFERENCE
* vref sits about a threshold above vssa and follows the NMOS threshold over corners.
* It hangs from the shared rail, so it draws nothing in power-down. The capacitor to the
* rail holds the input pair's Vsg while the sixteen cells kick the node in turn.
Xreference_source vref vssa rail rail sg13_lv_pmos w=0.15u l=4u      ; about 1 uA at typ
Xreference_diode vref vref vssa vssa sg13_lv_nmos w=2u l=1u
Xreference_decap rail vref rail rail sg13_lv_pmos w=10u l=10u

* LATCH CELLS
Xcell1 c1 r1 pd q0 rail vref vdda vssa gj_latch_cell
Xcell2 c2 r2 pd q1 rail vref vdda vssa gj_latch_cell
Xcell3 c3 r3 pd q2 rail vref vdda vssa gj_latch_cell
Xcell4 c4 r4 pd q3 rail vref vdda vssa gj_latch_cell
Xcell5 c5 r5 pd q4 rail vref vdda vssa gj_latch_cell
Xcell6 c6 r6 pd q5 rail vref vdda vssa gj_latch_cell
Xcell7 c7 r7 pd q6 rail vref vdda vssa gj_latch_cell
Xcell8 c8 r8 pd q7 rail vref vdda vssa gj_latch_cell
Xcell9 c9 r9 pd q8 rail vref vdda vssa gj_latch_cell
Xcell10 c10 r10 pd q9 rail vref vdda vssa gj_latch_cell
Xcell11 c11 r11 pd q10 rail vref vdda vssa gj_latch_cell
Xcell12 c12 r12 pd q11 rail vref vdda vssa gj_latch_cell
Xcell13 c13 r13 pd q12 rail vref vdda vssa gj_latch_cell
Xcell14 c14 r14 pd q13 rail vref vdda vssa gj_latch_cell
Xcell15 c15 r15 pd q14 rail vref vdda vssa gj_latch_cell
Xcell16 c16 r16 pd q15 rail vref vdda vssa gj_latch_cell

.ends gj_latches
