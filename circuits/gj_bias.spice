.subckt gj_bias iref trim0 trim1 trim2 pd vbn_s vbp_s vbn_f vbp_f rail_s rail_f vdda vssa

* TRIM AND SIZES
* The base leg is two fingers against thirteen and the trim legs are one finger stacked
* four, two and one high. The fit factors widen those fingers at typ against the narrow
* width effect, so the fast to slow ratio is 1 + k0 + k*code.
.param k0=0.219 k=0.027
.param fit_k0_n=1.508 fit_k_n=1.770
.param fit_k0_p=1.449 fit_k_p=1.680
.param unit=13                                    $ fingers per leg, the base leg is two fingers
.param wfn=1u lfn=2u                              $ nmos finger, current per um rises with finger width
.param wfp=1u lfp=1u                              $ pmos finger
.param boost=2                                    $ extra diode width and current during wake-up
.param wcap=4u lcap=4u
.param wsn=1.5u wsp=4u                            $ source switch per leg, sized for leakage at fast_hot

* POWER-DOWN AND TRIM INVERTERS
Xpd_n pd_b pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xpd_p pd_b pd vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xtrim0_n trim0_b trim0 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xtrim0_p trim0_b trim0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xtrim1_n trim1_b trim1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xtrim1_p trim1_b trim1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xtrim2_n trim2_b trim2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xtrim2_p trim2_b trim2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* RELEASE TIMER
* One reference finger discharges the timing capacitor, so the window counts from the
* moment vgn is up. The capacitor is a pmos, which sits at zero gate voltage in
* power-down and draws no tunnelling current.
Xdelay_p delayed pd_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xdelay_n1 delayed pd_b delay1 vssa sg13_lv_nmos w=0.15u l=0.13u
Xdelay_n2 delay1 pd_b delay2 vssa sg13_lv_nmos w=0.15u l=0.13u
Xdelay_src delay2 vgn vssa vssa sg13_lv_nmos w={wfn} l={lfn}
Xdelay_cap vdda delayed vdda vdda sg13_lv_pmos w={wcap} l={lcap}
Xnand_pa boost_b pd_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xnand_pb boost_b delayed vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xnand_na boost_b pd_b nand_mid vssa sg13_lv_nmos w=0.3u l=0.13u
Xnand_nb nand_mid delayed vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* BOOST DRIVERS
Xboost_n boost_on boost_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u
Xboost_p1 boost_on boost_b boost_p_mid vdda sg13_lv_pmos w=1u l=0.13u
Xboost_p2 boost_p_mid boost_b vdda vdda sg13_lv_pmos w=1u l=0.13u
Xboost_bn1 boost_off boost_on boost_n_mid vssa sg13_lv_nmos w=0.5u l=0.13u
Xboost_bn2 boost_n_mid boost_on vssa vssa sg13_lv_nmos w=0.5u l=0.13u
Xboost_bp boost_off boost_on vdda vdda sg13_lv_pmos w=1u l=0.13u

* REFERENCE DIODE
Xinput_na iref pd_b input_mid vssa sg13_lv_nmos w=3u l=0.13u
Xinput_pa iref pd input_mid vdda sg13_lv_pmos w=3u l=0.13u
Xinput_nb input_mid pd_b vgn vssa sg13_lv_nmos w=3u l=0.13u
Xinput_pb input_mid pd vgn vdda sg13_lv_pmos w=3u l=0.13u
Xref vgn vgn ref_s vssa sg13_lv_nmos w={unit*wfn} l={lfn} ng={unit}
Xref_sw ref_s pd_b vssa vssa sg13_lv_nmos w={wsn} l=0.13u
Xref_clamp vgn pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u
Xiref_pull iref pd_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u

