# Slow tail after a supply step

The supply_step bench read its settled current 450 ns after each edge while the vcclna current still drifted by about 0.5% with a time constant near 1.7 us. The drift came from o1b, the unused first-stage output of the error amplifier, whose 96 kohm load and 18 pF ground held it while its loads moved it by a fifth of the step. With each level held 3 us and the settled value read at the end of the hold, the extracted core at the ff with wcs passives crossing settled within 2% in 224 ns (LP) and 234 ns (HL), past the 200 ns of its row (`signoff sim benches/records.toml supply_step --corner ff_wcs_cold`).

Splitting the ground 1 to 4 between vcc and gnd moved o1b by its dc share at once, but o1a is held by the Miller capacitor at the edge, so the peak rose to 28%. A smaller ground to gnd alone was taken instead. Over the o1b capacitor (extracted core, ff_wcs_cold settling and ff_cold phase margin): 1 pF gave 151 ns and 54 degrees, 2 pF 164 ns and 64 degrees, 3.75 pF 180 ns and 72 degrees, 7.3 pF 202 ns and 77 degrees. The design keeps 2 pF.

Result on the extracted core (`signoff sim signoff/rxfe.toml supply_step range_step bias_loop --corner C` at each corner, commit 78e75b4): settling 32 ns at tt, 107 ns at ss_cold, 36 ns at ss_hot, 129 ns at ff_cold and 164 ns at ff_wcs_cold, peak at most 13.4%, phase margin 64.3 degrees at ff_cold and 64.1 degrees at ff_wcs_cold.
