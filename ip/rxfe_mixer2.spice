* rxfe_mixer2
.subckt rxfe_mixer2 vcc gnd ifp ifn p0 p90 p180 p270 bbip bbin bbqp bbqn iref

* if coupling
xccp ifp ap cap_cmim w=57.7e-6 l=57.7e-6 $ 5 pf, 50 ohm at 644 mhz
xccn ifn an cap_cmim w=57.7e-6 l=57.7e-6

* if termination, 2 x 500 ohm to vcm2
* Each half is two short rppd in series. Their contact heads carry about a quarter of the
* resistance, do not follow the sheet corner and fall with temperature, so the termination
* stays inside 1 kohm +-10 % at wcs and bcs.
xrtp1 ap tp gnd rppd w=1e-6 l=0.66e-6
xrtp2 tp vcm2 gnd rppd w=1e-6 l=0.66e-6
xrtn1 an tn gnd rppd w=1e-6 l=0.66e-6
xrtn2 tn vcm2 gnd rppd w=1e-6 l=0.66e-6
xcterm1 ifp ifn cap_cmim w=9e-6 l=9e-6 $ 0.12 pf, with its twin and the parasitics 0.3 pf
xcterm2 ifn ifp cap_cmim w=9e-6 l=9e-6

* i switches
xmi0p ap p0 bbip gnd sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xmi0n an p0 bbin gnd sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xmi180p ap p180 bbin gnd sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xmi180n an p180 bbip gnd sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u

* q switches
xmq90p ap p90 bbqp gnd sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xmq90n an p90 bbqn gnd sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xmq270p ap p270 bbqn gnd sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xmq270n an p270 bbqp gnd sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u

* baseband hold capacitors
xchip bbip gnd cap_cmim w=63.2e-6 l=63.2e-6 $ 6 pf
xchin bbin gnd cap_cmim w=63.2e-6 l=63.2e-6
xchqp bbqp gnd cap_cmim w=63.2e-6 l=63.2e-6
xchqn bbqn gnd cap_cmim w=63.2e-6 l=63.2e-6

* vcm2 from the reference
* The copy has the reference's emitter drop, so it carries 5 uA. The pmos mirror is 8 to 1, and its
* output, with its drain near vcc, gives 43 uA.
xqcm pcm iref ecm gnd npn13G2 Nx=1
xrcm ecm gnd gnd rppd w=0.5e-6 l=38.2e-6 $ 20 kohm
xmpd pcm pcm vcc vcc sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpo vcm2 pcm vcc vcc sg13_lv_pmos w=80u l=0.5u ng=8 as=15.3p ad=13.6p ps=96.12u pd=81.36u
xrvcm vcm2 gnd gnd rppd w=0.5e-6 l=11.1e-6 $ 5.8 kohm, 0.25 V at 43 uA
xcvcm vcm2 gnd cap_cmim w=81.6e-6 l=81.6e-6 $ 10 pf

* wiring estimates
cw_ap ap gnd 10f
cw_an an gnd 10f
cw_ccp ap gnd 20f $ bottom plate of the coupling capacitor
cw_ccn an gnd 20f
cw_bbip bbip gnd 5f
cw_bbin bbin gnd 5f
cw_bbqp bbqp gnd 5f
cw_bbqn bbqn gnd 5f

.ends rxfe_mixer2
