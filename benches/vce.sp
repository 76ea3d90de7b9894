vce largest collector-emitter voltage of every hbt group with the largest test input of each range
.include ../ip/rxfe_coil.spice
.include harness.inc
.param vdd=1.6 rng=0 code=6 pair=35.566m tone=0

xcore vcclna vcc 0 rfin lgin base emit lna_out iref range trim3 trim2 trim1 trim0 vb vb vblo bp rxfe_lna_core
.include frontend.inc

* rf from 50 ohm: the two-tone pair at -25 dbm each, or one tone at 5796 mhz
* lo at -5 dbm available
vtone1 rfsrc mid1 dc 0 sin(0 {pair} 5.75g)
vtone2 mid1 mid2 dc 0 sin(0 {pair} 5.85g)
vtone3 mid2 0 dc 0 sin(0 {tone} 5796meg)
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 0.35566 5152meg)
rlo losrc loin 50

* One transient for each input: the pair in lp, and in hl the pair and the top of the
* hl compression sweep (-9 dbm, emf 224.40 mv). Files are named range_input, no extension,
* because ngspice reads a dot after a variable as part of its name.
.control
set wr_singlescale
set wr_vecnames
foreach index 0 1 2
  if $index = 0
    set case = lp_pair
    alterparam rng=0
    alterparam pair=35.566m
    alterparam tone=0
  end
  if $index = 1
    set case = hl_pair
    alterparam rng=1
    alterparam pair=35.566m
    alterparam tone=0
  end
  if $index = 2
    set case = hl_tone
    alterparam rng=1
    alterparam pair=0
    alterparam tone=224.40m
  end
  reset
  tran 2p 20n 0 2p

  * lna
  let q1 = v(xcore.xlna.c1)-v(emit)
  let q2 = v(lna_out)-v(xcore.xlna.c1)

  * mixer and lo buffer
  let q3 = v(xmixcore.xmixer.tail)
  let q4 = v(ifp)-v(xmixcore.xmixer.tail)
  let q5 = v(ifn)-v(xmixcore.xmixer.tail)
  let q6 = v(lon)-v(xmixcore.xlobuf.emit)
  let q7 = v(lop)-v(xmixcore.xlobuf.emit)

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

  wrdata vce_$case q1 q2 q3 q4 q5 q6 q7 qr1 qr2 qf1 qf2 qf3 qf4 qf5 qf6 qt0 qt1 qt2 qt3a qt3b qp qrc qal qbl qah qbh qc1 qc2 qlo
  let supply = v(vcc)[0]
  echo "vce_supply_$case = $&supply"
end
.endc
.end
