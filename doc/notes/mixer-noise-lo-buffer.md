# LO buffer noise in the mixer noise estimate

The mixer noise estimate (bench mixer_noise of benches/records.toml, on the extracted core with the mixer and LO buffer as schematics) is led by noise that reaches the switch bases, not by Q3. The LO buffer's pair, its loads, its tail and its 50 ohm termination make noise at the 644 MHz IF, and the 0.6 pF coupling capacitors pass it to the bases of Q4 and Q5 (412 ohm at the IF against the 7.5 kohm base feeds). Frozen at the balanced point the pair amplifies that noise in full, and 97% of the frozen IF noise comes from the LO buffer at tt in LP.

A hard-switched pair passes base noise only while it crosses over, so the estimate weights this group by the mean of sech^2 of the LO drive over one period. With the measured swing of 445 mV at the bases at tt, the weight is 0.074 (0.103 at ss_hot, where the swing is 385 mV and the thermal voltage larger). After that weight the group is still the largest share of the output noise.

| Corner | Range | Source | Tail | Switching | IF tank |
|---|---|---|---|---|---|
| tt | LP | 22% | 12% | 65% | 1% |
| tt | HL | 12% | 8% | 80% | 0.4% |
| ss_hot | LP | 17% | 14% | 68% | 1.4% |

The weight uses the shot-noise law of the pair, which is the larger of its two laws (base-resistance noise falls as sech^4), so the switching share is an upper bound for this model. No row limits the mixer noise figure. Where it matters, a high-pass between the LO buffer and the switch bases with its corner between the IF and the LO would cut this noise, and the estimate would then be rerun.
