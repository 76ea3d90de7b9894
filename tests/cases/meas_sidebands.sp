meas_sidebands known sidebands about the 644 MHz if from two supply ripples
.param amp=100m lnalow=0.01 lnahigh=0.003 vcclow=0.002 vcchigh=0.02 polarity=1
.param fif=644meg flna={fif/70} fvcc={fif/35} first=16 last=86

* The carrier sits three quarters on ifp and a quarter on ifn, over unequal dc and a large lo tone.
* Each sideband has its own amplitude and phase, so a swapped bin or side reads another value, and
* the carrier is doubled before 24.5 ns, so that a window that starts early reads high.
bifp ifp 0 v=1.2+0.5*sin(2*pi*5152meg*time)+0.75*polarity*amp*((time < 24.5n ? 2 : 1)*sin(2*pi*fif*time+1)
+ + lnalow*sin(2*pi*(fif-flna)*time+0.3) + lnahigh*sin(2*pi*(fif+flna)*time+2.1)
+ + vcclow*sin(2*pi*(fif-fvcc)*time-0.7) + vcchigh*sin(2*pi*(fif+fvcc)*time+1.4))
bifn ifn 0 v=0.9-0.25*polarity*amp*((time < 24.5n ? 2 : 1)*sin(2*pi*fif*time+1)
+ + lnalow*sin(2*pi*(fif-flna)*time+0.3) + lnahigh*sin(2*pi*(fif+flna)*time+2.1)
+ + vcclow*sin(2*pi*(fif-fvcc)*time-0.7) + vcchigh*sin(2*pi*(fif+fvcc)*time+1.4))
rload ifp ifn 1k

.tran 2p 133.6n 0 2p
.include ../../benches/meas/sidebands.inc
.end
