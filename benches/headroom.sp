gunjit bias headroom at code 7
.include benches/fixture_bias.spice

* SAVED OPERATING POINTS
* The stacked cascode-bias diode is left out, because all but its last finger work in
* triode by design.
.save @n.xdut.xref.nsg13_lv_nmos[vds] @n.xdut.xref.nsg13_lv_nmos[vdss]
.save @n.xdut.xleg_ps.nsg13_lv_nmos[vds] @n.xdut.xleg_ps.nsg13_lv_nmos[vdss]
.save @n.xdut.xleg_ps.nsg13_lv_nmos[gds] @n.xdut.xleg_ps.nsg13_lv_nmos[ids]
.save @n.xdut.xleg_pf.xunit.nsg13_lv_nmos[vds] @n.xdut.xleg_pf.xunit.nsg13_lv_nmos[vdss]
.save @n.xdut.xleg_pf.xbase.nsg13_lv_nmos[vds] @n.xdut.xleg_pf.xbase.nsg13_lv_nmos[vdss]
.save @n.xdut.xleg_pf.xtrim0.nsg13_lv_nmos[vds] @n.xdut.xleg_pf.xtrim0.nsg13_lv_nmos[vdss]
.save @n.xdut.xleg_pf.xtrim1.nsg13_lv_nmos[vds] @n.xdut.xleg_pf.xtrim1.nsg13_lv_nmos[vdss]
.save @n.xdut.xleg_pf.xtrim2.nsg13_lv_nmos[vds] @n.xdut.xleg_pf.xtrim2.nsg13_lv_nmos[vdss]
.save @n.xdut.xleg_gp.nsg13_lv_nmos[vds] @n.xdut.xleg_gp.nsg13_lv_nmos[vdss]
.save @n.xdut.xcas_leg.nsg13_lv_nmos[vds] @n.xdut.xcas_leg.nsg13_lv_nmos[vdss]
.save @n.xdut.xdiode_ns.nsg13_lv_nmos[vds] @n.xdut.xdiode_ns.nsg13_lv_nmos[vdss]
.save @n.xdut.xdiode_nf.nsg13_lv_nmos[vds] @n.xdut.xdiode_nf.nsg13_lv_nmos[vdss]
.save @n.xdut.xpref.nsg13_lv_pmos[vds] @n.xdut.xpref.nsg13_lv_pmos[vdss]
.save @n.xdut.xleg_ns.nsg13_lv_pmos[vds] @n.xdut.xleg_ns.nsg13_lv_pmos[vdss]
.save @n.xdut.xcas_ns.nsg13_lv_pmos[vds] @n.xdut.xcas_ns.nsg13_lv_pmos[vdss]
.save @n.xdut.xleg_nf.xunit.nsg13_lv_pmos[vds] @n.xdut.xleg_nf.xunit.nsg13_lv_pmos[vdss]
.save @n.xdut.xleg_nf.xbase.nsg13_lv_pmos[vds] @n.xdut.xleg_nf.xbase.nsg13_lv_pmos[vdss]
.save @n.xdut.xleg_nf.xtrim0.nsg13_lv_pmos[vds] @n.xdut.xleg_nf.xtrim0.nsg13_lv_pmos[vdss]
.save @n.xdut.xleg_nf.xtrim1.nsg13_lv_pmos[vds] @n.xdut.xleg_nf.xtrim1.nsg13_lv_pmos[vdss]
.save @n.xdut.xleg_nf.xtrim2.nsg13_lv_pmos[vds] @n.xdut.xleg_nf.xtrim2.nsg13_lv_pmos[vdss]
.save @n.xdut.xcas_nf.nsg13_lv_pmos[vds] @n.xdut.xcas_nf.nsg13_lv_pmos[vdss]
.save @n.xdut.xdiode_ps.nsg13_lv_pmos[vds] @n.xdut.xdiode_ps.nsg13_lv_pmos[vdss]
.save @n.xdut.xdiode_pf.nsg13_lv_pmos[vds] @n.xdut.xdiode_pf.nsg13_lv_pmos[vdss]
.save v(vbn_s) v(vbp_s) v(vbn_f) v(vbp_f) v(rail_s) v(rail_f)

.control
set num_threads=1
tran 1n 400n 0 0.3n
let last = length(time) - 1

