if_swing first if at the second mixer's switches in hl with the largest test input, and the switches' on-resistance over it
.include ../ip/rxfe_coil.spice
.include ../ip/rxfe_top.spice
.include ../ip/rxfe_rx.spice
.include receiver.inc
.param vdd=1.5 rng=1 code=6
ven if2en 0 {vdd}

* two tones at -25 dbm each from 50 ohm, and lo at -5 dbm available
vtone1 rfsrc mid dc 0 sin(0 35.566m 5.75g)
vtone2 mid 0 dc 0 sin(0 35.566m 5.85g)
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

* A replica of one switch, its gate at the on level and 1 mV across its channel, is swept
* over the channel voltage after the transient. A replica that followed the if in the
* transient would read its own capacitive current as conduction.
vchan chan 0 dc 0
vron dron chan dc 1m
xron dron vccif2 chan 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u

* the window holds two periods of the pair's 100 mhz beat once the if tank has settled
.save v(xdut.xmix2.ap) v(xdut.xmix2.an) i(vron)
.control
set wr_singlescale
set wr_vecnames
tran 4p 40n 0 4p
let sidep = v(xdut.xmix2.ap)
let siden = v(xdut.xmix2.an)
wrdata if_swing sidep siden
dc vchan -0.3 0.9 5m
let ron = 1m/abs(i(vron))
wrdata if_swing_ron ron
.endc
.end
