# Resistor below the PCell's minimum length

The first layout did not match its schematic: `signoff extract signoff/rxfe_core.toml rxfe_lna_core` reported xlna/xrdqh as rppd W=4 L=0.4 in the schematic and W=4 L=0.5 in the layout.

Cause: 0.5 um is the shortest rppd that the kit allows (Rppd.e), and the PCell draws that length for anything shorter, printing only "Length < 0.5".

Fix: the layout script compares the drawn resistor body with the schematic size and prints a warning naming the instance, so that lvs is not the first to show it. The schematic has since replaced xrdqh with an rsil of 4 x 2 um, which draws as specified.
