.subckt gj_bias iref trim0 trim1 trim2 pd vbn_s vbp_s vbn_f vbp_f rail_s rail_f vdda vssa

* FINGERS AND RATIOS
* Every mirror is built of one nmos and one pmos finger, so the fast to slow ratio is
* (fingers + base + code) / fingers at every corner. The reference diode has twice the
* slow leg's fingers, so each leg carries half of iref per 32 fingers, and the replica
* diodes are half as wide, at the starvers' current density as before. It takes about
* 54 uA off the supply at typ. The nmos fingers are narrow and long, so that the
* reference diode, the least dense device, stays 55 mV above Vdsat at fast_hot. With
* less channel-length modulation in the nmos legs the pmos branches also run a little
* lower, which leaves the fast nmos branch's pmos leg and cascode their 50 mV at
* slow_cold.
.param fingers=32                                 $ slow leg, reference and pmos legs
.param base=5                                     $ base leg of the fast branch, k0 = base/fingers, centred for the drawn core
.param half=16                                    $ leg that feeds the pmos reference
.param boost=3                                    $ boost copies per finger during wake-up
.param wfn=0.3u lfn=1.5u                          $ nmos finger
.param wfp=1u lfp=0.5u                              $ pmos finger
.param wrn=0.25u lrn=0.5u                         $ nmos replica, 1/32 of a rising-path starver
.param wrp=0.6u lrp=0.25u                         $ pmos replica, 1/40 of a rising-path starver
.param wsn=0.25u wsp=0.5u                         $ cut switch width per leg finger
.param wsl=0.75u lsl=0.2u                         $ pmos leg switch per finger, as wsp's at a quarter of the leakage
.param wcas=1u lcas=0.2u                           $ cascode width per leg finger

* POWER-DOWN AND TRIM INVERTERS
Xpd_n pd_b pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xpd_p pd_b pd vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xtrim0_n trim0_b trim0 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xtrim0_p trim0_b trim0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xtrim1_n trim1_b trim1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xtrim1_p trim1_b trim1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xtrim2_n trim2_b trim2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xtrim2_p trim2_b trim2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* REFERENCE DIODE
Xinput_na iref pd_b input_mid vssa sg13_lv_nmos w=3u l=0.13u
Xinput_pa iref pd input_mid vdda sg13_lv_pmos w=3u l=0.2u       $ the nmos halves carry iref, the pmos ones are long against leakage
Xinput_nb input_mid pd_b vgn vssa sg13_lv_nmos w=3u l=0.13u
Xinput_pb input_mid pd vgn vdda sg13_lv_pmos w=3u l=0.2u
Xref vgn vgn ref_s vssa sg13_lv_nmos w={2*fingers*wfn} l={lfn} ng={2*fingers}
Xsw_ref ref_s pd_b vssa vssa sg13_lv_nmos w={2*fingers*wsn} l=0.13u ng=4
Xref_clamp vgn pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u
Xiref_pull iref pd_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u

* CASCODE BIAS
* A pmos diode of four fingers in series sets vcp. Its five-finger leg and the width of
* the diode share the room between each pmos leg and its cascode, 52 to 53 mV above
* Vdsat for the fast branch at slow_cold and code 7. vcp is held low in power-down,
* where the cascodes then sit with no field across their gates, and rises from below
* on release.
Xcas_leg vcp vgn cas_leg_s vssa sg13_lv_nmos w={5*wfn} l={lfn} ng=5
Xsw_cas_leg cas_leg_s pd_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
Xcas_d1 cas_1 vcp cas_s vdda sg13_lv_pmos w=1.9u l=1u ng=4
Xcas_d2 cas_2 vcp cas_1 vdda sg13_lv_pmos w=1.9u l=1u ng=4
Xcas_d3 cas_3 vcp cas_2 vdda sg13_lv_pmos w=1.9u l=1u ng=4
Xcas_d4 vcp vcp cas_3 vdda sg13_lv_pmos w=1.9u l=1u ng=4
Xsw_cas cas_s pd vdda vdda sg13_lv_pmos w=0.9u l=0.2u           $ the resistance of 0.6u at 0.13u, off with the full supply across it
Xcas_clamp vcp pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* NMOS LEGS
Xleg_ps vbp_s vgn ps_s vssa sg13_lv_nmos w={fingers*wfn} l={lfn} ng={fingers}
Xsw_ps ps_s pd_b vssa vssa sg13_lv_nmos w={fingers*wsn} l=0.13u ng=4
Xleg_pf vbp_f vgn trim0 trim1 trim2 pf_s vssa gj_bias_nleg
+ copies=1 fingers={fingers} base={base} wf={wfn} lf={lfn}
Xsw_pf pf_s pd_b vssa vssa sg13_lv_nmos w={(fingers+base+7)*wsn} l=0.13u ng=4
Xleg_gp vgp vgn gp_s vssa sg13_lv_nmos w={half*wfn} l={lfn} ng={half}
Xsw_gp gp_s pd_b vssa vssa sg13_lv_nmos w={half*wsn} l=0.13u ng=4

