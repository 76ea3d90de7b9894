range_step lna supply current through a change of the range pin, rf and lo off
.include ../ip/rxfe_coil.spice
.include ../ip/rxfe_top.spice
.param vdd=1.5 code=6

* The range pin rises at 50 ns and falls at 3050 ns, each edge in 1 ns, with the reset code
* held in both ranges. Each range is held 3 us, so the settled current is read after the
* loop's slowest tail.
vcc vcc 0 {vdd}
vlna vcclna 0 {vdd}
* a b-source pwl runs on past its last point with the last slope, so it ends on a flat pair
brange range 0 v=v(vcc)*pwl(time, 0, 0, 50n, 0, 51n, 1, 3050n, 1, 3051n, 0, 7u, 0)
.include supply_follow.inc

xdut vcclna vcc 0 rfin loin ifp ifn iref range trim3 trim2 trim1 trim0 lop lon rxfe_top
rrf rfin 0 50
rlo loin 0 50
rload ifp ifn 1k
cload ifp ifn 0.3p

.option method=gear reltol=1e-4
.save i(vlna)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 6050n 0 0.5n
let ilna = -i(vlna)
wrdata range_step ilna
.endc
.end
