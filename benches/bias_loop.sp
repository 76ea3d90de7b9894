bias_loop phase margin of the bias error-amplifier loop in both ranges
.include ../ip/rxfe_coil.spice
.include harness.inc
.param rng=0 code=6

* the front end as in rxfe_top, but with vb and vbr apart so that the loop can be broken between them
xcore vcclna vcc 0 rfin lgin base emit lna_out iref range trim3 trim2 trim1 trim0 vb vbr vblo bp rxfe_lna_core
.include frontend.inc

* rf and lo pins terminated, quiescent
rrf rfin 0 50
rlo loin 0 50

* break: the amplifier drives vb, the replica feed starts at vbr
* All three elements are zero at dc, so the operating point is that of the closed loop.
vloopinj vb loopx dc 0 ac 0
vloopprobe loopx vbr dc 0
iloopinj 0 loopx dc 0 ac 0

.control
set loop_drive = vb
set loop_sweep = "dec 40 10 100g"
foreach r 0 1
  alterparam rng=$r
  reset
  if $r = 0
    set loop_tag = lp
  else
    set loop_tag = hl
  end
  source benches/meas/loopgain.inc
end
source benches/meas/loopgain_worst.inc
.endc
.end