* NMOS LEGS
* Every mirror device has a source switch of the same width per finger, including the
* boost copies, so the switch drops cancel in every ratio.
Xleg_ps vbp_s vgn ps_s vssa sg13_lv_nmos w={unit*wfn} l={lfn} ng={unit}
Xsw_ps ps_s pd_b vssa vssa sg13_lv_nmos w={wsn} l=0.13u
Xleg_pf vbp_f vgn trim0 trim1 trim2 pf_s vssa gj_bias_nleg copies=1 unit={unit} wf={wfn} lf={lfn} fit_k0={fit_k0_n} fit_k={fit_k_n}
Xsw_pf pf_s pd_b vssa vssa sg13_lv_nmos w={(1+k0)*wsn} l=0.13u
Xleg_gp vgp vgn gp_s vssa sg13_lv_nmos w={unit*wfn} l={lfn} ng={unit}
Xsw_gp gp_s pd_b vssa vssa sg13_lv_nmos w={wsn} l=0.13u

* PMOS REFERENCE
Xpref vgp vgp pref_s vdda sg13_lv_pmos w={unit*wfp} l={lfp} ng={unit}
Xsw_pref pref_s pd vdda vdda sg13_lv_pmos w={wsp} l=0.13u
Xgp_clamp vgp pd_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u

* PMOS LEGS
Xleg_ns vbn_s vgp ns_s vdda sg13_lv_pmos w={unit*wfp} l={lfp} ng={unit}
Xsw_ns ns_s pd vdda vdda sg13_lv_pmos w={wsp} l=0.13u
Xleg_nf vbn_f vgp trim0_b trim1_b trim2_b nf_s vdda gj_bias_pleg copies=1 unit={unit} wf={wfp} lf={lfp} fit_k0={fit_k0_p} fit_k={fit_k_p}
Xsw_nf nf_s pd vdda vdda sg13_lv_pmos w={(1+k0)*wsp} l=0.13u

* OUTPUT DIODES
* The PMOS diodes hang from each line's local rail, not from vdda, so vbp follows the
* rail's average drop under load and the starvers keep their gate drive.
Xdiode_ns vbn_s vbn_s dns_s vssa sg13_lv_nmos w=1.8u l=2.2u     $ replica of the line starvers
Xsw_dns dns_s pd_b vssa vssa sg13_lv_nmos w={wsn} l=0.13u
Xdiode_nf vbn_f vbn_f dnf_s vssa sg13_lv_nmos w=1.8u l=2.2u
Xsw_dnf dnf_s pd_b vssa vssa sg13_lv_nmos w={(1+k0)*wsn} l=0.13u
Xdiode_ps vbp_s vbp_s dps_s vdda sg13_lv_pmos w=4.8u l=1.25u
Xsw_dps dps_s pd rail_s vdda sg13_lv_pmos w={wsp} l=0.13u
Xdiode_pf vbp_f vbp_f dpf_s vdda sg13_lv_pmos w=4.8u l=1.25u
Xsw_dpf dpf_s pd rail_f vdda sg13_lv_pmos w={(1+k0)*wsp} l=0.13u

