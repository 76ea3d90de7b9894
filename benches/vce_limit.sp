vce_limit rf level at which the largest hbt collector-emitter voltage reaches 1.6 v
.include ../ip/rxfe_coil.spice
.include harness.inc
.param vdd=1.6 rng=0 code=6 amp=35.566m

xcore vcclna vcc 0 rfin lgin base emit lna_out iref range trim3 trim2 trim1 trim0 vb vb vblo bp rxfe_lna_core
.include frontend.inc

* one tone at 5796 mhz at the swept level, lo at -5 dbm available, both from 50 ohm
vrf rfsrc 0 dc 0 sin(0 {amp} 5796meg)
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 0.35566 5152meg)
rlo losrc loin 50

* Each level prints the peak of every device group, a line each, for benches/vce_limit.py.
* The lp sweep ends at -8 dbm, because the lp transient fails to converge from about -4 dbm.
.control
let supply = @vcc[dc]
echo "vce_limit_supply $&supply"
foreach rng 0 1
  if $rng = 0
    set name = lp
    set levels = ( -30 -26 -22 -20 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 )
  else
    set name = hl
    set levels = ( -30 -24 -18 -14 -10 -8 -6 -4 -3 -2 -1 0 1 2 3 4 5 6 )
  end
  alterparam rng=$rng
  foreach level $levels
    let available = 10^($level/10)/1000
    let emf = sqrt(400*available)
    alterparam amp = $&emf
    reset
    tran 2p 20n 0 2p

    * lna
    let q1 = v(xcore.xlna.c1)-v(emit)
    let q2 = v(lna_out)-v(xcore.xlna.c1)

    * mixer and lo buffer
    let q3 = v(xmixer.tail)
    let q4 = v(ifp)-v(xmixer.tail)
    let q5 = v(ifn)-v(xmixer.tail)
    let q6 = v(lon)-v(xlobuf.emit)
    let q7 = v(lop)-v(xlobuf.emit)

    * bias cell
    let qr1 = v(iref)-v(xcore.xbias.er1)
    let qr2 = v(iref)-v(xcore.xbias.er2)
    let qf1 = v(xcore.xbias.aref)-v(xcore.xbias.ef1)
    let qf2 = v(xcore.xbias.aref)-v(xcore.xbias.ef2)
    let qf3 = v(xcore.xbias.aref)-v(xcore.xbias.ef3)
    let qf4 = v(xcore.xbias.aref)-v(xcore.xbias.ef4)
    let qf5 = v(xcore.xbias.aref)-v(xcore.xbias.ef5)
    let qf6 = v(xcore.xbias.aref)-v(xcore.xbias.ef6)
    let qt0 = v(xcore.xbias.aref)-v(xcore.xbias.et0)
    let qt1 = v(xcore.xbias.aref)-v(xcore.xbias.et1)
    let qt2 = v(xcore.xbias.aref)-v(xcore.xbias.et2)
    let qt3a = v(xcore.xbias.aref)-v(xcore.xbias.et3a)
    let qt3b = v(xcore.xbias.aref)-v(xcore.xbias.et3b)
    let qp = v(xcore.xbias.crep)-v(xcore.xbias.erep)
    let qrc = v(xcore.xbias.brep)-v(xcore.xbias.crep)
    let qal = v(xcore.xbias.o1a)-v(xcore.xbias.el)
    let qbl = v(xcore.xbias.o1b)-v(xcore.xbias.el)
    let qah = v(xcore.xbias.o1a)-v(xcore.xbias.eh)
    let qbh = v(xcore.xbias.o1b)-v(xcore.xbias.eh)
    let qc1 = v(vb)-v(xcore.xbias.e2)
    let qc2 = v(vcc)-v(xcore.xbias.e2)
    let qlo = v(vblo)-v(xcore.xbias.elo)

    * A transient that stops short must not pass for a point.
    let finish = time[length(time)-1]
    if finish < 19.99n
      echo "vce_limit_failed $name $level"
    end
    foreach device q1 q2 q3 q4 q5 q6 q7 qr1 qr2 qf1 qf2 qf3 qf4 qf5 qf6 qt0 qt1 qt2 qt3a qt3b qp qrc qal qbl qah qbh qc1 qc2 qlo
      let peak = vecmax($device)
      echo "vce_limit_point $name $level $device $&peak"
    end
    destroy all
  end
end
.endc
.end
