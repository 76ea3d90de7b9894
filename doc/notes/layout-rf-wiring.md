# Noise, match and stability lost to the routing of the RF nets

The first layout placed Q1, the cascode and the RF capacitors in rows like the bias cell and joined every net through the shared channels and trunks. On the extracted core the LNA noise figure at ss_hot was 2.61 dB, mu in the high-linearity range fell to 0.869 at tt (1.0265 on the schematic) and LP S11 was -11.1 dB (`signoff sim signoff/rxfe.toml lna_sp --corner tt`, `lna_noise --corner ss_hot`).

Cause: the RF nets ran as long channel tracks beside each other and beside the bias nets, and down the trunks. The emit net carried 198 fF and coupled 6.9 fF to lna_out, and lna_out reached rfin, lgin and base as well. Removing the coupling of lna_out alone from the extracted netlist restored mu, and the capacitance of base and xlna_bhl set most of the S11 loss.

Fix: the script now draws the RF part of the core as one block, with straps of its own, and leaves only bias nets to the channels.

- Q1 and the four replica units stand in one row with a dummy at each end, every unit mirrored so that the base strap ends at the outer bases. The substrate ties stand in a row 5.5 µm below the emitters instead of between the units, which shortens the row.
- The emitters rise into a Metal4 strap over the row, 3.8 µm wide at the feed and narrowing with the current it carries. The bases drop into a 0.4 µm Metal5 strap below the row (Metal5 has the least edge capacitance of the lower metals). A ground shield on Metal4 separates both from the bias channel below.
- The cascode row sits directly above Q1, with the xlna_c1 strap between the rows and its base strap on Metal2 under a ground line. The lna_out strap leaves the cascode collectors on the side away from the input, with the tank capacitor, the de-Q resistors and the HL PMOS on it.
- Cex lies at the west end of the row with its bottom plate on the emitter strap and its top plate dropped onto the base strap. The HL capacitor and its switch lie beside Cex, the base feed under it, and the DC block beyond them with rfin and lgin labelled on its plates.
- The replica nets leave the row downward, across the straps, to the bias channel.

| Net | Before (fF) | After (fF) |
|---|---|---|
| rfin | 31.3 | 23.2 |
| lgin | 75.2 | 69.8 |
| base | 76.7 | 32.9 |
| emit | 198.4 | 52.6 |
| xlna_c1 | 133.4 | 53.6 |
| lna_out | 80.8 | 27.3 |
| xlna_b2 | 90.1 | 26.1 |
| xlna_bhl | 65.4 | 10.6 |

Coupling from lna_out to emit, base, rfin and lgin is now below the extraction's resolution. The core measures 533.6 x 362.5 µm, against 555.4 x 446.6 µm for the earlier script on the same netlists.

| Figure | Schematic | Extracted core |
|---|---|---|
| mu_hl_min at tt | 1.0265 | 1.0265 |
| mu_hl_min at ff_cold | 1.0195 | 1.0195 |
| s11_lp_db at tt | -16.20 | -13.97 |
| nf_db at ss_hot | 2.236 | 2.367 |

These figures are on the netlists in which the error amplifier's first-stage loads are 96 kΩ. That change moved the schematic itself by 0.026 dB of noise figure and 0.2 dB of S11. With the earlier 120 kΩ loads the same decks, run directly in ngspice on the core extracted from that netlist, gave S11 -14.11 dB, a noise figure of 2.344 dB and mu 1.0265. What remains is mostly the base net: about 20 fF to ground, of which the base strips inside the npn13G2 cells and the 170 µm Metal5 strap are the larger parts, and 9 fF to the emitter, most of it between the base and emitter metal of the cells.
