supply_step lna supply current through a 0.2 V step of both supplies, rf and lo off
.include ../ip/rxfe_coil.spice
.include ../ip/rxfe_top.spice
.param vdd=1.5 rng=0 code=6

* Both supplies step 1.4 to 1.6 V at 50 ns and back at 3050 ns, each edge in 1 ns. Each level is
* held 3 us, so the settled current is read after the amplifier's slowest tail.
vcc vcc 0 pwl(0 1.4 50n 1.4 51n 1.6 3050n 1.6 3051n 1.4)
vlna vcclna 0 pwl(0 1.4 50n 1.4 51n 1.6 3050n 1.6 3051n 1.4)
brange range 0 v={rng}*v(vcc)
.include supply_follow.inc

xdut vcclna vcc 0 rfin loin ifp ifn iref range trim3 trim2 trim1 trim0 lop lon rxfe_top
rrf rfin 0 50
rlo loin 0 50
rload ifp ifn 1k
cload ifp ifn 0.3p

* gear with a tighter reltol carries the hbt self-heating through the edge at ff and 85 C
.option method=gear reltol=1e-4
.save i(vlna)
.control
set wr_singlescale
set wr_vecnames
foreach r 0 1
  alterparam rng=$r
  reset
  tran 0.1n 6050n 0 0.5n
  let ilna = -i(vlna)
  wrdata supply_step_range$r ilna
end
.endc
.end
