* rxfe_lobuf
.subckt rxfe_lobuf vcc gnd loin lop lon vblo

* input block and termination
xcin loin in cap_cmim w=45e-6 l=45e-6 $ 3 pf, 10 ohm at 5.15 ghz
xrterm in vblo gnd rppd w=8e-6 l=1.27e-6 $ 50 ohm
xcdec vblo gnd cap_cmim w=70e-6 l=70e-6 $ 7.4 pf, the termination current returns through it

* pair and tail
xq6 lon in emit gnd npn13G2 Nx=4 $ 0.2 ma per unit idle, under 0.7 ma per unit at the lo peak
xq7 lop vblo emit gnd npn13G2 Nx=4 $ same as q6
xrtail emit gnd gnd rppd w=8e-6 l=5.4e-6 $ 190 ohm, 1.4 ma idle with vblo at 1.1 V

* unequal loads
* The resistive tail follows the driven base, so q6 swings about twice the current of q7.
* The q7 load is doubled to bring lop and lon to similar amplitudes.
xrl6 vcc lon gnd rppd w=4e-6 l=3e-6 $ 210 ohm
xrl7 vcc lop gnd rppd w=4e-6 l=6.2e-6 $ 420 ohm


.ends rxfe_lobuf