* PMOS REFERENCE
* The reference is left without a cascode, as its Vsd would not leave the cascode 50 mV
* at fast_hot. Its higher Vsd sets both pmos legs alike and so moves no ratio.
Xpref vgp vgp pref_s vdda sg13_lv_pmos w={half*wfp} l={lfp} ng={half}
Xsw_pref pref_s pd vdda vdda sg13_lv_pmos w={half*wsp} l=0.13u ng=4
Xgp_clamp vgp pd_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u

* PMOS LEGS
Xleg_ns ns_m vgp ns_s vdda sg13_lv_pmos w={fingers*wfp} l={lfp} ng={fingers}
Xcas_ns vbn_s vcp ns_m vdda sg13_lv_pmos w={fingers*wcas} l={lcas} ng=4
Xsw_ns ns_s pd vdda vdda sg13_lv_pmos w={fingers*wsl} l={lsl} ng=4
Xleg_nf nf_m vgp trim0_b trim1_b trim2_b nf_s vdda gj_bias_pleg
+ copies=1 fingers={fingers} base={base} wf={wfp} lf={lfp}
Xcas_nf vbn_f vcp nf_m vdda sg13_lv_pmos w={(fingers+base+7)*wcas} l={lcas} ng=4
Xsw_nf nf_s pd vdda vdda sg13_lv_pmos w={(fingers+base+7)*wsl} l={lsl} ng=4

* OUTPUT DIODES
* The replica diodes have the length of the rising-path starvers, so the starver current
* keeps its ratio to the diode current at every corner. The PMOS diodes hang from each
* line's local rail, not from vdda, so vbp follows the rail's average drop under load
* and the starvers keep their gate drive.
Xdiode_ns vbn_s vbn_s dns_s vssa sg13_lv_nmos w={wrn} l={lrn}
Xsw_dns dns_s pd_b vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2
Xdiode_nf vbn_f vbn_f dnf_s vssa sg13_lv_nmos w={wrn} l={lrn}
Xsw_dnf dnf_s pd_b vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2
Xdiode_ps vbp_s vbp_s dps_s vdda sg13_lv_pmos w={wrp} l={lrp}
Xsw_dps dps_s pd rail_s vdda sg13_lv_pmos w=8u l=0.13u ng=2
Xdiode_pf vbp_f vbp_f dpf_s vdda sg13_lv_pmos w={wrp} l={lrp}
Xsw_dpf dpf_s pd rail_f vdda sg13_lv_pmos w=8u l=0.13u ng=2

* BOOST PAIRS
* During wake-up every net gets a pair of copies, a leg and the diode it feeds, each the
* main devices times boost. The pair meets on its own node, which a switch ties to the
* net. At the end the switch opens first, when the pair is balanced and carries no
* current, and the copies' gates are turned off a few ns later, behind the open switch.
Xboost_gp boost_gp vgn_boost bgp_s vssa sg13_lv_nmos w={boost*half*wfn} l={lfn} ng={boost*half}
Xbsw_gp bgp_s pd_b vssa vssa sg13_lv_nmos w={boost*half*wsn} l=0.13u ng={4*boost}
Xboost_pref boost_gp vgp_boost bpref_s vdda sg13_lv_pmos w={boost*half*wfp} l={lfp} ng={boost*half}
Xbsw_pref bpref_s pd vdda vdda sg13_lv_pmos w={boost*half*wsp} l=0.13u ng={4*boost}
Xjoin_gp_n vgp boost boost_gp vssa sg13_lv_nmos w=2u l=0.13u
Xjoin_gp_p vgp boost_b boost_gp vdda sg13_lv_pmos w=2u l=0.13u

