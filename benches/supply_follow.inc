* trim pins on vcc, as rxfe_ctrl would drive them while the supplies move
btrim3 trim3 0 v={floor(code/8)}*v(vcc)
btrim2 trim2 0 v={floor(code/4)-2*floor(code/8)}*v(vcc)
btrim1 trim1 0 v={floor(code/2)-2*floor(code/4)}*v(vcc)
btrim0 trim0 0 v={code-2*floor(code/2)}*v(vcc)

* reference current through a pmos mirror on its own steady supply at the corner voltage
vref vref 0 {vdd}
iset pref 0 50u
xmref1 pref pref vref vref sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmref2 iref pref vref vref sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
