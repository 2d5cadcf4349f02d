gunjit supply current at 100 MHz
.include circuits/gj_core.spice
.include circuits/gj_tdc.spice
.include benches/fixture.spice
.param code0=0 code1=0 code2=1
.param period=10n lead=95p

* cut leads ref by about 9.5 LSB, where firmware centres the jittered edge
vcut cut_source 0 pulse(0 {vdd} {5n-lead} 50p 50p {period/2-50p} {period})
vref ref_source 0 pulse(0 {vdd} 5n 50p 50p {period/2-50p} {period})
vpd pd_source 0 0

.save i(vdda) v(q0) v(q15)
.tran 1p 205n 0 20p

.control
set num_threads=1
run
meas tran idd_avg avg i(vdda) from=105n to=205n
let idd_ma = -idd_avg * 1e3
print idd_ma
.endc
.end
