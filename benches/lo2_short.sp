lo2_short division, phases and current of the second lo from the lo buffer to the switch gates
.include ../ip/rxfe_lobuf.spice
.include ../ip/rxfe_div8.spice
.include ../ip/rxfe_lo2.spice
.param vdd=1.5 flo=5152meg lodbm=-5

* supplies, the second if on its own
vcc vcc 0 {vdd}
vif2 vccif2 0 {vdd}
vmdiv vccif2 vccdiv dc 0
ven if2en 0 {vdd}

* reference stand-in, the two diodes of the bias cell fed 50 uA
vref vref 0 {vdd}
iref vref iref 50u
xqr1 iref iref er1 0 npn13G2 Nx=5
xqr2 iref iref er2 0 npn13G2 Nx=5
xrr1 er1 0 0 rppd w=0.5u l=7.4u
xrr2 er2 0 0 rppd w=0.5u l=7.4u

* lo buffer bias, the branch of the bias cell
xrblo vcc vblo 0 rppd w=0.5u l=9.35u
xqlo vblo vblo elo 0 npn13G2 Nx=1
xrelo elo 0 0 rppd w=0.5u l=6.3u
xcblo vblo 0 cap_cmim w=36u l=36u

* lo from 50 ohm, lodbm available
vlo losrc 0 dc 0 sin(0 {sqrt(0.4*pwr(10, lodbm/10))} {flo})
rlo losrc loin 50

xlobuf vcc 0 loin lop lon vblo rxfe_lobuf
xdiv vccdiv 0 lop lon iref if2en ip in qp qn rxfe_div8
xlo2 vccif2 0 ip in qp qn if2en p0 p90 p180 p270 rxfe_lo2

* the first mixer's switching pair, the lo buffer's other load, at its lp current
xclo4 lop b4 cap_cmim w=20e-6 l=20e-6
xclo5 lon b5 cap_cmim w=20e-6 l=20e-6
xrb4 vcc b4 0 rppd w=1e-6 l=29e-6
xrb5 vcc b5 0 rppd w=1e-6 l=29e-6
xq4 vcc b4 tail 0 npn13G2 Nx=3
xq5 vcc b5 tail 0 npn13G2 Nx=3
itail tail 0 1.7m

* two first-cut mixer switches on each phase, channels at vcm2
vcm2 vcm2 0 0.25
xs0a vcm2 p0 vcm2 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=3.4p ps=12.68u pd=13.36u
xs0b vcm2 p0 vcm2 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=3.4p ps=12.68u pd=13.36u
xs90a vcm2 p90 vcm2 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=3.4p ps=12.68u pd=13.36u
xs90b vcm2 p90 vcm2 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=3.4p ps=12.68u pd=13.36u
xs180a vcm2 p180 vcm2 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=3.4p ps=12.68u pd=13.36u
xs180b vcm2 p180 vcm2 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=3.4p ps=12.68u pd=13.36u
xs270a vcm2 p270 vcm2 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=3.4p ps=12.68u pd=13.36u
xs270b vcm2 p270 vcm2 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=3.4p ps=12.68u pd=13.36u

* start
* Each latch pair starts from one of its two states, because the symmetric operating point is
* also a solution of the ring in simulation and a noiseless transient would keep it.
.ic v(xdiv.m1p)={vdd-0.05} v(xdiv.m1n)={vdd-0.25} v(xdiv.m2p)={vdd-0.05} v(xdiv.m2n)={vdd-0.25}
.ic v(ip)={vdd-0.05} v(in)={vdd-0.25}
* The last stage can fall back to the symmetric state while its clock starts at a low level,
* so three small current kicks between ip and in, all before any window, stand in for noise.
ikick ip in pwl(0 0 2n 0 2.02n 5u 2.1n 5u 2.12n 0 3.5n 0 3.52n 5u 3.6n 5u 3.62n 0 5n 0 5.02n 5u 5.1n 5u 5.12n 0)

* The post script reads the last four second-lo periods of each run, so the window ends with the
* run and its length follows flo. The nominal level runs 20 ns, because the ac-coupled inputs of
* the lo2 driver take up their mean over about 12 ns and the phase and duty need it. The lower
* levels only count periods and stop at 16 ns, which leaves about 9 ns for the divider to start.
* The phase error of two adjacent phases is the spacing of their pulse centres, halfway between
* the vcc/2 crossings of each rise and fall, less a quarter period. The worst of the four pairs is
* printed, and beside it the error of p0 - p180 against p90 - p270.
.option method=gear reltol=1e-4
.save v(losrc) v(vccif2) v(p0) v(p90) v(p180) v(p270) i(vif2) i(vmdiv)
.control
set wr_singlescale
set wr_vecnames
foreach level -5 -8 -11 -14 -17 -20
  alterparam lodbm = $level
  reset
  if $level = -5
    tran 4p 20n 0 4p
  else
    tran 4p 16n 0 4p
  end
  wrdata lo2_short_level$level v(losrc) v(vccif2) v(p0) v(p90) v(p180) v(p270) i(vif2) i(vmdiv)
end
.endc
.end