Xboost_cas_leg boost_cas vgn_boost bcas_leg_s vssa sg13_lv_nmos w={boost*5*wfn} l={lfn} ng={boost*5}
Xbsw_cas_leg bcas_leg_s pd_b vssa vssa sg13_lv_nmos w={boost*0.3u} l=0.13u ng={boost}
Xbcas_d1 bcas_1 vcp_boost bcas_s vdda sg13_lv_pmos w={boost*1.9u} l=1u ng={boost*4}
Xbcas_d2 bcas_2 vcp_boost bcas_1 vdda sg13_lv_pmos w={boost*1.9u} l=1u ng={boost*4}
Xbcas_d3 bcas_3 vcp_boost bcas_2 vdda sg13_lv_pmos w={boost*1.9u} l=1u ng={boost*4}
Xbcas_d4 boost_cas vcp_boost bcas_3 vdda sg13_lv_pmos w={boost*1.9u} l=1u ng={boost*4}
Xbsw_cas bcas_s pd vdda vdda sg13_lv_pmos w={boost*0.6u} l=0.13u ng={boost}
Xjoin_cas_n vcp boost boost_cas vssa sg13_lv_nmos w=1u l=0.13u
Xjoin_cas_p vcp boost_b boost_cas vdda sg13_lv_pmos w=1u l=0.13u

Xboost_ps boost_ps vgn_boost bps_s vssa sg13_lv_nmos w={boost*fingers*wfn} l={lfn} ng={boost*fingers}
Xbsw_ps bps_s pd_b vssa vssa sg13_lv_nmos w={boost*fingers*wsn} l=0.13u ng={4*boost}
Xboost_dps boost_ps gate_ps bdps_s vdda sg13_lv_pmos w={boost*wrp} l={lrp} ng={boost}
Xbsw_dps bdps_s pd rail_s vdda sg13_lv_pmos w={boost*8u} l=0.13u ng={boost*2}
Xjoin_ps_n vbp_s boost boost_ps vssa sg13_lv_nmos w=2u l=0.13u
Xjoin_ps_p vbp_s boost_b boost_ps vdda sg13_lv_pmos w=2u l=0.13u

Xboost_pf boost_pf vgn_boost trim0 trim1 trim2 bpf_s vssa gj_bias_nleg
+ copies={boost} fingers={fingers} base={base} wf={wfn} lf={lfn}
Xbsw_pf bpf_s pd_b vssa vssa sg13_lv_nmos w={boost*(fingers+base+7)*wsn} l=0.13u ng={4*boost}
Xboost_dpf boost_pf gate_pf bdpf_s vdda sg13_lv_pmos w={boost*wrp} l={lrp} ng={boost}
Xbsw_dpf bdpf_s pd rail_f vdda sg13_lv_pmos w={boost*8u} l=0.13u ng={boost*2}
Xjoin_pf_n vbp_f boost boost_pf vssa sg13_lv_nmos w=2u l=0.13u
Xjoin_pf_p vbp_f boost_b boost_pf vdda sg13_lv_pmos w=2u l=0.13u

Xboost_ns bns_m vgp_boost bns_s vdda sg13_lv_pmos w={boost*fingers*wfp} l={lfp} ng={boost*fingers}
Xbcas_ns boost_ns vcp_boost bns_m vdda sg13_lv_pmos w={boost*fingers*wcas} l={lcas} ng={4*boost}
Xbsw_ns bns_s pd vdda vdda sg13_lv_pmos w={boost*fingers*wsp} l=0.13u ng={4*boost}
Xboost_dns boost_ns gate_ns bdns_s vssa sg13_lv_nmos w={boost*wrn} l={lrn} ng={boost}
Xbsw_dns bdns_s pd_b vssa vssa sg13_lv_nmos w={boost*4u} l=0.13u ng={boost*2}
Xjoin_ns_n vbn_s boost boost_ns vssa sg13_lv_nmos w=2u l=0.13u
Xjoin_ns_p vbn_s boost_b boost_ns vdda sg13_lv_pmos w=3u l=0.2u

Xboost_nf bnf_m vgp_boost trim0_b trim1_b trim2_b bnf_s vdda gj_bias_pleg
+ copies={boost} fingers={fingers} base={base} wf={wfp} lf={lfp}
Xbcas_nf boost_nf vcp_boost bnf_m vdda sg13_lv_pmos w={boost*(fingers+base+7)*wcas} l={lcas} ng={4*boost}
Xbsw_nf bnf_s pd vdda vdda sg13_lv_pmos w={boost*(fingers+base+7)*wsp} l=0.13u ng={4*boost}
Xboost_dnf boost_nf gate_nf bdnf_s vssa sg13_lv_nmos w={boost*wrn} l={lrn} ng={boost}
Xbsw_dnf bdnf_s pd_b vssa vssa sg13_lv_nmos w={boost*4u} l=0.13u ng={boost*2}
Xjoin_nf_n vbn_f boost boost_nf vssa sg13_lv_nmos w=2u l=0.13u
Xjoin_nf_p vbn_f boost_b boost_nf vdda sg13_lv_pmos w=3u l=0.2u

