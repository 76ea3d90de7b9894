operating_point q1 current and the split of the lo buffer tail, quiescent and with the lo on
.include ../ip/rxfe_coil.spice
.include harness.inc
.param rng=0 code=6

xcore vcclna vcc 0 rfin lgin base emit lna_out iref range trim3 trim2 trim1 trim0 vb vb vblo bp rxfe_lna_core
.include frontend.inc
rrf rfin 0 50
vlo losrc 0 dc 0 sin(0 0.35566 5152meg)
rlo losrc loin 50

* q1's emitter current flows through ls, whose series loss is at the deck level
* The lo buffer pair is read by its name in the extracted mixer core, which signoff does not
* map from the schematic path as it maps the probes of nets.
.control
foreach r 0 1
  alterparam rng=$r
  reset
  op
  let iq1 = @r.xls.rloss[i]*1e3
  let ilna = -i(vlna)*1e3
  let iq6 = @q.xmixcore.xlobuf_xq6.qnpn13g2[ic]*1e3
  let iq7 = @q.xmixcore.xlobuf_xq7.qnpn13g2[ic]*1e3
  let share = iq6/(iq6+iq7)
  echo "range $r quiescent: q1 emitter $&iq1 mA, vcclna $&ilna mA, lo tail q6 $&iq6 mA, q7 $&iq7 mA, q6 share $&share"
  echo "q1_ma_range$r = $&iq1"
  echo "lo_tail_q6_share_range$r = $&share"
  save @q.xmixcore.xlobuf_xq6.qnpn13g2[ic] @q.xmixcore.xlobuf_xq7.qnpn13g2[ic]
  tran 2p 6n 4n 2p
  let tail6 = @q.xmixcore.xlobuf_xq6.qnpn13g2[ic]
  let tail7 = @q.xmixcore.xlobuf_xq7.qnpn13g2[ic]
  let live = tail6/(tail6+tail7)
  meas tran share_min min live
  meas tran share_max max live
  echo "lo_share_min_range$r = $&share_min"
  echo "lo_share_max_range$r = $&share_max"
  destroy all
end
.endc
.end
