* single-bin dft of v(ifp)-v(ifn) at the if, over whole if periods once the tank has settled
* The deck sets fif and the window (first and last, in if periods from zero).
bdftc dftc 0 v=(v(ifp)-v(ifn))*cos(2*pi*fif*time)
bdfts dfts 0 v=(v(ifp)-v(ifn))*sin(2*pi*fif*time)
.param tstart={first/fif} tstop={last/fif}
.meas tran ifc integ v(dftc) from={tstart} to={tstop}
.meas tran ifs integ v(dfts) from={tstart} to={tstop}
.meas tran if_amp_mv param='2/(tstop-tstart)*sqrt(ifc*ifc+ifs*ifs)*1000'

* if power into 1 kohm over the -40 dBm available at the rf input
.meas tran conv_gain_db param='10*log10((if_amp_mv/1000)^2/2/1000/1e-7)'
