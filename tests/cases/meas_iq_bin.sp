meas_iq_bin known i and q baseband and if at the bins of the second mixer bench
.param aif=100m ai=80m aq=70m lead=90 polarity=1 phase=0.7
.param tlo={1/644meg}
.param fbb=16.1meg fif={644meg+fbb} tstart={20*tlo} tstop={20*tlo+2/fbb}

* Each pair is split unequally over unequal dc, with an lo tone on one side, and
* every tone is three times larger before 30 ns, so that a window that starts early
* reads wrong. Q leads i by lead degrees.
.func early() {time < 30n ? 3 : 1}
bifp ifp 0 v=1.23+0.3*sin(2*pi*644meg*time)+0.75*aif*early()*sin(2*pi*fif*time+phase)
bifn ifn 0 v=1.23-0.25*aif*early()*sin(2*pi*fif*time+phase)
bbip bbip 0 v=0.25+0.2*sin(2*pi*644meg*time)+0.6*polarity*ai*early()*cos(2*pi*fbb*time+phase)
bbin bbin 0 v=0.24-0.4*polarity*ai*early()*cos(2*pi*fbb*time+phase)
bbqp bbqp 0 v=0.26+0.7*aq*early()*cos(2*pi*fbb*time+phase+lead*pi/180)
bbqn bbqn 0 v=0.25-0.3*aq*early()*cos(2*pi*fbb*time+phase+lead*pi/180)
rif ifp ifn 1k
rbbi bbip bbin 10k
rbbq bbqp bbqn 10k

.tran 2p {tstop} 0 5p
.include ../../benches/meas/iq_bin.inc
.end