* WAKE-UP BOOST LEGS
* Every boost device is cut at both source and drain on the same edge. Its channel charge
* is then trapped and neither vgn, vgp nor the outputs see it. Cutting one side only
* moves vgn and vgp by tens of mV when the window closes.
Xbleg_gp bgp_d vgn bgp_s vssa sg13_lv_nmos w={boost*unit*wfn} l={lfn} ng={boost*unit}
Xbsw_gp bgp_s boost_on vssa vssa sg13_lv_nmos w={boost*wsn} l=0.13u
Xbdr_gp vgp boost_on bgp_d vssa sg13_lv_nmos w=2u l=0.13u
Xbleg_ps bps_d vgn bps_s vssa sg13_lv_nmos w={boost*unit*wfn} l={lfn} ng={boost*unit}
Xbsw_ps bps_s boost_on vssa vssa sg13_lv_nmos w={boost*wsn} l=0.13u
Xbdr_ps vbp_s boost_on bps_d vssa sg13_lv_nmos w=2u l=0.13u
Xbleg_pf bpf_d vgn trim0 trim1 trim2 bpf_s vssa gj_bias_nleg copies={boost} unit={unit} wf={wfn} lf={lfn} fit_k0={fit_k0_n} fit_k={fit_k_n}
Xbsw_pf bpf_s boost_on vssa vssa sg13_lv_nmos w={boost*(1+k0)*wsn} l=0.13u
Xbdr_pf vbp_f boost_on bpf_d vssa sg13_lv_nmos w=2u l=0.13u
Xbleg_ns bns_d vgp bns_s vdda sg13_lv_pmos w={boost*unit*wfp} l={lfp} ng={boost*unit}
Xbsw_ns bns_s boost_off vdda vdda sg13_lv_pmos w={boost*wsp} l=0.13u
Xbdr_ns vbn_s boost_off bns_d vdda sg13_lv_pmos w=4u l=0.13u
Xbleg_nf bnf_d vgp trim0_b trim1_b trim2_b bnf_s vdda gj_bias_pleg copies={boost} unit={unit} wf={wfp} lf={lfp} fit_k0={fit_k0_p} fit_k={fit_k_p}
Xbsw_nf bnf_s boost_off vdda vdda sg13_lv_pmos w={boost*(1+k0)*wsp} l=0.13u
Xbdr_nf vbn_f boost_off bnf_d vdda sg13_lv_pmos w=4u l=0.13u

* WAKE-UP BOOST DIODES
* The drain switches sit at mid-rail and are weak at slow_cold. Their drop only lowers
* Vds, so the diode current is still set by the gate and the source switch.
Xbpref bpref_d vgp bpref_s vdda sg13_lv_pmos w={boost*unit*wfp} l={lfp} ng={boost*unit}
Xbsw_pref bpref_s boost_off vdda vdda sg13_lv_pmos w={boost*wsp} l=0.13u
Xbdr_pref_p vgp boost_off bpref_d vdda sg13_lv_pmos w=4u l=0.13u
Xbdr_pref_n vgp boost_on bpref_d vssa sg13_lv_nmos w=2u l=0.13u

Xbdiode_ns bdns_d vbn_s bdns_s vssa sg13_lv_nmos w={boost*1.8u} l=2.2u ng={boost}
Xbsw_dns bdns_s boost_on vssa vssa sg13_lv_nmos w={boost*wsn} l=0.13u
Xbdr_dns_n vbn_s boost_on bdns_d vssa sg13_lv_nmos w=2u l=0.13u
Xbdr_dns_p vbn_s boost_off bdns_d vdda sg13_lv_pmos w=4u l=0.13u
Xbdiode_nf bdnf_d vbn_f bdnf_s vssa sg13_lv_nmos w={boost*1.8u} l=2.2u ng={boost}
Xbsw_dnf bdnf_s boost_on vssa vssa sg13_lv_nmos w={boost*(1+k0)*wsn} l=0.13u
Xbdr_dnf_n vbn_f boost_on bdnf_d vssa sg13_lv_nmos w=2u l=0.13u
Xbdr_dnf_p vbn_f boost_off bdnf_d vdda sg13_lv_pmos w=4u l=0.13u
Xbdiode_ps bdps_d vbp_s bdps_s vdda sg13_lv_pmos w={boost*4.8u} l=1.25u ng={boost}
Xbsw_dps bdps_s boost_off rail_s vdda sg13_lv_pmos w={boost*wsp} l=0.13u
Xbdr_dps_n vbp_s boost_on bdps_d vssa sg13_lv_nmos w=2u l=0.13u
Xbdr_dps_p vbp_s boost_off bdps_d vdda sg13_lv_pmos w=4u l=0.13u
Xbdiode_pf bdpf_d vbp_f bdpf_s vdda sg13_lv_pmos w={boost*4.8u} l=1.25u ng={boost}
Xbsw_dpf bdpf_s boost_off rail_f vdda sg13_lv_pmos w={boost*(1+k0)*wsp} l=0.13u
Xbdr_dpf_n vbp_f boost_on bdpf_d vssa sg13_lv_nmos w=2u l=0.13u
Xbdr_dpf_p vbp_f boost_off bdpf_d vdda sg13_lv_pmos w=4u l=0.13u

