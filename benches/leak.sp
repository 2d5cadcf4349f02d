gunjit power-down current entered from operation, clocks running
.include circuits/gj_tdc.spice
.include benches/fixture.spice
.param code0=0 code1=0 code2=1

* CLOCKS
* The PLL and the reference run on while the macro sleeps. cut leads by about 9.5 LSB.
vcut cut_source 0 pulse(0 {vdd} 149.905n 50p 50p 4.95n 10n)
vref ref_source 0 pulse(0 {vdd} 150n 50p 50p 4.95n 10n)

* POWER-DOWN
* Released after the clamped operating point, then asserted again 2 ns after the fourth
* ref edge, while that edge is in the lines and the latches are deciding.
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 182n 0 182.05n {vdd})

* BLOCK BY BLOCK
* The same blocks again, each on a supply of its own and through the same sequence, to
* show where the current goes.
vdd_bias vdd_bias 0 {vdd}
vdd_core vdd_core 0 {vdd}
vdd_gates vdd_gates 0 {vdd}
xbias_alone iref_alone trim0 trim1 trim2 pd_alone vbn_s_alone vbp_s_alone vbn_f_alone vbp_f_alone
+ rail_s_alone rail_f_alone vdd_bias vssa gj_bias
xreference_alone iref_alone reference_gate vdd_bias vdd_bias sg13_lv_pmos w=16u l=2u ng=2
xcore_alone in_s_alone in_f_alone vbn_s_alone vbp_s_alone vbn_f_alone vbp_f_alone rail_s_alone rail_f_alone pd_alone
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 qa15 vdd_core vssa gj_core
xinputs_alone cut ref pd_alone in_s_alone in_f_alone vdd_gates vssa gj_inputs
rpd_alone pd_source pd_alone 500

.save i(vdda) i(vdd_bias) i(vdd_core) i(vdd_gates)
.tran 20p 482n 0 1n

.control
set num_threads=1
run
* the window starts 200 ns after pd, and an earlier one shows whether it has settled
meas tran ipd_avg avg i(vdda) from=382n to=482n
meas tran early_avg avg i(vdda) from=232n to=332n
meas tran bias_avg avg i(vdd_bias) from=382n to=482n
meas tran core_avg avg i(vdd_core) from=382n to=482n
meas tran gates_avg avg i(vdd_gates) from=382n to=482n
let ipd_na = -ipd_avg * 1e9
let early_na = -early_avg * 1e9
let bias_na = -bias_avg * 1e9
let core_na = -core_avg * 1e9
let gates_na = -gates_avg * 1e9
print ipd_na early_na bias_na core_na gates_na
.endc
.end
