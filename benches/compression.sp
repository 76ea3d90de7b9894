compression input 1 dB compression point of the whole front end at the 644 MHz bin
.include ../ip/rxfe_coil.spice
.include ../ip/rxfe_top.spice
.include harness.inc
.param vdd=1.5 rng=0 code=6 amp=6.3246m

xdut vcclna vcc 0 rfin loin ifp ifn iref range trim3 trim2 trim1 trim0 lop lon rxfe_top

* rf from 50 ohm at the swept level, lo at -5 dBm available
vrf rfsrc 0 dc 0 sin(0 {amp} 5796meg)
rrf rfsrc rfin 50
vlo losrc 0 dc 0 sin(0 0.35566 5152meg)
rlo losrc loin 50

* single-bin dft at 644 MHz, if periods 16 to 24
bdftc dftc 0 v=(v(ifp)-v(ifn))*cos(2*pi*644meg*time)
bdfts dfts 0 v=(v(ifp)-v(ifn))*sin(2*pi*644meg*time)
.save v(dftc) v(dfts)

* Each range sweeps up to its largest test input, -25 dbm in lp and -9 dbm in hl,
* with 1 dB steps about its compression point.
* Each level prints one line for benches/compression.py. A failed measure keeps
* its old value, so each level starts from a cleared plot and a sentinel.
.control
if @vrange[dc] > 0
  set levels = ( -40 -30 -25 -23 -22 -21 -20 -19 -18 -17 -15 -12 -9 )
else
  set levels = ( -40 -37 -35 -34 -33 -32 -31 -30 -28 -26 -25 )
end
foreach level $levels
  let available = 10^($level/10)/1000
  let emf = sqrt(400*available)
  alterparam amp = $&emf
  reset
  tran 2p 37.5n 0 2p
  let ifc = 1e30
  let ifs = 1e30
  meas tran ifc integ v(dftc) from=24.84472n to=37.26708n
  meas tran ifs integ v(dfts) from=24.84472n to=37.26708n
  if ifc < 1e29 & ifs < 1e29
    let ifamp = 2/12.42236e-9*sqrt(ifc^2+ifs^2)*1000
    echo "compression_point $level $&ifamp"
  else
    echo "Error: no if bin at $level dBm"
  end
  destroy all
end
.endc
.end
