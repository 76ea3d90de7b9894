* single-bin dfts of the i and q baseband at fbb and of the if at fif
* The deck sets fbb, fif and a window (tstart, tstop) of whole periods of both.
bic ic 0 v=(v(bbip)-v(bbin))*cos(2*pi*fbb*time)
bis is 0 v=(v(bbip)-v(bbin))*sin(2*pi*fbb*time)
bqc qc 0 v=(v(bbqp)-v(bbqn))*cos(2*pi*fbb*time)
bqs qs 0 v=(v(bbqp)-v(bbqn))*sin(2*pi*fbb*time)
bfc fc 0 v=(v(ifp)-v(ifn))*cos(2*pi*fif*time)
bfs fs 0 v=(v(ifp)-v(ifn))*sin(2*pi*fif*time)
.meas tran ic integ v(ic) from={tstart} to={tstop}
.meas tran is integ v(is) from={tstart} to={tstop}
.meas tran qc integ v(qc) from={tstart} to={tstop}
.meas tran qs integ v(qs) from={tstart} to={tstop}
.meas tran fc integ v(fc) from={tstart} to={tstop}
.meas tran fs integ v(fs) from={tstart} to={tstop}

* differential baseband over differential if amplitude
.meas tran gain_i param='sqrt(ic*ic+is*is)/sqrt(fc*fc+fs*fs)'
.meas tran gain_q param='sqrt(qc*qc+qs*qs)/sqrt(fc*fc+fs*fs)'
.meas tran iq_diff_db param='abs(20*log10(gain_i/gain_q))'

* phase by which q leads i
.meas tran iq_cross param='is*qc-ic*qs'
.meas tran iq_dot param='ic*qc+is*qs'
.meas tran iq_phase_deg param='iq_cross >= 0 ? 90-atan(iq_dot/iq_cross)*57.29577951 : -90-atan(iq_dot/iq_cross)*57.29577951'
