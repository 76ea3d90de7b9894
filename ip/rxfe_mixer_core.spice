* rxfe_mixer_core
.subckt rxfe_mixer_core vcc gnd rf rfsh loin lop lon ifp ifn ifc vb vblo range
xmixer vcc gnd rf rfsh lop lon ifp ifn ifc vb range rxfe_mixer
xlobuf vcc gnd loin lop lon vblo rxfe_lobuf
.ends rxfe_mixer_core
