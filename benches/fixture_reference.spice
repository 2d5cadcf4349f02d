* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0

* REFERENCE
* The microcontroller's reference is a PMOS mirror on vdda. Its diode sits on a supply of
* its own, so that only the current that the macro draws is counted on vdda.
vreference_supply reference_supply 0 {vdd}
ireference reference_gate 0 20u
xreference_diode reference_gate reference_gate reference_supply reference_supply sg13_lv_pmos w=16u l=2u ng=2
* The source's gate hangs from a buffered reference line, as a reference distributed on a
* chip does. Tied straight to the diode, the gate followed the iref pin through the
* source's drain capacitance, and when the bias's boost latch flipped the trapezoidal
* rule stalled on "timestep too small" at this node (ff, 1.08 V, 85 C, and the base-leg
* fault at typ). The diode's node is decoupled as before.
ereference_line reference_line 0 reference_gate 0 1
xreference_source iref reference_line vdda vdda sg13_lv_pmos w=16u l=2u ng=2
xreference_decap reference_supply reference_gate reference_supply reference_supply sg13_lv_pmos w=10u l=10u

.subckt flop_input d vdd vss
* the input pair of the kit's sg13g2_dfrbp_1 D pin, plus about 20 um of wire
xn db d vss vss sg13_lv_nmos w=0.42u l=0.13u
xp db d vdd vdd sg13_lv_pmos w=0.42u l=0.13u
cwire d vss 3f
.ends flop_input
