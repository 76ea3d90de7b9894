# Bias loop on a supply step

The new supply_step bench (both supplies 1.4 to 1.6 V and back in 1 ns, RF and LO off) gave a vcclna current peak of 467% of its settled value in LP at tt, settling within 2% only after 320 ns (`signoff sim benches/records.toml supply_step --corner tt --schematic`, first circuit). Four causes were found in turn, each by probing vb, o1a, o1b, e2 and the loop error (brep less aref) through the step.

1. xco1b held o1b to vcc, so a supply edge was a differential input of the second stage. Returned to ground, the peak fell to 31%.
2. The first-stage loads and the second-stage tail resistor made e2 follow vcc, and at 1.6 V qc1 had 0.29 V across it. The first-stage tail is now a resistor from the replica emitter node, so its current follows vcc less the reference drop and one VBE, and the loads are 1.6 times the tail resistor. o1a and o1b then move a fifth of a supply step, qc1 keeps 0.5 V or more, and the second-stage tail (400 ohm, qc2 collector on vcc) draws about as much more current on a rising supply as the vb load does.
3. The first stage slewed through the Miller capacitor while the second stage needed 36 mV more input to absorb the 40 uA that the vb load draws more. A 400 uA second-stage tail needs a third of that.
4. The 80 kohm replica feed and the replica's Miller capacitance made a pole near 16 MHz, which held the loop bandwidth down. 0.5 pF across the feed removes it, and Q1's own 8 kohm feed is unchanged.

The vb load is also fed through a 2.5 kohm and 20 pF low-pass, and the LNA tank capacitor returns to vcclna, so a supply edge does not charge it. The Miller capacitor is now 5 pF.

Result on the schematic (`signoff sim benches/records.toml supply_step bias_loop --schematic` at each corner and crossing): peak 12.8% to 19.5% and settling 110 to 154 ns at the four corners, 15% to 22.7% and at most 146 ns at the crossings, phase margin 82.6 degrees or more.

On the extracted core the LP settling grew again to 186 to 217 ns at tt and ss_cold, with a dip of 5% near 130 ns that the schematic did not show. Removing the wiring capacitance of one net at a time from the extracted netlist (`signoff sim signoff/rxfe.toml supply_step --corner tt`, then ngspice on edited copies) put it on 26 fF between bp, the replica's base, and b2r, the replica cascode's base, which follows vcc. A supply edge coupled into bp moves the replica alone, and the loop sets Q1 wrong until the 80 kohm feed recovers. The drawing script now keeps 2 um beside every track and trunk of bp, which brought the coupling to 8 fF and the settling to at most 157 ns at the four corners and 198 ns at the ff with wcs passives crossing (extracted core).
