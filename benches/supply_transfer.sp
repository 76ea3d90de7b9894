supply_transfer lna supply current per volt on both supplies from 1 kHz to 1 GHz
.include ../ip/rxfe_coil.spice
.include ../ip/rxfe_top.spice
.param vdd=1.5 rng=0 code=6

* both supplies carry the same 1 V ac
vcc vcc 0 dc {vdd} ac 1
vlna vcclna 0 dc {vdd} ac 1
brange range 0 v={rng}*v(vcc)
.include supply_follow.inc

xdut vcclna vcc 0 rfin loin ifp ifn iref range trim3 trim2 trim1 trim0 lop lon rxfe_top
rrf rfin 0 50
rlo loin 0 50
rload ifp ifn 1k
cload ifp ifn 0.3p

.control
foreach r 0 1
  alterparam rng=$r
  reset
  ac dec 10 1k 1g
  let transfer = mag(i(vlna))*1e3
  meas ac ma_per_v_1k find transfer at=1e3
  meas ac ma_per_v_100k find transfer at=1e5
  meas ac ma_per_v_10meg find transfer at=1e7
  meas ac ma_per_v_100meg find transfer at=1e8
  meas ac ma_per_v_1g find transfer at=1e9
  meas ac ma_per_v_peak max transfer
  echo "range $r: supply transfer in mA/V at 1 kHz $&ma_per_v_1k, 100 kHz $&ma_per_v_100k, 10 MHz $&ma_per_v_10meg, 100 MHz $&ma_per_v_100meg, 1 GHz $&ma_per_v_1g"
  echo "transfer_peak_range$r = $&ma_per_v_peak"
  destroy all
end
.endc
.end
