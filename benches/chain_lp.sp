chain_lp conversion gain of the whole front end at the 644 MHz bin
.include ../ip/rxfe_coil.spice
.include ../ip/rxfe_top.spice
.include harness.inc
.param vdd=1.5 rng=0 code=6 lo=0.35566

* The if settles from the start of the lo with the 4 pF at q3's base over its 13 kohm feed,
* to within a few percent by period 32 at ss_cold.
.param fif=644meg first=32 last=40

xdut vcclna vcc 0 rfin loin ifp ifn iref range trim3 trim2 trim1 trim0 lop lon rxfe_top

* rf at -40 dBm and lo at -5 dBm available from 50 ohm
vrf rfsrc 0 dc 0 sin(0 6.3246m 5796meg)
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 {lo} 5152meg)
rlo losrc loin 50

* 4 ps steps (43 a period at the rf) read 0.03 dB above 2 ps at tt, in about 60 % of the time
.tran 4p 62.5n 0 4p
.include meas/if_bin.inc
.end
