rx_bb baseband gain of the whole receiver in lp, rf 16.1 mhz above the channel
.include ../ip/rxfe_coil.spice
.include ../ip/rxfe_top.spice
.include ../ip/rxfe_rx.spice
.include receiver.inc
.param vdd=1.5 rng=0 code=6
ven if2en 0 {vdd}

* rf at -40 dbm and lo at -5 dbm available from 50 ohm
* One baseband period of 62.11 ns holds exactly 361 rf, 320 lo, 41 if and 40 lo2 periods.
vrf rfsrc 0 dc 0 sin(0 6.3246m 5812.1meg)
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 0.35566 5152meg)
rlo losrc loin 50

* noise stand-in
* The divider's symmetric state is an exact solution of a noiseless transient, so a seeded
* random current of 1 uA rms across the master outputs of each stage starts it, as noise does
* in silicon.
inoise1 xdut.xdiv.m1p xdut.xdiv.m1n dc 0 trrandom(2 50p 0 1u 0)
inoise2 xdut.xdiv.m2p xdut.xdiv.m2n dc 0 trrandom(2 50p 0 1u 0)
inoise3 xdut.ip xdut.in dc 0 trrandom(2 50p 0 1u 0)

.save v(bbip) v(bbin) v(bbqp) v(bbqn) v(ifp) v(ifn) v(xdut.xmix2.ap) v(xdut.xmix2.an) i(vif2) i(vcc) i(vlna)
.control
set wr_singlescale
set wr_vecnames
tran 4p 160n 0 4p
let bbi = v(bbip)-v(bbin)
let bbq = v(bbqp)-v(bbqn)
let ifd = v(ifp)-v(ifn)
let sidep = v(xdut.xmix2.ap)
let siden = v(xdut.xmix2.an)
let iif2 = -i(vif2)
let ifront = -i(vcc)-i(vlna)
wrdata rx_bb bbi bbq ifd sidep siden iif2 ifront
.endc
.end
