div_load first mixer's conversion gain in lp with the running divider on lop and lon, and without
.include ../ip/rxfe_coil.spice
.include ../ip/rxfe_top.spice
.include harness.inc
.param vdd=1.5 rng=0 code=6 attach=1

xdut vcclna vcc 0 rfin loin ifp ifn iref range trim3 trim2 trim1 trim0 lop lon rxfe_top

* 1 tohm leaves the divider's inputs open and its tails off in the reference run
xdiv vccif2 0 lopd lond iref if2en ip in qp qn rxfe_div8
rtapp lop lopd {1m+(1-attach)*1t}
rtapn lon lond {1m+(1-attach)*1t}
vif2 vccif2 0 {vdd}
ven if2en 0 {attach*vdd}

* rf at -40 dbm and lo at -5 dbm available from 50 ohm
vrf rfsrc 0 dc 0 sin(0 6.3246m 5796meg)
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 0.35566 5152meg)
rlo losrc loin 50

* noise stand-in
* The divider's symmetric state is an exact solution of a noiseless transient, so a seeded
* random current of 1 uA rms across the master outputs of each stage starts it, as noise does
* in silicon.
inoise1 xdiv.m1p xdiv.m1n dc 0 trrandom(2 50p 0 1u 0)
inoise2 xdiv.m2p xdiv.m2n dc 0 trrandom(2 50p 0 1u 0)
inoise3 ip in dc 0 trrandom(2 50p 0 1u 0)

.save v(ifp) v(ifn)
.control
set wr_singlescale
set wr_vecnames
foreach a 0 1
  alterparam attach=$a
  reset
  tran 4p 37.5n 0 4p
  let ifd = v(ifp)-v(ifn)
  wrdata div_load_$a ifd
end
.endc
.end
