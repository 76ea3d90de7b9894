supply_ripple if sidebands from 20 mV of ripple on vcclna and on vcc, rf at -40 dbm
.include ../ip/rxfe_coil.spice
.include ../ip/rxfe_top.spice
.param vdd=1.5 rng=0 code=6 ripple=20m

* 644/70 MHz on vcclna and 644/35 MHz on vcc, so the window of 70 if periods after the tank has
* settled holds whole periods of the if, of each sideband, of the rf and of the lo
.param fif=644meg flna={fif/70} fvcc={fif/35} first=16 last=86
vcc vcc 0 dc {vdd} sin({vdd} {ripple} {fvcc})
vlna vcclna 0 dc {vdd} sin({vdd} {ripple} {flna})
brange range 0 v={rng}*v(vcc)
.include supply_follow.inc

xdut vcclna vcc 0 rfin loin ifp ifn iref range trim3 trim2 trim1 trim0 lop lon rxfe_top
rload ifp ifn 1k
cload ifp ifn 0.3p

* rf at -40 dBm and lo at -5 dBm available from 50 ohm
vrf rfsrc 0 dc 0 sin(0 6.3246m 5796meg)
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 0.35566 5152meg)
rlo losrc loin 50

.tran 2p 133.6n 0 2p
.include meas/sidebands.inc
.end
