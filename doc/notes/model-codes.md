# Model gain at every trim code

The model gives the conversion gain as the LNA's open-circuit gain times the mixer's gain from that voltage to the IF, each from its own block run (note model-block-split). The LNA's figures followed the trim code by slopes against 20 log10 of the code's LNA current, but the mixer's gain and intercept and the supply current outside the LNA were those of code 6.

## Failure

Off code 6 the model missed the chain by up to 1.79 dB at tt. The chain figures below come from the model bench at tt on commit a5bee1d (`signoff sim signoff/rxfe.toml model --corner tt`, extracted core, mixer and LO buffer as schematics). The figures of the old model come from the parameter file of the same bench on commit b5c7f36, evaluated at these codes with that commit's model.

| Range | Code | Chain | Old model | Difference |
|---|---|---|---|---|
| LP | 0 | 22.28 dB | 23.96 dB | +1.68 dB |
| LP | 15 | 27.83 dB | 26.04 dB | -1.79 dB |
| HL | 0 | 11.68 dB | 12.48 dB | +0.81 dB |
| HL | 15 | 14.93 dB | 14.14 dB | -0.80 dB |

Over the codes the chain's LP gain moves 5.5 dB and the old model's 2.1 dB. The bench compared the two at code 6 alone, where they agree within 0.01 dB.

## Cause

Q3's base is fed from vb, so the mixer's current follows the code as Q1's does. At tt the mixer's gain at the chain's level rises from 19.74 dB at code 0 to 23.05 dB at code 15 in LP and from 17.71 to 19.29 dB in HL, and the supply current outside the LNA rises by 0.93 mA (LP) and 0.60 mA (HL) for each mA of LNA current. The old model held all of this at its code 6 value.

## Fix

The model bench runs the mixer with the LO buffer at codes 0, 6 and 15 in both ranges, each with that code's vb, vblo and Norton equivalent, at the chain's level and 8 dB more. Each range gets three more parameters: the slopes of the mixer's gain and of its intercept against 20 log10 of the LNA current, and the slope of the supply current outside the LNA in mA per mA. The bench compares the model with the chain at the same six points and reports the worst difference.

Fitting the intercept of each code from its two levels and taking its slope failed at ff_cold. There the larger level clips the IF in LP at code 15 (the gain falls by 7.9 dB between the two levels, against 3.1 dB at code 6 and 0.4 dB at code 0), the smooth law fits a gain of 46 dB through those two points, and the model missed the chain by -8.85 dB at code 0 and -2.09 dB at code 15 (commit a5bee1d). The intercept therefore gets a slope only when every code's larger level lies below its fitted intercept, and it stays flat over the codes otherwise. The mixer's gain slope is fitted to the gains that give back each code's output at the chain's level under the model's intercept of that code, so an error of the intercept no longer moves the gain at -40 dBm.

## Result

Worst difference between the model and the chain over codes 0, 6 and 15 in both ranges, from `signoff sim signoff/rxfe.toml model --corner C` on the extracted core with the mixer and LO buffer as schematics (tt on commit f601bcf, the other corners on commit e58ba65, the same bench and model):

| Corner | LP code 0 | LP code 15 | HL code 0 | HL code 15 | Worst |
|---|---|---|---|---|---|
| tt | -0.001 dB | -0.021 dB | +0.077 dB | +0.061 dB | 0.077 dB, HL code 0 |
| ss_cold | +0.179 dB | +0.116 dB | +0.119 dB | +0.094 dB | 0.179 dB, LP code 0 |
| ss_hot | +0.158 dB | +0.113 dB | +0.114 dB | +0.115 dB | 0.158 dB, LP code 0 |
| ff_cold | -0.056 dB | -0.102 dB | +0.109 dB | +0.081 dB | 0.109 dB, HL code 0 |

At code 6 the differences stay at 0.008 (tt), 0.003 (ss_cold), 0.029 (ss_hot) and 0.032 dB (ff_cold). Most of what remains comes from the LNA, whose gain is slightly concave against 20 log10 of its current, so its single slope over the 16 codes lies 0.04 to 0.08 dB above the block run at codes 0 and 15.

With the mixer's slopes the model's gain at the code that the production trim holds (code 7 in both ranges) rises by 0.24 dB in LP at tt, to 25.30 dB. With the IF tank capacitors drawn 84 µm square the same bench at ss_hot gives 2.49 dB there, below the 14 dB of its row, and the model still agrees with that chain within 0.14 dB.
