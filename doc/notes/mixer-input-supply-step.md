# Supply step through the mixer's shunt coil

With two 4 pF coupling caps and the 10 nH shunt coil at rfsh, supply_step read a peak of 38.9 % of the vcclna current in LP at tt (1.07 mA on 2.74 mA), against 25 % and 10.6 % before the coil (commit cbdff8a, both cores extracted). HL read 14.7 % of 7.2 mA, the same 1.05 mA.

Cause: below the RF band the coil ties rfsh to ground, so a supply edge on lna_out charges xcrf through the coil. Before, xcrf fed Q3's base, which sat on its 13.3 kohm feed and followed the edge. The 4 pF with the 10 nH also ring near 800 MHz, which the 1 ns edge excites.

Attempts, with xcrf2 at 4 pF and the coil at 10 nH, the chain's LP gain at tt over periods 32 to 40 on the schematic mixer and the step peak in LP (scratch configurations on commit cbdff8a):

| xcrf | Gain at tt | Step peak tt / ss_cold |
|---|---|---|
| 4 pF | 24.21 dB | 38.9 % / not run |
| 2 pF | 23.96 dB | 21.4 % / 25.2 % |
| 1.5 pF | 23.80 dB | 16.6 % / 19.5 % |
| 1 pF | 23.49 dB | 11.7 % / 13.5 % |

With 1 pF a smaller coil lost more gain (21.8 dB at 2.5 nH, 23.2 dB at 6 nH) and a larger one no more (23.6 dB at 15 nH).

Fix: xcrf is 1.5 pF, which keeps the step peak at ss_cold 5.5 points under its row for 0.4 dB of gain. The ripple that reaches rfsh falls with xcrf, so the supply_ripple rows gain margin.
