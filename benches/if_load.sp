if_load differential input of the second mixer at 644 MHz with the switches open
.include ../ip/rxfe_mixer2.spice
.param vdd=1.5

xdut vcc 0 ifp ifn p0 p90 p180 p270 bbip bbin bbqp bbqn iref rxfe_mixer2
vcc vcc 0 {vdd}

* if2en low holds every phase low
vp0 p0 0 0
vp90 p90 0 0
vp180 p180 0 0
vp270 p270 0 0

* reference stand-in
vref vref 0 {vdd}
iref vref iref 50u
xqr1 iref iref er1 0 npn13G2 Nx=5
xqr2 iref iref er2 0 npn13G2 Nx=5
xrr1 er1 0 0 rppd w=0.5u l=7.4u
xrr2 er2 0 0 rppd w=0.5u l=7.4u

* baseband loads
rbbi bbip bbin 10k
cbbi bbip bbin 1p
rbbq bbqp bbqn 10k
cbbq bbqp bbqn 1p

* first if common mode, 1 V differential drive
vifc ifc 0 {vdd-0.27}
vifp ifp ifc dc 0 ac 0.5
vifn ifn ifc dc 0 ac 0.5 180

.control
op
let vcm2 = v(xdut.vcm2)
let supply_ma = -i(vcc)*1e3
print vcm2 supply_ma
.endc

.include meas/if_admittance.inc
.end
