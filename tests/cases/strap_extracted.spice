* rxfe_lna_core, extracted by Magic
.subckt rxfe_lna_core vcclna vcc gnd rfin lgin base emit lna_out iref range trim3 trim2 trim1 trim0 vb vbr vblo bp
X1 xlna_bhl range emit gnd sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X23 base xlna_bhl cap_cmim l=16u w=16u
X94 xbias_crep bp xbias_erep gnd npn13g2 nx=4
X95 xlna_c1 base emit gnd npn13g2 nx=4
X96 xlna_c1 base emit gnd
+ npn13g2 nx=4
X110 lna_out xlna_b2 xlna_c1 gnd npn13g2 nx=4
X119 gnd gnd gnd gnd npn13g2 nx=4
Cw1 base emit 9.31822e-15
Cw2 base gnd 2.03586e-14
.ends rxfe_lna_core
