meas_if_bin known differential if at the 644 MHz bin of the chain bench
.param amp=100m freq=644meg polarity=1 phase=1
.param fif=644meg first=32 last=40

* Three quarters of the if sit on ifp and a quarter on ifn, over unequal dc and
* a large lo tone on ifp alone. The phase puts the if into both products of the
* dft, and the if is three times larger before 49 ns, so that a window that
* starts early reads high.
bifp ifp 0 v=1.2+0.5*sin(2*pi*5152meg*time)+0.75*polarity*amp*(time < 49n ? 3 : 1)*sin(2*pi*freq*time+phase)
bifn ifn 0 v=0.9-0.25*polarity*amp*(time < 49n ? 3 : 1)*sin(2*pi*freq*time+phase)
rload ifp ifn 1k

.tran 4p 62.5n 0 4p
.include ../../benches/meas/if_bin.inc
.end