* IDLE PAIRS
* Once the gates are off, each pair's nodes are held, so that no node floats between two
* cut devices. Each pair node is held at the end where its widest copies see no
* voltage. The vgp and vbn pairs sit at vdda, so their pmos copies and cascodes carry
* nothing, and the vbp and cascode-bias pairs sit low. Held low, the vbn pairs' pmos
* copies and cut switches leaked 46 nA at fast_hot. Their join switches now stand off
* the supply instead, so the pmos halves of those joins are long.
Xidle_gp boost_gp gates vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xidle_ps boost_ps gates_b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xidle_pf boost_pf gates_b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xidle_ns boost_ns gates vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xidle_nf boost_nf gates vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xidle_cas boost_cas gates_b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xidle_bns bns_m gates vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xidle_bnf bnf_m gates vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* BOOST GATES
* The copies' gates follow their nets through equal nmos and pmos switches, whose
* injected charges cancel when they open.
Xgate_gn_n vgn_boost gates vgn vssa sg13_lv_nmos w=10u l=0.13u
Xgate_gn_p vgn_boost gates_b vgn vdda sg13_lv_pmos w=10u l=0.13u
Xgate_gn_off vgn_boost gates_b vssa vssa sg13_lv_nmos w=1u l=0.13u
Xgate_gp_n vgp_boost gates vgp vssa sg13_lv_nmos w=10u l=0.13u
Xgate_gp_p vgp_boost gates_b vgp vdda sg13_lv_pmos w=10u l=0.13u
Xgate_gp_off vgp_boost gates vdda vdda sg13_lv_pmos w=1u l=0.13u
Xgate_cas_n vcp_boost gates vcp vssa sg13_lv_nmos w=1u l=0.13u
Xgate_cas_p vcp_boost gates_b vcp vdda sg13_lv_pmos w=0.65u l=0.2u    $ the nmos half's gate area, at a quarter of the leakage
Xgate_cas_off vcp_boost gates vdda vdda sg13_lv_pmos w=0.3u l=0.13u
Xgate_ns_n gate_ns gates vbn_s vssa sg13_lv_nmos w=1u l=0.13u
Xgate_ns_p gate_ns gates_b vbn_s vdda sg13_lv_pmos w=1u l=0.13u
Xgate_ns_off gate_ns gates_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
Xgate_nf_n gate_nf gates vbn_f vssa sg13_lv_nmos w=1u l=0.13u
Xgate_nf_p gate_nf gates_b vbn_f vdda sg13_lv_pmos w=1u l=0.13u
Xgate_nf_off gate_nf gates_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
Xgate_ps_n gate_ps gates vbp_s vssa sg13_lv_nmos w=1u l=0.13u
Xgate_ps_p gate_ps gates_b vbp_s vdda sg13_lv_pmos w=1u l=0.13u
Xgate_ps_off gate_ps gates rail_s vdda sg13_lv_pmos w=0.3u l=0.13u
Xgate_pf_n gate_pf gates vbp_f vssa sg13_lv_nmos w=1u l=0.13u
Xgate_pf_p gate_pf gates_b vbp_f vdda sg13_lv_pmos w=1u l=0.13u
Xgate_pf_off gate_pf gates rail_f vdda sg13_lv_pmos w=0.3u l=0.13u

