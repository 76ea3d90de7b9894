* rxfe_rx
.subckt rxfe_rx vcclna vcc vccif2 gnd rfin loin ifp ifn iref range trim3 trim2 trim1 trim0 if2en bbip bbin bbqp bbqn
xtop vcclna vcc gnd rfin loin ifp ifn iref range trim3 trim2 trim1 trim0 lop lon rxfe_top

* second if on its own supply
xdiv vccif2 gnd lop lon iref if2en ip in qp qn rxfe_div8
xlo2 vccif2 gnd ip in qp qn if2en p0 p90 p180 p270 rxfe_lo2
xmix2 vccif2 gnd ifp ifn p0 p90 p180 p270 bbip bbin bbqp bbqn iref rxfe_mixer2
.ends rxfe_rx
