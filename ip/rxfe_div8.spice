* rxfe_div8
.subckt rxfe_div8 vcc gnd lop lon iref if2en ip in qp qn

* enable
xmeni if2enb if2en vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmenn if2enb if2en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference copies, 2 x 5 uA
xqc1 pd iref ec1 gnd npn13G2 Nx=1
xqc2 pd iref ec2 gnd npn13G2 Nx=1
xrc1 ec1 sc1 gnd rppd w=0.5u l=38.2u $ 20 kohm, the 0.1 V drop of the reference
xrc2 ec2 sc2 gnd rppd w=0.5u l=38.2u
xmc1 sc1 if2en gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc2 sc2 if2en gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos mirror
xmpd pd pd vcc vcc sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmpoff pd if2en vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpn nd pd vcc vcc sg13_lv_pmos w=16u l=1u ng=2 as=2.72p ad=5.44p ps=17.36u pd=32.68u $ 20 uA
xmpb vbc pd vcc vcc sg13_lv_pmos w=32u l=1u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u $ 40 uA

* tail mirror
xmnd nd nd gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnoff nd if2enb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clock bias
* The clock gates sit one vgs plus 0.25 V up, so the tails keep their saturation at ss and -40 C.
* Its 40 uA charges the clock feeds and their coupling capacitors within about 20 ns of if2en
* rising. At 10 uA and 0.5 pF the bias took over 80 ns and the divider stalled on the way.
xrbc vbc vbcl gnd rppd w=0.5u l=12u $ 6.25 kohm
xmbc vbcl vbcl gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcbc vbc gnd cap_cmim w=8u l=8u $ 0.1 pF

* first stage clock, 30 fF from the lo buffer
xck1p lop c1p cap_cmim w=4.4u l=4.4u $ 30 fF with its edge
xck1n lon c1n cap_cmim w=4.4u l=4.4u
xrb1p vbc c1p gnd rppd w=0.5u l=38.2u $ 20 kohm
xrb1n vbc c1n gnd rppd w=0.5u l=38.2u

* first stage master, 0.35 mA
* The hold pairs of every stage are twice the data pairs, so that the symmetric state
* regenerates even while a weak clock steers only part of the tail.
xm1mt t1m nd gnd gnd sg13_lv_nmos w=35u l=0.5u ng=5 as=7.14p ad=7.14p ps=44.08u pd=44.08u
xm1mcp a1m c1p t1m gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=7.36u pd=14.36u
xm1mcn b1m c1n t1m gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=7.36u pd=14.36u
xm1mdp m1n s1n a1m gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=7.36u pd=14.36u
xm1mdn m1p s1p a1m gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=7.36u pd=14.36u
xm1mhp m1n m1p b1m gnd sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=2.04p ps=14.72u pd=14.72u
xm1mhn m1p m1n b1m gnd sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=2.04p ps=14.72u pd=14.72u
xr1mp vcc m1p gnd rppd w=1u l=3.65u $ 1 kohm
xr1mn vcc m1n gnd rppd w=1u l=3.65u

* first stage slave
xm1st t1s nd gnd gnd sg13_lv_nmos w=35u l=0.5u ng=5 as=7.14p ad=7.14p ps=44.08u pd=44.08u
xm1scp a1s c1n t1s gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=7.36u pd=14.36u
xm1scn b1s c1p t1s gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=7.36u pd=14.36u
xm1sdp s1n m1p a1s gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=7.36u pd=14.36u
xm1sdn s1p m1n a1s gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=7.36u pd=14.36u
xm1shp s1n s1p b1s gnd sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=2.04p ps=14.72u pd=14.72u
xm1shn s1p s1n b1s gnd sg13_lv_nmos w=12u l=0.13u ng=4 as=2.04p ad=2.04p ps=14.72u pd=14.72u
xr1sp vcc s1p gnd rppd w=1u l=3.65u
xr1sn vcc s1n gnd rppd w=1u l=3.65u

* second stage clock from the first master
xck2p m1p c2p cap_cmim w=8u l=8u $ 97 fF, far above the clock gates
xck2n m1n c2n cap_cmim w=8u l=8u
xrb2p vbc c2p gnd rppd w=0.5u l=38.2u
xrb2n vbc c2n gnd rppd w=0.5u l=38.2u

* second stage master, 0.15 mA
xm2mt t2m nd gnd gnd sg13_lv_nmos w=15u l=0.5u ng=3 as=3.4p ad=3.4p ps=21.36u pd=21.36u
xm2mcp a2m c2p t2m gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=5.36u pd=9.36u
xm2mcn b2m c2n t2m gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=5.36u pd=9.36u
xm2mdp m2n s2n a2m gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2mdn m2p s2p a2m gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2mhp m2n m2p b2m gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=7.36u pd=14.36u
xm2mhn m2p m2n b2m gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=7.36u pd=14.36u
xr2mp vcc m2p gnd rppd w=0.5u l=4.45u $ 2.4 kohm
xr2mn vcc m2n gnd rppd w=0.5u l=4.45u

* second stage slave
xm2st t2s nd gnd gnd sg13_lv_nmos w=15u l=0.5u ng=3 as=3.4p ad=3.4p ps=21.36u pd=21.36u
xm2scp a2s c2n t2s gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=5.36u pd=9.36u
xm2scn b2s c2p t2s gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=5.36u pd=9.36u
xm2sdp s2n m2p a2s gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2sdn s2p m2n a2s gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2shp s2n s2p b2s gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=7.36u pd=14.36u
xm2shn s2p s2n b2s gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=7.36u pd=14.36u
xr2sp vcc s2p gnd rppd w=0.5u l=4.45u
xr2sn vcc s2n gnd rppd w=0.5u l=4.45u

* third stage clock from the second master
xck3p m2p c3p cap_cmim w=8u l=8u
xck3n m2n c3n cap_cmim w=8u l=8u
xrb3p vbc c3p gnd rppd w=0.5u l=38.2u
xrb3n vbc c3n gnd rppd w=0.5u l=38.2u

* third stage master gives i, 0.1 mA
xm3mt t3m nd gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 as=1.7p ad=3.4p ps=11.36u pd=20.68u
xm3mcp a3m c3p t3m gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=5.36u pd=9.36u
xm3mcn b3m c3n t3m gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=5.36u pd=9.36u
xm3mdp in qn a3m gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm3mdn ip qp a3m gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm3mhp in ip b3m gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=7.36u pd=14.36u
xm3mhn ip in b3m gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=7.36u pd=14.36u
xr3mp vcc ip gnd rppd w=0.5u l=6.15u $ 3.3 kohm
xr3mn vcc in gnd rppd w=0.5u l=6.15u

* third stage slave gives q
xm3st t3s nd gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 as=1.7p ad=3.4p ps=11.36u pd=20.68u
xm3scp a3s c3n t3s gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=5.36u pd=9.36u
xm3scn b3s c3p t3s gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=5.36u pd=9.36u
xm3sdp qn ip a3s gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm3sdn qp in a3s gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm3shp qn qp b3s gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=7.36u pd=14.36u
xm3shn qp qn b3s gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=7.36u pd=14.36u
xr3sp vcc qp gnd rppd w=0.5u l=6.15u
xr3sn vcc qn gnd rppd w=0.5u l=6.15u

* wiring estimates
cw_c1p c1p gnd 3f
cw_c1n c1n gnd 3f
cw_m1p m1p gnd 5f
cw_m1n m1n gnd 5f
cw_s1p s1p gnd 5f
cw_s1n s1n gnd 5f

.ends rxfe_div8
