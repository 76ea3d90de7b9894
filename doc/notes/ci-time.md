# CI time with the drawn mixer core

With the mixer core extracted in every configuration, the supply-ripple bench, the later windows of the gain benches and the configurations run one after another, the fresh-clone CI run of commit 1336478 took 46 min on 8 cores, against its 30 min. Running the front end's configuration beside the others with eight runs each, its first fix, oversubscribed the cores.

Cause: the work itself grew. The extracted mixer core slows each RF transient by about 1.3 times, the chain benches read eight IF periods later (1.67 times longer runs), and supply_ripple adds eight runs of about 145 s. The model bench runs two simulations at a time and is also the bench of the planted IF fault, so it counts twice. The run of commit cc1239b, with the receiver on the mixer core's schematic and the cores split five to three between the two streams, passed in 39.9 min: 19.7 min for the front end's rows and 19.5 min for its faults, against 29 min for the other three configurations.

Fix: the RF transients of the gain, ripple, model and receiver benches take 4 ps steps in place of 2 ps, about 43 points a period at the RF and 48 at the LO. At tt chain_lp reads 23.932 dB against 23.904 dB with 2 ps, in 33 s against 57 s (commit cc1239b). The VCE, two-tone intercept, LO drive, supply-step and range benches keep their steps. The receiver's rows run on the mixer core's schematic, because the drawn core is judged in rxfe.toml and rxfe_mixer_core.toml. The run of commit e990761 then took 30 min 0 s. The model bench now runs four simulations at a time, so the IF-coil fault's reruns finish sooner once the other configurations are done, and the run of commit 1ec23bf took 29 min 39 s with the same figures. That leaves no margin, so a new bench must come with a cut elsewhere.
