* rxfe_top
.subckt rxfe_top vcclna vcc gnd rfin loin ifp ifn iref range trim3 trim2 trim1 trim0 lop lon
xcore vcclna vcc gnd rfin lgin base emit lna_out iref range trim3 trim2 trim1 trim0 vb vb vblo bp rxfe_lna_core
xmixcore vcc gnd lna_out rfsh loin lop lon ifp ifn ifc vb vblo range rxfe_mixer_core

* coils
xlg lgin base rxfe_coil l=1.35n f0=5.8g
xls emit gnd rxfe_coil l=0.22n f0=5.8g
xlload vcclna lna_out rxfe_coil l=0.7n f0=5.8g
xlrf rfsh gnd rxfe_coil l=10n f0=5.8g
xlifp ifp ifc rxfe_coil l=15n f0=644meg
xlifn ifn ifc rxfe_coil l=15n f0=644meg
.ends rxfe_top
