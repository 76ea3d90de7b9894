# Noise figure lost to the wiring of the base net

The first clean layout missed core_nf_lp at ss_hot: 3.15 dB on the extracted core against 2.64 dB on the schematic (`signoff sim signoff/rxfe_core.toml lna_noise --corner ss_hot`). Removing the wiring capacitance of one net at a time from the extracted netlist and rerunning the deck put almost all of the loss on the base net, which carried 120 fF (44 fF to ground, 42 fF to emit).

Cause: every tap went to a single channel above its row. The base track ran beside the 10 um wide emitter track over the whole input row and was crossed by the drops of every other net, and Cex and the base feed added a second base track, joined through a trunk.

Fix: each row now has a channel below it as well, and all taps of a net in one row go to the same side (the bases of Q1 go down, their collectors and emitters up). Tracks of rfin, lgin, base, emit and lna_out sit nearest the row with 2 um to their neighbours. Cex is split into two plates 6.5 um tall so that the input row stays as low as the transistors. The heavy tracks were cut from 10 um to 5 um (2 mA/um of the kit's technology LEF), and the ground tracks to 2 um. The base net now carries 44 fF and the noise figure at ss_hot is 2.78 dB.

The channel routing of the RF nets was later replaced by a dedicated RF block (note layout-rf-wiring).