* MARGINS ABOVE VDSAT
let ref = abs(@n.xdut.xref.nsg13_lv_nmos[vds][last]) - abs(@n.xdut.xref.nsg13_lv_nmos[vdss][last])
let leg_ps = abs(@n.xdut.xleg_ps.nsg13_lv_nmos[vds][last]) - abs(@n.xdut.xleg_ps.nsg13_lv_nmos[vdss][last])
let leg_pf = abs(@n.xdut.xleg_pf.xunit.nsg13_lv_nmos[vds][last]) - abs(@n.xdut.xleg_pf.xunit.nsg13_lv_nmos[vdss][last])
let base_pf = abs(@n.xdut.xleg_pf.xbase.nsg13_lv_nmos[vds][last]) - abs(@n.xdut.xleg_pf.xbase.nsg13_lv_nmos[vdss][last])
let trim0_pf = abs(@n.xdut.xleg_pf.xtrim0.nsg13_lv_nmos[vds][last]) - abs(@n.xdut.xleg_pf.xtrim0.nsg13_lv_nmos[vdss][last])
let trim1_pf = abs(@n.xdut.xleg_pf.xtrim1.nsg13_lv_nmos[vds][last]) - abs(@n.xdut.xleg_pf.xtrim1.nsg13_lv_nmos[vdss][last])
let trim2_pf = abs(@n.xdut.xleg_pf.xtrim2.nsg13_lv_nmos[vds][last]) - abs(@n.xdut.xleg_pf.xtrim2.nsg13_lv_nmos[vdss][last])
let leg_gp = abs(@n.xdut.xleg_gp.nsg13_lv_nmos[vds][last]) - abs(@n.xdut.xleg_gp.nsg13_lv_nmos[vdss][last])
let cascode_leg = abs(@n.xdut.xcas_leg.nsg13_lv_nmos[vds][last]) - abs(@n.xdut.xcas_leg.nsg13_lv_nmos[vdss][last])
let diode_ns = abs(@n.xdut.xdiode_ns.nsg13_lv_nmos[vds][last]) - abs(@n.xdut.xdiode_ns.nsg13_lv_nmos[vdss][last])
let diode_nf = abs(@n.xdut.xdiode_nf.nsg13_lv_nmos[vds][last]) - abs(@n.xdut.xdiode_nf.nsg13_lv_nmos[vdss][last])
let pref = abs(@n.xdut.xpref.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xpref.nsg13_lv_pmos[vdss][last])
let leg_ns = abs(@n.xdut.xleg_ns.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xleg_ns.nsg13_lv_pmos[vdss][last])
let cascode_ns = abs(@n.xdut.xcas_ns.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xcas_ns.nsg13_lv_pmos[vdss][last])
let leg_nf = abs(@n.xdut.xleg_nf.xunit.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xleg_nf.xunit.nsg13_lv_pmos[vdss][last])
let base_nf = abs(@n.xdut.xleg_nf.xbase.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xleg_nf.xbase.nsg13_lv_pmos[vdss][last])
let trim0_nf = abs(@n.xdut.xleg_nf.xtrim0.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xleg_nf.xtrim0.nsg13_lv_pmos[vdss][last])
let trim1_nf = abs(@n.xdut.xleg_nf.xtrim1.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xleg_nf.xtrim1.nsg13_lv_pmos[vdss][last])
let trim2_nf = abs(@n.xdut.xleg_nf.xtrim2.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xleg_nf.xtrim2.nsg13_lv_pmos[vdss][last])
let cascode_nf = abs(@n.xdut.xcas_nf.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xcas_nf.nsg13_lv_pmos[vdss][last])
let diode_ps = abs(@n.xdut.xdiode_ps.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xdiode_ps.nsg13_lv_pmos[vdss][last])
let diode_pf = abs(@n.xdut.xdiode_pf.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xdiode_pf.nsg13_lv_pmos[vdss][last])
compose margins values ref leg_ps leg_pf base_pf trim0_pf trim1_pf trim2_pf leg_gp cascode_leg diode_ns diode_nf
+ pref leg_ns cascode_ns leg_nf base_nf trim0_nf trim1_nf trim2_nf cascode_nf diode_ps diode_pf
let min_vdsat_margin_v = vecmin(margins)

* UNCASCODED NMOS LEGS
* A cascode on a vbp leg would take a second Vdsat and a second 50 mV from the same Vds.
* The room it would leave is the leg's Vds less twice its Vdsat and 0.1 V, taken here
* with the cascode at the leg's own Vdsat. The slow and fast legs share vgn but not Vds,
* so their ratio moves by gds/Id times the difference.
let vdsat_ps = abs(@n.xdut.xleg_ps.nsg13_lv_nmos[vdss][last])
let vdsat_pf = abs(@n.xdut.xleg_pf.xunit.nsg13_lv_nmos[vdss][last])
let cascode_room_slow_v = leg_ps - vdsat_ps - 0.1
let cascode_room_fast_v = leg_pf - vdsat_pf - 0.1
let vds_ps = @n.xdut.xleg_ps.nsg13_lv_nmos[vds][last]
let vds_pf = @n.xdut.xleg_pf.xunit.nsg13_lv_nmos[vds][last]
let gds_per_id = @n.xdut.xleg_ps.nsg13_lv_nmos[gds][last] / @n.xdut.xleg_ps.nsg13_lv_nmos[ids][last]
let nmos_ratio_error_pct = 100 * gds_per_id * (vds_pf - vds_ps)

print min_vdsat_margin_v
print ref leg_ps leg_pf base_pf trim0_pf trim1_pf trim2_pf leg_gp cascode_leg diode_ns diode_nf
print pref leg_ns cascode_ns leg_nf base_nf trim0_nf trim1_nf trim2_nf cascode_nf diode_ps diode_pf
print cascode_room_slow_v cascode_room_fast_v vds_ps vds_pf nmos_ratio_error_pct
.endc
.end
