lo_drive lo amplitude at the switch bases and its balance, lp with -5 dbm of lo
.include ../ip/rxfe_coil.spice
.include harness.inc
.param vdd=1.5 rng=0 code=6 lo=0.35566

xcore vcclna vcc 0 rfin lgin base emit lna_out iref range trim3 trim2 trim1 trim0 vb vb vblo bp rxfe_lna_core
.include frontend.inc

* rf at -40 dbm and lo at -5 dbm available from 50 ohm, as in chain_lp
vrf rfsrc 0 dc 0 sin(0 6.3246m 5796meg)
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 {lo} 5152meg)
rlo losrc loin 50

.save v(xmixcore.xmixer.b4) v(xmixcore.xmixer.b5)
.control
set wr_singlescale
set wr_vecnames
tran 2p 19n 0 2p
let b4 = v(xmixcore.xmixer.b4)
let b5 = v(xmixcore.xmixer.b5)
wrdata lo_drive b4 b5
.endc
.end
