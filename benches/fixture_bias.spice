.include benches/fixture_reference.spice
.include circuits/gj_slow_line.spice
.include circuits/gj_fast_line.spice

* PINS
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rpd pd_source pd 500
vtrim trim_source 0 {vdd}
rtrim0 trim_source trim0 500
rtrim1 trim_source trim1 500
rtrim2 trim_source trim2 500
vinput input_source 0 0
rinput_s input_source input_s 500
rinput_f input_source input_f 500

* BIAS AND ITS LOADS
* The idle lines carry the starving gates of the four nets and set the two rails.
xdut iref trim0 trim1 trim2 pd vbn_s vbp_s vbn_f vbp_f rail_s rail_f vdda vssa gj_bias
xslow input_s c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 vbn_s vbp_s pd rail_s vdda vssa gj_slow_line
xfast input_f r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 vbn_f vbp_f pd rail_f vdda vssa gj_fast_line
