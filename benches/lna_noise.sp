lna_noise lna noise figure at 5.8 GHz in the low-power range, referred to a 290 K source
.include ../ip/rxfe_coil.spice
.include ../ip/rxfe_mixer.spice
.include ../ip/rxfe_lobuf.spice
.include ../ip/rxfe_mixer_core.spice
.include ../ip/rxfe_top.spice
.include harness.inc
.param vdd=1.5 rng=0 code=6

xdut vcclna vcc 0 rfin loin ifp ifn iref range trim3 trim2 trim1 trim0 lop lon rxfe_top

* The source resistor is noiseless and its 290 K share is added back in the figure, because
* the circuit runs at the corner temperature and a hot source would flatter the figure.
vsrc rfsrc 0 dc 0 ac 1
rsrc rfsrc rfin 50 noisy=0
rlo loin 0 50

.noise v(xdut.lna_out) vsrc lin 1 5.8g 5.8g
.include meas/nf.inc
.end
