lna_sp lna s-parameters and stability in both ranges with the mixer attached
.include ../ip/rxfe_coil.spice
.include ../ip/rxfe_top.spice
.include harness.inc
.param vdd=1.5 rng=0 code=6

xdut vcclna vcc 0 rfin loin ifp ifn iref range trim3 trim2 trim1 trim0 lop lon rxfe_top

* port 1 at rfin, port 2 ac-coupled at lna_out, lo quiescent
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
cport2 p2 xdut.lna_out 20p
rlo loin 0 50

.include meas/sparam.inc
.end