* SETTLING DETECTORS
* Each detector sets a copy of a slow-line replica diode against a leg of 28 fingers,
* so it turns when its net carries about 88 % of its final current. Both run
* only while the boost is on.
Xdet_ps det_p vbp_s det_ps_s rail_s sg13_lv_pmos w={wrp} l={lrp}
Xdet_ps_en det_ps_s boost_b rail_s vdda sg13_lv_pmos w=0.5u l=0.13u
Xdet_ps_leg det_p vgn det_psl_s vssa sg13_lv_nmos w={28*wfn} l={lfn} ng=28
Xdet_ps_leg_en det_psl_s boost vssa vssa sg13_lv_nmos w=0.3u l=0.13u
Xdet_p_clamp det_p boost_b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xdet_ns det_n vbn_s det_ns_s vssa sg13_lv_nmos w={wrn} l={lrn}
Xdet_ns_en det_ns_s boost vssa vssa sg13_lv_nmos w=0.3u l=0.13u
Xdet_ns_leg det_n vgp det_nsl_s vdda sg13_lv_pmos w={28*wfp} l={lfp} ng=28
Xdet_ns_leg_en det_nsl_s boost_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u
Xdet_n_clamp det_n boost vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xdet_n_inv_n det_n_b det_n vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xdet_n_inv_p det_n_b det_n vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* HOLD TIMER
* Once both slow nets are near, two leg fingers discharge the timing capacitor,
* and the boost ends when it is down. A long device on vgn discharges it too, in about
* 0.9 us at typ. It ends a boost whose detectors never turn, and it gives the operating
* point a single solution, with the boost off. The capacitor is a pmos, which sits at
* zero gate voltage in power-down and draws no tunnelling current.
Xdelay_p delayed pd_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xdelay_n1 delayed det_p delay1 vssa sg13_lv_nmos w=0.15u l=0.13u
Xdelay_n2 delay1 det_n_b delay2 vssa sg13_lv_nmos w=0.15u l=0.13u
Xdelay_src delay2 vgn vssa vssa sg13_lv_nmos w={2*wfn} l={lfn} ng=2
Xdelay_cap vdda delayed vdda vdda sg13_lv_pmos w=1.5u l=1.5u
Xdelay_done delayed done vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xdelay_backstop1 delayed vgn delay_backstop vssa sg13_lv_nmos w=0.15u l=16u
Xdelay_backstop2 delay_backstop vgn vssa vssa sg13_lv_nmos w=0.15u l=16u
Xexpired_n expired delayed vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xexpired_p expired delayed vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* BOOST LATCH
* Set when the timer expires and cleared by power-down, so the boost runs once per wake-up.
* Started from all nodes at zero, as in a settling transient for the operating point, a
* symmetric latch rings between its two states and the step collapses. The capacitor on
* done_b lets done win.
Xdone_na done pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xdone_nb done done_b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xdone_pa done_mid pd vdda vdda sg13_lv_pmos w=0.3u l=0.13u
Xdone_pb done done_b done_mid vdda sg13_lv_pmos w=0.3u l=0.13u
Xdone_b_na done_b expired vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xdone_b_nb done_b done vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xdone_b_pa done_b_mid expired vdda vdda sg13_lv_pmos w=0.3u l=0.13u
Xdone_b_pb done_b done done_b_mid vdda sg13_lv_pmos w=0.3u l=0.13u
Xdone_b_cap vdda done_b vdda vdda sg13_lv_pmos w=3u l=3u       $ slows done_b, so the latch starts from zero with the boost off
Xnand_pa boost_b pd_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xnand_pb boost_b done_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xnand_na boost_b pd_b nand_mid vssa sg13_lv_nmos w=0.3u l=0.13u
Xnand_nb nand_mid done_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
Xboost_inv_n boost boost_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u
Xboost_inv_p boost boost_b vdda vdda sg13_lv_pmos w=1u l=0.2u        $ off in power-down, a quarter of the leakage at 0.13u

* GATE DELAY
* The copies' gates let go a few ns after the pair switches open. The capacitor is a
* pmos to vdda, where its node sits in power-down. A long nmos leaks more than a short
* one in this kit, so the pull-down is two half-length devices in series (2 nA against
* 6 nA off at fast_hot).
Xgates_slow_n1 gates_slow boost gates_slow_mid vssa sg13_lv_nmos w=0.15u l=0.5u
Xgates_slow_n2 gates_slow_mid boost vssa vssa sg13_lv_nmos w=0.15u l=0.5u
Xgates_slow_p gates_slow boost vdda vdda sg13_lv_pmos w=0.15u l=1u
Xgates_cap vdda gates_slow vdda vdda sg13_lv_pmos w=2u l=2u
Xgates_n gates gates_slow vssa vssa sg13_lv_nmos w=0.3u l=0.13u
Xgates_p gates gates_slow vdda vdda sg13_lv_pmos w=0.6u l=0.2u       $ off in power-down
Xgates_b_n gates_b gates vssa vssa sg13_lv_nmos w=0.5u l=0.13u
Xgates_b_p gates_b gates vdda vdda sg13_lv_pmos w=1u l=0.13u

* RAIL DECOUPLING
* Each line's rail is fed through its rail switches alone. The falling edge of the input
* pulse enters S0 while the rising edge is still in the line, and the rail's dip then
* slowed the stage that the rising edge had reached, by about 2.5 ps at tap 9 at
* slow_cold.
Xdecap_s vssa rail_s vssa vssa sg13_lv_nmos w=40u l=10u ng=4     $ 5 pF
Xdecap_f vssa rail_f vssa vssa sg13_lv_nmos w=40u l=10u ng=4

