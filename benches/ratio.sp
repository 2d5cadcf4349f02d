gunjit bias ratio at code 7
.include benches/fixture_bias.spice

.save @n.xdut.xdiode_ns.nsg13_lv_nmos[ids] @n.xdut.xdiode_nf.nsg13_lv_nmos[ids]
.save @n.xdut.xdiode_ps.nsg13_lv_pmos[ids] @n.xdut.xdiode_pf.nsg13_lv_pmos[ids]

.control
set num_threads=1
tran 1n 400n 0 0.3n
let last = length(time) - 1

* REPLICA CURRENTS
* At code 7 each fast leg has fingers + base + 7 = 44 fingers against the slow leg's 32.
* The nmos legs that feed the pmos replicas have no cascode, so their pair reads low by
* the Vds difference that the headroom bench reports.
let ratio_p = @n.xdut.xdiode_pf.nsg13_lv_pmos[ids][last] / @n.xdut.xdiode_ps.nsg13_lv_pmos[ids][last]
let ratio_n = @n.xdut.xdiode_nf.nsg13_lv_nmos[ids][last] / @n.xdut.xdiode_ns.nsg13_lv_nmos[ids][last]
let error_p = 100 * abs(ratio_p * 32 / 44 - 1)
let error_n = 100 * abs(ratio_n * 32 / 44 - 1)
let ratio_error_pct = max(error_p, error_n)
print ratio_error_pct ratio_p ratio_n
.endc
.end
