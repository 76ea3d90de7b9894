* rxfe_lna
.subckt rxfe_lna vcclna vcc gnd rfin lgin base emit lna_out vb range

* input dc block
xcb rfin lgin cap_cmim w=80u l=80u $ 9.6 pF, low impedance at the tone spacing for iip3

* base feed and cex
xrf vb base gnd rppd w=0.5u l=7.4u $ 4 kohm keeps its noise under 0.15 dB
xcex base emit cap_cmim w=13u l=13u $ 250 fF sets ft_eff so lg stays near 1.5 nH

* input device, 40 emitter units at 75 uA each in lp
xq1a c1 base emit gnd npn13G2 Nx=4
xq1b c1 base emit gnd npn13G2 Nx=4
xq1c c1 base emit gnd npn13G2 Nx=4
xq1d c1 base emit gnd npn13G2 Nx=4
xq1e c1 base emit gnd npn13G2 Nx=4
xq1f c1 base emit gnd npn13G2 Nx=4
xq1g c1 base emit gnd npn13G2 Nx=4
xq1h c1 base emit gnd npn13G2 Nx=4
xq1i c1 base emit gnd npn13G2 Nx=4
xq1j c1 base emit gnd npn13G2 Nx=4

* cascode, half the area of q1
xq2a lna_out b2 c1 gnd npn13G2 Nx=4
xq2b lna_out b2 c1 gnd npn13G2 Nx=4
xq2c lna_out b2 c1 gnd npn13G2 Nx=4
xq2d lna_out b2 c1 gnd npn13G2 Nx=4
xq2e lna_out b2 c1 gnd npn13G2 Nx=4

* cascode base, vcc less its own base current
xrb2 vcc b2 gnd rppd w=1u l=6u $ 1.6 kohm, 15 to 60 mV over beta
xcb2 b2 gnd cap_cmim w=50u l=50u $ 3.75 pF, 7 ohm at 5.8 GHz

* load de-q and tank
xrdq vcclna lna_out gnd rppd w=4u l=1.3u $ 93 ohm sets the lp gain
xrdqh dqh lna_out gnd rppd w=4u l=0.4u $ 29 ohm more in hl, for output swing and iip3
xmdqh dqh rangeb vcclna vcclna sg13_lv_pmos w=40u l=0.13u ng=8 as=8.4p ad=9.6p ps=48.4u pd=50.4u
xminvp rangeb range vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvn rangeb range gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xct lna_out gnd cap_cmim w=20u l=20u $ 600 fF, resonates with lload

.ends rxfe_lna