* OUTPUT CLAMPS
* The vbp nets are clamped to their lines' rails, which float down in power-down, so the
* starvers sit at zero gate voltage. Clamped to vdda, each vbp net charged the starvers'
* gates from vdda while its rail fell, about 35 nA a line 1 us after pd at fast_hot.
Xclamp_ns vbn_s pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u
Xclamp_nf vbn_f pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u
Xclamp_ps vbp_s pd rail_s vssa sg13_lv_nmos w=0.3u l=0.13u
Xclamp_pf vbp_f pd rail_f vssa sg13_lv_nmos w=0.3u l=0.13u


* SOURCE CLAMPS
* In power-down each of these nodes sits between two cut devices whose far ends are at
* the same rail, so no current defines it and junction leakage alone lifted the pmos
* diodes' sources to 0.15 V (fast_hot). Each is held at that rail, where the clamp
* carries nothing. The sources inside stacks that reach from vdda to vssa (the pmos legs,
* the gp leg, the input switches, the timer and the boost latch among them) are left to
* the two devices' leakage, which sets them. Clamped, each such stack would leak as one
* device, several times as much.
Xhold_ref_s ref_s pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xhold_ps_s ps_s pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xhold_pf_s pf_s pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xhold_cas_leg_s cas_leg_s pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xhold_dns_s dns_s pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xhold_dnf_s dnf_s pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xhold_dps_s dps_s pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xhold_dpf_s dpf_s pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xhold_pref_s pref_s pd_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xhold_bps_s bps_s pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xhold_bpf_s bpf_s pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xhold_bcas_leg_s bcas_leg_s pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xhold_bdps_s bdps_s pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xhold_bdpf_s bdpf_s pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xhold_bns_s bns_s pd_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xhold_bnf_s bnf_s pd_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xhold_bpref_s bpref_s pd_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u
Xhold_det_ps_s det_ps_s pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xhold_det_psl_s det_psl_s pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u
Xhold_det_nsl_s det_nsl_s pd_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u

.ends

.subckt gj_bias_nleg out vg trim0 trim1 trim2 source vssa copies=1 fingers=32 base=10 wf=0.5u lf=1u
Xunit out vg source vssa sg13_lv_nmos w={copies*fingers*wf} l={lf} ng={copies*fingers}
Xbase out vg source vssa sg13_lv_nmos w={copies*base*wf} l={lf} ng={copies*base}

* TRIM LEGS
Xswitch0 out trim0 t0 vssa sg13_lv_nmos w={copies*0.5u} l=0.13u
Xtrim0 t0 vg source vssa sg13_lv_nmos w={copies*wf} l={lf} ng={copies}
Xswitch1 out trim1 t1 vssa sg13_lv_nmos w={copies*1u} l=0.13u
Xtrim1 t1 vg source vssa sg13_lv_nmos w={copies*2*wf} l={lf} ng={copies*2}
Xswitch2 out trim2 t2 vssa sg13_lv_nmos w={copies*2u} l=0.13u
Xtrim2 t2 vg source vssa sg13_lv_nmos w={copies*4*wf} l={lf} ng={copies*4}
.ends

.subckt gj_bias_pleg out vg trim0_b trim1_b trim2_b source vdda copies=1 fingers=32 base=10 wf=0.5u lf=1u
Xunit out vg source vdda sg13_lv_pmos w={copies*fingers*wf} l={lf} ng={copies*fingers}
Xbase out vg source vdda sg13_lv_pmos w={copies*base*wf} l={lf} ng={copies*base}

* TRIM LEGS
Xswitch0 out trim0_b t0 vdda sg13_lv_pmos w={copies*1u} l=0.13u
Xtrim0 t0 vg source vdda sg13_lv_pmos w={copies*wf} l={lf} ng={copies}
Xswitch1 out trim1_b t1 vdda sg13_lv_pmos w={copies*2u} l=0.13u
Xtrim1 t1 vg source vdda sg13_lv_pmos w={copies*2*wf} l={lf} ng={copies*2}
Xswitch2 out trim2_b t2 vdda sg13_lv_pmos w={copies*4u} l=0.13u
Xtrim2 t2 vg source vdda sg13_lv_pmos w={copies*4*wf} l={lf} ng={copies*4}
.ends
