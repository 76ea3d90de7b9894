# Noise figure lost to the capacitance of the wider straps

The first centre-fed straps put TopMetal1 over the full 3.8 µm of the emitter strap and the 2 µm base strap of Metal5 and TopMetal1 1.8 µm below it. The LP noise figure at ss_hot on the extracted core rose from 2.355 dB (commit a3dc05b) to 2.439 dB (commit 3f196f7), both with capacitance alone (`signoff sim signoff/rxfe_core.toml lna_noise --corner ss_hot`).

Cause: the capacitance from base to emit rose from 9.3 to 25.3 fF, and from base to ground from 20.4 to 29.6 fF. TopMetal1 is 2 µm thick, so the two straps face each other over their whole length. Restoring one wiring capacitor at a time to its old value in the extracted netlist and rerunning the deck gave 2.383 dB for base to emit, 2.414 dB for base to ground, and 2.436 and 2.438 dB for emit to xlna_c1 and to ground, so the coupling between the straps set most of the loss.

Fix: the TopMetal1 of the emitter strap covers only its upper 2.4 µm, 3.2 µm from the base strap's TopMetal1, which still keeps the drop at 8 mA at 0.715 mV. The base to emit capacitance is 22.4 fF and the noise figure at ss_hot 2.428 dB (commit 8a6c78a, extracted, capacitance alone). Moving the base strap a further 0.6 or 1.3 µm down gained less than 0.01 dB, because its capacitance to ground grew, so it stays at -4.7 to -2.7 µm.
