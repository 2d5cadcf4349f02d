gunjit bias ratio at code 7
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
xdut iref trim0 trim1 trim2 pd vbn_s vbp_s vbn_f vbp_f rail_s rail_f vdda vssa gj_bias
xslow input_s c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 vbn_s vbp_s pd rail_s vdda vssa gj_slow_line
xfast input_f r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 vbn_f vbp_f pd rail_f vdda vssa gj_fast_line

.save @n.xdut.xdiode_ns.nsg13_lv_nmos[ids] @n.xdut.xdiode_nf.nsg13_lv_nmos[ids]
.save @n.xdut.xdiode_ps.nsg13_lv_pmos[ids] @n.xdut.xdiode_pf.nsg13_lv_pmos[ids]

.control
set num_threads=1
tran 1n 400n
let last = length(time) - 1

* REPLICA CURRENTS
* At code 7 each fast leg has fingers + base + 7 = 45 fingers against the slow leg's 32.
* The nmos legs that feed the pmos replicas have no cascode, so their pair reads low by
* the Vds difference that the headroom bench reports.
let ratio_p = @n.xdut.xdiode_pf.nsg13_lv_pmos[ids][last] / @n.xdut.xdiode_ps.nsg13_lv_pmos[ids][last]
let ratio_n = @n.xdut.xdiode_nf.nsg13_lv_nmos[ids][last] / @n.xdut.xdiode_ns.nsg13_lv_nmos[ids][last]
let error_p = 100 * abs(ratio_p * 32 / 45 - 1)
let error_n = 100 * abs(ratio_n * 32 / 45 - 1)
let ratio_error_pct = max(error_p, error_n)
print ratio_error_pct ratio_p ratio_n
.endc
.end
