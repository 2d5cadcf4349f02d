* gj_core, extracted by Magic
.subckt cell a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=1u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.3p pd=2.0u as=0.1p ps=1.0u w=1u l=0.13u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.2u pre_layout=0
X3 b g vdd vdd sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X4 vss b vss vss sg13_lv_nmos ad=0.34p pd=2.34u as=0.34p ps=2.34u w=2u l=2u pre_layout=0
X5 vss b vss vss sg13_lv_nmos ad=0.5p pd=3.0u as=0.3p ps=2.0u w=2u l=2u pre_layout=0
Cw0 a b 1.5f
Cw1 a vss 2f
.ends cell
