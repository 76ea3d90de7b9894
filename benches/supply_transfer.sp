supply_transfer lna supply current per volt on both supplies from 1 kHz to 1 GHz
.include ../ip/rxfe_coil.spice
.include ../ip/rxfe_top.spice
.param vdd=1.5 rng=0 code=6

* both supplies carry the same 1 V ac, logic pins follow vcc, the reference has its own supply
vcc vcc 0 dc {vdd} ac 1
vlna vcclna 0 dc {vdd} ac 1
brange range 0 v={rng}*v(vcc)
btrim3 trim3 0 v={floor(code/8)}*v(vcc)
btrim2 trim2 0 v={floor(code/4)-2*floor(code/8)}*v(vcc)
btrim1 trim1 0 v={floor(code/2)-2*floor(code/4)}*v(vcc)
btrim0 trim0 0 v={code-2*floor(code/2)}*v(vcc)
vref vref 0 {vdd}
iset pref 0 50u
xmref1 pref pref vref vref sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmref2 iref pref vref vref sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

xdut vcclna vcc 0 rfin loin ifp ifn iref range trim3 trim2 trim1 trim0 rxfe_top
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
