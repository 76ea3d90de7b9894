supply_ripple if sidebands from 20 mV of ripple on vcclna and on vcc, rf at -40 dbm
.include ../ip/rxfe_coil.spice
.include ../ip/rxfe_top.spice
.param vdd=1.5 rng=0 code=6 ripple=20m

* fif/nlna on vcclna and twice that on vcc, so the window of nlna if periods holds whole periods
* of the if, of each sideband, of the rf and of the lo. The if settles from the start of the lo
* with the 4 pf at q3's base over its 13 kohm feed, so the window opens at period 32, and
* benches/supply_ripple.py fits what is left of the settling beside the sidebands.
.param fif=644meg nlna=70 flna={fif/nlna} fvcc={2*flna} first=32 last={first+nlna}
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

* the window, as constants beside the if, for benches/supply_ripple.py
bfif fifc 0 v={fif}
bperiods periodsc 0 v={nlna}
bfirst firstc 0 v={first}

.tran 4p {last/fif} 0 4p
.save v(ifp) v(ifn) v(fifc) v(periodsc) v(firstc)
.control
set wr_singlescale
set wr_vecnames
run
let vif = v(ifp)-v(ifn)
let fif = v(fifc)
let periods = v(periodsc)
let first = v(firstc)
wrdata supply_ripple vif fif periods first
.endc
.end
