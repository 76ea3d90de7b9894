* single-bin dfts of v(ifp)-v(ifn) at the if and at the sidebands of two supply ripples
* The deck sets fif, the ripple frequencies flna and fvcc, and the window (first and last, in if
* periods from zero), which must hold whole periods of every bin.
.param tstart={first/fif} tstop={last/fif}
bsbc0 sbc0 0 v=(v(ifp)-v(ifn))*cos(2*pi*fif*time)
bsbs0 sbs0 0 v=(v(ifp)-v(ifn))*sin(2*pi*fif*time)
bsbc1 sbc1 0 v=(v(ifp)-v(ifn))*cos(2*pi*(fif-flna)*time)
bsbs1 sbs1 0 v=(v(ifp)-v(ifn))*sin(2*pi*(fif-flna)*time)
bsbc2 sbc2 0 v=(v(ifp)-v(ifn))*cos(2*pi*(fif+flna)*time)
bsbs2 sbs2 0 v=(v(ifp)-v(ifn))*sin(2*pi*(fif+flna)*time)
bsbc3 sbc3 0 v=(v(ifp)-v(ifn))*cos(2*pi*(fif-fvcc)*time)
bsbs3 sbs3 0 v=(v(ifp)-v(ifn))*sin(2*pi*(fif-fvcc)*time)
bsbc4 sbc4 0 v=(v(ifp)-v(ifn))*cos(2*pi*(fif+fvcc)*time)
bsbs4 sbs4 0 v=(v(ifp)-v(ifn))*sin(2*pi*(fif+fvcc)*time)
.meas tran sbc0 integ v(sbc0) from={tstart} to={tstop}
.meas tran sbs0 integ v(sbs0) from={tstart} to={tstop}
.meas tran sbc1 integ v(sbc1) from={tstart} to={tstop}
.meas tran sbs1 integ v(sbs1) from={tstart} to={tstop}
.meas tran sbc2 integ v(sbc2) from={tstart} to={tstop}
.meas tran sbs2 integ v(sbs2) from={tstart} to={tstop}
.meas tran sbc3 integ v(sbc3) from={tstart} to={tstop}
.meas tran sbs3 integ v(sbs3) from={tstart} to={tstop}
.meas tran sbc4 integ v(sbc4) from={tstart} to={tstop}
.meas tran sbs4 integ v(sbs4) from={tstart} to={tstop}

* amplitudes, and each sideband against the if carrier
.meas tran carrier_mv param='2/(tstop-tstart)*sqrt(sbc0*sbc0+sbs0*sbs0)*1000'
.meas tran vcclna_low_dbc param='20*log10(sqrt(sbc1*sbc1+sbs1*sbs1)/sqrt(sbc0*sbc0+sbs0*sbs0))'
.meas tran vcclna_high_dbc param='20*log10(sqrt(sbc2*sbc2+sbs2*sbs2)/sqrt(sbc0*sbc0+sbs0*sbs0))'
.meas tran vcc_low_dbc param='20*log10(sqrt(sbc3*sbc3+sbs3*sbs3)/sqrt(sbc0*sbc0+sbs0*sbs0))'
.meas tran vcc_high_dbc param='20*log10(sqrt(sbc4*sbc4+sbs4*sbs4)/sqrt(sbc0*sbc0+sbs0*sbs0))'
.meas tran vcclna_dbc param='max(vcclna_low_dbc, vcclna_high_dbc)'
.meas tran vcc_dbc param='max(vcc_low_dbc, vcc_high_dbc)'
