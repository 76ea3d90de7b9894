# Resistance of Q1's emitter and base straps

The RF block first drew Q1's emitter strap as a Metal4 line narrowing from 3.8 to 1.8 µm and its base strap as a Metal5 line 0.4 µm wide, both fed from the west end of the row at Cex. The extraction of the core keeps capacitance only (parasitics "c"), so no bench saw the resistance of either strap. From the kit's typical sheet resistance (0.088 Ω/sq on Metal2 to Metal5 and 0.018 Ω/sq on TopMetal1, in the kit's libs.tech/parasitics/itf/sg13g2_typ.itf) the emitter strap measured 6.39 Ω from its feed to the farthest Q1 emitter and the base strap 35.5 Ω to the farthest base.

## Effective resistance of a strap

When a current I is drawn evenly along a line of resistance R fed from one end, the line carries I (1 − x/L) at the distance x. The drop at the far end is I R / 2, and the mean drop over the line is I R / 3, which also equals the dissipation divided by I². The effective series resistance is therefore R / 3. A line fed at its centre is two such halves of resistance R_half, each carrying I / 2, so the far ends drop I R_half / 4 and the effective series resistance is R_half / 6. The layout script sums the same quantities over the ten Q1 units as discrete taps of equal current, and treats metals joined by via arrays along the whole length as conductances in parallel. Via resistance and the metals' temperature coefficient are left out.

For the old straps this gives 2.04 Ω effective on the emitter strap and 13.96 Ω on the base strap. With those values in series in the extracted netlist of commit a3dc05b (`scripts/strap_netlist.py` with `--emit 2.038 --base 13.955`, then `signoff sim` of trim at tt with no mismatch samples and of lna_noise at ss_hot on the resulting configurations), Q1's current at code 6 fell by 9.0 % in LP and 11.8 % in HL, the trim moved from code 7 to codes 10 and 12, the untrimmed error reached 14.9 %, and the LP noise figure at ss_hot rose from 2.355 to 3.207 dB, above the 3.0 dB limit.

## Fix

Both straps are now fed at the centre of the Q1 units, and the emit and base ports are labelled there on TopMetal1. The emitter strap keeps Metal4 and Metal5 at 3.8 µm from Cex to the last emitter, with TopMetal1 2.4 µm wide over the upper part of the Q1 units. The base strap is Metal5 and TopMetal1 together, 2 µm wide. Via arrays join the metals along the whole length of each strap. Cex and the HL switch stay at the west end, where only RF current reaches them.

| Strap | Metals, width | Length | Feed to farthest tap | Effective | Drop at 8 mA |
|---|---|---|---|---|---|
| emitter | Metal4 and Metal5 3.8 µm, TopMetal1 2.4 µm | 146.3 µm | 0.328 Ω | 0.061 Ω | 0.715 mV |
| base | Metal5 and TopMetal1 2 µm | 163.5 µm | 0.539 Ω | 0.100 Ω | |

The layout script prints these figures and writes them beside the GDS, and `make strap-trim` and `make strap-noise` insert the effective values into a copy of the extracted netlist. On commit d018ece, with the extracted core, the straps lower Q1's current at code 6 by 0.30 % in LP and 0.40 % in HL at tt. The trim keeps code 7 in both ranges, with errors of 0.37 % (LP) and 0.77 % (HL), and the least span margin over the 30 mismatch samples is 7.54 %. The LP noise figure at ss_hot is 2.440 dB with the straps' resistance and 2.428 dB without it, and 2.493 dB with each strap's full resistance from feed to farthest tap in series.
