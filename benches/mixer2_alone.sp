mixer2_alone gain and i/q balance of the second mixer with ideal phases
.include ../ip/rxfe_mixer2.spice
.param vdd=1.5

xdut vcc 0 ifp ifn p0 p90 p180 p270 bbip bbin bbqp bbqn iref rxfe_mixer2
vcc vcc 0 {vdd}

* reference stand-in
iref vcc iref 50u
xqr1 iref iref er1 0 npn13G2 Nx=5
xqr2 iref iref er2 0 npn13G2 Nx=5
xrr1 er1 0 0 rppd w=0.5u l=7.4u
xrr2 er2 0 0 rppd w=0.5u l=7.4u

* 25 % phases at 644 mhz, 20 ps edges, each rising as the one before falls
* Every phase rests high and pulses low, so all switches conduct at the operating point
* and the hold capacitors start at vcm2 instead of floating.
.param tlo={1/644meg} tedge=20p
vp0 p0 0 pulse({vdd} 0 {tlo/4} {tedge} {tedge} {3*tlo/4-tedge} {tlo})
vp90 p90 0 pulse({vdd} 0 {tlo/2} {tedge} {tedge} {3*tlo/4-tedge} {tlo})
vp180 p180 0 pulse({vdd} 0 {3*tlo/4} {tedge} {tedge} {3*tlo/4-tedge} {tlo})
vp270 p270 0 pulse({vdd} 0 {tlo} {tedge} {tedge} {3*tlo/4-tedge} {tlo})

* first if 16.1 mhz above the second lo, from a copy of the if tank
* The tank's 1.2 kohm differential is its coil loss, and its capacitors tune the coils with
* the mixer's 0.3 pF to 644 mhz, so the source is resistive at the if as in the receiver.
vifc ifc 0 {vdd-0.27}
vsp sp ifc dc 0 sin(0 50m {fif})
vsn sn ifc dc 0 sin(0 -50m {fif})
rsp sp ifp 600
rsn sn ifn 600
lifp ifp ifc 15n
lifn ifn ifc 15n
cifp ifp ifc 3.5p
cifn ifn ifc 3.5p

* baseband loads
rbbi bbip bbin 10k
cbbi bbip bbin 1p
rbbq bbqp bbqn 10k
cbbq bbqp bbqn 1p

* one switch for its on-resistance
* Its channel ramps from 0 to 0.5 V over the run with 1 mV across it and the gate at the
* supply. The ramp is slow enough that its junction currents stay near 0.1 % of the reading.
xmron rd vcc rs 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
vch rs 0 pwl(0 0 {tstop} 0.5)
vdrop rd rs 1m
bron ron 0 v=1m/abs(i(vdrop))

* window of two baseband periods after 20 lo periods
.param fbb=16.1meg fif={644meg+fbb} tstart={20*tlo} tstop={20*tlo+2/fbb}

.meas tran ron_max_ohm max v(ron)

* if gain from the tank's open-circuit voltage, for the pole
bsc sc 0 v=(v(sp)-v(sn))*cos(2*pi*fif*time)
bss ss 0 v=(v(sp)-v(sn))*sin(2*pi*fif*time)
.meas tran sc integ v(sc) from={tstart} to={tstop}
.meas tran ss integ v(ss) from={tstart} to={tstop}
.meas tran if_over_source param='sqrt(fc*fc+fs*fs)/sqrt(sc*sc+ss*ss)'

.tran 2p {tstop} 0 5p
.include meas/iq_bin.inc
.end
