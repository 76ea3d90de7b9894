lna_iip3 lna input intercept in the high-linearity range from two tones at 5.750 and 5.850 GHz
.include ../ip/rxfe_coil.spice
.include harness.inc
.param vdd=1.5 rng=1 code=6 tone=20m

xcore vcclna vcc 0 rfin lgin base emit lna_out iref range trim3 trim2 trim1 trim0 vb vb vblo bp rxfe_lna_core
.include frontend.inc

* two tones from 50 ohm, lo quiescent
vtone1 rfsrc mid dc 0 sin(0 {tone} 5.75g)
vtone2 mid 0 dc 0 sin(0 {tone} 5.85g)
rsrc rfsrc rfin 50
rlo loin 0 50

* lna output and the collector-emitter voltage of q2
bout out 0 v=v(lna_out)
bvce2 vce2 0 v=v(lna_out)-v(xcore.xlna.c1)

.tran 2p 25n 0 2p
.include meas/iip3.inc
.end