* OUTPUT CLAMPS
Xclamp_ns vbn_s pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u
Xclamp_nf vbn_f pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u
Xclamp_ps vbp_s pd_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u
Xclamp_pf vbp_f pd_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u

.ends

.subckt gj_bias_nleg out vg trim0 trim1 trim2 source vssa copies=1 unit=13 wf=1u lf=2u fit_k0=1 fit_k=1
Xunit out vg source vssa sg13_lv_nmos w={copies*unit*wf} l={lf} ng={copies*unit}
Xbase out vg source vssa sg13_lv_nmos w={copies*2*fit_k0*wf} l={lf} ng={copies*2}

* TRIM LEGS
Xswitch0 out trim0 t0a vssa sg13_lv_nmos w=1u l=0.13u
Xtrim0a t0a vg t0b vssa sg13_lv_nmos w={copies*fit_k*wf} l={lf} ng={copies}
Xtrim0b t0b vg t0c vssa sg13_lv_nmos w={copies*fit_k*wf} l={lf} ng={copies}
Xtrim0c t0c vg t0d vssa sg13_lv_nmos w={copies*fit_k*wf} l={lf} ng={copies}
Xtrim0d t0d vg source vssa sg13_lv_nmos w={copies*fit_k*wf} l={lf} ng={copies}
Xswitch1 out trim1 t1a vssa sg13_lv_nmos w=1u l=0.13u
Xtrim1a t1a vg t1b vssa sg13_lv_nmos w={copies*fit_k*wf} l={lf} ng={copies}
Xtrim1b t1b vg source vssa sg13_lv_nmos w={copies*fit_k*wf} l={lf} ng={copies}
Xswitch2 out trim2 t2a vssa sg13_lv_nmos w=1u l=0.13u
Xtrim2a t2a vg source vssa sg13_lv_nmos w={copies*fit_k*wf} l={lf} ng={copies}
.ends

.subckt gj_bias_pleg out vg trim0_b trim1_b trim2_b source vdda copies=1 unit=13 wf=1u lf=1u fit_k0=1 fit_k=1
Xunit out vg source vdda sg13_lv_pmos w={copies*unit*wf} l={lf} ng={copies*unit}
Xbase out vg source vdda sg13_lv_pmos w={copies*2*fit_k0*wf} l={lf} ng={copies*2}

* TRIM LEGS
Xswitch0 out trim0_b t0a vdda sg13_lv_pmos w=2u l=0.13u
Xtrim0a t0a vg t0b vdda sg13_lv_pmos w={copies*fit_k*wf} l={lf} ng={copies}
Xtrim0b t0b vg t0c vdda sg13_lv_pmos w={copies*fit_k*wf} l={lf} ng={copies}
Xtrim0c t0c vg t0d vdda sg13_lv_pmos w={copies*fit_k*wf} l={lf} ng={copies}
Xtrim0d t0d vg source vdda sg13_lv_pmos w={copies*fit_k*wf} l={lf} ng={copies}
Xswitch1 out trim1_b t1a vdda sg13_lv_pmos w=2u l=0.13u
Xtrim1a t1a vg t1b vdda sg13_lv_pmos w={copies*fit_k*wf} l={lf} ng={copies}
Xtrim1b t1b vg source vdda sg13_lv_pmos w={copies*fit_k*wf} l={lf} ng={copies}
Xswitch2 out trim2_b t2a vdda sg13_lv_pmos w=2u l=0.13u
Xtrim2a t2a vg source vdda sg13_lv_pmos w={copies*fit_k*wf} l={lf} ng={copies}
.ends
