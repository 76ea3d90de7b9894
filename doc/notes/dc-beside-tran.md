# DC sweep beside a transient in one deck

The first version of benches/mixer2_alone.sp swept one switch with `.dc` for its on-resistance and ran the mixer with `.tran` in the same deck. In batch mode ngspice ran the transient alone, printed no `.meas dc` result and gave no error, so ron_max_ohm was simply missing from the run.

Fix: the switch's channel is ramped from 0 to 0.5 V over the transient with 1 mV held across it, and `.meas tran ron_max_ohm max` reads the largest on-resistance. The ramp takes the whole run (155 ns), so the junction charging current is about 0.1 % of the channel current. At tt the ramp gives 96.8 Ω, and a separate `.dc` of the same switch gave 97.1 Ω.
