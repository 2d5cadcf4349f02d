gunjit supply current at 100 MHz
.include circuits/gj_tdc.spice
.include benches/fixture.spice
.param code0=0 code1=0 code2=1

* cut leads ref by about 9.5 LSB, where firmware centres the jittered edge
vcut cut_source 0 pulse(0 {vdd} 199.905n 50p 50p 4.95n 10n)
vref ref_source 0 pulse(0 {vdd} 200n 50p 50p 4.95n 10n)
* released after the clamped operating point, with 200 ns for the bias to settle
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

.save i(vdda) v(q0) v(q15)
* the maximum step is the macro benches' one (gunjit/bench.py, SIMULATOR STEP)
.tran 20p 250n 0 0.3n

.control
set num_threads=1
run
* two cycles warm the rails up, then three are averaged
meas tran idd_avg avg i(vdda) from=220n to=250n
let idd_ma = -idd_avg * 1e3
print idd_ma
.endc
.end
