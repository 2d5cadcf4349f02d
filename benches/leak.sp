gunjit power-down current entered from operation, clocks running
* One macro, each block on a supply of its own, so that the sum is the row's figure and
* each term shows where the current goes. The reference source sits on vdda, as in the
* common fixture. The sequencer's input flip-flops are on the digital supply, not counted.
.include circuits/gj_tdc.spice
.include benches/fixture_reference.spice
.include benches/fixture_sources.spice
.param code0=0 code1=0 code2=1

* SUPPLIES OF THE BLOCKS
vdd_bias vdd_bias 0 {vdd}
vdd_core vdd_core 0 {vdd}
vdd_gates vdd_gates 0 {vdd}
vdd_flops vdd_flops 0 {vddd}

* CLOCKS
* The PLL and the reference run on while the macro sleeps. cut leads by about 9.5 LSB.
vcut cut_source 0 pulse(0 {vdd} 149.905n 50p 50p 4.95n 10n)
vref ref_source 0 pulse(0 {vdd} 150n 50p 50p 4.95n 10n)

* POWER-DOWN
* Released after the clamped operating point, then asserted again 2 ns after the fourth
* ref edge, while that edge is in the lines and the latches are deciding.
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 182n 0 182.05n {vdd})

* MACRO, BLOCK BY BLOCK
xinputs cut ref pd in_s in_f vdd_gates vssa gj_inputs
xbias iref trim0 trim1 trim2 pd vbn_s vbp_s vbn_f vbp_f rail_s rail_f vdd_bias vssa gj_bias
xcore in_s in_f vbn_s vbp_s vbn_f vbp_f rail_s rail_f pd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd_core vssa gj_core
xflop0 q0 vdd_flops vssa flop_input
xflop1 q1 vdd_flops vssa flop_input
xflop2 q2 vdd_flops vssa flop_input
xflop3 q3 vdd_flops vssa flop_input
xflop4 q4 vdd_flops vssa flop_input
xflop5 q5 vdd_flops vssa flop_input
xflop6 q6 vdd_flops vssa flop_input
xflop7 q7 vdd_flops vssa flop_input
xflop8 q8 vdd_flops vssa flop_input
xflop9 q9 vdd_flops vssa flop_input
xflop10 q10 vdd_flops vssa flop_input
xflop11 q11 vdd_flops vssa flop_input
xflop12 q12 vdd_flops vssa flop_input
xflop13 q13 vdd_flops vssa flop_input
xflop14 q14 vdd_flops vssa flop_input
xflop15 q15 vdd_flops vssa flop_input

.save i(vdda) i(vdd_bias) i(vdd_core) i(vdd_gates)
* The bias's timer and boost nodes settle by leakage over about a microsecond, so the
* window starts 900 ns after pd; the one 200 ns after pd shows how far it has come.
* The maximum step of 0.3 ns keeps the trapezoidal rule off the stalls that 1 ns steps
* met in the release.
.tran 20p 1182n 0 0.3n

.control
set num_threads=1
run
meas tran reference_avg avg i(vdda) from=1082n to=1182n
meas tran bias_avg avg i(vdd_bias) from=1082n to=1182n
meas tran core_avg avg i(vdd_core) from=1082n to=1182n
meas tran gates_avg avg i(vdd_gates) from=1082n to=1182n
meas tran early_bias avg i(vdd_bias) from=382n to=482n
meas tran early_core avg i(vdd_core) from=382n to=482n
meas tran early_gates avg i(vdd_gates) from=382n to=482n
meas tran early_reference avg i(vdda) from=382n to=482n
let reference_na = -reference_avg * 1e9
let bias_na = -bias_avg * 1e9
let core_na = -core_avg * 1e9
let gates_na = -gates_avg * 1e9
let ipd_na = reference_na + bias_na + core_na + gates_na
let early_na = -(early_bias + early_core + early_gates + early_reference) * 1e9
print ipd_na early_na reference_na bias_na core_na gates_na
.endc
.end
