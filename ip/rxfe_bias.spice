* rxfe_bias
.subckt rxfe_bias vcc gnd iref range trim3 trim2 trim1 trim0 vb vbr vblo bp

* reference diode, 10 units at 5 uA for 50 uA in
xqr1 iref iref er1 gnd npn13G2 Nx=5
xqr2 iref iref er2 gnd npn13G2 Nx=5
xrr1 er1 gnd gnd rppd w=0.5u l=7.4u $ 4 kohm, 0.1 V degeneration
xrr2 er2 gnd gnd rppd w=0.5u l=7.4u

* fixed trim units, 24 x 5 uA
xqf1 aref iref ef1 gnd npn13G2 Nx=4
xqf2 aref iref ef2 gnd npn13G2 Nx=4
xqf3 aref iref ef3 gnd npn13G2 Nx=4
xqf4 aref iref ef4 gnd npn13G2 Nx=4
xqf5 aref iref ef5 gnd npn13G2 Nx=4
xqf6 aref iref ef6 gnd npn13G2 Nx=4
xrf1 ef1 gnd gnd rppd w=0.5u l=9.35u $ 5 kohm, same drop as the reference
xrf2 ef2 gnd gnd rppd w=0.5u l=9.35u
xrf3 ef3 gnd gnd rppd w=0.5u l=9.35u
xrf4 ef4 gnd gnd rppd w=0.5u l=9.35u
xrf5 ef5 gnd gnd rppd w=0.5u l=9.35u
xrf6 ef6 gnd gnd rppd w=0.5u l=9.35u

* switched trim units, binary weighted
xqt0 aref iref et0 gnd npn13G2 Nx=1
xru0 et0 st0 gnd rppd w=0.5u l=38.2u $ 20 kohm
xmt0 st0 trim0 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqt1 aref iref et1 gnd npn13G2 Nx=2
xru1 et1 st1 gnd rppd w=0.5u l=19u $ 10 kohm
xmt1 st1 trim1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqt2 aref iref et2 gnd npn13G2 Nx=4
xru2 et2 st2 gnd rppd w=0.5u l=9.35u
xmt2 st2 trim2 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=6.68u pd=13.36u
xqt3a aref iref et3a gnd npn13G2 Nx=4
xqt3b aref iref et3b gnd npn13G2 Nx=4
xru3a et3a st3a gnd rppd w=0.5u l=9.35u
xru3b et3b st3b gnd rppd w=0.5u l=9.35u
xmt3a st3a trim3 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=6.68u pd=13.36u
xmt3b st3b trim3 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=6.68u pd=13.36u

* reference drop
xrref vcc aref gnd rppd w=2u l=12.8u $ 1.7 kohm, 0.25 V at code 6

* replica of q1, a tenth of its area
* vbr is joined to vb one level up. It stays a pin so the loop can be broken there for its gain.
xqp1 crep bp erep gnd npn13G2 Nx=1
xqp2 crep bp erep gnd npn13G2 Nx=1
xqp3 crep bp erep gnd npn13G2 Nx=1
xqp4 crep bp erep gnd npn13G2 Nx=1
* replica cascode
* It holds the replica at the collector-emitter voltage of Q1 under its own cascode, so that
* avalanche at a high supply moves both base currents alike. Its base copies Q2's base feed.
xqrc brep b2r crep gnd npn13G2 Nx=2 $ the density of q2
xrb2r vcc b2r gnd rppd w=1u l=61u $ 16 kohm, 10 x the q2 base feed
xcb2r b2r gnd cap_cmim w=26u l=26u $ 1 pF

xrnf vbr bp gnd rppd w=0.5u l=153.5u $ 10 x r_f, so both base drops follow beta
xcnf vbr bp cap_cmim w=18u l=18u $ 0.5 pF bypasses the feed inside the loop, whose pole with the replica's miller capacitance sat near 16 MHz
xrne erep gnd gnd rsil w=10u l=10u $ 8 ohm, 10 x the 0.8 ohm dc loss of ls
xrp1 vcc brep1 gnd rppd w=2u l=2.2u $ hl tap, 3/8 of the string
xrp2 brep1 brep gnd rppd w=2u l=3.8u
xmp2 brep1 rangeb brep vcc sg13_lv_pmos w=20u l=0.13u ng=4 as=3.4p ad=5.1p ps=17.36u pd=26.04u $ shorts the lower string in hl, so the replica cascode stays out of saturation at 1.4 V

* range select
xmip rangeb range vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin rangeb range gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* error amplifier, first stage with one input pair per range
xqal1 o1a brep el gnd npn13G2 Nx=1
xqal2 o1a brep el gnd npn13G2 Nx=1
xqbl1 o1b aref el gnd npn13G2 Nx=1
xqbl2 o1b aref el gnd npn13G2 Nx=1
xrtl el tl gnd rppd w=0.5u l=110u $ 60 kohm, 7 uA tail keeps gm1 low for the miller loop
xmtl tl rangeb gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqah1 o1a brep1 eh gnd npn13G2 Nx=1
xqah2 o1a brep1 eh gnd npn13G2 Nx=1
xqbh1 o1b aref eh gnd npn13G2 Nx=1
xqbh2 o1b aref eh gnd npn13G2 Nx=1
xrth eh th gnd rppd w=0.5u l=110u
xmth th range gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The tail current follows vcc less the reference drop and one vbe, and the loads are 1.6 times
* the tail resistor, so o1a and o1b move only a fifth of a supply step. The second stage keeps
* its collector-emitter voltage, and its tail current rises with vcc by about what the vb load
* draws more.
xrl1a vcc o1a gnd rppd w=0.5u l=184.6u $ 96 kohm
* The unused output o1b still drives vb through qc2 and qc1 as a common-base path that
* bypasses the miller capacitor. It is held at ac ground to keep that path out of the loop.
* With 96 kohm its ground sets the slowest tail after a supply step, so it is no larger than
* the phase margin at ff_cold needs.
xco1b o1b gnd cap_cmim w=36u l=36u $ 2 pF
xrl1b vcc o1b gnd rppd w=0.5u l=184.6u

* second stage drives the common base node
xqc1 vb o1a e2 gnd npn13G2 Nx=2
xqc2 vcc o1b e2 gnd npn13G2 Nx=2
xrt2 e2 gnd gnd rppd w=2u l=2.7u $ 400 ohm, 400 uA tail, so a supply edge moves o1a little
* The load of vb is fed through a low-pass from vcc, so that a supply edge reaches vb more
* slowly than the loop can follow.
xrl2f vcc vbf gnd rppd w=0.5u l=4.6u $ 2.5 kohm
xrl2 vbf vb gnd rppd w=0.5u l=4.6u $ 2.5 kohm, the load also feeds every base current
xcvbf vbf gnd cap_cmim w=115u l=115u $ 20 pF
xcm vb cz cap_cmim w=58u l=58u $ miller, 5 pF
xrz cz o1a gnd rppd w=2u l=2u $ 260 ohm near 1/gm2, cancels the right-half-plane zero
xcvb vb gnd cap_cmim w=60u l=60u $ 5.4 pF, rf ground at the base feeds

* lo buffer bias
xrblo vcc vblo gnd rppd w=0.5u l=9.35u $ 5 kohm, 100 uA
xqlo vblo vblo elo gnd npn13G2 Nx=1
xrelo elo gnd gnd rppd w=0.5u l=6.3u $ 3.5 kohm lifts vblo to 1.1 V, so the lo pair emitters sit higher
xcblo vblo gnd cap_cmim w=36u l=36u $ 2 pF

.ends rxfe_bias
