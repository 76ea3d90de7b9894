* rxfe_lna_core
.subckt rxfe_lna_core vcclna vcc gnd rfin lgin base emit lna_out iref range trim3 trim2 trim1 trim0 vb vbr vblo bp
xlna vcclna vcc gnd rfin lgin base emit lna_out vb range rxfe_lna
xbias vcc gnd iref range trim3 trim2 trim1 trim0 vb vbr vblo bp rxfe_bias
.ends rxfe_lna_core
