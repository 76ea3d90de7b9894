* the receiver with the bench's baseband loads
xdut vcclna vcc vccif2 0 rfin loin ifp ifn iref range trim3 trim2 trim1 trim0 if2en bbip bbin bbqp bbqn rxfe_rx
.include sources.inc
vif2 vccif2 0 {vdd}
rbbi bbip bbin 10k
cbbi bbip bbin 1p
rbbq bbqp bbqn 10k
cbbq bbqp bbqn 1p
