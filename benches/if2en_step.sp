if2en_step first if and baseband through the change of if2en from low to high, lp
.include ../ip/rxfe_coil.spice
.include ../ip/rxfe_top.spice
.include ../ip/rxfe_rx.spice
.include receiver.inc
.param vdd=1.5 rng=0 code=6

* if2en rises at 40 ns in 0.1 ns
ven if2en 0 pwl(0 0 40n 0 40.1n {vdd})

* rf at -40 dbm, 16.1 mhz above the channel, and lo at -5 dbm available from 50 ohm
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

* The divider's bias takes about 40 ns to come up after if2en rises. The last 62.11 ns hold
* whole periods of the if and of lo2, so the kick of the switches at lo2 stays out of the if bin.
.save v(bbip) v(bbin) v(bbqp) v(bbqn) v(ifp) v(ifn)
.control
set wr_singlescale
set wr_vecnames
tran 4p 170n 0 4p
let bbi = v(bbip)-v(bbin)
let bbq = v(bbqp)-v(bbqn)
let ifd = v(ifp)-v(ifn)
wrdata if2en_step bbi bbq ifd
.endc
.end
