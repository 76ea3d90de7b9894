core_chain conversion gain of the whole front end at the 644 MHz bin, with the divider on lop and lon
.include ../ip/rxfe_coil.spice
.include ../ip/rxfe_top.spice
.include ../ip/rxfe_div8.spice
.include harness.inc
.param vdd=1.5 rng=0 code=6

* The if settles from the start of the lo with the 4 pF at q3's base over its 13 kohm feed,
* to within a few percent by period 32 at ss_cold.
.param fif=644meg first=32 last=40

xdut vcclna vcc 0 rfin loin ifp ifn iref range trim3 trim2 trim1 trim0 lop lon rxfe_top

* divider on its own supply, running, as in rxfe_rx
xdiv vccif2 0 lop lon iref if2en ip in qp qn rxfe_div8
vif2 vccif2 0 {vdd}
ven if2en 0 {vdd}

* The divider's symmetric state is an exact solution of a noiseless transient, so a seeded
* random current of 1 uA rms across the master outputs of each stage starts it.
inoise1 xdiv.m1p xdiv.m1n dc 0 trrandom(2 50p 0 1u 0)
inoise2 xdiv.m2p xdiv.m2n dc 0 trrandom(2 50p 0 1u 0)
inoise3 ip in dc 0 trrandom(2 50p 0 1u 0)

* rf at -40 dBm and lo at -5 dBm available from 50 ohm
vrf rfsrc 0 dc 0 sin(0 6.3246m 5796meg)
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 0.35566 5152meg)
rlo losrc loin 50

.tran 4p 62.5n 0 4p
.include meas/if_bin.inc
.end
