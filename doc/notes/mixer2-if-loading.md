# First IF loaded by the running second mixer

The second IF plan expects the running switches to add about 6.2 kΩ across the first IF, a loss of 0.74 dB against the 1 kΩ termination. The bench of the mixer alone (benches/mixer2_alone.sp) drives it from a copy of the IF tank, 15 nH and 3.5 pF on each side with 1.2 kΩ of differential loss, tuned with the mixer's 0.3 pF to 644 MHz. At tt and 16.1 MHz of baseband, the IF at ifp and ifn is 0.267 of the tank's open-circuit voltage with the switches running, and 0.439 with all four phase sources held at 0 V (`signoff sim CONFIG mixer2_alone --corner tt` on commit 64362a8, schematic, from a working configuration that adds rxfe_mixer2 and the bench, and the same deck with the phases held low). The IF therefore falls by 4.3 dB when the second mixer starts, and the switching part of its input is about 0.8 kΩ differential, not 6.2 kΩ.

The cause is the tank capacitance. Each hold capacitor returns its own voltage to the switch node for a quarter of the LO2 period, so the switch node carries a staircase rich in odd harmonics of the second LO. Through the 5 pF coupling capacitors those harmonics meet the tank's 3.5 pF, which is nearly a short above 1.9 GHz, and the charge that is shared at every phase edge is lost in the switch channels. This is the harmonic shunt loss of a four-phase voltage-mode mixer whose source impedance is low at the LO harmonics. The baseband over the IF at the mixer input stays at 0.84 (gain_i), close to the ideal 0.90 less the pole, because the loss sits at the input.

The same loss sets the baseband pole. The hold capacitors see a lower source resistance than the tank's, so 2 pF on each baseband node left the pole near 66 MHz. A sweep on the schematic at tt (benches/mixer2_alone.sp at 4.025 and 16.1 MHz of baseband, before commit 343e07b, which holds the chosen value) gave these losses of the 16.1 MHz tone against the 4.025 MHz one, both from the tank's open-circuit voltage:

| Hold capacitor | Loss at 16.1 MHz |
|---|---|
| 2 pF | 0.25 dB |
| 3.75 pF | 0.35 dB |
| 4.5 pF | 0.41 dB |
| 6 pF | 0.54 dB |
| 8 pF | 0.74 dB |

The hold capacitors are 6 pF, which puts the pole near 40 MHz. On commit 64362a8 the same pair of runs gives 0.54 dB.

This first cut does not remove the loss. It lowers the receiver's gain by about 3.5 dB against the plan's budget, which the LP chain covers at tt (24.93 dB of conversion gain, 37.9 dB of voltage gain into the termination, against the 24 dB receiver row). A series impedance between the tank and the switches at the LO2 harmonics, or a baseband that holds the switch node at a low impedance, would recover it, and the receiver bench decides whether either is needed.
