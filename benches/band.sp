band conversion gain of the whole front end at both edges of the band in the low-power range
.include ../ip/rxfe_coil.spice
.include ../ip/rxfe_top.spice
.include harness.inc
.param vdd=1.5 rng=0 code=6

* The if slides with the lo, and rf and lo stay nine and eight times the if, so the
* window holds whole periods of every tone.
* signoff sets fif to each edge (638 and 650 MHz)
.param fif=644meg frf={9*fif} flo={8*fif} first=32 last=40

xdut vcclna vcc 0 rfin loin ifp ifn iref range trim3 trim2 trim1 trim0 lop lon rxfe_top

* rf at -40 dBm and lo at -5 dBm available from 50 ohm
vrf rfsrc 0 dc 0 sin(0 6.3246m {frf})
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 0.35566 {flo})
rlo losrc loin 50

.include meas/if_bin.inc

.tran 4p 63n 0 4p
.end
