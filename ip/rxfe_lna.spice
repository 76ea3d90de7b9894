* rxfe_lna
.subckt rxfe_lna vcclna vcc gnd rfin lgin base emit lna_out vb range

* input dc block
xcb rfin lgin cap_cmim w=80u l=80u $ 9.6 pF, low impedance at the tone spacing for iip3

* base feed and cex
xrf vb base gnd rppd w=0.5u l=15.1u $ 8 kohm, its noise about 0.08 dB
xcex base emit cap_cmim w=13u l=13u $ 250 fF sets ft_eff so lg stays near 1.5 nH

* hl input capacitance
* Switched in across base and emitter in hl, it pulls Re(Zin) back from about 100 ohm,
* since gm rises with the current while Ls stays.
xchl base bhl cap_cmim w=16u l=16u $ 380 fF
xmchl bhl range emit gnd sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=7.48p ps=34.72u pd=36.74u $ 5 ohm beside 70 ohm of the cap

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
xrdq vcclna lna_out gnd rppd w=4u l=2.6u $ 180 ohm sets the lp gain, with less noise than a lower value
xrdqh dqh lna_out gnd rsil w=4u l=2u $ 4 ohm, with the pmos about 12 ohm across the load in hl
xmdqh dqh rangeb vcclna vcclna sg13_lv_pmos w=80u l=0.13u ng=16 as=13.6p ad=14.28p ps=69.44u pd=71.47u $ hl lowers the lna gain so the mixer input stays small
xminvp rangeb range vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvn rangeb range gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xct lna_out vcclna cap_cmim w=20u l=20u $ 600 fF, resonates with lload, returned to vcclna so a supply edge does not charge it

.ends rxfe_lna
