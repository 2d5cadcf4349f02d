gunjit power-down current with the clocks running
.include circuits/gj_core.spice
.include circuits/gj_tdc.spice
.include benches/fixture.spice
.param code0=0 code1=0 code2=1

* the PLL and the reference clock run on while the macro sleeps
vcut cut_source 0 pulse(0 {vdd} 4.9n 50p 50p 4.95n 10n)
vref ref_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vpd pd_source 0 {vdd}

* BLOCK BY BLOCK
* The same blocks again, each on a supply of its own, to show where the current goes.
vdd_bias vdd_bias 0 {vdd}
vdd_core vdd_core 0 {vdd}
vdd_gates vdd_gates 0 {vdd}
xbias_alone iref_alone 0 0 vdd_bias pd_alone vbn_s_alone vbp_s_alone vbn_f_alone vbp_f_alone
+ rail_s_alone rail_f_alone vdd_bias vssa gj_bias
xreference_alone iref_alone reference_gate vdd_bias vdd_bias sg13_lv_pmos w=16u l=2u ng=2
xcore_alone in_s_alone in_f_alone vbn_s_alone vbp_s_alone vbn_f_alone vbp_f_alone rail_s_alone rail_f_alone pd_alone
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 qa15 vdd_core vssa gj_core
xinputs_alone cut ref pd_alone in_s_alone in_f_alone vdd_gates vssa gj_inputs
rpd_alone pd_source pd_alone 500

.save i(vdda) i(vdd_bias) i(vdd_core) i(vdd_gates)
.tran 10p 60n 0 100p

.control
set num_threads=1
run
meas tran ipd_avg avg i(vdda) from=20n to=60n
meas tran bias_avg avg i(vdd_bias) from=20n to=60n
meas tran core_avg avg i(vdd_core) from=20n to=60n
meas tran gates_avg avg i(vdd_gates) from=20n to=60n
let ipd_na = -ipd_avg * 1e9
let bias_na = -bias_avg * 1e9
let core_na = -core_avg * 1e9
let gates_na = -gates_avg * 1e9
print ipd_na bias_na core_na gates_na
.endc
.end
