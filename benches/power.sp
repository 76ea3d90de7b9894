power total power with the lo on and no rf, both ranges
.include ../ip/rxfe_coil.spice
.include ../ip/rxfe_top.spice
.include harness.inc
.param rng=0 code=6

* the reference current is measured in series with its pin
xdut vcclna vcc 0 rfin loin ifp ifn irefpin range trim3 trim2 trim1 trim0 lop lon rxfe_top
viref irefpin iref dc 0

* no rf, lo at -5 dBm available from 50 ohm
rrf rfin 0 50
vlo losrc 0 dc 0 sin(0 0.35566 5152meg)
rlo losrc loin 50

.save i(vcc) i(vlna) i(viref) v(vcc)

* The average starts once the switch bases have taken up their lo bias through the
* 7.5 kohm feeds and runs over 64 lo periods, which are also 8 if periods.
.control
set power_rail = vcc
set power_labels = ( vcc vcclna iref )
set power_sources = ( vcc vlna viref )
set power_period = 194.0994e-12
set power_periods = 64
set power_from = 12n
foreach r 0 1
  alterparam rng=$r
  reset
  if $r = 0
    set power_tag = lp
  else
    set power_tag = hl
  end
  tran 2p 24.5n 0 2p
  source benches/meas/power.inc
end
.endc
.end
