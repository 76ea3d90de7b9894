* rxfe_mixer
.subckt rxfe_mixer vcc gnd rf rfsh lop lon ifp ifn ifc vb range

* rf coupling and base feed
* lna_out carries the supply ripple of vcclna through the load coil. The two coupling caps and
* the shunt coil at rfsh (in rxfe_top) form a high-pass whose middle node the coil holds at
* ground below a few hundred MHz, so the ripple does not reach q3's base. A supply edge charges
* xcrf through the coil, which is why it is not larger.
xcrf rf rfsh cap_cmim w=31.6e-6 l=31.6e-6 $ 1.5 pf, 2 pf took the supply-step peak past 25 % at ss_cold
xcrf2 rfsh q3b cap_cmim w=52e-6 l=52e-6 $ 4 pf, large beside q3's input so the rf reaches the base
xrf3 vb q3b gnd rppd w=1e-6 l=51e-6 $ 13.3 kohm, r_f scaled by 40/24 so the feed drop matches q1

* gm device, six legs
* In lp a wide nmos shorts each leg's degeneration for gain. In hl the legs carry about
* twice the current through their rsil, which holds the mixer out of compression.
xq3a tail q3b e3a gnd npn13G2 Nx=4 $ 24 units at the q1 density in lp
xq3b tail q3b e3b gnd npn13G2 Nx=4
xq3c tail q3b e3c gnd npn13G2 Nx=4
xq3d tail q3b e3d gnd npn13G2 Nx=4
xq3e tail q3b e3e gnd npn13G2 Nx=4
xq3f tail q3b e3f gnd npn13G2 Nx=4
xre3a e3a gnd gnd rsil w=1e-6 l=7.6e-6 $ 60 ohm, 35 mV at the hl leg current
xre3b e3b gnd gnd rsil w=1e-6 l=7.6e-6
xre3c e3c gnd gnd rsil w=1e-6 l=7.6e-6
xre3d e3d gnd gnd rsil w=1e-6 l=7.6e-6
xre3e e3e gnd gnd rsil w=1e-6 l=7.6e-6
xre3f e3f gnd gnd rsil w=1e-6 l=7.6e-6
xms3a e3a rangeb gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=7.48p ps=34.72u pd=36.74u $ about 7 ohm, on in lp
xms3b e3b rangeb gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=7.48p ps=34.72u pd=36.74u
xms3c e3c rangeb gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=7.48p ps=34.72u pd=36.74u
xms3d e3d rangeb gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=7.48p ps=34.72u pd=36.74u
xms3e e3e rangeb gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=7.48p ps=34.72u pd=36.74u
xms3f e3f rangeb gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=7.48p ps=34.72u pd=36.74u

* range select
xmip rangeb range vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin rangeb range gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switching pair
xq4 ifp b4 tail gnd npn13G2 Nx=3 $ 0.6 ma per unit when fully on, far below peak ft
xq5 ifn b5 tail gnd npn13G2 Nx=3 $ same as q4
xrb4 vcc b4 gnd rppd w=1e-6 l=29e-6 $ 7.5 kohm, base drop stays under 50 mv in hl with lo applied
xrb5 vcc b5 gnd rppd w=1e-6 l=29e-6 $ same as xrb4
xclo4 lop b4 cap_cmim w=20e-6 l=20e-6 $ 0.6 pf, several times the switch input capacitance
xclo5 lon b5 cap_cmim w=20e-6 l=20e-6 $ same as xclo4

* hl if shunt
* In hl the shunt holds the if within 0.25 V a side with the two-tone pair, which the second
* mixer's switches need. The pmos sits at the centre, so its terminals move symmetrically about
* a fixed common mode and its channel stays linear. It is kept narrow because its overlap
* capacitance, off in lp, detunes the lp tank.
xrshp ifp shp gnd rppd w=4e-6 l=0.5e-6 $ 50 ohm
xrshn ifn shn gnd rppd w=4e-6 l=0.5e-6 $ same as xrshp
xmsh shp rangeb shn vcc sg13_lv_pmos w=12u l=0.13u ng=4 as=2.04p ad=2.24p ps=10.42u pd=11.02u $ about 190 ohm, on in hl

* if common-mode feed
* The if coils return to ifc, about 0.27 V below vcc in both ranges, so that the conducting
* switch saturates and clips the if swing before the switch that is off sees 1.6 V. The hl
* branch halves the feed resistance for the doubled hl current.
xrifc vcc ifc gnd rppd w=4e-6 l=2.2e-6 $ 150 ohm, 0.26 V at 1.7 mA
xrifch ifch ifc gnd rppd w=4e-6 l=1.9e-6 $ 135 ohm, with the pmos 150 ohm in hl
xmifch ifch rangeb vcc vcc sg13_lv_pmos w=40u l=0.13u ng=8 as=6.8p ad=7.48p ps=34.72u pd=36.74u
xcifc ifc gnd cap_cmim w=40e-6 l=40e-6 $ 2.4 pF, common-mode return

* if tank capacitors
xcifp ifp vcc cap_cmim w=48e-6 l=48e-6 $ 3.5 pf, tunes 15 nh and the load to 644 mhz
xcifn ifn vcc cap_cmim w=48e-6 l=48e-6 $ same as xcifp


.ends rxfe_mixer
